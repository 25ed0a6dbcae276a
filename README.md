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

Every figure below comes from the schematic (transistors with junction areas and estimated wire
loads, no extracted layout yet), from the whole run `signoff run signoff/dolir.toml` of this version.
The corners are those of `signoff/dolir.limits.toml`. Rows that the specification judges on the
extracted core (bits at 20 mV, bandwidth, noise) are shown on the schematic until the core is drawn.

| Row | Limit | typ | slow_cold | slow_hot | fast_cold | Status |
|---|---|---|---|---|---|---|
| bits correct of 64, 10 mV (link) | 64 | 64 | | | | met |
| bits correct of 64, 20 mV (link) | 64 | 64 | 64 | 64 | 64 | met on the schematic |
| supply power, mW (link, 10 mV) | at most 5 | 4.13 | | | | met |
| multiplier bandwidth, GHz (mult_ac) | at least 5 | 35.3 | 38.4 | 32.5 | 39.2 | met on the schematic |
| input-referred noise at 4 GHz, nV/rtHz (noise, .noise estimate) | at most 5 | 3.87 | 6.08 | 6.94 | 2.85 | not met at the slow corners |
| correlation offset sigma, mV (offset, 30 samples) | at most 4 | 4.87 | | | | not met |
| auto-zero residue after 5 ns, % (az_step) | at most 1 | 0.007 | 0.038 | 0.042 | 0.0002 | met |
| template spectral peak, GHz, codes 0 to 7 (template) | 3.1 to 10.6 | 5.20 | 3.97 | 3.91 | 6.41 | met |
| kept code error, 20 mV (link, own row) | at most 1 | 1 | 0 | 0 | 1 | met |
| eye at the strobe, 20 mV, mV (link, own row) | at least 5 | 23.6 | 15.5 | 8.7 | 25.3 | met |
| model agreement, bit-error rates, logic bench, reset test, flow | | | | | | not built yet |

Further figures of the same run, which carry no limit, are given below.

| Figure | typ | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| G at the template peak, mS (mult_ac) | 7.46 | 4.52 | 4.20 | 10.04 |
| template peak tp - tn, mV (mult_ac) | 232 | 127 | 138 | 320 |
| delay step of the running channel, ps (link placement) | 15.7 | 29.5 | 26.0 | 11.5 |
| eye at 10 mV, mV (link) | 11.1 | | | |
| CPU time of one link run, s | 673 to 678 | 699 | 671 | 678 |

The one-bit waveforms at typ with a 10 mV aligned pulse (doc/bit_typ.png) come from the design run
`benches/bit_wave.sp` on the schematic, drawn by `tools/plot_bit.py`.

![one bit at typ](doc/bit_typ.png)

The open rows and the parts not built yet are listed, with their figures and reasons, in
`signoff/pending`.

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
