# Sampler quad and retimer

The quad has four HBT CML master-slave flip-flops, each made of two `cml_latch` cells at 1 mA. D0 and D1 hang on the local I buffer, and E0 and E1 on the local Q buffer. Every flip-flop changes on the rising edge of its own phase (D0 on I, E0 on Q, D1 on Ib, E1 on Qb). A local buffer is one CML pair at 1 mA followed by two `clock_follower` cells. The first follower (1.5 mA) drives the four latch clock pairs. The second (1 mA) is the retimer tap `ckrt` on the I side and a dummy on the Q side, so the two buffers see the same load. The data pairs of the four master latches take the CTLE outputs directly.

The retimer moves all four streams onto Ib. D0 and E1 each go through one flip-flop on Ib, and E0 goes through one on I and then one on Ib. D1 already changes on Ib, so it passes one latch that is open while Ib is high. Its output then changes at the same moment as the other three. The masters run at 0.5 mA and the four output latches at 0.75 mA, because the output latches drive the demultiplexers.

## Latch and follower

A `cml_latch` is transparent while `ckp` is above `ckn`. Its tail has `units` tail units of 0.25 mA, and its rppd loads are 2 um wide and `rl` long. We use rl=1.9u at 4 units, 2.6u at 3 units and 4u at 2 units, which gives about 280 mV of single-ended swing in each case. A `clock_follower` is an emitter follower at 0.125 mA an emitter, which keeps its Vbe low. An rppd of about 1.1 kohm sits between the follower's emitter and its sink. This keeps the sink's Vce under 1.6 V at 2.625 V and 100 degC.

## Results

These figures come from `benches/quad.py` at typ, on schematics with estimated wire loads. The clocks are 8 GHz trapezoids with 20 ps edges and 0.6 Vppd through 50 ohm. The data is PRBS7 at 16 GBd, 0.4 Vppd at AVDD25 - 0.25 V, through 50 ohm. Each retimed output drives two 0.5 mA latches as the demultiplexer's input load. The run holds 72 bits, of which 60 data samples are compared.

| Figure | Value |
|---|---|
| D0 capture instant after the I crossing at the quad pins | 10.7 ps |
| E0 capture instant after the I crossing | 40.0 ps (29.3 ps after D0) |
| D0 and D1 errors | 0 of 60 |
| Edge samples that contradict equal neighbours | 0 |
| Retimed stream errors (r0, s0, r1, s1) | 0 |
| Quad clock-to-q (latch clock pins to D0) | 11.9 ps |
| Retimer clock-to-q (Ib at the retimer pins) | 14.0 ps |
| Spread of the four retimed outputs | 3.0 ps |
| Smallest setup or hold margin of a retiming stage | 34.6 ps (E1 hold on Ib) |

The E0 capture instant is 1.9 ps short of a quarter period after D0, which is close to the 2 ps skew limit between I and Q. The dummy follower on the Q side carries a wire load only, while the I side's tap drives nine retimer clock pairs. A dummy with the retimer's clock pairs would remove most of this.

Headroom was checked on a master-slave pair with its follower at slow_cold, fast_cold and at 2.625 V and 100 degC (ff, bcs). The smallest Vce of a clock pair is 0.67 V and of a tail 0.43 V, and the largest Vce is 1.47 V (a follower sink at 2.625 V and 100 degC). The largest Vbc is +0.30 V on the data and hold pairs, except for the tails at slow_cold. There the tail sees +0.435 V, above the project's +0.35 V. The tail collector sits two Vbe (follower and clock pair) below AVDD25, and the tail base sits one Vbe plus 0.23 V of emitter resistor drop above ground. At 2.375 V and -20 degC this leaves the collector about 0.44 V below the base. Lower current density in the follower and the clock pair gains only 20 mV, so the fix must come from the clock level or the tail unit.

## Skew bench

`benches/quad_skew.py` judges the quad alone against the architecture's 2 ps I/Q rule (`make quad-skew` runs it at typ, and signoff/sampler_quad.toml holds its two rows at every corner). Sources and loads are those of the quad bench, and the I and Q bench clocks are exactly a quarter period apart at their sources. One data pattern carries a step for each stream near that stream's own edge, two clock periods from the next step: a rising step at D0, a falling one at E0, a rising one at D1 and a falling one at E1. Each stream keeps its own bracket, so two bracket runs and nine halvings (eleven transients of 1.7 ns) serve all four searches, and every bracket ends 0.23 ps wide. The bench reads each stream 120 ps after its source edge, late in the slave's hold phase, so that a latch near its balance point has time to resolve. An output still within 50 mV of its crossing there took its step at the capture point, and its search ends at that step (`balanced_ends` counts these). The bench fails if the clocks at the quad pins are off period, swing or duty cycle, if the I-to-Q spacing there is more than 4 ps from a quarter period, or if a bracket does not start with the early step captured and the late one missed.

These figures are from the schematic, in the run `signoff run signoff/sampler_quad.toml --only spec` of commit 1e30633. Capture instants are given after the I crossing at the quad pins in the stream's own period.

| Figure | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| D0 capture instant | 10.26 ps | 17.93 ps | 9.94 ps | 7.02 ps |
| E0 capture instant | 40.29 ps | 47.04 ps | 39.74 ps | 37.79 ps |
| D1 capture instant | 72.99 ps | 80.66 ps | 72.68 ps | 69.51 ps |
| E1 capture instant | 102.79 ps | 109.77 ps | 102.47 ps | 100.05 ps |
| I-to-Q spacing at the quad pins, rising and falling | 31.25, 31.25 ps | 31.26, 31.26 ps | 31.25, 31.25 ps | 31.25, 31.25 ps |
| E0 after D0 (d0_e0_skew, 29.25 to 33.25 ps) | 30.03 ps | 29.11 ps | 29.79 ps | 30.77 ps |
| E1 after D1 (d1_e1_skew, 29.25 to 33.25 ps) | 29.80 ps | 29.11 ps | 29.79 ps | 30.54 ps |
| CPU seconds, four corners run at once | 222 | 209 | 167 | 237 |

The clocks reach the quad pins a quarter period apart, so all of the skew is the quad's own. The edge samplers capture 0.5 to 2.1 ps short of a quarter period after the data samplers, and the rows are missed at slow_hot by 0.14 ps. The Q buffer's dummy follower carries a wire load only, while the I buffer's tap drives the retimer's clock pairs, so the Q latch clocks run ahead. In a scratch trial, an ideal 90 fF on each dummy output put both skews between 31.22 and 31.49 ps at every corner (Design failures, Sampler quad skew). In the early-step bracket run of the same sign-off run, E0's output changes 24.8 ps after its source edge at typ and D0's 27.6 ps (35.1 and 38.3 ps at slow_hot, 19.5 and 21.0 ps at fast_cold). These typ capture instants differ from those of the quad bench's own search in the table above by 0.3 to 0.5 ps, and the cause was not looked into.
