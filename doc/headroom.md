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

| Corner | vbc_max_v | tail_vce_min_v | vce_max_v | lv_max_v | Run |
|---|---|---|---|---|---|
| slow_cold, before | 0.480 | 0.391 | 1.239 | 1.140 | blocks operating point (schematic) |
| slow_cold | 0.313 | 0.564 | 1.239 | 1.140 | blocks operating point (schematic) |

At slow_cold the largest Vbc is now on the quad's data and hold pairs (+0.313 V), which see their own swing, and
the tails follow at +0.306 V.
