# dolir

dolir is a correlating impulse-radio UWB receiver channel for a wearable medical patch, in IHP SG13G2
with sg13_lv MOS at 1.2 V (1.08 to 1.32 V, 0 to 70 C). It takes binary-PAM Gaussian monocycles at
50 Mb/s from a 50 ohm RF port to a bit decision, and is specified to decide correctly at 10 mV peak.
Each bit, a cascaded-MOS four-quadrant V-I multiplier multiplies the received monocycle by an on-chip
template monocycle, an auto-zeroed mirror-loaded stage integrates the product current for about 1 ns,
and a StrongARM comparator decides. An acquisition search in SystemVerilog steps the template delay
over a 32-bit preamble and keeps the code of the highest correlation.

## 1. Block diagram

```
 rf ─[50R, Cc]─► mult ─ia,ib─► integ ──────────── outp,outn ─► comp ─dout─► acq_search (SV, d_cosim)
                  ▲  ▲          ▲ az      ▲ rst                  ▲ stb             │
           tp,tn  │  │ vyr      └──── phases ────────────────────┘                 │ code[2:0]
 clk ─► tgen ─────┘  │                 ▲ taps, clk                                 │
         ▲ └─ taps ──┼─────────────────┘                                           │
         └─ code ────┼─────────────────────────────────────────────────────────────┘
 iref ─► bias ─ vxt, vyr, vbp, vcmp ─► mult, integ, tgen
```

## 2. Results

RESULTS_TABLE

## 3. Set-up and use

Two commands do all the set-up on a fresh machine of this kind (the PDK under `$PDK_ROOT`, ngspice
with d_cosim, Icarus Verilog and signoff installed) and install the Python packages that the project
imports.

| Command | What it does |
|---|---|
| `make link` | runs the whole channel at typ with a 10 mV input and prints the sent and decided bits and the link figures (`CORNER=slow_hot RF_MV=20 make link` for another case) |
| `make check` | runs the pytest cases, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`; `.ci/run` calls it |

The project needs `signoff`, the sign-off command installed on this machine. It runs every bench of
`signoff/dolir.toml` at the corners of `signoff/dolir.limits.toml` and holds each figure to its limit.
Its last line alone gives the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed is listed in `signoff/pending`, which holds every unmet row and every part
of the specification that is not built yet.

## 4. Contents

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block: bias, tgen, phases, mult, integ, comp; core.spice and channel.spice wrap them |
| `rtl/` | acq_search.sv and its d_cosim wrapper |
| `benches/` | ngspice decks of the sign-off rows and design runs |
| `dolir/` | measurement package (spectral peak, noise referral, bits and eye, correlation) and the link bench |
| `tools/` | kit tables, design runs at a corner, the one-bit plot |
| `tables/` | gm/ID and inverter-delay tables from kit sweeps, written by tools/kit_tables.py |
| `tests/` | pytest cases; cases/ holds the inputs that the project writes, faults/ the planted faults |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table, design notes and plots |
