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

Every transistor figure below comes from a schematic simulation: no layout is drawn yet. The figures come from
the sign-off run (`signoff run signoff/leytra.toml`) of the clean-clone CI run of commit 04fed1c, whose benches
are those of this version, and the run of e5cfbdd gave the same figures; later commits changed only documents and
signoff/pending. The lane bench measures the
model's inputs on the transistors, lets the RTL lock on the model from reset at 0 ppm and applies the mean of the
unwrapped code over the lock windows. Model figures are estimates with 0.01 UI rms random jitter, the supply
jitter that blocks measures at the corner, and the worst of 20 seeded sampler offsets.

| Figure | typ | slow_hot | slow_cold | fast_cold | Source |
|---|---|---|---|---|---|
| Code of the lock word; mean over the lock windows, applied | 54; 55.65, 56 | 55; 52.61, 53 | 55; 56.61, 57 | 55; 56.61, 57 | lane bench (model, RTL) |
| PRBS7 errors of bits compared | 0 of 128 | 0 of 128 | 0 of 128 | 0 of 128 | lane bench (schematic) |
| Eye at the data sampler input | 144.7 mVppd, 0.918 UI | 131.8 mVppd, 0.924 UI | 143.9 mVppd, 0.908 UI | 156.0 mVppd, 0.922 UI | lane bench (schematic) |
| Model eye against the lane's | 2.2% | 3.2% | 1.0% | 2.9% | lane bench (model against schematic) |
| D0 offset from the eye centre, lane and model | 3.44, 3.85 ps | 0.27, 1.09 ps | 5.16, 5.60 ps | 1.74, 1.61 ps | lane bench (schematic, model) |
| Vote balance, lane and model | -0.71, -0.19 | +0.28, -0.25 | -0.91, -0.40 | -1.00, -0.40 | lane bench (schematic, model) |
| Energy from the lane's own supplies | 13.67 pJ/bit | 12.41 pJ/bit | 13.19 pJ/bit | 14.74 pJ/bit | lane bench (schematic) |
| Statistical eye at 1e-12, no supply jitter | 117.2 mVppd, 0.678 UI | 101.4 mVppd, 0.647 UI | 114.9 mVppd, 0.667 UI | 125.6 mVppd, 0.701 UI | eye bench (model on the corner's CTLE and offsets) |
| Interpolator monotonic, largest step | 1, 2.71 ps | 1, 3.07 ps | 1, 3.05 ps | 1, 3.31 ps | pi bench (schematic) |
| Interpolator swing, largest step excursion | 330 mVppd, 0.31 ps | 217 mVppd, 0.30 ps | 315 mVppd, 0.41 ps | 411 mVppd, 0.24 ps | pi bench (schematic) |
| Supply-tone jitter at the latch clock pins | 0.011 ps | 0.025 ps | 0.022 ps | 0.010 ps | supply bench (schematic, one mismatch sample) |
| Tree PRBS errors | 0 of 256 | 0 of 256 | 0 of 256 | 0 of 256 | tree bench (schematic) |
| Tree first stage, smaller of setup and hold; k2 duty cycle | 230 ps, 0.477 | 215 ps, 0.447 | 219 ps, 0.404 | 238 ps, 0.500 | tree bench (schematic) |
| Converter delay, duty cycle | 246 ps, 0.498 to 0.516 | 316 ps, 0.484 to 0.504 | 365 ps, 0.452 to 0.487 | 204 ps, 0.517 to 0.534 | tree bench, edges as slow as the slow_cold lane's (schematic) |
| Energy, analog blocks, clock buffers and tree | 14.26 pJ/bit | not run | not run | not run | blocks bench, an estimate from the balanced operating point and the tree transient, run at typ, where the specification holds energy (schematic) |
| Largest npn13G2 Vbc, smallest tail Vce, worst of three states | 0.300 V, 0.606 V | 0.323 V, 0.522 V | 0.453 V, 0.417 V | 0.285 V, 0.709 V | blocks bench (schematic) |
| Largest npn13G2 Vce, worst of three states | 1.536 V | 1.452 V | 1.354 V | 1.644 V | blocks bench (schematic) |
| Largest Vce at 2.625 V, 100 degC, ff, bcs, DVDD12 at 1.26 and 1.14 V | | | | 1.747 V, 1.747 V | blocks bench (schematic; the same deck at every corner, run at fast_cold alone) |
| Supply-induced jitter that the model takes | 0.011 ps | 0.027 ps | 0.020 ps | 0.076 ps | blocks bench, one tone period (schematic) |
| Lock time at +-200 ppm, jitter tolerance at 1 and 20 MHz, dither | 5.62 us, 0.72 UIpp, 0.46 UIpp, 6.7 codes | 5.62 us, 0.71 UIpp, 0.54 UIpp, 6.9 codes | 5.62 us, 0.71 UIpp, 0.41 UIpp, 6.4 codes | 5.62 us, 0.70 UIpp, 0.54 UIpp, 6.6 codes | blocks bench (model on the corner's transistor inputs) |

The logic bench (RTL in Verilator around the Python phase model) passes its 42 cases with 14 flagged time-outs
(no transitions, data stopping after activity and after lock, and offsets of 500 to 10000 ppm), measures five
word clocks of latency, locks at 5.624 us at +200 and -200 ppm, holds lock under 0.4 UIpp at 1 MHz after locking,
and shows no unknown output after reset in Icarus (doc/logic.md). The model's pull-in range is about +-375 ppm.
The channel loses 14.0 dB at 8 GHz (scikit-rf) and 14.02 dB (ladder AC), from `make channel-check` (model).

A lane run compares 128 bits, which says nothing about a low error rate. At the mean lock code the lane's edge
samples sit on the crossings, where a noiseless vote balance moves by about 0.5 a picosecond, so the balances of
lane and model now differ by 0.50 to 0.60 and that row is listed as missed; the D0 offsets from the eye centre,
the comparison that can show a timing error, agree within 0.8 ps at every corner.

The clean-clone CI run of commit e5cfbdd took 44 minutes of wall time on 8 cores (2637 s) and 219 CPU minutes
(13125 CPU s for all of .ci/run, by `/usr/bin/time`), with an empty HOME, the system Python and nothing else
running. All 875 unit tests passed. Its sign-off ended in SIGNOFF OPEN with exit 0: 29 of 43 spec items passed,
the 14 that failed are exactly the leytra:spec rows of signoff/pending, and the planted fault was caught. A second
clean-clone run, of commit 04fed1c (the same benches but for one docstring), gave the same figures and verdict in 36 minutes (2145 s)
and 178 CPU minutes (10678 CPU s). CPU seconds a corner in the second run (typ, slow_hot, slow_cold, fast_cold):
lane 1003, 856, 1083, 1170; blocks 797, 686, 921, 1233 (fast_cold with the hot stress ramps); pi 368, 355, 399,
433; supply 163, 137, 182, 172; tree 127, 109, 110, 121; eye 11, 16, 13, 14; logic 46 once. In the first they
were lane 1171, 1024, 1322, 1441; blocks 1119, 903, 1169, 1611; pi 392, 377, 432, 475; supply 160, 146, 182, 200;
tree 166, 187, 190, 180; eye 11, 18, 15, 15; logic 46. The second run is inside the 190 CPU minutes of the
architecture's bench budget and the first is not, and lane (fast_cold), blocks and pi stay over their own budgets,
which is listed (budget_benches): eight runs at once on this machine's eight cores cost 30 to 45% more CPU a run
than two to four at once, and how much more moves from run to run (doc/failures.md, Bench budget, third pass). Rows that are not met yet, and parts not built yet, are listed in
`signoff/pending`, and the crossed corners in doc/corners.md.

![Channel loss](doc/channel_loss.png)
![Eye at the data sampler input](doc/eye_typ.png)

## Use

Two commands cover the usual work:

- `make lane` builds the netlists and runs the lane bench at the typical corner, printing its figures.
- `make test` is the check that CI runs: unit tests, then `signoff run` on each configuration in `signoff/`,
  then the open items.

Both need, before the first run, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), and ngspice, xschem
and a Python 3 with its `venv` module on the path; `make test` also needs the `signoff` tool, KLayout, Verilator and Icarus
Verilog. On first use either command makes a virtual environment in `.venv` with the project's Python packages
(NumPy, SciPy, scikit-rf, matplotlib, pytest and cocotb) from the package registry, and every target that runs
Python takes it from there. `.ci/run` installs the system tools where they are missing and then calls
`make test`.

`make layout` draws the sampler quad (build/layout/sampler_quad.gds) and `make extract` extracts it through sign-off (build/extracted/sampler_quad.spice); benches run outside sign-off simulate that extraction in place of the quad's schematic, and stop if it is missing. Other targets run one block's bench at typ: `frontend`, `quad`, `quad-skew`, `demux`, `eye`, `channel-check`. `make logic`
runs the logic bench (cocotb on Verilator around the phase model, then the Icarus reset test), described in
doc/logic.md. `make jtol-curve INPUTS=<corner file>` runs the model's jitter tolerance from 0.1 to 50 MHz and
draws the bathtub at lock from one corner's model inputs, as doc/model.md describes. `make model-inputs
CORNER=name` measures one corner's model inputs on the transistors (doc/timing.md).

Every bench runs at any corner of `leytra/sim.py` with `LEYTRA_CORNER=name .venv/bin/python3 benches/NAME.py`,
the crossed corners of doc/corners.md included. The sign-off benches are lane, blocks, pi, supply, tree, eye and
logic. Only `SIGNOFF PASS`, the last line of a sign-off run, means signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | leaf cells: device lists (`.dev`), and the xschem schematics and symbols generated from them |
| `rtl/` | the SystemVerilog logic and its package of parameters |
| `spice/` | hand-written levels above the cells (front end, clock path, deserializer, tree, lane), the channel ladder and the bench driver |
| `benches/` | the benches, as Python scripts that run ngspice decks |
| `leytra/` | the Python package: channel model, PRBS sources, measurements, bit map, lane bench circuits |
| `layout/` | the sampler quad's layout script (KLayout, the kit's PCells) |
| `signoff/` | the sign-off configurations (the lane's, and the drawn quad's), the locked limits and the pending list |
| `doc/` | design notes, the review table, design failures and plots |
| `tests/` | unit tests, with their inputs in `tests/cases/` |

The schematics in `cells/` are written by `tools/mksch.py` from the device lists, which carry the reason for
each size. Edit the `.dev` file and run `make schematics`.
