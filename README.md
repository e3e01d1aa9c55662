# Leytra

Leytra is a 16 GBd NRZ receive lane with half-rate bang-bang (Alexander) clock and data recovery, built in
IHP SG13G2. The analog path is npn13G2 CML on a 2.5 V supply (AVDD25), and the deserializer tree is sg13_lv CMOS
on 1.2 V (DVDD12). Data samplers sit at the eye centre and edge samplers at the crossings, on the I and Q
phases of an 8 GHz clock from a CML phase interpolator with 64 codes. The lane runs from the pad to sixteen
2 Gb/s lines and a 1:8 tree, and the logic on the 125 MHz word clock closes the loop.

```
 far-end driver ─ channel ─ pad_esd ─ rx_term ─ ctle ─┐
                                                      v
 bench I/Q 8 GHz ─ clock_input ─ pi_slice I, Q ─ sampler_quad (D0 I, E0 Q, D1 Ib, E1 Qb) ─ retimer
                                      │                                                     │
                                clock_buffer ─ divider 8→4→2 GHz ─ demux_4g x4 ─ demux_2g x8
                                                                                            │
                                            cml_to_cmos x17 ─ tree (16 x 1:8, sg13_lv) ─ logic
```

## Results

Transistor figures come from schematics, with one exception: the sampler quad is drawn (doc/sampler_quad.md) and
every bench simulates its extracted layout (Magic, capacitance only) in place of its schematic. Figures marked
"extracted" below come from such runs. Every figure in this section is from the sign-off runs (`signoff run
signoff/leytra.toml` and `signoff/sampler_quad.toml`) of the clean-clone CI run of commit 2316acf (empty HOME,
CI=true, 8 cores, the shared lock beside the clone). The lane bench measures the model's inputs on the transistors,
lets the RTL lock on the model from reset at 0 ppm and applies the mean of the unwrapped code over the lock
windows. Model figures are estimates with 0.01 UI rms random jitter, the supply jitter that blocks measures at the
corner, and the worst of 20 seeded sampler offsets. Earlier runs are in doc/runs.md.

| Figure | typ | slow_hot | slow_cold | fast_cold | Source |
|---|---|---|---|---|---|
| Code applied to the lane | 55 | 52 | 56 | 57 | lane bench (model, RTL) |
| PRBS7 errors of bits compared | 0 of 128 | 0 of 128 | 0 of 128 | 0 of 128 | lane bench (schematic, quad extracted) |
| Eye at the data sampler input | 144.6 mVppd, 0.915 UI | 124.3 mVppd, 0.915 UI | 143.4 mVppd, 0.899 UI | 155.1 mVppd, 0.918 UI | lane bench (schematic, quad extracted) |
| Model eye against the lane's | 0.4% | 0.1% | 3.1% | 0.7% | lane bench (model against schematic, quad extracted) |
| D0 offset from the eye centre, lane against model | 0.59 ps | 1.17 ps | 1.03 ps | 0.01 ps | lane bench (schematic with the quad extracted, model) |
| Vote balance, lane against model | 0.299 | 0.079 | 0.453 | 0.211 | lane bench (schematic with the quad extracted, model) |
| Quad sampling skew, E0 after D0 and E1 after D1 | 31.82, 31.82 ps | 31.81, 31.81 ps | 31.83, 31.83 ps | 32.09, 31.81 ps | quad skew bench (extracted) |
| Statistical eye at 1e-12, no supply jitter | 113.5 mVppd | 98.1 mVppd | 111.9 mVppd | 121.5 mVppd | eye bench (model on the corner's CTLE and offsets) |
| Interpolator monotonic, largest step | 1, 2.70 ps | 1, 3.04 ps | 1, 3.02 ps | 1, 3.35 ps | pi bench (schematic) |
| Supply-tone jitter at the latch clock pins | 0.469 ps | 0.067 ps | 0.610 ps | 0.441 ps | supply bench (schematic, quad extracted, one mismatch sample) |
| Energy, analog blocks, clock buffers and tree | 14.31 pJ/bit | not run | not run | not run | blocks bench, an estimate at typ, where the specification holds energy (schematic, quad extracted), termination currents of the data driver and clock sources not counted |
| Sampler quad power | 37.4 mW | 34.1 mW | 36.7 mW | 39.8 mW | blocks bench (extracted) |
| Largest npn13G2 Vbc, smallest tail Vce, worst of three states | 0.299 V, 0.606 V | 0.322 V, 0.522 V | 0.453 V, 0.417 V | 0.284 V, 0.709 V | blocks bench (schematic, quad extracted) |
| Largest npn13G2 Vce, worst of three states | 1.360 V | 1.264 V | 1.241 V | 1.483 V | blocks bench (schematic, quad extracted) |
| Tree PRBS errors, converter delay, converter duty cycle | 0 of 256, 245.8 ps, 0.498 to 0.516 | 0 of 256, 316.4 ps, 0.484 to 0.504 | 0 of 256, 364.7 ps, 0.452 to 0.487 | 0 of 256, 204.1 ps, 0.517 to 0.534 | tree bench (schematic) |
| Lock time at +-200 ppm, jitter tolerance at 1 and 20 MHz, dither | 5.62 us, 0.73 UIpp, 0.55 UIpp, 6.6 codes | 5.62 us, 0.72 UIpp, 0.49 UIpp, 7.0 codes | 4.60 us, 0.70 UIpp, 0.38 UIpp, 6.5 codes | 5.62 us, 0.71 UIpp, 0.55 UIpp, 7.1 codes | blocks bench (model on the corner's transistor inputs) |

Four rows of the specification are missed in this run and listed with their attempts in `signoff/pending`: the
largest Vbc at slow_cold (0.453 V against 0.35 V), the converter delay at every corner (against 120 ps) and its
duty cycle at slow_cold and fast_cold (against 0.50 +- 0.03). The dither misses its stretch row of 4 codes at
every corner. The logic's flow has no complete run yet (doc/flow.md), so its six rows fail as having no bench.
Every open row and every part not built yet is in `signoff/pending`, and the crossed corners are in doc/corners.md.

At 2.625 V, 100 degC with ff and bcs devices (the stress bench, run once at fast_cold), the largest npn13G2 Vce
is 1.597 V with DVDD12 at 1.26 V and at 1.14 V (clock followers of the divider input and of the clock path's Q
load, at a full clock state), the largest Vbc 0.284 V, and the largest sg13_lv voltage 1.26 V and 1.14 V
(schematic, quad extracted).

The sampler quad is 216.4 um by 172.9 um (37,416 um², as information). The specification asks for it to be drawn
in Magic. It is drawn instead by a KLayout script, `layout/sampler_quad.py`, that places the kit's PCells
(npn13G2, rppd, cmim, ptap1) and draws the wiring, because the kit's Magic device generators give npn13G2
layouts that the kit's own DRC deck refuses. Magic then extracts the drawn quad, through sign-off, for LVS and
for every bench. In this run its configuration passed the kit's DRC deck with no violation, matched its
schematic in LVS, and caught its planted layout fault (a crossed latch clock pair) in LVS.

The logic bench (RTL in Verilator around the Python phase model, at typ only, since no corner bears on it) had
no failing case and no listed miss, with 14 flagged time-outs (no transitions, data stopping after activity and
after lock, and offsets of 500 to 10000 ppm). It measured five word clocks of latency and lock at 5.624 us at
+200 and -200 ppm, held the sampling point within 0.146 UI at +200 ppm and 0.164 UI at -200 ppm over 2000 words
of hold from every entry it runs, and the Icarus reset test showed no unknown output after reset (doc/logic.md).
`make channel-check` on commit 7c70570 gave the channel's loss at 8 GHz as 14.0 dB (scikit-rf) and 14.02 dB
(ladder AC), both from the model.

A lane run compares 128 bits, which says nothing about a low error rate. At the mean lock code the lane's edge
samples sit on the crossings, where a noiseless vote balance moves by about 0.5 a picosecond, so the vote
balance row is the least steady of the table, and the D0 offsets from the eye centre are the sharper check.

## CI time and budgets

The clean-clone CI run of commit 2316acf took 97.1 minutes of wall time and 428.7 CPU minutes (426.1 minutes user
and 2.6 system) on 8 cores, by bash's `time`, against the project's CI budget of 80 minutes and 280 CPU minutes
with the flow in (the specification aims at 30 minutes). The flow bench is not in it yet. The run is over both, and
the bench budget stays open in `signoff/pending` (budget_benches). CPU seconds a corner (typ, slow_hot, slow_cold,
fast_cold) against the budgets of the bench table in Leytra architecture (Benches and sign-off), and each bench's
time-out:

| Bench | CPU s a corner | Budget, CPU minutes a corner | Time-out, wall minutes |
|---|---|---|---|
| lane | 2638, 2451, 2037, 1967 | 18 | 140 |
| blocks | 1514, 1360, 1761, 1557 | 10 | 105 |
| stress | 484 once, at fast_cold | 5 once | 60 |
| pi | 705, 668, 776, 816 | 6 | 90 |
| supply | 232, 232, 317, 327 | 5 | 40 |
| tree | 242, 239, 254, 261 | 5 | 30 |
| eye | 19, 36, 26, 27 | 1 | 10 |
| logic | 187 once | 1 once, 2 once | 20 |
| quad skew | 229, 402, 232, 213 | part of the extracted quad's 20 in all | 25 |
| planted faults | pi 706, 668, 778, 813; eye 18, 38, 25, 26; logic 104 | about 30 in all | as their benches |
| flow | not run (held out until a run completes) | 90 once, 45 once | - |

Each run is one ngspice process, or Verilator for logic, so its CPU seconds are close to its wall time, and every
time-out is at least three times the bench's slowest run here. Every bench took 1.4 to 1.9 times its CPU seconds
in the run of 40f1792 on the same decks with the same figures (doc/runs.md), so the host's speed moves these
figures by that much.

The datasheet (doc/datasheet.md) gives the eye at each corner, jitter tolerance, bathtub, lock and training,
mode timing, power by block, energy, supply-tone jitter, interpolator linearity and the quad's area, each with
its run.

Four planted faults check that the benches can see a designer's slip. Each is a patch that sign-off applies to
a copy of the project, and each must turn a passing row into a failing one: an inverted edge lane in the
logic's last 1:2 (logic_failures), a tail resistor of interpolator unit 4 at the degeneration size
(pi_max_step), the CTLE's degeneration capacitor with its width in nanometres (stat_eye_height, a model row),
and a crossed clock pair of the quad's inner slave latches in the layout script (LVS, in the quad's
configuration). Their patches are in tests/faults/.

![Channel loss](doc/channel_loss.png)
![Eyes at the data sampler input, four corners](doc/eye_corners.png)
![Sampler quad layout](doc/sampler_quad_layout.png)

## Use

Two commands cover the usual work:

- `make lane` builds the netlists and runs the lane bench at the typical corner, printing its figures.
- `make test` is the check that CI runs: unit tests, then `signoff run` on each configuration in `signoff/`,
  then the open items. On six cores or more the quad's configuration runs beside the lane's with two cores of
  its own (`signoff run -j 2`, the lane's taking the rest) and its log is printed after the lane's; on fewer
  cores the configurations run in turn on every core.

Both need, before the first run, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), and ngspice, xschem
and a Python 3 with its `venv` module on the path; `make test` also needs the `signoff` tool, KLayout, Verilator and Icarus
Verilog. On first use either command makes a virtual environment in `.venv` with the project's Python packages
(NumPy, SciPy, scikit-rf, matplotlib, pytest and cocotb) from the package registry, and every target that runs
Python takes it from there. `.ci/run` installs the system tools where they are missing and then calls
`make test`.

`make layout` draws the sampler quad (build/layout/sampler_quad.gds) and `make extract` extracts it through sign-off (build/extracted/sampler_quad.spice); benches run outside sign-off simulate that extraction in place of the quad's schematic, and stop if it is missing. Other targets run one block's bench at typ: `frontend`, `quad`, `quad-skew`, `demux`, `eye`, `channel-check`. `make flow` takes the logic through the kit's stock OpenROAD flow and times it at the slow and fast
Liberty corners (doc/flow.md); it needs OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`),
`openroad` and `yosys`. `make logic`
runs the logic bench (cocotb on Verilator around the phase model, then the Icarus reset test), described in
doc/logic.md. `make jtol-curve INPUTS=<corner file>` runs the model's jitter tolerance from 0.1 to 50 MHz and
draws the bathtub at lock from one corner's model inputs, as doc/model.md describes. `make model-inputs
CORNER=name` measures one corner's model inputs on the transistors (doc/timing.md). `make datasheet-plots` and
`make datasheet-jtol SIGNOFF_RUN=<run folder> RUN_NAME="..."` draw the datasheet's plots (doc/datasheet.md)
from a sign-off run's folder, and `tools/run_figures.py` prints any bench's figures across the four corners.

Every bench runs at any corner of `leytra/sim.py` with `LEYTRA_CORNER=name .venv/bin/python3 benches/NAME.py`,
the crossed corners of doc/corners.md included. The sign-off benches are lane, blocks, stress, pi, supply, tree,
eye and logic. The flow bench is held out of the sign-off configuration until a run of it completes (bench_flow
in signoff/pending), so its rows fail there as having no bench. Only `SIGNOFF PASS`, the last line of a sign-off run, means signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | leaf cells: device lists (`.dev`), and the xschem schematics and symbols generated from them |
| `rtl/` | the SystemVerilog logic and its package of parameters |
| `flow/` | the logic's OpenROAD flow script, its configuration and constraints |
| `spice/` | hand-written levels above the cells (front end, clock path, deserializer, tree, lane), the channel ladder and the bench driver |
| `benches/` | the benches, as Python scripts that run ngspice decks |
| `leytra/` | the Python package: channel model, PRBS sources, measurements, bit map, lane bench circuits |
| `layout/` | the sampler quad's layout script (KLayout, the kit's PCells) |
| `signoff/` | the sign-off configurations (the lane's, and the drawn quad's), the locked limits and the pending list |
| `doc/` | design notes, the review table, design failures and plots |
| `tests/` | unit tests, with their inputs in `tests/cases/` |

The schematics in `cells/` are written by `tools/mksch.py` from the device lists, which carry the reason for
each size. Edit the `.dev` file and run `make schematics`.
