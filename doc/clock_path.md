# Clock path

The clock path takes the bench's I and Q clocks at 8 GHz and delivers two interpolated clocks, PI I at code c and
PI Q at code c + 16, to the sampler quad and the divider. It is `spice/clock_path.spice`, built from three leaf cells:
two clock_input cells, two pi_slice cells and two clock_buffer cells. Each pi_slice is its 18 control latches and a
write pulse around one pi_core, which holds the mixers, the steering, the polarity rails and the loads.

A second subcircuit in the same file, `clock_path_static`, has the same ports without `wclk`. Its control inputs are
held at CMOS levels by the bench, and kit standard cells (sg13g2_inv_2 for every complement, sg13g2_buf_1 for the true
Gray bits) stand in for the latches in front of each pi_core. Benches that keep one code for the whole run use it,
because the latches and pulse generators only add cost there, and so does the pi bench's static sweep.

## Clock input

Each bench phase arrives through 50 ohm and is terminated on chip by 50 ohm of rppd per side to AVDD25. With the
bench driving from 0.8 V below the rail to the rail behind its 50 ohm, the pins swing 0.4 Vpp a side around
AVDD25 - 0.2 V. A pair with 2 mA of tail (eight units) and 125 ohm loads restores CML level. The loads carry 160 fF
of cap_cmim to AVDD25 each, about 30 ps with the load, so the edges reaching the slices are close to a sinusoid of
about 0.4 Vppd. We use 125 ohm rather than 150 ohm because the output common mode sets the emitters of the mixer pairs
and, through them, the headroom of the steering devices below.

The pair's emitters reach the tail through a common 135 ohm rppd, as in the clock buffer. At a full clock state
the conducting base sits at AVDD25, and without the resistor the tail's collector sat one Vbe below it, which put
1.75 V of Vce on the tail at 2.625 V and 100 degC (ff, bcs) and 1.64 V at fast_cold, above the npn13G2's 1.6 V.
The resistor drops 0.23 to 0.31 V over the corners and does not degenerate the pair. Two other fixes do not work
here. Each tail unit's emitter drop is set by vbias less its Vbe, so a larger unit resistor only cuts the current.
A termination below AVDD25 moves the conducting base by only half its shift, because the bench drives it from a
DC-coupled 50 ohm source whose high level is AVDD25.

## Interpolator slice

A slice has four degenerated input pairs: +I and -I (mixer A), +Q and -Q (mixer B), all on the same 75 ohm loads. Its
16 tail units each carry 0.25 mA and sit under a four-way HBT switch that sends the unit to exactly one of the four
pairs. A unit goes to mixer B when its thermometer bit is set, and to the pair of the mixer's polarity (g0 for A, g1
for B). Every quadrant then looks like this:

| Quadrant | Codes | Gray (g1 g0) | Mixer A | Mixer B | Units on B |
|---|---|---|---|---|---|
| 0 | 0 to 15 | 00 | +I | +Q | k |
| 1 | 16 to 31 | 01 | -I | +Q | 16 - k |
| 2 | 32 to 47 | 11 | -I | -Q | k |
| 3 | 48 to 63 | 10 | +I | -Q | 16 - k |

Here k is the code modulo 16. `leytra.pi.code_controls` gives the 18 control bits of a code. Each tail device has its
own emitter resistor, the same rppd as the bias reference's, so the units match by resistor rather than by Vbe and
self-heating.

A code that is a multiple of 16 has the same thermometer word in the quadrant below it and in its own quadrant, and
the two differ only in the Gray bits. The logic uses this to cross a quadrant in two register loads. The first load
moves the thermometer to the boundary with the old quadrant, which empties the mixer that is about to flip, and the
next load flips the Gray bit alone. A move is also limited to four codes a load. For example, a fixed-phase write
from 8 to 40 takes ten loads: 12, 16 (quadrant 0), 16 (quadrant 1), 20, 24, 28, 32 (quadrant 1), 32 (quadrant 2),
36 and 40. `leytra.pi.walk` gives the loads of any move and `leytra.pi.state_controls` the controls of a load.

### Steering lines

The switch takes the unit to whichever of its four bases (lines) is highest, so each line is built as a sum of two
drops. Each line hangs from one of four polarity rails through 7.5 kohm. A rail is an emitter follower from AVDD25,
and the rails of the polarity that is not chosen sit about 0.22 V lower, because a thick-oxide NMOS (sg13_hv, gate
from the polarity latch through an inverter) pulls about 120 uA through the follower's 1.8 kohm base resistor. The
switch is 16 um wide so that it stays in triode at slow_cold with 1.14 V on its gate, and the 18 kohm resistor in its
drain sets the current at every corner. The first design used a 1 um switch, which saturated at 38 uA at slow_cold.
The unchosen rail then dropped only 60 to 100 mV, and at slow_hot an estimated eighth of each unit went to the wrong
polarity, which cut the output swing to 150 mVppd.

The thermometer bit then lowers both lines of the mixer that the unit leaves: a select pair of HBTs per unit, with two
collectors on each side, pulls about 45 uA from each of those two lines. One side of the pair takes the latch output
`tb`, the other its complement `tt` from a select driver (an inverter on `tb` in the slice, of the size of the latch's
output inverter), so a set bit (low `tb`) pulls the A lines and a clear bit the B lines. Only the chosen line carries
neither drop. The line resistor was 15 kohm at first, with half the select current. The line's RC then held a unit
back for about 0.5 ns at slow_cold, mostly when `tb` rises, because the pair then took a reference 0.14 V below DVDD12
on its other side and only switched once `tb` was within a few Vt of DVDD12.

Because the unit current comes from the tail, the line levels only set headroom and need not be exact. The rails
still move by a few tens of millivolts as units change mixer, since the follower current changes with the number
of lines pulled. The selected line sits one follower Vbe below AVDD25, which kept the tail unit above 0.55 V of Vce
at slow_cold and the steering device's Vbc below +0.3 V in the first slice. The select HBTs see the largest Vce, 1.55 V
at 2.625 V and 100 degC with slow devices in the first slice, because their collectors sit on the lines and their
emitters near 0.5 V.

The select HBT that is off carries no current, so its emitter sits one Vbe below the base on the other side, while its
collector sits on an unpulled line. With the reference on the other side, that emitter followed the reference, and the
off HBT read 1.612 V of Vce at 2.625 V, 100 degC, ff and bcs with DVDD12 at 1.14 V, over the 1.6 V rule. A reference
80 mV below DVDD12 brought it to 1.565 V but slowed the units that move when `tb` rises, so that a three-period load
of the pi bench no longer settled at slow_hot (failure notes). With both sides driven, the emitter sits one Vbe below
DVDD12 in either state, and pi_core's largest Vce at that point is 1.491 V at all three clock states in the whole
lane's hot stress ramps at fast_cold (schematic, quad extracted), and 1.4905 V in an operating point of the clock path
alone over all 64 codes. Both states now pull the same current, so at slow_cold the pulled lines drop 0.27 V in either
state, where the reference's low state gave 0.17 V. The price is in the pi bench's steps: the largest step excursion
rose from 0.412 to 0.502 ps at slow_cold, where it misses the bench's 0.5 ps bound, and from 0.243 to 0.480 ps at
fast_cold (failure notes).

The units take 8 mA of the two slices' AVDD25 current, and the rail followers, polarity pulls and select pairs take
the rest. DVDD12 supplies the control latches, the select drivers and the select pairs' base current.

### Control latches

The 18 control bits are taken once, on the rising edge of `wclk`, by pulsed latches. One pulse generator per slice
(`pi_pulse`: three inverters and a NAND) makes the write pulse. The inverters are slow on the edges that follow a
rising `wclk` and fast on the way back, so the pulse is about 250 ps long at typ while the chain resets within about
100 ps of the falling edge. Each latch (`pi_latch`) is a transmission gate, an output inverter and a weak keeper, six
transistors in all. We use latches rather than master-slave flip-flops because the slice's simulation cost is
dominated by its sg13_lv devices. The price is a hold time. The logic launches the controls on the falling edge of the
word clock, long after the pulse has closed, and they are then stable for the next rising edge. The pi bench prints
the pulse window after the rising edge (`write_open_ps`, `write_close_ps`) for the flow's constraints.

The latch's own node `q` only drives the output inverter. The select pairs take the inverter's output and its
complement from the select driver, because loading `q` with HBT bases made the write fail, and the wide polarity
switches get an inverter of their own for the same reason.

## Clock buffer

The clock_buffer is a plain CML pair with 5 mA of tail (twenty units in two devices) and 60 ohm loads. One drives the
divider from PI I. A second one on PI Q drives a clock_follower of the divider's input size, so both slices see the
same load. Each PI output also drives the quad's local buffer.

## Ports of the clock path

| Port | Level | Use |
|---|---|---|
| cki_p, cki_n, ckq_p, ckq_n | bench, through 50 ohm | I and Q clocks at 8 GHz |
| thi0 to thi15, gi0, gi1 | CMOS | I slice thermometer word and Gray quadrant |
| thq0 to thq15, gq0, gq1 | CMOS | Q slice controls, code + 16 |
| wclk | CMOS | word clock, registers the controls on its rising edge |
| pi_i_p, pi_i_n, pi_q_p, pi_q_n | CML | PI outputs, to the quad's local buffers |
| ckd_p, ckd_n | CML | divider clock from PI I |
| avdd, avss, dvdd, dvss, vbias | supplies and bias | |

## The pi bench

`benches/pi.py` runs the clock path at one corner in two transients, with the quad's local buffers modelled by a
clock_buffer on each PI output and the divider's input by a clock_follower. The bench clocks come through 50 ohm with
20 ps edges, Q a quarter period after I. The phase of a code is the mean delay of the last two rising differential
crossings of a slice's output after the bench I clock's rising edges, modulo 125 ps, so it includes the clock input.
Both decks use the KLU solver and a largest time step of 2 ps.

### Static sweep

The 64 codes are swept on `clock_path_static`, with every control bit driven at CMOS levels from a bench source
through 50 ohm with 50 ps edges. The Q slice stays 16 codes after the I slice, as in the lane, and both outputs are
measured at every load. This gives two curves, the I slice's and the Q slice's, from one run. The Q slice is kept at
its lane offset, because a trial with Q 32 codes after I read the Q slice 0.83 ps off the I slice at the same code
(failure notes, "Interpolator bench budget").

The I slice walks one code a load, crossing each quadrant in two loads as the logic does. A load is held three clock
periods. Loads near a quadrant's end settle more slowly at the slow corners, so they are held longer: the last code
of a quadrant (mixer B keeps one unit) and the four loads after a Gray flip (their units go into a mixer whose empty
pair has let its emitter node float up) get two more periods, and the flip itself three more. Each slice's controls
change 15 ps after its own expected output edge, so every code gets the same time to settle before its measured
edges. The expected edge is taken from the typical curve (34 ps after the period start at code 0, plus 1.95 ps a code),
and an edge up to 45 ps later than that is still counted with the old code.

The slices heat themselves, and their phase lags the code by a few nanoseconds. In a sweep every code lags by about
the same amount, but the first and last codes of the run do not, so the step where the run closes is off. The run
starts at code 51 (its operating point) and jumps to 63 in its first load, which takes some of the lag up before
code 0. It ends by walking back into code 0 once more, and the difference between the two readings of each slice's
first code is printed as `seam_i_ps` and `seam_q_ps`. A negative seam means that the closing step (63 to 0 for I,
15 to 16 for Q) reads larger than the thermally consistent step by that much. `max_step_ps` takes the step as read.

### Steps through the latches

The steps that the logic sequences run on `clock_path` with its control latches and pulse generators. The register
loads come on a bench word clock with one load every eight clock periods (1 ns), not the logic's 8 ns, which still
lets the write pulse close by itself at every corner. As in the logic, the controls are launched 30 ps after the word
clock's falling edge and registered by its rising edge. The bench's falling edge comes 1.5 periods before the next
rising edge, which lets the pulse generator reset. The run fails if a write pulse is still open when the word clock
falls. Both slices start at their states by initial condition and take their own walks, each as `leytra.pi.walk`
gives it (at most four codes a load, a quadrant crossed in two loads):

| Slice | Walks | Steps they hold |
|---|---|---|
| I | 63 to 0, 0 to 8, 8 to 40 | 63 to 0, the four-code steps 0 to 4 and 4 to 8, 12 to 16, 16 to 20, the fixed-phase write 8 to 40 |
| Q | 15 to 16, 16 to 13, 13 to 17 | 15 to 16, 16 to 13, 13 to 17 |

The first load repeats the start state. The I slice's walk from 63 to 0 and the Q slice's from 15 to 16 are the same
loads as in the lane, where Q is 16 codes after I. After its last walk the Q slice holds code 17 while I finishes,
so the run takes 15 loads. Every walk is a step, and so is every move within it from a load on a code in its own
quadrant to the next such load (18 in all). All output edges from the load after the step's first to the end of its
last load are compared with the step's two end phases, and none may lie more than 0.5 ps outside them. Every load of
both slices must settle.

A code is settled when the phase moves at most 0.1 ps between its last two measured edges. The bench prints
`settled = 0` when any measured load of either run misses that, and names the load.

| Figure | Meaning |
|---|---|
| monotonic, max_step_ps, max_step_slice | the worse of the two slices' curves: 1 when every step is positive and the curve closes over one period, the largest step between neighbouring codes (63 to 0 included) |
| i_max_step_ps, i_max_step_code, i_min_step_ps, i_inl_ps | the I slice's curve (q_ for the Q slice) |
| seam_i_ps, seam_q_ps | second reading of the slice's first code at the end of the sweep, less the first |
| sweep_settle_drift_ps, step_settle_drift_ps | largest phase change between the last two measured edges of any measured load, in the sweep and in the step run (its slice and code, or slice and state, in sweep_settle_drift_code and step_settle_drift_load) |
| settled | 1 when both are at most 0.1 ps |
| step_excursion_ps, step_excursion_step | largest distance of an output edge outside the two end phases over every step, and its step and slice (13_16_q) |
| step_A_B_excursion_ps | the same for the step from A to B (63 to 0, 15 to 16, 12 to 16, 13 to 17, 16 to 20, 8 to 40) |
| steps_within | 1 when no step leaves its end phases by more than 0.5 ps |
| write_open_ps, write_close_ps | earliest opening and latest closing of either slice's write pulse after the word clock's rising edge |
| phase_ps_N, q_phase_ps_N | phase of code N on the I slice and on the Q slice |
| swing_mvppd | smallest peak-to-peak of PI I or PI Q over the last two periods of any measured code of the sweep |
| avdd_current_ma | AVDD25 current of the whole sweep bench |
| sweep_cpu_s, steps_cpu_s, pi_cpu_s | CPU seconds of the sweep, of the step run and of the whole bench |

`benches/pi.py --static-check CODE` instead runs clock_path and clock_path_static side by side at one code and
prints the difference between their output phases. `--part sweep` or `--part steps` runs one transient alone,
and `--hold`, `--step-hold` and `--max-step` change the settings for trials.

### Planted fault

Sign-off plants `tests/faults/pi_unit_tail.patch` (fault pi_unit_tail) in a copy of the project and expects the
largest step to miss its 4 ps limit (pi_max_step). The patch draws the emitter resistor of tail unit 4 at the size
of the input pairs' degeneration resistors (w=4u l=0.2u, about 30 ohm, where a unit has about 330 ohm). That unit
then carries about 3.4 to 4.1 times the current of the others (operating point of one such unit on the bench's
reference at the four corners), so the phase moves further when it changes mixer, on the steps from 4 to 5 and
36 to 37 (and by less on 27 to 28 and 59 to 60). On such a copy, with its schematics and netlists rebuilt by
`make schematics netlists`, `signoff sim signoff/leytra.toml pi --corner <corner>` read the figures below
(schematic). The clean figures are those of the sign-off run in the clean-clone CI run of commit 6da0ba5.

| Corner | Largest step | Step 4 to 5 (I, Q) | Step 27 to 28 (I, Q) | Clean largest step | Settled | CPU seconds |
|---|---|---|---|---|---|---|
| typ | 7.452 ps (36 to 37, Q) | 7.35, 7.43 ps | 3.99, 3.97 ps | 2.70 ps | 1 | 432 |
| slow_hot | 5.203 ps (36 to 37, Q) | 5.12, 5.19 ps | 3.34, 3.33 ps | 3.04 ps | 1 | 420 |
| slow_cold | 6.491 ps (36 to 37, Q) | 6.39, 6.48 ps | 3.98, 3.95 ps | 3.02 ps | 0 | 529 |
| fast_cold | 9.470 ps (36 to 37, Q) | 9.40, 9.46 ps | 4.46, 4.42 ps | 3.35 ps | 1 | 574 |

Every other step stays at or below 2.91 ps. The curve stays monotonic, and at slow_cold the sweep's settle check
misses (0.106 ps at code 60 of the Q slice), which no row reads. The runs were made two at a time on a machine
shared with other simulations. Sign-off's own fault run on a copy of this tree (`signoff run -j 2
signoff/leytra.toml --only faults`) planted the patch, rebuilt the copy and read the same four largest steps, in
438, 460, 508 and 488 CPU seconds (typ, slow_hot, slow_cold, fast_cold). That run gave no verdict on the fault,
because its run of every clean row was stopped before it ended.

## Results

The figures below come from schematic simulations. Rows marked "first slice" were run on the slice before the
repairs described above (one shared emitter resistor, 1 um polarity switches, 15 kohm lines, a pulse generator slow
both ways), and have not been repeated since.

| Run | Corner | Result |
|---|---|---|
| clock path alone, 1 ns at a static code, step 2 ps (first slice) | typ | 20 CPU s of transient a simulated ns (2300 Newton iterations) |
| both slices at code 8 (first slice) | typ | 9.1 mA from AVDD25, 0.1 mA from DVDD12 |
| headroom over one clock period, code 8 (first slice) | slow_cold | smallest tail Vce 0.57 V, largest Vbc 0.29 V |
| headroom over one clock period, codes 8 and 40 (first slice) | fast_cold | largest Vce 1.48 V, largest Vbc 0.25 V, sg13_lv at most 1.26 V |
| headroom at 2.625 V and 100 degC, slow devices, code 24 (first slice) | slow_hot | largest Vce 1.55 V, largest Vbc 0.15 V |
| `benches/pi.py --static-check 21`, then 40 (first slice, split into pi_core) | typ | clock_path_static against clock_path, 16 periods: PI I and PI Q phases differ by at most 0.001 ps, 70 and 63 CPU s |
| `benches/pi.py` | typ | monotonic 1, largest step 2.702 ps (Q slice, 52 to 53), I slice 2.698 ps (52 to 53), smallest 1.440 ps, INL 1.738 ps |
| `benches/pi.py` | typ | sweep settle 0.071 ps, seam -0.431 ps (I) and -0.155 ps (Q), 329.0 mVppd out, 49.4 mA from AVDD25 |
| `benches/pi.py` | typ | 18 steps within, largest excursion 0.300 ps (20 to 24, I), step settle 0.022 ps, write pulse open 101.8 to 396.3 ps after the word clock edge |
| `benches/pi.py` | typ | 408 CPU s (sweep 255, steps 153) |
| `benches/pi.py` | slow_cold | monotonic 1, largest step 3.017 ps (I slice, 16 to 17), Q slice 2.997 ps (32 to 33), smallest 1.338 ps, INL 1.878 ps |
| `benches/pi.py` | slow_cold | sweep settle 0.069 ps, seam -0.470 ps (I) and -0.172 ps (Q), 314.9 mVppd out |
| `benches/pi.py` | slow_cold | 18 steps within, largest excursion 0.414 ps (13 to 16, Q), step settle 0.065 ps, write pulse open 138.7 to 528.2 ps |
| `benches/pi.py` | slow_cold | 352 CPU s (sweep 210, steps 142) |
| `benches/pi.py` | slow_hot | monotonic 1, largest step 3.038 ps (I slice, 16 to 17), Q slice 3.030 ps (32 to 33), smallest 1.327 ps, INL 1.972 ps |
| `benches/pi.py` | slow_hot | sweep settle 0.062 ps, seam -0.384 ps (I) and -0.197 ps (Q), 216.6 mVppd out |
| `benches/pi.py` | slow_hot | 18 steps within, largest excursion 0.290 ps (13 to 16, Q), step settle 0.052 ps, write pulse open 146.1 to 569.1 ps |
| `benches/pi.py` | slow_hot | 334 CPU s (sweep 211, steps 123) |
| `benches/pi.py` | fast_cold | monotonic 1, largest step 3.350 ps (I slice, 54 to 55), Q slice 3.342 ps (38 to 39), smallest 1.221 ps, INL 2.522 ps |
| `benches/pi.py` | fast_cold | sweep settle 0.060 ps, seam -0.456 ps (I) and -0.125 ps (Q), 406.4 mVppd out, 53.8 mA from AVDD25 |
| `benches/pi.py` | fast_cold | 18 steps within, largest excursion 0.252 ps (0 to 4, I), step settle 0.017 ps, write pulse open 75.2 to 285.6 ps |
| `benches/pi.py` | fast_cold | 385 CPU s (sweep 236, steps 150) |
| clock input tail, whole-lane operating points of `benches/blocks.py` (quad extracted) | fast_cold | Vce 1.393 V at a full clock state, 1.230 V balanced |
| the same, ff and bcs devices, DVDD12 at 1.26 V and 1.14 V | 2.625 V, 100 degC | Vce 1.512 V at a full clock state, 1.359 V balanced |
| the same | slow_cold | Vce 0.879 V balanced, 1.047 V at a full clock state |
| `benches/pi.py` against the previous bench's sweep (`benches/pi.py --skip-steps` of commit b9cbabf, 532 CPU s), both with the clock input before its common resistor | typ | I slice phases differ by at most 0.099 ps (code 4) and steps by at most 0.080 ps (63 to 0); largest step 2.705 ps against 2.658 ps, both at 52 to 53 |

The pi bench rows above were run with the bench and the clock input of this version, two at a time, on a machine
shared with other simulations (load average about 4 on 8 cores), so their CPU seconds are higher than on an idle
machine. The typ run is over the bench's budget of 6 CPU minutes (360 s) by 48 s and the fast_cold run by 25 s. The
sweep holds 268 clock periods (33.5 ns) and the step run 122 (15.25 ns). The sweep cost 6.3 to 7.6 CPU seconds a
simulated nanosecond in these runs, and the step run 8.1 to 10.0 with the latches. A three-period load is the
shortest that settles the ordinary codes at the slow corners, and the longer loads near the quadrant ends were each
added after a run at slow_hot or slow_cold had missed the settle check there (failure notes). A largest time step
of 4 ps cut the sweep's cost by about a fifth a simulated nanosecond, but showed jumps of up to 0.167 ps between the
last two edges of loads that had otherwise settled, so the bench keeps 2 ps.

The previous bench swept the 64 codes through the latches on a 6-period word clock in one 69 ns transient and cost
1231 to 1478 CPU s a corner in the clean-clone CI run. Its figures at typ were a largest step of 2.66 ps (52 to 53),
a largest excursion of 0.27 ps and 329 mVppd; at slow_hot 3.03 ps (32 to 33), 0.16 ps and 216 mVppd, and a settle
miss of 0.21 ps at code 17 (a 6-period load); at slow_cold 3.14 ps (63 to 0), 0.11 ps and 314 mVppd; at fast_cold
3.30 ps (54 to 55), 0.24 ps and 409 mVppd. The present
bench's 8-period loads settle the step run at slow_hot (0.054 ps). The crossed-corner runs in doc/corners.md were
made with the previous bench and have not been repeated.
