# Headroom of the CML stacks

Every CML latch in the lane (sampler quad, retimer, divider and both demultiplexers) stacks a data pair over a
clock pair over a tail unit. The tail base sits on vbias, which is one Vbe plus the 0.09 V drop of the unit emitter
resistor above ground. For a tail Vbc + Vce = Vbe, so the Vbc limit of +0.35 V asks for a tail Vce of at least
Vbe - 0.35 V, about 0.52 V with the card's 0.87 V at slow_cold. The tail collector is the clock pair's emitter, so
the level of the clock pair bases sets it.

## Clock level

In the first lane each latch clock came from an emitter follower on a CML clock buffer. That puts the clock pair
bases one follower Vbe and half a clock swing below AVDD25, and the tails two Vbe and half a swing below it. At
slow_cold this left the tails 0.39 V of Vce and 0.48 V of Vbc. A smaller swing and more emitters gain about 0.1 V
at most, which is not enough.

The latch clocks are now AC coupled. Each follower drives its latch clock net through a cap_cmim of 0.4 to 1.35 pF,
about ten times the clock pairs it feeds, and a 4 kohm rppd to a local clock bias holds the net's DC level. The
bias is the emitter of a diode-connected npn13G2 (Nx=2) from AVDD25, loaded by about 100 uA of rppd to ground and a
cap_cmim. The clock pair bases therefore sit one Vbe at 50 uA an emitter below the rail, with no swing term. The
high-pass corner lies between 35 and 90 MHz, far under the 2 GHz of the slowest clock.

Each cell that holds latches has its own bias diode: sampler_quad, retimer, divider, each demux_4g and each
demux_2g, 15 in the lane. They add about 1.5 mA to AVDD25.

Note that the coupling caps hold the clock's mean at the operating point. A bench that starts a clock from one side
leaves them charged off centre, and the offset decays with the 4 ns time constant of the bias resistor. The quad
and demux benches start their clocks at the mid level, and the demux bench gives the 4 GHz coupled clock the same
start state as c4. The lane starts from the AVDD25 ramp with the clocks at mid level, so it is not affected.

## Voltage sum at slow_cold

The worst stack is a retimer latch (ss, wcs, -20 degC). We take the half tone off the rail, which is the level
the blocks operating point is taken at (2.35 V):

| Term | V |
|---|---|
| AVDD25 | 2.375 |
| half the tone | -0.025 |
| bias diode Vbe at 50 uA an emitter | -0.829 |
| base current through the 4 kohm bias resistor | -0.016 |
| clock pair Vbe at 0.125 mA an emitter | -0.849 |
| tail unit emitter resistor | -0.091 |
| leaves tail Vce | 0.564 |

The tail base sits at vbias, 0.962 V (Vbe 0.870 V plus 0.091 V), and its collector at 0.656 V, so the tail Vbc is
+0.306 V. The clock pair sits 0.13 to 0.16 V forward on its collector at DC (its collector is the data pairs'
emitter node, 1.36 to 1.50 V) and reaches about +0.29 V at the top of the coupled clock.

These node voltages come from the blocks operating point of the whole lane at slow_cold (schematic), run with the
operating point part of `benches/blocks.py`.

## Results

The figures below come from the operating point part of `benches/blocks.py` (the whole lane on schematics, AVDD25
raised from zero, clocks at their mid level), run alone at each corner. Note that the ramp's last point is 2.35 V
at the slow corners and 2.6 V at fast_cold, 25 mV under the corner's supply, because it steps by 50 mV.

| Corner | vbc_max_v | tail_vce_min_v | vce_max_v | lv_max_v | Worst Vbc among the latch cells |
|---|---|---|---|---|---|
| typ | 0.291 | 0.819 | 1.373 | 1.200 | 0.278 (quad data and hold pairs) |
| slow_hot | 0.290 | 0.761 | 1.279 | 1.140 | 0.290 (quad data and hold pairs) |
| slow_cold | 0.313 | 0.564 | 1.239 | 1.140 | 0.313 (quad data and hold pairs), tails 0.306 |
| fast_cold | 0.270 | 0.853 | 1.466 | 1.260 | 0.257 (quad) |
| slow_cold, first lane | 0.480 | 0.391 | 1.239 | 1.140 | 0.480 (divider tails) |

A later slow_cold run of the operating-point part alone, at the true 2.375 V with the coupled cells back in the
lane and the current converter, read vbc_max_v 0.321 (converter and interpolator core), tail_vce_min_v 0.468 (a
converter tail), vce_max_v 1.354 and lv_max_v 1.140. The latch cells' worst Vbc was 0.314 V (quad), with the
retimer at 0.311 V and the divider at 0.274 V. The run called the blocks bench's own operating-point functions
from a short script, so the power, tree and stress parts were not run (212 CPU-s).

Where vbc_max_v is above the latch cells' figure it comes from the interpolator slices (pi_slice), and vce_max_v
comes from the clock inputs at every corner. The smallest tail Vce outside slow_cold is the bias cell's standing
sink, a diode at one Vbe.

The clock pairs sit 0.11 to 0.16 V forward on their collectors at DC at every corner (slow_cold 0.13 to 0.16 V,
slow_hot 0.11 to 0.14 V, fast_cold 0.11 to 0.13 V), because both the bias and the data pairs' emitters hang one
Vbe below the rail. The coupled clock adds about 0.13 V at its top.

At the stress point (ff, bcs devices, 100 degC, DVDD12 at 1.26 V) the same operating point gives vce_max_v 1.581
(the clock inputs' tails), vbc_max_v 0.268 (pi_slice) and lv_max_v 1.260. Among our cells the largest Vce is 1.566 V
on the CTLE's split tails and 1.526 V in the quad, and the latch cells stay at or under 1.47 V. That point was
reached at 2.6 V, the ramp's last step, so each Vce there would be about 25 mV higher at 2.625 V. The clock inputs'
tails would then reach about 1.61 V, over the card's 1.6 V, and the CTLE tails about 1.59 V.

## Crossed corners

The crossed corners of `leytra/sim.py` were run once with the same operating point, outside sign-off.

| Case | vbc_max_v | tail_vce_min_v | vce_max_v | lv_max_v |
|---|---|---|---|---|
| slow_cold_high (ss, wcs, 2.625 V, -20 degC) | 0.315 (quad data and hold pairs) | 0.810 | 1.417 (clock inputs) | 1.260 |
| slow_fast_passives (ss, bcs passives, wcs HBT card, 2.375 V, -20 degC) | 0.285 (retimer tails) | 0.584 | 1.322 (bias reference) | 1.140 |
| fast_hot_low (ff, bcs, 2.375 V, 100 degC) | 0.262 (pi_slice) | 0.739 | 1.332 (clock inputs) | 1.140 |
| fast_slow_passives (ff, wcs passives, bcs HBT card, 2.625 V, 100 degC) | 0.314 (pi_slice), 0.308 in the quad | 0.742 | 1.547 (clock inputs) | 1.260 |

As at the table corners, the crossed runs end their ramp 25 mV under the named supply.

The quad bench was not run at the crossed corners.

## Function

The short block benches were run again on the coupled cells (schematic). The quad bench takes about 12 CPU minutes
a corner and the demux bench about 14.

| Figure | typ | slow_cold |
|---|---|---|
| quad: D0 capture after the I crossing | 10.3 ps | 10.2 ps |
| quad: E0 after D0 | 29.3 ps | 29.1 ps |
| quad: D0 and D1 errors, retimed stream errors | 0 of 60, 0 | 0 of 60, 0 |
| quad: retimer clock-to-q, spread of the retimed outputs | 14.5 ps, 3.0 ps | 16.2 ps, 3.2 ps |
| quad: smallest retiming setup or hold margin | 34.2 ps | 33.9 ps |
| demux: divider divides, c4 and c2 delay | yes, 18.2 ps and 41.3 ps | yes, 19.8 ps and 46.2 ps |
| demux: deserializer bits, wrong | 144, 0 | 144, 0 |
| demux: demux_4g setup, hold margin | 89.6 ps, 32.9 ps | 89.0 ps, 33.2 ps |
| demux: demux_2g setup, hold margin | 128.5 ps, 118.7 ps | 126.2 ps, 120.4 ps |
| demux: largest Vbc in the transient after 0.3 ns | 0.314 V, a demux_4g clock pair | 0.358 V, a demux_4g clock pair |

Every retiming margin stays above 20 ps with the 7.8 ps of a four-code step taken off. The quad and demux benches
were not run at slow_hot or fast_cold, where the headroom figures above come from the operating point alone.

The demux bench reports the largest Vbc over its whole transient, and at slow_cold a demux_4g clock pair reaches
+0.358 V at the top of its clock. That is 8 mV over the limit that the blocks operating point holds, which sees the
clock pair at its DC level (+0.16 V). A bias 20 mV lower would cover it and still leave the tails under +0.33 V at
DC, but it has not been run.

## Power

The 15 bias diodes take 2.1 mA of AVDD25 at typ (88.5 mA against 86.4 mA before, from the same operating point).
With the tree's 5.7 mW of DVDD12 switching from the earlier sign-off run, which these cells do not touch, the lane
comes to about 14.2 pJ/bit at typ against the specification's 16.

| Block | AVDD25 at typ (mA) |
|---|---|
| sampler_quad | 15.12 |
| demux_2g (eight) | 14.99 |
| demux_4g (four) | 12.47 |
| pi_slice (two) | 10.27 |
| clock_buffer (two) | 10.08 |
| divider | 6.13 |
| retimer | 5.60 |
| ctle | 5.04 |
| clock_input (two) | 4.06 |
| cml_to_cmos (seventeen) | 3.17 |
| clock_follower (interpolator dummy load) | 1.00 |
| bias | 0.60 |
| total | 88.52 |
