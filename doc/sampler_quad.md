# Sampler quad and retimer

The quad has four HBT CML master-slave flip-flops, each made of two CML latches at 1 mA. D0 and D1 hang on the local I buffer, and E0 and E1 on the local Q buffer. Every flip-flop changes on the rising edge of its own phase (D0 on I, E0 on Q, D1 on Ib, E1 on Qb). A local buffer is one CML pair at 1 mA followed by two emitter followers. The first follower (1.5 mA) drives the four latch clock pairs. The second (1 mA) is the retimer tap `ckrt` on the I side and a dummy on the Q side, so the two buffers see the same load. The dummy's outputs carry two 53 fF MIM capacitors, which stand for the retimer's clock pairs on the tap. The data pairs of the four master latches take the CTLE outputs directly.

The retimer moves all four streams onto Ib. D0 and E1 each go through one flip-flop on Ib, and E0 goes through one on I and then one on Ib. D1 already changes on Ib, so it passes one latch that is open while Ib is high. Its output then changes at the same moment as the other three. The masters run at 0.5 mA and the four output latches at 0.75 mA, because the output latches drive the demultiplexers.

## Latch and follower

A `cml_latch` is transparent while `ckp` is above `ckn`. Its tail has `units` tail units of 0.25 mA, and its rppd loads are 2 um wide and `rl` long. We use rl=1.9u at 4 units, 2.6u at 3 units and 4u at 2 units, which gives about 280 mV of single-ended swing in each case. A `clock_follower` is an emitter follower at 0.125 mA an emitter, which keeps its Vbe low. An rppd of about 1.1 kohm sits between the follower's emitter and its sink. This keeps the sink's Vce under 1.6 V at 2.625 V and 100 degC.

Inside the quad these cells are drawn flat (cells/sampler_quad.dev lists every device), because the layout's extraction replaces their estimated wire loads. The retimer and the demultiplexers still use `cml_latch` and `clock_follower`.

## Layout

The quad is drawn by `layout/sampler_quad.py`, a KLayout script that places the kit's npn13G2, rppd, cmim and ptap1 PCells and draws the wiring (`make layout` writes build/layout/sampler_quad.gds, and `make extract` runs sign-off's Magic extraction into build/extracted). The kit's own Magic device generators give npn13G2 layouts that the kit's DRC deck refuses, while its KLayout PCells pass, which is why the devices come from KLayout. Magic extracts the result for LVS and for every bench. The block is 216.4 um by 171.6 um (37,145 um², from sign-off's LVS figure), with 128 devices as sign-off counts them: 78 npn13G2, 48 rppd entries (102 drawn resistor bars, since each m of the schematic is drawn as its own bar) and 2 MIM capacitors.

![Sampler quad layout](sampler_quad_layout.png)

The floorplan is mirror-symmetric about the vertical line where the data enters, with the Q half on the right and the I half on the left. Each half has two columns of a master latch above its slave latch, D0 and D1 on the I side and E0 and E1 on the Q side. D0 and E0 are the inner columns, so D0 is the mirror image of E0 and D1 of E1, and the D0-to-E0 and D1-to-E1 skews carry no layout difference at all. Below the slaves sit the followers: the latch-clock follower spans the gap between a half's two columns, and the tap follower (ckrt on I, the dummy on Q) sits beside it. The buffer's CML pair sits below them, upside down, so that neighbouring rows share their AVDD25 and AVSS rails.

| Net | Route |
|---|---|
| inp, inn | one tap at the top centre, an H tree on Metal5 (Metal4 risers in the trunk gaps), Metal5 to Metal2 stacks at the same point of each master's left margin: four paths of equal length and layers |
| si, sq | Metal4 trunks, 2 um apart, in the gap between each half's two columns; each latch's clock tracks reach the near trunk on Metal2 and the far one on Metal3 or Metal5, alternating between masters and slaves so that both trunks of a pair carry the same branches |
| master to slave | Metal3 in each column's right margin |
| d0, d1, e0, e1 | to the side edges: the inner columns on Metal5, the outer ones on Metal4 |
| ckrt and the dummy | identical Metal4 wires from the tap followers to the bottom edge; the dummy's MIM capacitors hang on its wires through TopMetal1 |
| AVDD25, AVSS, vbias | Metal1 and Metal2 bands on every row, Metal3 straps at both side edges |

The latch's differential tracks are kept 1 um apart and trimmed to the devices they serve. The first layout put them at the 0.35 um minimum across the cell's whole width, and the extraction then gave inp 79 fF, of which 41 fF to inn, and each latch output 50 fF (Design failures, Sampler quad layout).

The rails are sized by the kit's DC current density limits in its technology LEF: 1 mA/um on Metal1, 2 mA/um on Metal2 to Metal5 and 0.4 mA a via cut. The quad draws about 15 mA from AVDD25: 8 mA in the latches, 5 mA in the followers and 2 mA in the buffers. A row's Metal1 and Metal2 bands are 3 um wide each (9 mA together) and carry at most 2.5 mA, the follower row's. Each side's Metal3 straps are 5 um wide (10 mA) and carry half the quad's current. Every AVSS band holds a ptap1 substrate tie every 4 um.

## Extracted figures

These come from `make extract` on commit 85cb80f. The extraction gives 984 wire capacitors, 1.30 pF in all. The heaviest nets against the schematic's estimated wire loads:

| Net | Extracted wire load; of it, to its pair | Estimate in the schematic |
|---|---|---|
| inp, inn | 27.6 fF, 29.6 fF; 8.7 fF | a 2 um by 2 um MIM |
| si_p, si_n (and sq) | 32.7 fF, 33.9 fF; 8.4 fF | a 2 um MIM and the follower's 1.5 um MIM |
| bi_p, bi_n (and bq) | 20.4 fF, 21.8 fF; 6.4 fF | a 1.5 um MIM |
| master outputs (d0m_p and the others) | 25.6 fF; 10.4 fF | the latch's 1.5 um MIM |
| slave outputs d0p, e0p | 22.2 fF; 9.7 fF | the latch's 1.5 um MIM |
| ckrt_p; dummy_p | 15.5 fF; 17.7 fF, both 7.5 to 8.1 fF to their pairs | the follower's 1.5 um MIM; that and a 2 um MIM |

Every I net equals its Q twin to the tenth of a femtofarad, because the halves are mirror images.

## Skew bench

`benches/quad_skew.py` judges the quad alone against the architecture's 2 ps I/Q rule (`make quad-skew` runs it at typ, and signoff/sampler_quad.toml holds its two rows at every corner). Sources and loads are those of the quad bench, and the I and Q bench clocks are exactly a quarter period apart at their sources. Each stream's capture instant is found by a binary search on the time of a data step near that stream's own clock edge, decided by the extracted latch itself.

A transient holds rounds of four tests, one a stream: a rising step at a D0 edge (I), a falling one at E0 (Q), a rising one at D1 (Ib) and a falling one at E1 (Qb). Tests follow each other by 1.25 periods, so the streams take turns and the data simply alternates. Before each test the stream must still hold its old bit from the edge a period earlier, and the step before must have ended by then. We therefore space a round by 1.75 periods (D0, E1, D1, E0) when one of its steps lies more than 20 ps after the earliest bracket start. The first test comes three periods after the clocks start. Every transient starts from the same operating point, so the runs after the first take its solution as nodesets, which spares ngspice its gmin stepping, and the bench stops if a run lands more than 1 mV and 0.1% of a node's value away from it.

Every bracket starts 6 ps before the stream's source edge and ends 30 ps after it, which leaves more than 12 ps on either side of the capture instants measured so far at every corner. The first transient holds three rounds (the middle, the early end and the late end), and each of the six after it holds one round at the middles. Every halving is thus decided in a transient's first round, because a capture instant moves by up to about 0.3 ps with its place in the run (Design failures, Quad skew bench run time). Seven transients therefore serve all four searches, and every bracket ends 36/128 = 0.281 ps wide. The bench reads each stream 120 ps after its source edge, late in the slave's hold phase, so that a latch near its balance point has time to resolve. An output still within 50 mV of its crossing there took its step at the capture point, and its search ends at that step (`balanced_ends` counts these). The bench fails if the clocks at the quad pins are off period, swing or duty cycle, if the I-to-Q spacing there is more than 4 ps from a quarter period, if a bracket does not start with the early step captured and the late one missed, or if a stream already holds its new bit a period before its step.

These figures are from the extracted layout, in runs of `benches/quad_skew.py` on commit a9f8442 at each corner (`LEYTRA_CORNER=name`), one at a time on a machine shared with other simulations. Capture instants are given after the I crossing at the quad pins in the stream's own period. The search's grid makes every skew a multiple of 0.281 ps from 31.25 ps to within 0.02 ps, so each skew is known to about 0.28 ps, well inside the rows' 2 ps.

| Figure | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| D0 capture instant | 10.89 ps | 18.22 ps | 9.88 ps | 7.36 ps |
| E0 capture instant | 42.70 ps | 50.04 ps | 41.71 ps | 39.45 ps |
| D1 capture instant | 73.39 ps | 80.58 ps | 72.37 ps | 69.86 ps |
| E1 capture instant | 105.20 ps | 112.39 ps | 104.20 ps | 101.67 ps |
| I-to-Q spacing at the quad pins, rising and falling | 31.25, 31.25 ps | 31.25, 31.25 ps | 31.25, 31.25 ps | 31.25, 31.25 ps |
| E0 after D0 (d0_e0_skew, 29.25 to 33.25 ps) | 31.82 ps | 31.81 ps | 31.83 ps | 32.09 ps |
| E1 after D1 (d1_e1_skew, 29.25 to 33.25 ps) | 31.82 ps | 31.81 ps | 31.83 ps | 31.81 ps |
| Searches ended on a balanced latch | 0 | 2 | 0 | 0 |
| CPU seconds | 103 | 185 | 97 | 100 |

The bench of commit 85cb80f, with eleven transients of 1.7 ns and a 0.234 ps grid, took 446 to 587 CPU s a corner and gave skews of 31.50 to 31.74 ps on that commit's extraction. The two benches differ by 0.09 to 0.37 ps, which is within their two grids together (0.51 ps) and the place effect noted above.

The clocks reach the quad pins a quarter period apart, so all of the skew is the quad's own. On the schematic, whose Q dummy carried only a wire-load estimate, the edge samplers captured 0.5 to 2.1 ps short of a quarter period after the data samplers, and the rows missed at slow_hot by 0.14 ps (29.11 ps, run of commit 1e30633). The I tap drives the retimer's clock pairs, so the I latch clocks ran behind the Q ones. The dummy now carries two MIM capacitors in their place. With 85 fF a side the extracted skews were 31.96 to 32.21 ps, and with 53 fF a side they are 31.81 to 32.09 ps at every corner in the runs above (Design failures, Sampler quad layout). The mirror-image halves give D0 and E0 the same extracted loads, so the remaining 0.6 to 0.8 ps is most likely the difference between the retimer's clock input and two linear capacitors.

## Schematic figures before the layout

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

