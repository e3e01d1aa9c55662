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

Every figure below comes from a schematic simulation: no layout is drawn yet. Transistor figures are at the
typical corner (tt, 2.5 V, 1.2 V, 27 degC) unless the row says otherwise, and each names the bench that made it.

| Figure | Value | Source |
|---|---|---|
| PRBS7 errors through the channel, whole transistor lane | 0 of 160 bits compared | sign-off run, lane bench at typ, code 22 (schematic) |
| Eye at the data sampler input | 155 mVppd, 0.92 UI | same run (schematic) |
| Same at slow_hot and slow_cold (corners not closed) | 77 of 224 and 144 of 336 bits wrong; eye 139 mVppd, 0.93 UI and 160 mVppd, 0.90 UI | sign-off run, lane bench (schematic) |
| Slips of the edge samples under the bit map | 0 | same run at typ (schematic) |
| D0 capture instant after the I interpolator's crossing | 11.9 ps | same run, capture search (schematic) |
| Interpolator monotonic, largest step | 1 at every corner; 2.64 ps typ, 3.56 ps worst (slow_hot) | sign-off run, pi bench (schematic) |
| Tree PRBS errors | 0 of 256 bits at typ and fast_cold, 45 at slow_cold | sign-off run, tree bench (schematic) |
| Energy, analog blocks, clock buffers and CMOS tree | 13.86 pJ/bit (AVDD25 86.4 mA, DVDD12 switching 5.7 mW) | sign-off run, blocks bench at typ (schematic) |
| Channel loss at 8 GHz | 14.0 dB (scikit-rf), 14.02 dB (ladder AC) | `make channel-check` (model) |

The lane run compares 160 bits, which says nothing about a low error rate. The vote balance at the applied
code is +1 (every edge sample votes early), as a noiseless run at a fixed code must show unless it sits on the
crossing. Rows that are not met yet, and parts not built yet, are listed in `signoff/pending`.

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
bathtub at lock from one corner's model inputs, as doc/model.md describes.

The project needs the `signoff` tool, ngspice, xschem, Verilator, Icarus Verilog and the IHP SG13G2 kit under
`$PDK_ROOT`. `.ci/run` installs the Python packages (NumPy, SciPy, scikit-rf, matplotlib, pytest, cocotb) in a
virtual environment. Only
`SIGNOFF PASS`, the last line of a sign-off run, means signed off. `SIGNOFF OPEN` means that everything that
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
