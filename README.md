# dolir

dolir is a correlating impulse-radio UWB receiver channel for a wearable medical patch, in IHP SG13G2
with sg13_lv MOS at 1.2 V (1.08 to 1.32 V, 0 to 70 C). It takes binary-PAM Gaussian monocycles at
50 Mb/s from a 50 ohm RF port to a bit decision, and is specified to decide correctly at 10 mV peak.
Each bit, a cascaded-MOS four-quadrant V-I multiplier multiplies the received monocycle by an on-chip
template monocycle, an auto-zeroed mirror-loaded stage integrates the product current for about 1 ns,
and a StrongARM comparator decides. An acquisition search in SystemVerilog steps the template delay
over a 32-bit preamble and keeps the code that correlates best. While the channel's offset is small
against the signal at the best code, the kept code is within one step of the best, because each
decision carries only a sign. The kept code holds only at the supply and temperature at which the
search ran, so rst_n must be released before the preamble of each packet and the supply kept steady
to the last data bit (doc/datasheet.rst, section 9, with the polarity of a 1 and where the pulse must
arrive in section 3).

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
from the last whole run on a clean clone, `time bash .ci/run` with an empty HOME on 8 cores, of the
design as committed (run folder build/signoff/dolir of that clone). The core (mult and integ) is
simulated in every channel bench from the project's own netlist of its extracted layout
(capacitance only): Magic's extraction with each drawn multi-finger device merged back into one
instance (`make extracted`, `tools/merge_fingers.py`, design note 5.10). Bias, tgen, phases and comp
are simulated from their schematics with junction areas and estimated wire loads. The bandwidth row
of the core alone comes from `signoff run signoff/core.toml` in the same run, on Magic's own netlist.
Noise and snr are estimates from `.noise`, since ngspice's devices are silent in transient. The
datasheet, doc/datasheet.rst, gives these figures with the rest of the channel's characteristics.

| Row | Limit | typ | slow_cold | slow_hot | fast_cold | Source | Status |
|---|---|---|---|---|---|---|---|
| bits correct of 64, 10 mV (link) | 64 | 64 | | | | extracted core | met |
| bits correct of 64, 20 mV (link) | 64 | 64 | 64 | 64 | 64 | extracted core | met |
| supply power, mW (link, 10 mV) | at most 5 | 4.32 | | | | extracted core | met |
| multiplier bandwidth, GHz (mult_ac) | at least 5 | 27.5 | 28.5 | 25.2 | 29.8 | extracted core | met |
| input-referred noise at 4 GHz, nV/rtHz (noise, .noise) | at most 5 | 3.56 | 3.12 | 4.02 | 3.25 | extracted core | met |
| correlation offset sigma, mV (offset, 30 samples) | at most 4 | 2.40 (mean -2.15) | | | | extracted core | met |
| auto-zero residue after 5 ns, % (az_step) | at most 1 | 0.72 | 0.67 | 0.68 | 0.64 | extracted core | met |
| template spectral peak, GHz, codes 0 to 7 (template) | 3.1 to 10.6 | 5.71 to 5.72 | 4.01 | 3.98 | 7.63 to 7.64 | schematic tgen, extracted core as load | met |
| model against transistors, worst error, % (model) | at most 10 | 2.23 | 5.59 | 3.11 | 2.11 | model and extracted core | met |
| model AWGN loss at 1e-3, dB (model_ber, stretch) | at most 2 | 1.20 | | | | model, parameters from the extracted core | met |
| model BER over the LOS channel, 100 realisations (model_ber, stretch) | printed | 0.307 | | | | model | printed |
| failed cases of the logic bench (logic_tb) | 0 | 0 | | | | model in Verilator | met |
| unknown outputs after reset (logic_reset) | 0 | 0 | | | | Icarus | met |
| routing violations (logic_flow) | 0 | 0 | | | | stock ORFS flow | met |
| setup slack, slow and fast, 5% derate, ns (logic_flow) | at least 0 | 3.37 | | | | stock ORFS flow | met |
| hold slack, slow and fast, 5% derate, ns (logic_flow) | at least 0 | 0.19 | | | | stock ORFS flow | met |
| core bandwidth, GHz (core_ac, core alone) | at least 5 | 23.6 | 24.8 | 21.8 | 25.5 | extracted core, Magic's netlist | met |
| kept code error, 20 mV (link, own row) | at most 1 | 1 | 0 | 0 | 1 | extracted core | met |
| eye at the strobe, 20 mV, mV (link, own row) | at least 5 | 20.1 | 16.9 | 9.92 | 21.2 | extracted core | met |
| per-bit snr, 10 mV (bit_noise, own row, .noise estimate) | at least 3.7 | 5.54 | | | | extracted core | met |
| per-bit snr, 20 mV (bit_noise, own row, .noise estimate) | at least 3.7 | 11.1 | 8.43 | 5.96 | 15.5 | extracted core | met |
| per-bit snr on the 95% bound of sigma, 10 mV (bit_noise, own row) | at least 3.7 | 4.34 | | | | extracted core | met |
| per-bit snr on the 95% bound of sigma, 20 mV (bit_noise, own row) | at least 3.7 | 8.65 | 6.59 | 4.66 | 12.2 | extracted core | met |
| window growth (window_gain, own row) | at most 2 | 0.752 | 0.781 | 0.419 | 1.00 | extracted core | met |
| offset mean, mV (offset, 30 samples, own rows high and low) | -1 to +1 | -2.15 | | | | extracted core | not met (low) |
| offset sigma at slow_cold and fast_cold, mV (offset, 10 samples, own rows) | at most 4 | | 1.44 (mean -2.00) | | 2.36 (mean -1.75) | extracted core | met |
| offset sigma at slow_hot, mV (offset, 30 samples, own row) | at most 4 | | | 4.12 (mean -3.52) | | extracted core | not met |
| offset sigma at slow_hot over 100 samples, mV (`make offset-slow-hot`, design run) | at most 4 | | | 5.49 (mean -1.69) | | extracted core | not met |
| search cases at the bank ends and kept code (acq_cases, own rows) | 0 | 0 | | | | logic in Icarus | met |
| wrong states after reset (logic_reset, own row) | 0 | 0 | | | | logic in Icarus | met |

Further figures of the same run, which carry no limit:

| Figure | typ | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| G at the template peak, mS (mult_ac) | 8.13 | 8.85 | 7.27 | 8.93 |
| template generator power, uW (template, code 0 to 7) | 202 to 204 | 155 to 157 | 156 to 158 | 259 to 262 |
| per-bit noise sigma at the comparator pins, mV (bit_noise, 20 mV) | 1.73 | 2.12 | 1.96 | 1.39 |
| its upper 95% bound over 30 bits, mV (bit_noise) | 2.21 | 2.72 | 2.50 | 1.77 |
| signal at the comparator pins, 20 mV aligned, mV (bit_noise) | 19.1 | 17.9 | 11.7 | 21.5 |
| delay step of the running channel, ps (model bench) | 15.2 | 28.9 | 25.6 | 10.9 |
| eye at 10 mV, mV (link) | 9.66 | | | |
| model AWGN loss with 3.4 and 6.8 mV of offset at the port, dB (model_ber) | 2.73, 5.04 | | | |
| CPU time of one 98-bit link run in CI, s | 935 to 942 | 965 | 909 | 940 |

The corners do not bound the noise. It is highest at 1.08 V and 70 C, where the multiplier's G is
smallest (doc/datasheet.rst, section 4). The offset mean is that of the 30 samples at typ; the mean
at each other corner, over its samples, is given beside its sigma. The mean at typ misses its own
row at -2.15 mV: with no mismatch the offset reads -0.31 mV, the bench's smallest reading, and the
standard error of a 30-sample mean is 0.44 mV (doc/datasheet.rst, section 6). The sigma at slow_hot
misses its own row: most dies lie within 5 mV, and a few lie 10 to 18 mV out, where tgen's mismatch
and that of the multiplier's triodes meet (design note 1.9); the figure over 100 samples comes from
`make offset-slow-hot` on the design as committed, outside CI for its 60 to 85 CPU minutes. The
model bench steps at up to 20 ps; its worst error lies within 0.8 points of the figure at 10 and 5 ps,
which differ by 0.1 to 0.2 points (design runs at slow_cold and fast_cold on the extracted core,
doc/datasheet.rst, section 8). The open rows and the parts not built yet are listed, with their figures and reasons, in
`signoff/pending`.

### Run time

The last clean-clone run (`git clone`, then `time bash .ci/run` with an empty HOME, 8 cores, the
design as committed) took 41.1 minutes of wall time and 239.7 CPU minutes (238.0 user, 1.7 sys),
over the 200 CPU minutes that CI may take (`ci_cpu_budget` in `signoff/pending`). The model bench,
which lets the channel settle for five bits in each of its runs and steps every measured bit on the
same source points (design note 5.24), and the planted fault that reruns it at four corners took
50.6 minutes, against about 25 in the earlier run of the bench. The machine's speed varies from run
to run: a 98-bit link run took 909 to 965 s here, 846 to 906 s in the fastest earlier clean-clone
run and 1187 to 1284 s in the slowest. By bench, from the wall time of each run folder
(`tools/cpu_split.py build/signoff/dolir`; every ngspice run is one thread, so this is its CPU time,
a little more on a loaded machine), against the fastest earlier run (196.1 CPU minutes):

| Bench | Runs | Minutes | Earlier run |
|---|---|---|---|
| link | 5 of 98 bits | 84.6 | 78.8 |
| offset | 80 samples | 53.0 | 45.9 |
| bit_noise | 5 | 31.3 | 27.6 |
| model | 4 | 24.5 | 13.2 |
| faults | 3 (model at four corners, noise_4g, logic bench) | 27.4 | 13.2 |
| template | 32 | 8.1 | 7.9 |
| model_ber, logic_flow, window_gain, noise, mult_ac, az_step | | 14.2 | 11.9 |
| all run folders | | 243.1 | 198.4 |
| user + sys of the whole CI | | 239.7 | 196.1 |

The levers that brought CI down from 377 CPU minutes on the earlier design and Magic's netlist were
each measured on one bench at one corner (design notes 5.10 to 5.16); the comparator's later resets
come from one RC node rather than five kit delay cells (design notes 3.10 and 5.23), which on the
slower machine took a whole link run from 2109 to 2206 s down to 1557 to 1703 s.

The drawn core, mult and integ as one cell, measures 60.60 by 227.05 um (13,759 um2 by signoff's
figure `core.area_um2`); its routing is a mirror image about the cell's vertical axis (design note
2.9), but for the row of the pair-gate switches, which repeats its left half (design note 2.12).
doc/core_layout.png is drawn from `make layout` by `layout/plot.py`.

![drawn core](doc/core_layout.png)

Each block's shortest bench was also run once, on the schematics with the drawn core's extracted
netlist, at corners that cross the specification's ranges (1.32 V at ss and 0 C, 1.08 V at ff and 70
C, passives against transistors): doc/crossings.rst, written by `tools/crossings.py`. No figure there
is outside its bound.

The one-bit waveforms at typ with a 10 mV aligned pulse (doc/bit_typ.png) come from the design run
`benches/bit_wave.sp` on the schematic, drawn by `tools/plot_bit.py`.

![one bit at typ](doc/bit_typ.png)

## 3. Set-up and use

Two commands do all the set-up on a fresh machine of this kind (the PDK under `$PDK_ROOT`, ngspice
with d_cosim, Icarus Verilog, Verilator, OpenROAD-flow-scripts, KLayout and signoff installed) and
install the Python packages that the project imports.

| Command | What it does |
|---|---|
| `make link` | runs the whole channel at typ with a 10 mV input, on the schematic, and prints the sent and decided bits and the link figures (`CORNER=slow_hot RF_MV=20 make link` for another case) |
| `make check` | runs the pytest cases, draws the core (`make layout`) and checks its wide-line spaces (`make wide-space`), then runs `signoff run` on every configuration in `signoff/` (core.toml, then dolir.toml), and prints `signoff/pending`; `.ci/run` calls it |

The project needs `signoff`, the sign-off command installed on this machine. It runs every bench of
`signoff/dolir.toml` at the corners of `signoff/dolir.limits.toml` and holds each figure to its limit.
Its last line alone gives the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed is listed in `signoff/pending`, which holds every unmet row and every part
of the specification that is not built yet. signoff's drc runs the kit's KLayout deck, which does not
report two lines wider than 10 um closer than 0.6 um (rules M1.f to M5.f); `make wide-space`
(`tools/wide_space.py`) checks those rules on the drawn core in every `make check` and fails it on a
hit (the row `tool_kit_deck_wide_space` of `signoff/pending`).

Longer runs are make targets, outside CI, whose results the datasheet records:

| Command | What it does |
|---|---|
| `make ber` | the model's bit-error rate against Eb/N0 over AWGN (100,000 bits a point) and the LOS channel (200 realisations of 256 data bits a point), into build/ber/ber.csv, about 25 minutes |
| `make model-params` | rewrites tests/cases/model_{typ,slow_hot,fast_cold}.params from the model bench and bit_noise on the schematic |
| `make flow` | the stock ORFS flow on acq_search with its timing at the slow and fast corners |
| `make offset-slow-hot` | the offset bench at slow_hot over 100 fixed-seed samples on the extracted core (own row offset_sigma_slow_hot, which CI runs on the first 30), into build/offset_slow_hot, 60 to 85 CPU minutes |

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
| `tools/` | kit tables, design runs at a corner (sim.py), the crossings (crossings.py with crossings.toml), the one-bit plot, the logic's bench, reset test and flow, the model's parameter files, device areas, the wide-line space check of the drawn core (wide_space.py) and the datasheet's plots |
| `tables/` | gm/ID and inverter-delay tables from kit sweeps, written by tools/kit_tables.py |
| `tests/` | pytest cases; cases/ holds the inputs that the project writes, faults/ the planted faults |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table, design notes, the crossing table and plots |
