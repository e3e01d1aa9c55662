# Sampler quad and retimer

The quad has four HBT CML master-slave flip-flops, each made of two `cml_latch` cells at 1 mA. D0 and D1 hang on the local I buffer, and E0 and E1 on the local Q buffer. Every flip-flop changes on the rising edge of its own phase (D0 on I, E0 on Q, D1 on Ib, E1 on Qb). A local buffer is one CML pair at 1 mA followed by two `clock_follower` cells. The first follower (1.5 mA) drives the four latch clock pairs through 1 pF coupling caps, which hold the clock pair bases one diode below AVDD25 (see the headroom note). The second (1 mA) is the retimer tap `ckrt` on the I side and a dummy on the Q side, so the two buffers see the same load. The data pairs of the four master latches take the CTLE outputs directly.

The retimer moves all four streams onto Ib. It couples its clock pins onto its own clock bias in the same way. D0 and E1 each go through one flip-flop on Ib, and E0 goes through one on I and then one on Ib. D1 already changes on Ib, so it passes one latch that is open while Ib is high. Its output then changes at the same moment as the other three. The masters run at 0.5 mA and the four output latches at 0.75 mA, because the output latches drive the demultiplexers.

## Latch and follower

A `cml_latch` is transparent while `ckp` is above `ckn`. Its tail has `units` tail units of 0.25 mA, and its rppd loads are 2 um wide and `rl` long. We use rl=1.9u at 4 units, 2.6u at 3 units and 4u at 2 units, which gives about 280 mV of single-ended swing in each case. A `clock_follower` is an emitter follower at 0.125 mA an emitter, which keeps its Vbe low. An rppd of about 1.1 kohm sits between the follower's emitter and its sink. This keeps the sink's Vce under 1.6 V at 2.625 V and 100 degC.

## Results

These figures come from `benches/quad.py` at typ, on schematics with estimated wire loads. The clocks are 8 GHz trapezoids with 20 ps edges and 0.6 Vppd through 50 ohm, starting from their mid level so that the coupling caps charge to the running clock's mean. The data is PRBS7 at 16 GBd, 0.4 Vppd at AVDD25 - 0.16 V (the CTLE's output common mode), through 50 ohm. Each retimed output drives two 0.5 mA latches as the demultiplexer's input load. The run holds 72 bits, of which 60 data samples are compared.

| Figure | Value |
|---|---|
| D0 capture instant after the I crossing at the quad pins | 10.3 ps |
| E0 capture instant after the I crossing | 39.6 ps (29.3 ps after D0) |
| D0 and D1 errors | 0 of 60 |
| Edge samples that contradict equal neighbours | 0 |
| Retimed stream errors (r0, s0, r1, s1) | 0 |
| Quad clock-to-q (latch clock pins to D0) | 11.9 ps |
| Retimer clock-to-q (Ib at the retimer pins) | 14.5 ps |
| Spread of the four retimed outputs | 3.0 ps |
| Smallest setup or hold margin of a retiming stage | 34.2 ps (E0 hold on I) |

The run takes about 12 CPU minutes at typ.

The E0 capture instant is 1.9 ps short of a quarter period after D0, which is close to the 2 ps skew limit between I and Q. The dummy follower on the Q side carries a wire load only, while the I side's tap drives nine retimer clock pairs. A dummy with the retimer's clock pairs would remove most of this.

The tail headroom of every latch is written up in the headroom note. With the coupled clocks the quad's tails keep 0.57 V of Vce and +0.30 V of Vbc at slow_cold in the blocks operating point, and the largest Vbc in the quad is +0.31 V on the data and hold pairs, which see their own swing.
