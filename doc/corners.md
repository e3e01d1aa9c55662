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

Tree bench (`benches/tree.py`), schematic, with the second buf_1 on the data inputs and both 1 GHz phases from c1,
one run a crossing from `SIGNOFF_DIR=RUN_FOLDER LEYTRA_CORNER=NAME python3 benches/tree.py`. The converter's delay
misses its row at every crossing, and its duty cycle misses at fast_hot_low and fast_slow_passives (Converters and
deserializer tree, Crossed corners).

| Crossing | Errors of bits | Converter delay | Duty cycle | First-stage margin | 1 GHz edge margin | CPU s |
|---|---|---|---|---|---|---|
| slow_cold_high | 0 of 256 | 260 to 270 ps | 0.4857 to 0.5044 | 197 ps | 182 ps | 334 |
| fast_hot_low | 0 of 256 | 203 to 227 ps | 0.5251 to 0.5354 | 192 ps | 156 ps | 443 |
| slow_fast_passives | 0 of 256 | 336 to 355 ps | 0.4703 to 0.4863 | 188 ps | 119 ps | 330 |
| fast_slow_passives | 0 of 256 | 187 to 219 ps | 0.5345 to 0.5494 | 196 ps | 135 ps | 306 |

slow_cold_high had 10 of 256 wrong, all ones lost in slots 1, 3 and 5. The 1 GHz complement k1b was driven from
the divider's inner node and rose 51 to 59 ps before k1 fell, so the first tree_demux's late latch fed its old 0
back while its input was still open. With both phases taken from c1 every crossing reads every bit.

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

## Supply

Supply bench (`benches/supply.py`), schematic, clock path at code 8 into the quad with the 50 mVpp, 250 MHz tone on
AVDD25 ahead of the bond wire. Each crossing was run once as
`SIGNOFF_DIR=/work/runs/xblk/supply_<crossing> LEYTRA_CORNER=<crossing> python3 benches/supply.py`. The
supply_jitter row allows 3 ps pp.

| Crossing | jitter_pp_ps | D0, E0 shift (ps pp) | ripple_mvpp | sensitivity_ps_per_mv | Clock swing D0, E0 (mVppd) | Quiet residual D0, E0 (ps) | supply_cpu_s |
|---|---|---|---|---|---|---|---|
| slow_cold_high | 0.015 | 0.015, 0.014 | 14.85 | 0.0010 | 667, 653 | 0.477, 0.534 | 690 |
| fast_hot_low | 0.020 | 0.020, 0.019 | 14.81 | 0.0014 | 511, 500 | 0.179, 0.122 | 584 |
| slow_fast_passives | 0.016 | 0.015, 0.016 | 15.02 | 0.0011 | 538, 524 | 0.316, 0.340 | 655 |
| fast_slow_passives | 0.019 | 0.019, 0.017 | 14.61 | 0.0013 | 657, 644 | 0.327, 0.314 | 558 |

Every crossing meets the row by a factor of 150 or more, as the sign-off corners do (0.006 to 0.022 ps). The
shift is largest at fast_hot_low, where the clock swing at the latch pins is lowest. The ripple on the die is 14.61
to 15.02 mVpp, against 14.62 to 15.03 mVpp at the sign-off corners.

## Sampler quad and retimer

Quad bench (`benches/quad.py`), schematic with estimated wire loads, 72 bits of PRBS7 with D0 at the eye centre.
Each crossing was run once as
`SIGNOFF_DIR=/work/runs/xblk/quad_<crossing> LEYTRA_CORNER=<crossing> python3 benches/quad.py`. Every retiming
stage must keep 20 ps of setup and hold, and E0 must capture a quarter period (31.25 ps) after D0 to within the
2 ps that I and Q may differ.

| Crossing | D0, D1 errors | Retimed errors (r0, s0, r1, s1) | D0 capture after I | E0 after D0 | Quad clock-to-q | Retimer clock-to-q | Smallest retiming margin | CPU s |
|---|---|---|---|---|---|---|---|---|
| slow_cold_high | 0, 0 of 60 | 0, 0, 0, 0 | 9.95 ps | 29.30 ps | 12.92 ps | 15.93 ps | 34.25 ps (E0 hold on I) | 658 |
| fast_hot_low | 0, 0 of 60 | 0, 0, 0, 0 | 11.03 ps | 29.80 ps | 11.01 ps | 13.09 ps | 34.61 ps (E0 hold on I) | 529 |
| slow_fast_passives | 0, 0 of 60 | 0, 0, 0, 0 | 10.37 ps | 29.54 ps | 11.96 ps | 14.20 ps | 34.41 ps (E0 hold on I) | 425 |
| fast_slow_passives | 0, 0 of 60 | 0, 0, 0, 0 | 10.63 ps | 29.55 ps | 11.93 ps | 14.71 ps | 34.48 ps (E0 hold on I) | 816 |

No crossing shows an error, a slip or a retiming margin under 34 ps. E0 captures 29.30 to 29.80 ps after D0,
which is 1.45 to 1.95 ps short of a quarter period and close to the 2 ps limit, as at typ (29.3 ps). Its cause is
the one the sampler quad notes give under Results: the I side's local buffer drives the retimer's clock pairs and
the Q side's dummy does not.

## Deserializer

Divider and deserializer bench (`benches/demux.py`), schematic with estimated wire loads and the real
cml_to_cmos loads. Each crossing was run once as
`SIGNOFF_DIR=/work/runs/xblk/demux_<crossing> LEYTRA_CORNER=<crossing> python3 benches/demux.py`, and
fast_slow_passives later the same way with the run folder /work/runs/xcorner/demux_fast_slow_passives. The setup and
hold margins are counted from each stage's own capture offset, and the headroom figures cover every npn13G2 of
the deserializer after its first 0.3 ns.

| Crossing | Wrong bits | Divider c4, c2 delay | Deserializer current | demux_4g setup, hold | demux_2g setup, hold | Output window | Smallest tail Vce | Largest Vce | Largest Vbc | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold_high | 0 of 144 | 19.65, 44.02 ps | 33.41 mA | 90.27, 34.54 ps | 126.5, 122.8 ps | 212.3, 287.4 ps | 0.686 V | 1.390 V | 0.340 V | 730 |
| fast_hot_low | 0 of 144 | 17.69, 36.59 ps | 29.87 mA | 93.88, 30.98 ps | 131.7, 117.6 ps | 217.1, 282.5 ps | 0.559 V | 1.378 V | 0.256 V | 935 |
| slow_fast_passives | 0 of 144 | 17.89, 37.63 ps | 31.1 mA | 92.16, 32.69 ps | 126.6, 122.8 ps | 217.5, 282.1 ps | 0.469 V | 1.236 V | 0.400 V | 907 |
| fast_slow_passives | 0 of 144 | 19.14, 42.83 ps | 32.33 mA | 92.87, 31.98 ps | 131.2, 118.0 ps | 211.9, 287.7 ps | 0.566 V | 1.534 V | 0.329 V | 1120 |

Every crossing divides from its initial condition, follows the bit map with no wrong bit, and keeps at least
30 ps of margin at every stage, the smallest being demux_4g's hold, which the bench's launch exactly on Ib makes
the harsher case. One crossing misses a rule. At slow_fast_passives a tail of the divider's first toggle
(`xdes.xdiv.x2.xq7`) has a Vbc of 0.400 V, over the 0.35 V rule, with a Vce of 0.469 V. This is the low-supply,
cold case of the vbc_max row at slow_cold (0.504 V in the divider, retimer and quad tails with the committed
cells): the tail collector sits two Vbe below AVDD25. At slow_cold_high the largest Vbc, 0.340 V in a demux_4g
latch (`xdes.xd4_r0.x5.xq2`), is 10 mV under the rule.

At fast_slow_passives (ff devices, wcs passives, 2.625 V, 100 degC) the largest Vce is 1.534 V, in the divider
(`xdes.xdiv.x4.xq4`), and the largest Vbc 0.329 V in the same demux_4g latch as at slow_cold_high.
Its smallest Vce outside a tail, 0.251 V, sits in a demux_2g latch device (`xdes.xd2_s0a.x6.xq1`), which no tail
rule covers.

## Front end

Front-end bench (`benches/frontend.py`), schematic with junction areas and estimated wire loads. The eye is the
CTLE output loaded by the four sampler data pairs, PRBS7 from the 400 mVppd driver through the channel, with the
tone on AVDD25. It covers 135 bits after 3.5 ns of settling. The headroom figures are from the operating point
with the driver holding a one. Each crossing was run once as
`SIGNOFF_DIR=/work/runs/xcorner/fe2_<crossing> LEYTRA_CORNER=<crossing> python3 benches/frontend.py`, with the
driver on the quiet reference and a largest time step of 0.5 ps. The time is the wall time of the single-threaded
run.

| Crossing | Eye height | Eye width | CTLE current | Front-end Vce min / max | Front-end Vbc max | AVDD25 ripple | Time |
|---|---|---|---|---|---|---|---|
| slow_cold_high | 155.2 mVppd | 0.877 UI | 5.288 mA | 0.736 / 1.384 V | 0.238 V | 16.5 mVpp | 31 s |
| fast_hot_low | 134.9 mVppd | 0.917 UI | 4.733 mA | 0.649 / 1.333 V | 0.190 V | 17.5 mVpp | 33 s |
| slow_fast_passives | 127.4 mVppd | 0.918 UI | 4.925 mA | 0.772 / 1.191 V | 0.198 V | 17.6 mVpp | 37 s |
| fast_slow_passives | 172.0 mVppd | 0.875 UI | 5.123 mA | 0.612 / 1.527 V | 0.232 V | 16.4 mVpp | 44 s |

Every crossing now has an eye and meets the Vce and Vbc rules. The smallest eye, 127.4 mVppd at
slow_fast_passives, is lower than the 133.5 mVppd of slow_hot, the smallest of the sign-off corners
(doc/frontend.md).

Earlier runs of this bench stood the driver on a reference that no source defined (doc/failures.md). With the
driver tied, fast_slow_passives still stopped at 8.1375 ns with "Timestep too small" at the bias cell's reference
emitter (`xbias.eref`), exactly where the driver's data source starts a falling edge after seven ones. A rerun that
saved the bias cell's nodes shows them smooth up to the stop: `vbias` and the emitter move by about 1 mV over the
last 25 ps, and the devices' temperature nodes stay still. Moving every breakpoint of the data source 0.12 ps later
moved the stop with it, again with a last step of 1.25e-24 s. With a largest step of 0.5 ps instead of 1 ps the
run goes through at every crossing and every sign-off corner, and at typ the eye moves by 0.2 mV. The cause of the
stop is not found, so the smaller step is a workaround, not a fix.
