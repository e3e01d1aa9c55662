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
clean-clone CI run of commit 0ac27db, whose benches are those of this version, and the quad's own figures from the
run of signoff/sampler_quad.toml in the same CI run. The lane bench measures the model's inputs on the
transistors, lets the RTL lock on the model from reset at 0 ppm and applies the mean of the unwrapped code over
the lock windows. Model figures are estimates with 0.01 UI rms random jitter, the supply jitter that blocks
measures at the corner, and the worst of 20 seeded sampler offsets.

| Figure | typ | slow_hot | slow_cold | fast_cold | Source |
|---|---|---|---|---|---|
| Code applied to the lane | 55 | 52 | 56 | 57 | lane bench (model, RTL) |
| PRBS7 errors of bits compared | 0 of 128 | 0 of 128 | 0 of 128 | 0 of 128 | lane bench (schematic, quad extracted) |
| Eye at the data sampler input | 144.4 mVppd, 0.928 UI | 129.1 mVppd, 0.924 UI | 147.0 mVppd, 0.910 UI | 152.7 mVppd, 0.930 UI | lane bench (schematic, quad extracted) |
| Model eye against the lane's | 0.3% | 3.8% | 5.5% | 2.2% | lane bench (model against schematic, quad extracted) |
| D0 offset from the eye centre, lane against model | 0.49 ps | 1.14 ps | 0.95 ps | 0.21 ps | lane bench (schematic with the quad extracted, model) |
| Vote balance, lane against model | 0.077 | 0.640 | 0.573 | 0.410 | lane bench (schematic with the quad extracted, model) |
| Quad sampling skew, E0 after D0 and E1 after D1 | 31.72, 31.72 ps | 31.72, 31.72 ps | 31.74, 31.50 ps | 31.72, 31.72 ps | quad skew bench (extracted) |
| Statistical eye at 1e-12, no supply jitter | 113.5 mVppd | 98.1 mVppd | 111.9 mVppd | 121.5 mVppd | eye bench (model on the corner's CTLE and offsets) |
| Interpolator monotonic, largest step | 1, 2.71 ps | 1, 3.07 ps | 1, 3.05 ps | 1, 3.31 ps | pi bench (schematic) |
| Supply-tone jitter at the latch clock pins | 0.020 ps | 0.023 ps | 0.025 ps | 0.016 ps | supply bench (schematic, quad extracted, one mismatch sample) |
| Energy, analog blocks, clock buffers and tree | 14.26 pJ/bit | not run | not run | not run | blocks bench, an estimate at typ, where the specification holds energy (schematic, quad extracted) |
| Sampler quad power | 37.4 mW | 34.1 mW | 36.7 mW | 39.8 mW | blocks bench (extracted) |
| Largest npn13G2 Vbc, smallest tail Vce, worst of three states | 0.300 V, 0.606 V | 0.323 V, 0.522 V | 0.453 V, 0.417 V | 0.285 V, 0.709 V | blocks bench (schematic, quad extracted) |
| Largest npn13G2 Vce, worst of three states | 1.536 V | 1.452 V | 1.354 V | 1.644 V | blocks bench (schematic, quad extracted) |
| Lock time at +-200 ppm, jitter tolerance at 1 and 20 MHz, dither | 5.62 us, 0.73 UIpp, 0.55 UIpp, 6.6 codes | 5.62 us, 0.72 UIpp, 0.49 UIpp, 7.0 codes | 4.60 us, 0.70 UIpp, 0.38 UIpp, 6.6 codes | 5.62 us, 0.71 UIpp, 0.56 UIpp, 6.9 codes | blocks bench (model on the corner's transistor inputs) |

The sampler quad is 216.4 um by 172.9 um (37,416 um², as information). The specification asks for it to be drawn
in Magic. It is drawn instead by a KLayout script, `layout/sampler_quad.py`, that places the kit's PCells
(npn13G2, rppd, cmim, ptap1) and draws the wiring, because the kit's Magic device generators give npn13G2
layouts that the kit's own DRC deck refuses. Magic then extracts the drawn quad, through sign-off, for LVS and
for every bench. Its configuration (signoff/sampler_quad.toml) passes the kit's DRC deck with no violation, matches
its schematic in LVS (128 devices, 19 ports), and catches its planted layout fault (a crossed latch clock pair)
in LVS.

The logic bench (RTL in Verilator around the Python phase model) passes its 42 cases with 14 flagged time-outs
(no transitions, data stopping after activity and after lock, and offsets of 500 to 10000 ppm), measures five
word clocks of latency, locks at 5.624 us at +200 and -200 ppm, holds lock under 0.4 UIpp at 1 MHz after locking,
and shows no unknown output after reset in Icarus (doc/logic.md). The model's pull-in range is about +-375 ppm.
The channel loses 14.0 dB at 8 GHz (scikit-rf) and 14.02 dB (ladder AC), from `make channel-check` (model).

A lane run compares 128 bits, which says nothing about a low error rate. At the mean lock code the lane's edge
samples sit on the crossings, where a noiseless vote balance moves by about 0.5 a picosecond, so the vote balances
of lane and model differ by more than 0.5 at slow_hot and slow_cold and that row is listed as missed; the D0
offsets from the eye centre, the comparison that can show a timing error, agree within 1.2 ps at every corner.

The clean-clone CI run of commit 0ac27db (empty HOME, the system Python, `/usr/bin/time`, nothing else running)
took 64 minutes of wall time on 8 cores (3836 s) and 266 CPU minutes (15961 CPU s for all of .ci/run). All 914
unit tests passed. The lane's sign-off ended in SIGNOFF OPEN: 29 of 43 spec items passed, the 14 that failed are
exactly the leytra:spec rows of signoff/pending, and its planted fault was caught. The quad's sign-off passed
lock, pex, LVS and DRC and caught its layout fault, but ended in SIGNOFF FAIL, so the run failed: its two skew
rows were met (31.50 to 31.74 ps) but not judged as extracted, because the bench listed the retimer and its
cells, which have no layout, as its own. Commit 672ac0a makes the bench include those loads itself and list the
quad alone; `make netlists layout` and `signoff run signoff/sampler_quad.toml` on a fresh clone of it, with an empty HOME, ended in SIGNOFF PASS: DRC, LVS, pex, the two skew rows judged as extracted (the same 31.50 to 31.74 ps) and the layout fault caught, in 732 s of wall time. The whole .ci/run has not been run again on 672ac0a.
CPU seconds a corner in the run of 0ac27db (typ, slow_hot, slow_cold, fast_cold): lane 1382, 965, 1550, 1334;
blocks 1008, 786, 1321, 2134 (fast_cold with the hot stress ramps and two ramps tried again); pi 472, 454, 507,
531; supply 147, 131, 178, 179; tree 145, 139, 151, 158; eye 13, 20, 14, 17; quad skew 575, 475, 429, 460;
logic 44 once. The run is over the architecture's budget of about 250 CPU minutes with layout, flow and faults,
and lane, blocks and pi stay over their own budgets, which is listed (budget_benches): eight runs at once on this
machine's eight cores cost 30 to 45% more CPU a run than two to four at once (doc/failures.md, Bench budget,
third pass). Rows that are not met yet, and parts not built yet, are listed in `signoff/pending`, and the crossed
corners in doc/corners.md.

![Channel loss](doc/channel_loss.png)
![Eye at the data sampler input](doc/eye_typ.png)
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

`make layout` draws the sampler quad (build/layout/sampler_quad.gds) and `make extract` extracts it through sign-off (build/extracted/sampler_quad.spice); benches run outside sign-off simulate that extraction in place of the quad's schematic, and stop if it is missing. Other targets run one block's bench at typ: `frontend`, `quad`, `quad-skew`, `demux`, `eye`, `channel-check`. `make logic`
runs the logic bench (cocotb on Verilator around the phase model, then the Icarus reset test), described in
doc/logic.md. `make jtol-curve INPUTS=<corner file>` runs the model's jitter tolerance from 0.1 to 50 MHz and
draws the bathtub at lock from one corner's model inputs, as doc/model.md describes. `make model-inputs
CORNER=name` measures one corner's model inputs on the transistors (doc/timing.md).

Every bench runs at any corner of `leytra/sim.py` with `LEYTRA_CORNER=name .venv/bin/python3 benches/NAME.py`,
the crossed corners of doc/corners.md included. The sign-off benches are lane, blocks, stress, pi, supply, tree,
eye and logic. Only `SIGNOFF PASS`, the last line of a sign-off run, means signed off. `SIGNOFF OPEN` means that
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
