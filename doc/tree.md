# Converters and deserializer tree

Seventeen cml_to_cmos cells take the sixteen 2 Gb/s lines and the 2 GHz clock from the demux_2g stage into
DVDD12, and an sg13_lv tree of static latches turns each line into eight outputs at 250 Mb/s. The tree bench
(benches/tree.py) runs both together with PRBS7 and compares all 128 outputs with the sent bits.

## cml_to_cmos

Each input side has an npn13G2 follower whose only load is a resistor divider (7.1 kohm over 9.9 kohm of rppd,
about 0.1 mA). The divider passes 0.58 of the CML swing and of the corner spread of AVDD25 and Vbe, so the
comparator gates sit near 0.9 V with about 0.35 Vppd. We left tail units out of the followers on purpose: with a
tail the follower level depends on vbias, and a missing bias at 2.625 V would lift the gates above 1.3 V. With
the divider alone the gates stay at or below 1.11 V in every state we checked, DVDD12 off included. The vbias port
is kept for the common port list and is not connected inside.

The comparator is an NMOS pair with diode loads whose currents are mirrored onto one output node, one mirror
pulling up and two pulling down, followed by two inverters. Its tail mirrors a 13 uA reference set by rppd from
DVDD12. The first inverter has a wide PMOS to centre the duty cycle at typ.

| Port | Level | Notes |
|---|---|---|
| inp, inn | CML | base of a follower |
| out | CMOS | high while inp is above inn, drives about 10 fF of route and one buf_1 |
| avdd, avss | AVDD25 | followers and dividers |
| dvdd, dvss | DVDD12 | comparator and inverters |
| vbias | | not used |

Figures of one converter (schematic, ideal supplies, 2 GHz clock at 0.6 Vppd through 50 ohm, one buf_1 load):

| Corner | Rise delay (ps) | Fall delay (ps) | Duty cycle | DVDD12 (uA) | AVDD25 (uA) |
|---|---|---|---|---|---|
| typ | 251 | 258 | 0.51 | 231 | 185 |
| slow_hot | 282 | 353 | 0.63 | 180 | 160 |
| slow_cold | 297 | 321 | 0.55 | 179 | 150 |
| fast_cold | 201 | 199 | 0.50 | 277 | 216 |

The highest sg13_lv gate voltage is 1.04 V at fast_cold and 1.11 V at 2.625 V and 100 degC (operating
points, with DVDD12 at its corner value and at 0 V). Every other sg13_lv terminal stays between dvss and dvdd.
The followers see at most 1.13 V Vce and never a positive Vbc.

## Tree

The tree is written in SPICE (spice/tree.spice) over one leaf cell, tree_latch: a transmission-gate latch with a
second gate closing the feedback loop, open while ck is high, eight transistors and no clock inverter of its
own. Each clock domain has true and complement drivers from kit buffers.

| Subcircuit | Ports | Contents |
|---|---|---|
| tree | in0 ... in15 ck2g out0 ... out127 ck250 dvdd dvss | tree_first, three dividers, clock drivers, sixteen tree_line |
| tree_first | in0 ... in15 ck2g f0 ... f15 k2 k2b dvdd dvss | one buf_1 on every input, 2 GHz drivers, sixteen first latches |
| tree_line | f k1 k1b k05 k05b k025 k025b o0 ... o7 dvdd dvss | seven tree_demux in three stages |
| tree_demux | d ck ckb early late dvdd dvss | three latches |
| tree_divider | ck ckb q qb dvdd dvss | two latches, toggles on the rising edge of ck |

demux_2g launches on the rising edge of its clock, so the data at the tree change just after ck2g rises. The first
latches are open while ck2g is high and close on its falling edge, half a 2 GHz period after the launch. The
clock input takes the same buf_1 as each data input, so the clock converter carries exactly one data converter's
load and its delay tracks theirs.

Each tree_demux hands the bit sampled on the rising edge of its clock to early and the one sampled on the
falling edge to late. A third latch moves early into the high phase, where late also changes, so both outputs
hold still through the low phase. Every divider toggles on the falling edge of the clock above it, which puts the
next stage's edges in the middle of that window. The dividers have no reset, and benches start them from
initial conditions on the storage nodes of their latches (v(xtree.xdiv1.xmaster.x) and so on).

### Bit map

Output 8j + p carries bit p in time of each group of eight bits of line j, bit 0 first. In a word taken on a
rising edge of ck250, out(8j) is the oldest bit of line j and out(8j + 7) the newest. Which 2 GHz cycle starts a
word depends on the dividers' start state, so the bench aligns the words to the sent pattern before comparing.

### Output timing

ck250 is the complement of the last divider, buffered, so its rising edge falls in the middle of the window in
which all outputs hold. The logic takes the outputs on the rising edge of ck250. At typ the outputs change
between 2.28 and 3.37 ns after a rising edge of ck250, which leaves 0.63 ns of setup and 2.28 ns of hold in the
4 ns period.

## Tree bench

The bench puts DVDD12 behind 1 nH of bond wire onto decap_dvdd and feeds the converters from bench CML sources
through 50 ohm with 20 ps edges: a 2 GHz clock, and sixteen lines that change 30 ps after each rising clock
crossing, as demux_2g launches them. Line j carries bit 16n + j of PRBS7 in cycle n. Every tree output is loaded
with the D input of a logic flip-flop (one 0.42 um inverter) and ck250 with a buf_4. Words are read at the
rising edges of ck250 after 4.5 ns, two of them (256 bits), and aligned to the pattern with measure.align.

| Figure | Meaning |
|---|---|
| prbs_errors, prbs_bits | bits wrong and bits compared |
| output_delay_min_ps, output_delay_max_ps | earliest and latest output change after a rising edge of ck250 |
| ck2g_duty | high fraction of the converted clock |
| converter_avdd_ma, converter_dvdd_mw, tree_dvdd_mw | supply of the seventeen converters and of the tree, averaged over the compared words |
| dvdd_min_v | lowest DVDD12 on die over the compared words |
| cpu_s | CPU time of the bench |

Results on the schematic at typ:

| Figure | Value |
|---|---|
| prbs_errors | 0 |
| prbs_bits | 256 |
| output_delay_min_ps | 2280 |
| output_delay_max_ps | 3369 |
| ck2g_duty | 0.52 |
| converter_avdd_ma | 3.13 |
| converter_dvdd_mw | 3.34 |
| tree_dvdd_mw | 2.39 |
| dvdd_min_v | 1.197 |

The other corners have not been run on the tree bench yet. The bench takes about 7 CPU-minutes a corner with a
20 ps step limit and reltol 3e-3 (14 minutes with a 5 ps limit, with the same bits and supply figures), well over
its 2-minute budget. It carries about 3400 sg13_lv transistors, and ngspice spends nearly all of its time
evaluating them.
