# Converters and deserializer tree

Seventeen cml_to_cmos cells take the sixteen 2 Gb/s lines and the 2 GHz clock from the demux_2g stage into
DVDD12, and an sg13_lv tree turns each line into eight outputs at 250 Mb/s. The first stage of the tree is a
flip-flop on the converted clock, and the later stages are static latches. The tree bench (benches/tree.py) runs
converters and tree together with PRBS7 and compares all 128 outputs with the sent bits.

## cml_to_cmos

Each input side has an npn13G2 follower that drives a divider of two rppd resistors (8.0 kohm over 9.1 kohm,
about 0.09 mA). The divider passes 0.53 of the CML swing and of the corner spread of AVDD25 and Vbe, so the
comparator gates sit near 0.83 V at typ and 0.70 V at slow_cold. A 3 um by 3 um cap_cmim across each top
resistor makes the divider the same at high frequency as at DC, so the gates follow the input edge without the RC
delay of the divider. We left tail units out of the followers on purpose: with a tail the follower level
depends on vbias, and a missing bias at 2.625 V would lift the gates above 1.3 V. With the divider alone the gates
stay near 1.0 V at 2.625 V and 100 degC by hand (0.53 of AVDD25 less one Vbe), DVDD12 off included. That case
was not simulated here.

The comparator's current comes from vbias, like every tail in the lane. Q3 is a tail unit with a larger emitter
resistor and gives about 10 uA. Its collector is held by a PMOS diode (M15) that is wide and short, so it works in
weak inversion and keeps the collector within 0.35 V of the base (0.32 V at slow_cold in an operating point of
one converter). M16 copies the current into the NMOS diode M10. The tail M9 is six times M10 and carries 85 to
113 uA over the corners, more than six times the reference because its drain sits above the diode's.

The NMOS pair drives two PMOS diode loads. M5 copies the current of M2 into the node o, and M6, M7 and M8 copy the
current of M1 out of it, so o receives the difference of the two halves of the pair. Each edge therefore moves one
current through the direct path and the other through the mirror, and both edges take the same mix. o is held
near the threshold of an inverter (M11, M12) by a 10.4 kohm rppd from the inverter's output a back to o. This
transimpedance stage keeps o within about 0.25 V of that threshold, instead of letting it ramp between the rails
on the mirror currents. Two more inverters take a to the rails.

The transimpedance inverter is 1.6/4 um and the inverter after it 2/3 um, so the second has the lower threshold.
That skew moves the duty cycle more at slow_cold than at fast_cold, which brings the corners together, and M5
(5.3 um against the 5 um diodes) then centres them. The wide transimpedance inverter lets a swing further on the
2 GHz clock at slow_cold, where the clock converter's duty cycle is the most sensitive to any of these sizes.
The pair, tail, loads, M5, M8 and the reference devices stay in saturation in both input states at the four
corners, which the tree bench checks at its operating point. The inverters, the transimpedance inverter among them,
pull their outputs to a rail in either static state.

| Port | Level | Notes |
|---|---|---|
| inp, inn | CML | base of a follower |
| out | CMOS | high while inp is above inn, drives about 10 fF of route and one buf_1 |
| avdd, avss | AVDD25 | followers and dividers |
| dvdd, dvss | DVDD12 | comparator, reference and inverters |
| vbias | | base of the reference npn Q3 |

### Where the delay goes

A deck outside the repository drives one converter as the tree bench then did (300 mV a side at the top of AVDD25
through 50 ohm, 20 ps edges, 2 GHz) and loads it with a buf_1 that drives an inv_4. The table gives the time from
the input's rising zero crossing to each node's crossing of the middle of its own swing, from the schematic.

| Node | Previous design, typ | Previous design, slow_cold | This design, typ | This design, slow_cold |
|---|---|---|---|---|
| d1 (falls) | 25 ps | 26 ps | 29 ps | 30 ps |
| d2 (rises) | 43 ps | 48 ps | 45 ps | 47 ps |
| m | 79 ps | 89 ps | 58 ps | 64 ps |
| o | 128 ps | 132 ps | 77 ps | 103 ps |
| first inverter's output | 217 ps | 224 ps | 141 ps (a) | 180 ps (a) |
| second inverter's output | | | 187 ps (b) | 275 ps (b) |
| out | 275 ps | 300 ps | 231 ps | 345 ps |

In the previous design o was a high-impedance node fed by copies of the pair's currents. It swung 0.23 to 1.09 V at
slow_cold and crossed its middle 100 ps after d1, so each inverter after it switched wherever its threshold cut a
slow ramp. A fully differential variant with the same kind of node ramped from 0.25 to 1.05 V over 220 ps there
and never rested at a rail. The transimpedance stage takes about 50 ps off o at typ and
holds its swing to about 0.45 V, and the duty cycle no longer depends on an inverter's threshold against a slow
ramp.

The converter is still slow. The diode-loaded drains need 30 to 48 ps, and the transimpedance inverter has little
transconductance near its threshold at slow_cold (ss, 1.14 V, -20 degC), where a swings only 0.27 to 0.80 V on the
2 GHz clock. The delay is 180 to 350 ps over the corners against the architecture's 120 ps. The tree does not
depend on the absolute delay, because the clock converter is the same cell as the data converters, but it does
depend on the duty cycle, which is now 0.467 to 0.530 (see the results below).

## Tree

The tree is written in SPICE (spice/tree.spice) over one leaf cell, tree_latch: a transmission-gate latch with a
second gate closing the feedback loop, open while ck is high, eight transistors and no clock inverter of its
own. Each clock domain has true and complement drivers from kit buffers.

| Subcircuit | Ports | Contents |
|---|---|---|
| tree | in0 ... in15 ck2g out0 ... out127 ck250 dvdd dvss | tree_first, three dividers, clock drivers, sixteen tree_line |
| tree_first | in0 ... in15 ck2g f0 ... f15 k2 k2b dvdd dvss | two buf_1 on every data input, a buf_4 on the clock, 2 GHz drivers, sixteen tree_flop |
| tree_flop | d ck ckb q dvdd dvss | two latches, q changes just after the falling edge of ck |
| tree_line | f k1 k1b k05 k05b k025 k025b o0 ... o7 dvdd dvss | seven tree_demux in three stages |
| tree_demux | d ck ckb early late dvdd dvss | three latches |
| tree_divider | ck ckb q qb dvdd dvss | two latches, toggles on the rising edge of ck |

demux_2g launches on the rising edge of its clock, so the data at the tree change just after ck2g rises. The
first flip-flops capture on the falling edge of ck2g, half a 2 GHz period after the launch, and their outputs then
hold for a whole 500 ps. The clock converter drives a buf_4, about 1 fF more than the buf_1 on each data
converter, so its delay tracks theirs.

The buf_4 drives an inv_8 to k2b and an inv_4 and an inv_8 to k2, which drives 32 latch gates, the first divider
and its route. The clock used to pass a buf_1 like the data, which drove the two k2 drivers at a fan-out of six.
At slow_cold in the lane that buffer's slow edges narrowed k2's high phase to 176 ps, and one master could not
take a new bit before its feedback closed (doc/failures.md has the run). Each data input takes a second buf_1,
so that data and k2 both pass four gate stages after their converters and the capture edge keeps its place in
the data's window at every corner. With a single buf_1 on the data, k2 fell 108 ps before the next change at the
D inputs at slow_cold. The tree bench prints the setup and hold at the D inputs (first_stage_setup_ps and
first_stage_hold_ps), and the project holds the smaller of the two at 150 ps or more. It also prints k2's duty
cycle, which the chain of drivers brings 0.02 to 0.05 below the converted clock's.

The 1 GHz divider also toggles on the falling edge of ck2g. Its own delay with the clock buffers (about 300 ps at
typ) puts the 1 GHz edges well inside the flip-flops' hold, away from their changes at both ends. The first stage
was a latch open while ck2g was high, which left 250 ps, and at the slow corners the 1 GHz edges fell where the
latches were open.

Both 1 GHz phases are taken from the divider's output c1, k1 through a buf_1 and a buf_4 and k1b through an inv_1
and a buf_4. The divider's other output c1b is its slave's inner node and leads c1 by the latch's output inverter.
With k1b driven from c1b, k1b rose 51 to 59 ps before k1 fell at slow_cold_high. Between those two edges both NMOS
gates of a latch conduct, the input's and the feedback's, and an old 0 fed back beat a new 1 at the input, so the
first tree_demux lost ones that arrived 160 ps before the edge. With both phases from c1 the same deck at
slow_cold_high, saving the clocks, shows k1b rising 13 to 17 ps before k1 falls, and falling 52 to 55 ps before k1
rises (98 to 102 ps before). The 500 MHz and 250 MHz phases are still driven from both outputs of their
dividers, and their edges sit about 135 ps apart, which their windows of 1 ns and more absorb.

Each tree_demux hands the bit sampled on the rising edge of its clock to early and the one sampled on the
falling edge to late. A third latch moves early into the high phase, where late also changes, so both outputs
hold still through the low phase. The 500 MHz and 250 MHz dividers toggle on the falling edge of the clock above
them, which puts the next stage's edges in the middle of that window. The dividers have no reset, and benches
start them from initial conditions on the storage nodes of their latches (v(xtree.xdiv1.xmaster.x) and so on).

Note that a bench reading the first-stage outputs f0 ... f15 directly (the lane does) must take them in the
middle of their hold, about 350 ps after the falling edge of k2, because they change 90 to 150 ps after that edge.

### Bit map

Output 8j + p carries bit p in time of each group of eight bits of line j, bit 0 first. In a word taken on a
rising edge of ck250, out(8j) is the oldest bit of line j and out(8j + 7) the newest. Which 2 GHz cycle starts a
word depends on the dividers' start state, so the bench aligns the words to the sent pattern before comparing.

### Output timing

ck250 is the complement of the last divider, buffered, so its rising edge falls in the middle of the window in
which all outputs hold. The logic takes the outputs on the rising edge of ck250.

## Tree bench

The bench puts DVDD12 and DVSS each behind 1 nH of bond wire onto decap_dvdd and feeds the converters from bench
CML sources through 50 ohm: a 2 GHz clock of 0.28 V a side with 104 ps edges, and sixteen lines of 0.3 V with 84 ps edges
that change 37 ps after each rising clock crossing. These are the swings, the 20 to 80 % edges (62 and 50 ps) and
the launch delay with which the divider and demux_2g drive the converters in the slow_cold lane. With 20 ps edges
the bench read the clock converter's duty cycle at slow_cold as 0.468 where the lane gave 0.44. Line j carries bit 16n + j of PRBS7 in cycle n. Every tree output is loaded
with the D input of a logic flip-flop (one 0.42 um inverter) and ck250 with a buf_4. Words are read at the
rising edges of ck250 after 4.5 ns, two of them (256 bits), and aligned to the pattern with measure.align.

A converter's delay is taken from each zero crossing of its differential input, at its pins, to the crossing of
its output through half of DVDD12 in the same sense. Edges are paired in order from the start of the run, and a
missing, extra or inverted edge fails the bench. For the clock converter the duty cycle is measured on ck2g. For
a data converter it is the duty cycle that the same rise and fall delays would give a 2 GHz clock,
0.5 + (fall delay - rise delay) / 500 ps, taken with the worst pair of delays both ways. A separate operating
point holds one converter in each input state and prints the smallest margin of |Vds| over the saturation voltage
(PSP's vdss) among M1 to M10, M15 and M16.

Before it takes any figure, the bench checks the clocks that it reads. ck2g and k2 must swing to within a tenth of
DVDD12 of both rails after 1 ns and rise every 500 ps, k1 every 1 ns and ck250 every 4 ns, each within 5 %. A
divider that misses a toggle, or a clock that stops short of a rail, fails the bench instead of giving figures.

| Figure | Meaning |
|---|---|
| prbs_errors, prbs_bits | bits wrong and bits compared |
| output_delay_min_ps, output_delay_max_ps | earliest and latest output change after a rising edge of ck250 |
| converter_delay_min_ps, converter_delay_max_ps | shortest and longest delay of the clock converter and all sixteen data converters after 1 ns |
| converter_duty_min, converter_duty_max | lowest and highest duty cycle of those converters |
| ck2g_duty | duty cycle of the converted clock alone |
| k2_duty | duty cycle of k2 at the first flip-flops |
| converter_saturation_margin_mv | smallest margin to saturation of the comparator devices |
| first_stage_setup_ps, first_stage_hold_ps, first_stage_margin_ps | time from the last change at the first flip-flops' D inputs to each falling edge of k2, from the edge to the next change, and the smaller |
| first_stage_delay_min_ps, first_stage_delay_max_ps | change of the first flip-flop outputs after the falling edge of k2 |
| divider_edge_setup_ps, divider_edge_hold_ps, divider_edge_margin_ps | time from the last first-stage change to each 1 GHz edge, from the edge to the next change, and the smaller |
| converter_avdd_ma, converter_dvdd_mw, tree_dvdd_mw | supply of the seventeen converters and of the tree, averaged over the compared words |
| dvdd_min_v | lowest DVDD12 on die, against the die's DVSS, over the compared words |
| tree_cpu_s | CPU time of the bench |

### Simulator settings and run time

The transient runs to 14.9 ns with a 20 ps step limit, reltol 3e-3 and trtol 20, on ngspice's KLU solver. The step
grid is set by the bench sources' breakpoints and the step limit, not by the truncation error. Each of the six
source corners in a 500 ps period is followed by steps of 2, 4, 8 and 16 ps, and every period holds the same 42
time points, so the step limit is what sets the accuracy of the timing figures. In a 7 ns run at typ a 10 ps limit
moved them by at most 2.0 ps (first_stage_setup_ps) and 0.0017 of duty, and a 40 ps limit moved
divider_edge_hold_ps by 13 ps, so the limit stays at 20 ps. Looser Newton tolerances (reltol 1e-2, or vntol 1e-4
with abstol 1e-10) took off less than 3 % of the iterations, because each time point still needs about 3.6.

At typ KLU took exactly the same 1262 time points as the default solver (Sparse 1.3) and gave the same figures to
the last printed digit, for about two thirds of the CPU time. At slow_hot, slow_cold and fast_cold its figures equal
those of the Results table below to the table's digits. Most of the time goes into evaluating about 3700 PSP transistors at every
iteration. Besides that, a run spends about 14 s on netlist parsing and subcircuit expansion and about 10 s on the
operating point (dynamic gmin stepping), and the transient takes 7 to 9 s a simulated nanosecond. Skipping the
direct Newton attempt of the operating point (`noopiter`) saved about 100 iterations, some 2.5 s, which is less
than the spread between runs, so it was not taken.

The run length cannot come down much. ck250 first rises at 5.29 ns at typ and 5.84 ns at slow_cold, and the outputs
of the second word change up to 3.43 ns after its rising edge (13.27 ns at slow_cold), which output_delay_max_ps
needs. The table of the slow_cold run cut at 11 ns gives 3302 ps there instead of 3426 ps. Its words are the same,
and output_delay_min_ps moves by 3 ps and the duty cycles by 0.0002. The supply figures are averaged from 4.5 ns to
the end of the run, so a shorter run would also move them.

The same source corners also cost the most time points. Written as B sources of time through the same corners, the
sources set no breakpoints and the run took 753 time points instead of 1262, but the figures moved by up to 3.3 ps
and 0.0030 of duty, so the bench keeps its pulse and pwl sources (doc/failures.md).

The CPU time of the bench (tree_cpu_s) on this shared machine, with a load of 3.6 to 4.9 on 8 cores and one ngspice
thread, is given below. The two KLU runs at typ, and the two at slow_cold, take exactly the same time points, so
their difference comes from the machine's load alone.

| Run | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| default solver, `LEYTRA_CORNER=typ .venv/bin/python3 benches/tree.py` | 196 | not run | not run | not run |
| KLU, the same deck with `rusage all` added (run folder `klu`) | 133 | not run | 160 | not run |
| KLU, `LEYTRA_CORNER=CORNER .venv/bin/python3 benches/tree.py` (run folder `tree`) | 157 | 129 | 113 | 109 |

The clean-clone CI run of the earlier bench, with the default solver and a load near 8, took 400, 358, 356 and
395 s at typ, slow_hot, slow_cold and fast_cold.

## Results

All figures are from the schematic with estimated wire loads, from `SIGNOFF_DIR=RUN_FOLDER
LEYTRA_CORNER=CORNER python3 benches/tree.py` at the committed design, one run a corner.

| Figure | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| prbs_errors | 0 | 0 | 0 | 0 |
| prbs_bits | 256 | 256 | 256 | 256 |
| converter_delay_min_ps | 237 | 308 | 332 | 185 |
| converter_delay_max_ps | 245 | 316 | 363 | 203 |
| converter_duty_min | 0.4995 | 0.4872 | 0.4524 | 0.5192 |
| converter_duty_max | 0.5137 | 0.5021 | 0.4841 | 0.5309 |
| ck2g_duty | 0.5087 | 0.4945 | 0.4524 | 0.5225 |
| k2_duty | 0.4767 | 0.4471 | 0.4041 | 0.5005 |
| converter_saturation_margin_mv | 78 (M1) | 21 (M1) | 12 (M9) | 116 (M1) |
| first_stage_setup_ps | 257 | 279 | 267 | 239 |
| first_stage_hold_ps | 231 | 215 | 219 | 239 |
| first_stage_delay_min_ps | 84 | 113 | 115 | 59 |
| first_stage_delay_max_ps | 130 | 189 | 188 | 91 |
| divider_edge_setup_ps | 162 | 242 | 242 | 117 |
| divider_edge_hold_ps | 225 | 104 | 107 | 303 |
| divider_edge_margin_ps | 162 | 104 | 107 | 117 |
| output_delay_min_ps | 2278 | 2415 | 2406 | 2197 |
| output_delay_max_ps | 3584 | 3414 | 3426 | 3690 |
| converter_avdd_ma | 3.12 | 2.69 | 2.54 | 3.66 |
| converter_dvdd_mw | 5.86 | 4.98 | 4.36 | 7.20 |
| tree_dvdd_mw | 3.08 | 2.63 | 2.63 | 3.41 |
| dvdd_min_v | 1.196 | 1.138 | 1.138 | 1.257 |

These runs had DVSS on an ideal ground. With DVSS behind its own 1 nH the typ run gives the same bits and
nearly the same timing: converter delay 236.3 to 245.8 ps, duty cycle 0.4976 to 0.5164, k2 duty 0.4765, first
stage setup 255.1 ps and hold 229.6 ps, divider-edge margin 161.2 ps and 1.196 V of lowest DVDD12, in 155 CPU
seconds. The other corners were not rerun with the bond wire on DVSS.

Every corner reads both words with no wrong bit. The clock converter is now the one with the lowest duty cycle,
0.4524 at slow_cold, because the bench's slower clock edges move it more than the data converters (0.4748 with
20 ps edges). The fastest converter at fast_cold gives 0.5309, so the duty cycle misses its row at both ends, and
the spread of about 0.08 between slow_cold and fast_cold is what is left to fix, not the centring. The delay
misses its row at every corner. Taking k1 and k1b from c1 (above) moved the 1 GHz edges later, so the divider's
hold at the slow corners is now the smallest margin of the tree, 104 ps at slow_hot.

The seventeen converters draw 5.86 mW of DVDD12 at typ and 7.19 mW at fast_cold, against 4.49 and 5.21 mW for the
previous design (its tree bench runs at the same corners) and the architecture's 5 mW. That is about 0.29 mA a
converter at typ (0.34 mA at fast_cold), and the transimpedance inverter, which sits at its threshold, takes most of
the increase. The figure includes each converter's output inverter charging its route and the buf_1 input. AVDD25
is unchanged at 3.12 mA (0.18 mA a converter). The bench's run time is given under Simulator settings and run
time.

## Crossed corners

Each crossed corner of leytra/sim.py was run once on the tree bench, outside sign-off, with
`SIGNOFF_DIR=RUN_FOLDER LEYTRA_CORNER=NAME python3 benches/tree.py` (schematic), with the second buf_1 on the data
and both 1 GHz phases from c1, but before the clock's buf_4 and inv_8 drivers and with the bench's earlier 20 ps
edges.

| Figure | slow_cold_high | fast_hot_low | slow_fast_passives | fast_slow_passives |
|---|---|---|---|---|
| prbs_errors | 0 | 0 | 0 | 0 |
| prbs_bits | 256 | 256 | 256 | 256 |
| converter_delay_min_ps | 260 | 203 | 336 | 187 |
| converter_delay_max_ps | 270 | 227 | 355 | 219 |
| converter_duty_min | 0.4857 | 0.5251 | 0.4703 | 0.5345 |
| converter_duty_max | 0.5044 | 0.5354 | 0.4863 | 0.5494 |
| ck2g_duty | 0.5009 | 0.5307 | 0.4703 | 0.5394 |
| converter_saturation_margin_mv | 104 (M1) | 33 (M1) | 4 (M9) | 29 (M1) |
| first_stage_setup_ps | 296 | 286 | 296 | 273 |
| first_stage_hold_ps | 197 | 192 | 188 | 196 |
| first_stage_margin_ps | 197 | 192 | 188 | 196 |
| first_stage_delay_min_ps | 106 | 87 | 132 | 77 |
| first_stage_delay_max_ps | 158 | 120 | 202 | 105 |
| divider_edge_setup_ps | 182 | 156 | 241 | 135 |
| divider_edge_hold_ps | 205 | 264 | 119 | 294 |
| divider_edge_margin_ps | 182 | 156 | 119 | 135 |
| output_delay_min_ps | 2313 | 2250 | 2386 | 2217 |
| output_delay_max_ps | 3551 | 3606 | 3419 | 3658 |
| converter_avdd_ma | 2.99 | 3.32 | 3.08 | 3.17 |
| converter_dvdd_mw | 5.69 | 6.50 | 4.51 | 7.77 |
| tree_dvdd_mw | 3.21 | 2.64 | 2.40 | 3.41 |
| dvdd_min_v | 1.258 | 1.136 | 1.138 | 1.256 |
| tree_cpu_s | 334 | 443 | 330 | 306 |

The run folders are fix1_slow_cold_high, tree_fast_hot_low, tree_slow_fast_passives and tree_fast_slow_passives.
Every crossing reads both words with no wrong bit, and the first stage keeps at least 188 ps of setup and hold.

slow_cold_high (ss at -20 degC with 2.625 V and 1.26 V) read 10 of 256 wrong with the second buf_1 alone
(run folder tree_slow_cold_high), every one a 1 read as 0 in slot 1, 3 or 5 of its line, while the first stage
kept 197 ps. The ones were lost in the first tree_demux to the overlap of k1 and k1b that the Tree section
describes. Taking both 1 GHz phases from c1 cleared them.

The converter's duty cycle still misses its row at fast_hot_low (0.5354) and fast_slow_passives (0.5494), and its
delay misses at every crossing. slow_fast_passives keeps only 4 mV of saturation margin in the tail M9.
