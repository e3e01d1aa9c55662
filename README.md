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
the sign-off run of the clean-clone CI run of this version (`signoff run signoff/leytra.toml`), unless a row
says otherwise. The lane bench measures the model's inputs on the transistors, lets the RTL lock on the model from
reset at 0 ppm and applies the code it holds at lock. Model figures are estimates with 0.01 UI rms random jitter,
an assumed 3 ps pp of supply jitter and the worst of 20 seeded sampler offsets.

| Figure | typ | slow_hot | slow_cold | fast_cold | Source |
|---|---|---|---|---|---|
| Code at lock (RTL on the model) | 54 | 54 | 57 | 57 | lane bench (model, RTL) |
| PRBS7 errors of bits compared | 0 of 136 | 0 of 136 | 0 of 136 | 0 of 136 | lane bench (schematic) |
| Eye at the data sampler input | 154.0 mVppd, 0.918 UI | 129.8 mVppd, 0.929 UI | 144.2 mVppd, 0.908 UI | 156.0 mVppd, 0.922 UI | lane bench (schematic) |
| Model eye against the lane's | 4.0% | 1.7% | 1.2% | 2.8% | lane bench (model against schematic) |
| Vote balance, lane and model | +1.00, +0.92 | -0.38, -0.52 | -0.88, -0.55 | -1.00, -0.94 | lane bench (schematic, model) |
| Energy from the lane's own supplies | 13.41 pJ/bit | 12.15 pJ/bit | 13.00 pJ/bit | 14.49 pJ/bit | lane bench (schematic) |
| Interpolator monotonic, largest step | 1, 2.66 ps | 1, 3.03 ps | 1, 3.08 ps | 1, 3.30 ps | pi bench (schematic) |
| Interpolator swing | 329 mVppd | 216 mVppd | 314 mVppd | 409 mVppd | pi bench (schematic) |
| Supply-tone jitter at the latch clock pins | 0.015 ps | 0.029 ps | 0.017 ps | 0.012 ps | supply bench (schematic) |
| Tree PRBS errors | 0 of 256 | 0 of 256 | 0 of 256 | 0 of 256 | tree bench (schematic) |
| Tree first stage, smaller of setup and hold; k2 duty cycle | 231 ps, 0.477 | 215 ps, 0.447 | 219 ps, 0.404 | 239 ps, 0.501 | tree bench (schematic) |
| Converter delay, duty cycle | 245 ps, 0.500 to 0.514 | 316 ps, 0.487 to 0.502 | 363 ps, 0.452 to 0.484 | 203 ps, 0.519 to 0.531 | tree bench, edges as slow as the slow_cold lane's (schematic) |
| Energy, analog blocks, clock buffers and tree | 14.25 pJ/bit | 12.92 pJ/bit | 13.67 pJ/bit | 15.40 pJ/bit | blocks bench, an estimate from operating points and the tree transient (schematic) |
| Largest npn13G2 Vbc, smallest tail Vce | 0.300 V, 0.606 V | 0.323 V, 0.522 V | 0.455 V, 0.416 V | 0.271 V, 0.709 V | blocks bench (schematic) |
| Largest npn13G2 Vce; at 2.625 V, 100 degC, ff, bcs | 1.434 V; 1.594 V | 1.361 V | 1.354 V | 1.507 V | blocks bench (schematic) |
| Lock time at +-200 ppm, jitter tolerance at 1 and 20 MHz, dither | 5.62 us, 0.71 UIpp, 0.52 UIpp, 6.7 codes | 5.62 us, 0.63 UIpp, 0.38 UIpp, 7.7 codes | 5.62 us, 0.72 UIpp, 0.44 UIpp, 7.7 codes | 5.62 us, 0.70 UIpp, 0.50 UIpp, 7.3 codes | blocks bench (model on the corner's transistor inputs) |

The logic bench (RTL in Verilator around the Python phase model) passes its 26 cases, flags the no-transition and
out-of-range time-outs (1000, 2000 and 10000 ppm), measures five word clocks of latency, locks at 5.624 us at
+200 and -200 ppm, and shows no unknown output after reset in Icarus. The model's jitter tolerance on the typical
test inputs is 0.711 UIpp at 1 MHz and 0.535 UIpp at 20 MHz, with 6.86 codes of dither (doc/model.md). The
channel loses 14.0 dB at 8 GHz (scikit-rf) and 14.02 dB (ladder AC), from `make channel-check` (model).

A lane run compares 136 to 144 bits, which says nothing about a low error rate. The vote balance of a noiseless
run at a fixed code sits at +1 or -1 unless the edge samples land on the crossings. The model's latch aperture is
measured on the lane's own PRBS7 through the channel (doc/model.md), and the lane's and the model's balances now
agree within 0.34 at every corner. The slow_cold lane used to lose one bit of 136 at the tree's first flip-flops,
whose clock k2 was high for only 176 ps there; the tree's clock drivers are now stronger (doc/failures.md).

The clean-clone CI run of this version took 93 minutes of wall time on 8 cores (about 524 CPU minutes), with an
empty HOME and nothing else running. Its sign-off ended in SIGNOFF OPEN: 30 of 40 spec items and the planted fault
passed, and the ten items that failed (converter_delay, converter_duty_low, converter_duty_high, vbc_max and the six
flow rows) are exactly the leytra:spec rows of signoff/pending. CPU seconds a corner (typ, slow_hot, slow_cold,
fast_cold): lane 2647, 2283, 3376, 3279; blocks 2449, 1985, 2784, 2654; pi 1478, 1379, 1231, 1256; supply 653,
625, 783, 810; tree 400, 358, 356, 395; logic 68 once. Rows that are not met yet, and parts not built yet, are listed
in `signoff/pending`, and the crossed corners in doc/corners.md.

![Channel loss](doc/channel_loss.png)
![Eye at the data sampler input](doc/eye_typ.png)

## Use

Two commands cover the usual work:

- `make lane` builds the netlists and runs the lane bench at the typical corner, printing its figures.
- `make test` is the check that CI runs: unit tests, then `signoff run` on each configuration in `signoff/`,
  then the open items.

Other targets run one block's bench at typ: `frontend`, `quad`, `demux`, `channel-check`. `make logic` runs the
logic bench (cocotb on Verilator around the phase model, then the Icarus reset test), described in doc/logic.md.
`make jtol-curve INPUTS=<corner file>` runs the model's jitter tolerance from 0.1 to 50 MHz and draws the
bathtub at lock from one corner's model inputs, as doc/model.md describes. `make model-inputs CORNER=name`
measures one corner's model inputs on the transistors (doc/timing.md).

Every bench runs at any corner of `leytra/sim.py` with `LEYTRA_CORNER=name python3 benches/NAME.py`, the crossed
corners of doc/corners.md included. The sign-off benches are lane, blocks, pi, supply, tree and logic.

The project needs the `signoff` tool, ngspice, xschem, Verilator, Icarus Verilog and the IHP SG13G2 kit under
`$PDK_ROOT`. `.ci/run` installs the Python packages (NumPy, SciPy, scikit-rf, matplotlib, pytest, cocotb) in a
virtual environment. Only `SIGNOFF PASS`, the last line of a sign-off run, means signed off. `SIGNOFF OPEN` means that everything that
failed is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | leaf cells: device lists (`.dev`), and the xschem schematics and symbols generated from them |
| `rtl/` | the SystemVerilog logic and its package of parameters |
| `spice/` | hand-written levels above the cells (front end, clock path, deserializer, tree, lane), the channel ladder and the bench driver |
| `benches/` | the benches, as Python scripts that run ngspice decks |
| `leytra/` | the Python package: channel model, PRBS sources, measurements, bit map, lane bench circuits |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes, the review table, design failures and plots |
| `tests/` | unit tests, with their inputs in `tests/cases/` |

The schematics in `cells/` are written by `tools/mksch.py` from the device lists, which carry the reason for
each size. Edit the `.dev` file and run `make schematics`.
