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
"extracted" below come from such runs. They are from the sign-off run (`signoff run signoff/leytra.toml`) of the
clean-clone CI run of commit 6da0ba5, and the quad's own figures from the run of signoff/sampler_quad.toml in the
same CI run. The lane bench measures the model's inputs on the transistors, lets the RTL lock on the model from
reset at 0 ppm and applies the mean of the unwrapped code over the lock windows. Model figures are estimates with
0.01 UI rms random jitter, the supply jitter that blocks measures at the corner, and the worst of 20 seeded
sampler offsets.

| Figure | typ | slow_hot | slow_cold | fast_cold | Source |
|---|---|---|---|---|---|
| Code applied to the lane | 55 | 52 | 56 | 57 | lane bench (model, RTL) |
| PRBS7 errors of bits compared | 0 of 128 | 0 of 128 | 0 of 128 | 0 of 128 | lane bench (schematic, quad extracted) |
| Eye at the data sampler input | 144.3 mVppd, 0.928 UI | 129.1 mVppd, 0.924 UI | 147.0 mVppd, 0.909 UI | 152.6 mVppd, 0.930 UI | lane bench (schematic, quad extracted) |
| Model eye against the lane's | 0.2% | 3.8% | 5.5% | 2.3% | lane bench (model against schematic, quad extracted) |
| D0 offset from the eye centre, lane against model | 0.51 ps | 1.16 ps | 0.95 ps | 0.21 ps | lane bench (schematic with the quad extracted, model) |
| Vote balance, lane against model | 0.077 | 0.640 | 0.575 | 0.380 | lane bench (schematic with the quad extracted, model) |
| Quad sampling skew, E0 after D0 and E1 after D1 | 31.82, 31.82 ps | 31.81, 31.81 ps | 31.83, 31.83 ps | 32.09, 31.81 ps | quad skew bench (extracted) |
| Statistical eye at 1e-12, no supply jitter | 113.5 mVppd | 98.1 mVppd | 111.9 mVppd | 121.5 mVppd | eye bench (model on the corner's CTLE and offsets) |
| Interpolator monotonic, largest step | 1, 2.70 ps | 1, 3.04 ps | 1, 3.02 ps | 1, 3.35 ps | pi bench (schematic) |
| Supply-tone jitter at the latch clock pins | 0.469 ps | 0.067 ps | 0.610 ps | 0.441 ps | supply bench (schematic, quad extracted, one mismatch sample) |
| Energy, analog blocks, clock buffers and tree | 14.31 pJ/bit | not run | not run | not run | blocks bench, an estimate at typ, where the specification holds energy (schematic, quad extracted), termination currents of the data driver and clock sources not counted |
| Sampler quad power | 37.4 mW | 34.1 mW | 36.7 mW | 39.8 mW | blocks bench (extracted) |
| Largest npn13G2 Vbc, smallest tail Vce, worst of three states | 0.299 V, 0.606 V | 0.322 V, 0.522 V | 0.453 V, 0.417 V | 0.284 V, 0.709 V | blocks bench (schematic, quad extracted) |
| Largest npn13G2 Vce, worst of three states | 1.360 V | 1.264 V | 1.241 V | 1.483 V | blocks bench (schematic, quad extracted) |
| Lock time at +-200 ppm, jitter tolerance at 1 and 20 MHz, dither | 5.62 us, 0.73 UIpp, 0.55 UIpp, 6.5 codes | 5.62 us, 0.72 UIpp, 0.49 UIpp, 7.0 codes | 4.60 us, 0.70 UIpp, 0.38 UIpp, 6.5 codes | 5.62 us, 0.72 UIpp, 0.54 UIpp, 7.1 codes | blocks bench (model on the corner's transistor inputs) |

At 2.625 V, 100 degC with ff and bcs devices (the stress bench, run once at fast_cold), the largest npn13G2 Vce
is 1.597 V with DVDD12 at 1.26 V and at 1.14 V (clock followers of the divider input and of the clock path's Q
load, at a full clock state), the largest Vbc 0.284 V, and the largest sg13_lv voltage 1.26 V and 1.14 V
(schematic, quad extracted). The clock input, the quad's local clock buffers and pi_core's select pairs were
changed to get there (doc/clock_path.md, doc/sampler_quad.md, doc/failures.md).

The supply-tone jitter rose from 0.016 to 0.025 ps in the run of 0ac27db to 0.067 to 0.610 ps in this run. The
clock input's common resistor alone moved it from 0.023 to 0.039 ps at slow_hot; the rest came with the quad's
longer buffer resistors and pi_core's driven select pairs, and which of the two (or both) is not separated yet.
It stays far inside the specification's 3 ps.

The sampler quad is 216.4 um by 172.9 um (37,416 um², as information). The specification asks for it to be drawn
in Magic. It is drawn instead by a KLayout script, `layout/sampler_quad.py`, that places the kit's PCells
(npn13G2, rppd, cmim, ptap1) and draws the wiring, because the kit's Magic device generators give npn13G2
layouts that the kit's own DRC deck refuses. Magic then extracts the drawn quad, through sign-off, for LVS and
for every bench. Its configuration (signoff/sampler_quad.toml) passes the kit's DRC deck with no violation, matches
its schematic in LVS (128 devices, 19 ports), and catches its planted layout fault (a crossed latch clock pair)
in LVS.

The logic bench (RTL in Verilator around the Python phase model) passes all 78 of its cases, with 14 flagged
time-outs (no transitions, data stopping after activity and after lock, and offsets of 500 to 10000 ppm),
measures five word clocks of latency, locks at 5.624 us at +200 and -200 ppm, holds lock under 0.4 UIpp at
1 MHz after locking, and shows no unknown output after reset in Icarus (doc/logic.md). Hold runs on the
integrator's mean over four lock windows with its fraction carried into the move. A hold requested in the first
lock window after lock stays in track until that window ends (at most 128 words, 1.024 us), so that its mean
leaves out the integrator's approach. From any entry the RTL keeps the sampling point within 0.146 UI at
+200 ppm and 0.164 UI at -200 ppm for 2000 words of hold (14 holds at each sign requested 0 to 512 words after
lock with seeds 1 to 3, and the holds after fixed phase and after a short return to track). The model's pull-in range is about +-375 ppm.
The channel loses 14.0 dB at 8 GHz (scikit-rf) and 14.02 dB (ladder AC), from `make channel-check` (model).

A lane run compares 128 bits, which says nothing about a low error rate. At the mean lock code the lane's edge
samples sit on the crossings, where a noiseless vote balance moves by about 0.5 a picosecond and the edge latches
tend to repeat their previous answer. The table's run used a model without that memory, and its vote balances
differed from the lane's by more than 0.5 at slow_hot and slow_cold. With the memory in the model (Statistical
eye and jitter tolerance model, Latch aperture), the lane bench at the same codes put them 0.077, 0.016, 0.172
and 0.201 apart (typ, slow_hot, slow_cold, fast_cold, schematic with the quad extracted, model), with the lane's
own figures unchanged. The D0 offsets from the eye centre agree within 1.2 ps at every corner.

The latest clean-clone CI run, of commit 40f1792 (empty HOME, CI=true, 8 cores), passed: 58.2 minutes of wall
time and 263.8 CPU minutes, 1042 unit tests, the lane's configuration SIGNOFF OPEN with 33 of 43 spec items
passed and the failing ones all in signoff/pending (the six flow rows, whose bench is held out, vbc_max and the
three converter rows), all three of its planted faults caught, and the quad's configuration SIGNOFF PASS. In that
run PRBS7 read 0 errors of 128 bits at every corner on codes 55, 52, 56 and 57, the eye 144.6 mVppd and
0.915 UI, 124.3 and 0.915, 143.4 and 0.899, 155.1 and 0.918 (typ, slow_hot, slow_cold, fast_cold, schematic
with the quad extracted), and the vote balance 0.299, 0.079, 0.453 and 0.211 from the model's. CPU seconds a
corner: lane 1642, 1533, 1417, 1356; blocks 808, 736, 987, 876; pi 505, 479, 509, 584; supply 167, 149, 221,
207; tree 137, 130, 137, 146; eye 11 to 17; stress 274 once; logic 83. The table above and the datasheet still
give the figures of the run of 6da0ba5. `signoff run signoff/sampler_quad.toml --release` on commit 18b9fa7
ended in `SIGNOFF PASS sampler_quad: 6 passed; not applicable: lef, rebuilt, goals`; the lane's configuration
was not run with --release, which it cannot pass while rows stand open.

The clean-clone CI run of commit 6da0ba5 (empty HOME, CI=true, the system Python, `/usr/bin/time`, nothing else of
weight running) took 47.2 minutes of wall time on 8 cores (2830 s) and 224.7 CPU minutes (13479 CPU s for all of
.ci/run), against the 60 minutes and 200 CPU minutes aimed at. All 969 unit tests passed. The quad's
configuration ran beside the lane's on two cores and ended in SIGNOFF PASS (DRC, LVS, pex, both skew rows judged
as extracted, the layout fault caught by LVS) in about 7 minutes. The lane's ended in SIGNOFF OPEN: 32 of 43 spec
items passed, the 11 that failed are exactly the leytra:spec rows of signoff/pending, and its planted fault was
caught. In that run the blocks operating point with the clocks low stalled at typ and slow_hot with its listed
ramp setting (287 and 403 CPU s) and converged on the next; the ramp table now starts those two with that
setting.

A second clean-clone CI run, of commit ce1f11b (the ramp table above and a refactor of the hold cases), failed:
the blocks bench at typ stopped after its first ramp (clocks balanced, 1 Tohm) ran past the ramps' own 12-minute
guard, a ramp that had converged in 591 CPU s in the run of 6da0ba5. Every other figure of that run matched the
run of 6da0ba5, and the quad's configuration passed again. It took 45.2 minutes of wall time and 223.0 CPU
minutes, with blocks at typ cut short. The guard is now 45 minutes (three times that ramp on a machine 45%
slower), and a ramp that reaches ngspice's transient operating point is still stopped at once. On that commit, `signoff sim signoff/leytra.toml blocks --corner typ` (one other
bench running) gave every blocks figure of the run of 6da0ba5 again (energy 14.31 pJ/bit, lock 5.624 us, jtol
0.7344 and 0.5547 UIpp, vce_max 1.36 V) in 1377 CPU s, its balanced ramp converging in 569 CPU s, and the blocks
bench run alone at slow_hot converged every ramp on its listed setting (718 CPU s).
The whole .ci/run has not been run on the commit that raised the guard.

CPU seconds a corner in the run of 6da0ba5 (typ, slow_hot, slow_cold, fast_cold), and each bench's time-out:

| Bench | CPU s a corner | Time-out (wall minutes) |
|---|---|---|
| lane | 957, 846, 1194, 1284 (model inputs 465, 430, 567, 560) | 115 |
| blocks | 1708, 1143, 1093, 909 (typ and slow_hot with the stalled ramp above) | 105 |
| stress | 392 once, at fast_cold | 60 |
| pi | 426, 421, 416, 459 | 90 |
| supply | 154, 136, 187, 194 | 40 |
| tree | 148, 134, 144, 140 | 30 |
| eye | 10, 23, 12, 15 | 10 |
| logic | 86 once, and once more for the planted fault | 20 |
| quad skew | 133, 241, 132, 124 | 20 |

Every time-out is at least three times the bench's slowest run in that CI run, counting its CPU seconds as wall
time, because each run is one ngspice or Verilator process. The run is over the 200 CPU minutes aimed at, which
is listed (budget_benches). Rows that are not met yet, and parts not built yet, are listed in `signoff/pending`,
and the crossed corners in doc/corners.md.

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
