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
                  ▲  ▲          ▲ az,azc  ▲ rst                  ▲ stb             │
           tp,tn  │  │ vyr      └──── phases ────────────────────┘                 │ code[2:0]
 clk ─► tgen ─────┘  │                 ▲ taps, clk                                 │
         ▲ └─ taps ──┼─────────────────┘                                           │
         └─ code ────┼─────────────────────────────────────────────────────────────┘
 iref ─► bias ─ vxt, vyr, vbp, vcmp ─► mult, integ, tgen
                     └── core: mult and integ, drawn as one cell (layout/core.py)
```

## 2. Results

The table gives every row of `signoff/dolir.toml` at every corner of `signoff/dolir.limits.toml`,
from one whole run, `signoff run signoff/dolir.toml` (build/main/full3), of this design. Its link
runs ran out of their time while other jobs loaded the machine, so the link figures come from
`signoff sim signoff/dolir.toml link` at each corner, run afterwards on the same design. The core
(mult and integ) is simulated from its extracted layout (capacitance only) in every channel bench;
bias, tgen, phases and comp are simulated from their schematics with junction areas and estimated
wire loads. The bandwidth row of the core alone comes from `signoff run signoff/core.toml`. Noise and
snr are estimates from `.noise`, since ngspice's devices are silent in transient. The datasheet,
doc/datasheet.rst, gives these figures with the rest of the channel's characteristics.

| Row | Limit | typ | slow_cold | slow_hot | fast_cold | Source | Status |
|---|---|---|---|---|---|---|---|
| bits correct of 64, 10 mV (link) | 64 | 64 | | | | extracted core | met |
| bits correct of 64, 20 mV (link) | 64 | 64 | 64 | 64 | 64 | extracted core | met |
| supply power, mW (link, 10 mV) | at most 5 | 4.29 | | | | extracted core | met |
| multiplier bandwidth, GHz (mult_ac) | at least 5 | 25.6 | 26.9 | 23.6 | 27.7 | extracted core | met |
| input-referred noise at 4 GHz, nV/rtHz (noise, .noise) | at most 5 | 3.85 | 3.34 | 4.32 | 3.47 | extracted core | met |
| correlation offset sigma, mV (offset, 30 samples) | at most 4 | 3.39 | | | | extracted core | met |
| auto-zero residue after 5 ns, % (az_step) | at most 1 | 0.015 | 0.048 | 0.062 | 0.0012 | extracted core | met |
| template spectral peak, GHz, codes 0 to 7 (template) | 3.1 to 10.6 | 5.54 | 3.91 to 3.92 | 3.89 | 7.34 to 7.35 | schematic tgen, extracted core as load | met |
| model against transistors, worst error, % (model) | at most 10 | 2.88 | 6.61 | 2.91 | 3.81 | model and extracted core | met |
| model AWGN loss at 1e-3, dB (model_ber, stretch) | at most 2 | 0.82 | | | | model | met |
| model BER over the LOS channel, 100 realisations (model_ber, stretch) | printed | 0.297 | | | | model | printed |
| failed cases of the logic bench (logic_tb) | 0 | 0 | | | | model in Verilator | met |
| unknown outputs after reset (logic_reset) | 0 | 0 | | | | Icarus | met |
| routing violations (logic_flow) | 0 | 0 | | | | stock ORFS flow | met |
| setup slack, slow and fast, 5% derate, ns (logic_flow) | at least 0 | 3.37 | | | | stock ORFS flow | met |
| hold slack, slow and fast, 5% derate, ns (logic_flow) | at least 0 | 0.19 | | | | stock ORFS flow | met |
| core bandwidth, GHz (core_ac, core alone) | at least 5 | 25.6 | 26.9 | 23.6 | 27.7 | extracted core | met |
| kept code error, 20 mV (link, own row) | at most 1 | 1 | 0 | 0 | 1 | extracted core | met |
| eye at the strobe, 20 mV, mV (link, own row) | at least 5 | 18.1 | 13.4 | 7.90 | 20.9 | extracted core | met |
| per-bit snr, 10 mV (bit_noise, own row, .noise estimate) | at least 3.7 | 5.21 | | | | extracted core | met |
| per-bit snr, 20 mV (bit_noise, own row, .noise estimate) | at least 3.7 | 10.4 | 7.27 | 5.40 | 14.9 | extracted core | met |
| window growth (window_gain, own row) | at most 2 | 0.76 | 0.48 | 0.37 | 1.09 | extracted core | met |
| offset sigma at slow_hot, mV (offset, 10 samples, own row) | at most 4 | | | 6.01 | | extracted core | not met |
| search cases at the bank ends and kept code (acq_cases, own rows) | 0 | 0 | | | | logic in Icarus | met |
| wrong states after reset (logic_reset, own row) | 0 | 0 | | | | logic in Icarus | met |

Further figures of the same runs, which carry no limit:

| Figure | typ | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| G at the template peak, mS (mult_ac) | 7.51 | 8.23 | 6.76 | 8.36 |
| template generator power, uW (template, code 0 to 7) | 201 to 204 | 155 to 157 | 156 to 158 | 259 to 262 |
| per-bit noise sigma at the comparator pins, mV (bit_noise, 20 mV) | 1.62 | 1.81 | 1.82 | 1.34 |
| signal at the comparator pins, 20 mV aligned, mV (bit_noise) | 16.9 | 13.2 | 9.84 | 20.0 |
| delay step of the running channel, ps (model bench) | 15.5 | 29.5 | 26.0 | 11.0 |
| bits correct of 64 at 10 mV (link) | 64 | 64 | 64 | 64 |
| eye at 10 mV, mV (link) | 8.83 | 6.51 | 4.84 | 10.2 |
| CPU time of one link run, s | 1127 to 1133 | 1127 to 1138 | 1092 to 1097 | 1118 to 1126 |

One link run on the extracted core takes about 19 minutes of one core, which sets the length of the
whole run; `.ci/run` on 8 cores takes longer than the 30 minutes aimed at.

The drawn core, mult and integ as one cell, measures 60.56 by 191.75 um (11,612 um2 by
signoff's figure `core.area_um2`). doc/core_layout.png is drawn from `make layout` by
`layout/plot.py`.

![drawn core](doc/core_layout.png)

Each block's shortest bench was also run once on the schematic at corners that cross the
specification's ranges (1.32 V at ss and 0 C, 1.08 V at ff and 70 C, passives against transistors):
doc/crossings.rst, written by `tools/crossings.py`. No figure there is outside its bound.

The one-bit waveforms at typ with a 10 mV aligned pulse (doc/bit_typ.png) come from the design run
`benches/bit_wave.sp` on the schematic, drawn by `tools/plot_bit.py`.

![one bit at typ](doc/bit_typ.png)

The open rows and the parts not built yet are listed, with their figures and reasons, in
`signoff/pending`.

## 3. Set-up and use

Two commands do all the set-up on a fresh machine of this kind (the PDK under `$PDK_ROOT`, ngspice
with d_cosim, Icarus Verilog, Verilator, OpenROAD-flow-scripts, KLayout and signoff installed) and
install the Python packages that the project imports.

| Command | What it does |
|---|---|
| `make link` | runs the whole channel at typ with a 10 mV input, on the schematic, and prints the sent and decided bits and the link figures (`CORNER=slow_hot RF_MV=20 make link` for another case) |
| `make check` | runs the pytest cases, draws the core (`make layout`), then runs `signoff run` on every configuration in `signoff/` (core.toml, then dolir.toml), and prints `signoff/pending`; `.ci/run` calls it |

The project needs `signoff`, the sign-off command installed on this machine. It runs every bench of
`signoff/dolir.toml` at the corners of `signoff/dolir.limits.toml` and holds each figure to its limit.
Its last line alone gives the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed is listed in `signoff/pending`, which holds every unmet row and every part
of the specification that is not built yet.

Longer runs are make targets, outside CI, whose results the datasheet records:

| Command | What it does |
|---|---|
| `make ber` | the model's bit-error rate against Eb/N0 over AWGN (100,000 bits a point) and the LOS channel (200 realisations of 256 data bits a point), into build/ber/ber.csv, about 25 minutes |
| `make model-params` | rewrites tests/cases/model_{typ,slow_hot,fast_cold}.params from the model bench and bit_noise on the schematic |
| `make flow` | the stock ORFS flow on acq_search with its timing at the slow and fast corners |

## 4. Contents

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block: bias, tgen, phases, mult, integ, comp; core.spice and channel.spice wrap them |
| `rtl/` | acq_search.sv and its d_cosim wrapper |
| `benches/` | ngspice decks of the sign-off rows and design runs |
| `dolir/` | measurement package (spectral peak, noise referral, bits and eye, correlation), the link, per-bit noise and model benches, the model's runner, channel realisations and bit-error benches |
| `model/` | the real-number SystemVerilog model, one block a file, built by `make model` with Verilator |
| `flow/` | the ORFS design files of acq_search, run by `tools/logic_flow.sh` (`make flow`) |
| `layout/` | core.py, the KLayout script that draws the core from the kit's PCells (`make layout` writes build/layout/core.gds), and plot.py for its picture |
| `tools/` | kit tables, design runs at a corner (sim.py), the crossings (crossings.py with crossings.toml), the one-bit plot, the logic's bench, reset test and flow, the model's parameter files, device areas and the datasheet's plots |
| `tables/` | gm/ID and inverter-delay tables from kit sweeps, written by tools/kit_tables.py |
| `tests/` | pytest cases; cases/ holds the inputs that the project writes, faults/ the planted faults |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table, design notes, the crossing table and plots |
