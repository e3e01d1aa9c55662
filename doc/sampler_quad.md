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
