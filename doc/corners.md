# Crossed corners

The sign-off corners pair slow devices with the low supply and fast devices with the high one. The ranges also
allow the crossings below, and each block's shortest bench is run once at each of them outside sign-off. They are
in `leytra/sim.py` as `CROSSED` and are chosen with `LEYTRA_CORNER=name`.

| Crossing | Devices | Passives | AVDD25, DVDD12 | Temperature |
|---|---|---|---|---|
| slow_cold_high | ss, hbt wcs | wcs | 2.625 V, 1.26 V | -20 degC |
| fast_hot_low | ff, hbt bcs | bcs | 2.375 V, 1.14 V | 100 degC |
| slow_fast_passives | ss, hbt wcs | bcs | 2.375 V, 1.14 V | -20 degC |
| fast_slow_passives | ff, hbt bcs | wcs | 2.625 V, 1.26 V | 100 degC |

## Converters and tree

Tree bench (`benches/tree.py`), schematic, with the converter's transimpedance stage and the edge-triggered first
stage, one run a crossing from `SIGNOFF_DIR=RUN_FOLDER LEYTRA_CORNER=NAME python3 benches/tree.py`. The
converter's delay misses its row at every crossing, and its duty cycle misses at fast_hot_low and
fast_slow_passives (Converters and deserializer tree, Crossed corners).

| Crossing | Errors of bits | Converter delay | Duty cycle | 1 GHz edge margin |
|---|---|---|---|---|
| slow_cold_high | 10 of 256 | 259 to 270 ps | 0.4862 to 0.5045 | 158 ps |
| fast_hot_low | 0 of 256 | 203 to 227 ps | 0.5250 to 0.5355 | 133 ps |
| slow_fast_passives | 0 of 256 | 336 to 356 ps | 0.4701 to 0.4862 | 168 ps |
| fast_slow_passives | 0 of 256 | 187 to 219 ps | 0.5342 to 0.5493 | 115 ps |

slow_fast_passives, which failed with the previous converter's duty cycle of 0.59, now reads every bit. At
slow_cold_high ten bits are wrong, all in slots 1, 3 and 5 of their lines, while the first flip-flops' outputs are
right, so the cause is in the later tree stages and is not found yet. It stays in signoff/pending under
`corners_tree`.

## Interpolator

Pi bench (`benches/pi.py`), schematic, one run at each crossing on commit 5a41451 with
`SIGNOFF_DIR=RUN_FOLDER LEYTRA_CORNER=NAME python3 benches/pi.py`. As at the sign-off corners
(doc/clock_path.md), the run sweeps all 64 codes and takes 76 steps through the control latches. The rows are
pi_monotonic and pi_max_step (at most 4 ps), and the bench's own checks ask for every step within 0.5 ps of its end
phases and a settle drift of at most 0.1 ps. The four-code steps (16 to 20, 20 to 24) are those of the walk from 8
to 40.

| Crossing | Monotonic | Largest step | Smallest step | INL | Largest excursion | Settle drift |
|---|---|---|---|---|---|---|
| slow_cold_high | 1 | 3.09 ps (63 to 0) | 1.32 ps | 1.86 ps | 0.33 ps (20 to 24) | 0.060 ps (code 20) |
| fast_hot_low | 1 | 3.15 ps (37 to 38) | 1.35 ps | 2.13 ps | 0.21 ps (20 to 24) | 0.022 ps (code 56) |
| slow_fast_passives | 1 | 2.89 ps (52 to 53) | 1.34 ps | 2.03 ps | 0.33 ps (16 to 20) | 0.072 ps (code 20) |
| fast_slow_passives | 1 | 2.57 ps (63 to 0) | 1.50 ps | 1.46 ps | 0.35 ps (16 to 20) | 0.022 ps (code 20) |

| Crossing | Write pulse after the `wclk` edge | Swing | AVDD25 current of the bench | CPU time |
|---|---|---|---|---|
| slow_cold_high | 110 to 428 ps | 321 mVppd | 47.9 mA | 1384 s |
| fast_hot_low | 95 to 371 ps | 326 mVppd | 51.8 mA | 1257 s |
| slow_fast_passives | 131 to 516 ps | 290 mVppd | 48.3 mA | 1270 s |
| fast_slow_passives | 86 to 327 ps | 395 mVppd | 53.0 mA | 1330 s |

Every crossing meets both rows and both of the bench's checks. No step is larger than the 3.30 ps of fast_cold,
and the settle drift stays under the 0.1 ps that slow_hot misses. The passives' corner moves the swing.
slow_fast_passives differs from slow_cold only in its bcs passives and swings 290 mVppd against 314. The write
pulse closes latest at slow_fast_passives, 516 ps after the `wclk` edge, which is still earlier than slow_cold's
529 ps.

## CML headroom

Blocks operating point (the headroom part of `benches/blocks.py`), schematic, on the coupled latch clocks that
doc/failures.md describes. Those cells are held back from the lane until its start-up takes them, so these
figures belong to that version and not to the committed cells.

| Crossing | vbc_max | tail_vce_min | vce_max | lv_max |
|---|---|---|---|---|
| slow_cold_high | 0.315 V | 0.810 V | 1.417 V | 1.260 V |
| fast_hot_low | 0.262 V | 0.739 V | 1.332 V | 1.140 V |
| slow_fast_passives | 0.285 V | 0.584 V | 1.322 V | 1.140 V |
| fast_slow_passives | 0.314 V | 0.742 V | 1.547 V | 1.260 V |

Every figure is inside its rule. The smallest interpolator Vce, 0.197 V at fast_slow_passives, sits in a steering
switch, which no tail rule covers.

## Not run

The pi, quad, demux, front-end and supply benches have not been run at the crossings yet. The pi bench costs 23
to 28 CPU minutes a corner, and the four sign-off corners came first. They are listed in signoff/pending under
`corners_pending`.
