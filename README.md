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

Every figure below comes from a schematic simulation (no layout is drawn yet) at the typical corner (tt, 2.5 V,
1.2 V, 27 degC), from the sign-off run named in each row.

| Figure | Value | Source |
|---|---|---|
| PRBS7 errors through the channel, transistor lane | see below | lane bench, `make lane` |
| Eye at the data sampler input | see below | lane bench |
| Interpolator monotonic, largest step | 1, 2.63 ps | pi bench at typ |
| Tree PRBS errors / bits | 0 / 256 | tree bench at typ |
| Channel loss at 8 GHz | 14.0 dB (scikit-rf), 14.02 dB (ladder AC) | `make channel-check` (model) |

The short lane run compares a few hundred bits, which proves nothing about a low error rate. Rows that are
not met yet, and parts not built yet, are listed in `signoff/pending`.

![Channel loss](doc/channel_loss.png)

## Use

Two commands cover the usual work:

- `make lane` builds the netlists and runs the lane bench at the typical corner, printing its figures.
- `make test` is the check that CI runs: unit tests, then `signoff run` on each configuration in `signoff/`,
  then the open items.

Other targets run one block's bench at typ: `frontend`, `quad`, `demux`, `channel-check`.

The project needs the `signoff` tool, ngspice, xschem and the IHP SG13G2 kit under `$PDK_ROOT`. `.ci/run`
installs the Python packages (NumPy, SciPy, scikit-rf, matplotlib, pytest) in a virtual environment. Only
`SIGNOFF PASS`, the last line of a sign-off run, means signed off. `SIGNOFF OPEN` means that everything that
failed is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | leaf cells: device lists (`.dev`), and the xschem schematics and symbols generated from them |
| `spice/` | hand-written levels above the cells (front end, clock path, deserializer, tree, lane), the channel ladder and the bench driver |
| `benches/` | the benches, as Python scripts that run ngspice decks |
| `leytra/` | the Python package: channel model, PRBS sources, measurements, bit map, lane bench circuits |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes, the review table, design failures and plots |
| `tests/` | unit tests, with their inputs in `tests/cases/` |

The schematics in `cells/` are written by `tools/mksch.py` from the device lists, which carry the reason for
each size. Edit the `.dev` file and run `make schematics`.
