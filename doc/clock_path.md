# Clock path

The clock path takes the bench's I and Q clocks at 8 GHz and delivers two interpolated clocks, PI I at code c and
PI Q at code c + 16, to the sampler quad and the divider. It is `spice/clock_path.spice`, built from three leaf cells:
two clock_input cells, two pi_slice cells and two clock_buffer cells. Each pi_slice is its 18 control latches and a
write pulse around one pi_core, which holds the mixers, the steering, the polarity rails and the loads.

A second subcircuit in the same file, `clock_path_static`, has the same ports without `wclk`. Its control inputs are
held at CMOS levels by the bench, and kit standard cells (sg13g2_inv_2 for every complement, sg13g2_buf_1 for the true
Gray bits) stand in for the latches in front of each pi_core. Benches that keep one code for the whole run use it,
because the latches and pulse generators only add cost there.

## Clock input

Each bench phase arrives through 50 ohm and is terminated on chip by 50 ohm of rppd per side to AVDD25. With the
bench driving from 0.8 V below the rail to the rail behind its 50 ohm, the pins swing 0.4 Vpp a side around
AVDD25 - 0.2 V. A pair with 2 mA of tail (eight units) and 125 ohm loads restores CML level. The loads carry 160 fF
of cap_cmim to AVDD25 each, about 30 ps with the load, so the edges reaching the slices are close to a sinusoid of
about 0.4 Vppd. We use 125 ohm rather than 150 ohm because the output common mode sets the emitters of the mixer pairs
and, through them, the headroom of the steering devices below.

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
collectors on each side, pulls 30 to 50 uA from each of those two lines. One side of the pair takes the latch output
`tb`, the other a reference `vref` 0.14 V below DVDD12, so a set bit (low `tb`) pulls the A lines and a clear bit the
B lines. Only the chosen line carries neither drop. The line resistor was 15 kohm at first, with half the select
current. The line's RC then held a unit back for about 0.5 ns at slow_cold, mostly when `tb` rises, because the pair
only switches once `tb` is within a few Vt of DVDD12.

Because the unit current comes from the tail, the line levels only set headroom and need not be exact. The rails
still move by a few tens of millivolts as units change mixer, since the follower current changes with the number
of lines pulled. The selected line sits one follower Vbe below AVDD25, which kept the tail unit above 0.55 V of Vce
at slow_cold and the steering device's Vbc below +0.3 V in the first slice. The select HBTs see the largest Vce, 1.55 V
at 2.625 V and 100 degC with slow devices in the first slice, because their collectors sit on the lines and their
emitters near 0.5 V. Twice the select current lowers those emitters by about 20 mV, which has not been simulated
yet and leaves little room under 1.6 V.

The units take 8 mA of the two slices' AVDD25 current, and the rail followers, polarity pulls and select pairs take
the rest. DVDD12 supplies about 0.1 mA, most of it for the `vref` dividers.

### Control latches

The 18 control bits are taken once, on the rising edge of `wclk`, by pulsed latches. One pulse generator per slice
(`pi_pulse`: three inverters and a NAND) makes the write pulse. The inverters are slow on the edges that follow a
rising `wclk` and fast on the way back, so the pulse is about 250 ps long at typ while the chain resets within about
100 ps of the falling edge. Each latch (`pi_latch`) is a transmission gate, an output inverter and a weak keeper, six
transistors in all. We use latches rather than master-slave flip-flops because the slice's simulation cost is
dominated by its sg13_lv devices. The price is a hold time. The logic launches the controls on the falling edge of the
word clock, long after the pulse has closed, and they are then stable for the next rising edge. The pi bench prints
the pulse window after the rising edge (`write_open_ps`, `write_close_ps`) for the flow's constraints.

The latch's own node `q` only drives the output inverter. The select pairs take the inverter's output, because loading
`q` with HBT bases made the write fail, and the wide polarity switches get an inverter of their own for the same
reason.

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

`benches/pi.py` runs the clock path at one corner with the quad's local buffers modelled by a clock_buffer on each PI
output. The bench clocks come through 50 ohm with 20 ps edges, Q a quarter period after I. The controls of both
slices go through the latches in one transient, load by load, as the logic sequences them. Each load is held for six
clock periods. The bench's `wclk` is much faster than the logic's 125 MHz word clock but keeps its order of events.
It rises at the start of a load and falls 1.5 periods before the next one, and the controls change 30 ps after the
falling edge. A load that flips a Gray bit alone is held three periods longer, because the released polarity rail
takes most of a nanosecond to recover at slow_cold and leaves the phase about 0.2 ps off meanwhile, although the
mixer is empty. The first load is held twelve periods so that its write pulse closes by itself. In the other loads
the falling edge may cut the pulse short at the slow corners, which the latches do not mind but which would hide the
pulse's natural close. The phase of a code is the mean delay of the I slice's last two rising differential crossings
after the bench I clock's rising edges, modulo 125 ps, so it includes the clock input. The deck uses the KLU solver.
`benches/pi.py --static-check CODE` instead runs clock_path and clock_path_static side by side at one code and prints
the difference between their output phases.

The slices heat themselves. A unit that changes mixer moves about 0.2 mW, and the HBTs' thermal time constant in
the kit's model is about 5 ns, so a code's phase keeps drifting for several nanoseconds after a large jump (0.4 ps
over 2.6 ns after the jump from 63 to 30). A sweep of neighbouring codes is hardly affected, because every code
lags by about the same amount. The run therefore starts its latches at code 62 by initial condition and walks
through 63 before the sweep, so that code 0 is reached from 63 like any other code from its neighbour. The sweep
crosses each quadrant in two loads, which gives the steps 63 to 0, 15 to 16, 31 to 32 and 47 to 48. Two walks come
last, each after a double hold of its start code: 8 to 40, which also holds the step 12 to 16 and the four-code steps,
and 13 to 17. Every move of the run, one code or four, is a step. All output edges from the load that starts it to the
end of the load that ends it are compared with the step's two end phases, and none may lie more than 0.5 ps outside
them.

| Figure | Meaning |
|---|---|
| monotonic | 1 when every step of the 64-code curve is positive and the curve closes over one period |
| max_step_ps | largest step between neighbouring codes, 63 to 0 included |
| step_excursion_ps, step_excursion_step | largest distance of an output edge outside the two end phases over every step, and its step |
| step_A_B_excursion_ps | the same for the step from A to B (63 to 0, 15 to 16, 31 to 32, 47 to 48, 12 to 16, 20 to 24, 8 to 40, 13 to 17) |
| steps_within | 1 when no step leaves its end phases by more than 0.5 ps |
| settle_drift_ps, settled | largest phase change between the last two measured edges of any measured load, and 1 when it is at most 0.1 ps |
| write_open_ps, write_close_ps | earliest opening and latest closing of either slice's write pulse after the `wclk` rising edge |
| phase_ps_N | phase of code N |
| swing_mvppd | smallest peak-to-peak of PI I or PI Q over the last two periods of any code of the sweep |
| avdd_current_ma, cpu_s | AVDD25 current of the whole bench, and the CPU seconds of the run |

## Results

The figures below come from schematic simulations. Runs that were not made are listed as such. Rows marked "first
slice" were run on the slice before the changes described above (one shared emitter resistor, 1 um polarity switches,
15 kohm lines, a pulse generator slow both ways), and have not been repeated since.

| Run | Corner | Result |
|---|---|---|
| clock path alone, 1 ns at a static code, step 2 ps (first slice) | typ | 20 CPU s of transient a simulated ns (2300 Newton iterations) |
| both slices at code 8 (first slice) | typ | 9.1 mA from AVDD25, 0.1 mA from DVDD12 |
| headroom over one clock period, code 8 (first slice) | slow_cold | smallest tail Vce 0.57 V, largest Vbc 0.29 V |
| headroom over one clock period, codes 8 and 40 (first slice) | fast_cold | largest Vce 1.48 V, largest Vbc 0.25 V, sg13_lv at most 1.26 V |
| headroom at 2.625 V and 100 degC, slow devices, code 24 (first slice) | slow_hot | largest Vce 1.55 V, largest Vbc 0.15 V |
| `benches/pi.py --static-check 21`, then 40 (first slice, split into pi_core) | typ | clock_path_static against clock_path, 16 periods: PI I and PI Q phases differ by at most 0.001 ps, 70 and 63 CPU s |
| `benches/pi.py` | typ | monotonic, largest step 2.66 ps (52 to 53), smallest 1.42 ps, INL 1.75 ps |
| `benches/pi.py` | typ | 76 steps, largest excursion 0.27 ps (20 to 24), settle drift 0.031 ps (code 20) |
| `benches/pi.py` | typ | write pulse open 102 to 396 ps after the `wclk` edge, 329 mVppd out, 49.5 mA from AVDD25 for the whole bench, 1399 CPU s |
| `benches/pi.py` | slow_cold | monotonic, largest step 3.14 ps (63 to 0), smallest 1.31 ps, INL 1.89 ps |
| `benches/pi.py` | slow_cold | 76 steps, largest excursion 0.11 ps (63 to 0), settle drift 0.094 ps (code 20) |
| `benches/pi.py` | slow_cold | write pulse open 139 to 529 ps after the `wclk` edge, 314 mVppd out, 1419 CPU s |
| `benches/pi.py` | slow_hot | monotonic, largest step 3.03 ps (32 to 33), smallest 1.29 ps, INL 2.16 ps |
| `benches/pi.py` | slow_hot | 76 steps, largest excursion 0.16 ps (20 to 24), settle drift 0.21 ps (code 17), which fails the settle check |
| `benches/pi.py` | slow_hot | write pulse open from 146 ps, 216 mVppd out, 1441 CPU s |
| `benches/pi.py` | fast_cold | monotonic, largest step 3.30 ps (54 to 55), smallest 1.25 ps, INL 2.41 ps |
| `benches/pi.py` | fast_cold | 76 steps, largest excursion 0.24 ps (36 to 40, in the walk from 8 to 40), settle drift 0.037 ps (code 56) |
| `benches/pi.py` | fast_cold | write pulse open 75 to 286 ps after the `wclk` edge, 409 mVppd out, 1702 CPU s |
| `benches/pi.py` at slow_hot for the write pulse's natural close | slow_hot | not run |

The slow-corner rows come from the bench of commit 913a76a, which held its first load six periods like the others.
At slow_hot every write pulse of that run was cut short by the bench's own falling `wclk` edge at 562 ps, so the
pulse's natural close there is later than 570 ps and has not been measured yet. The typ and fast_cold rows come from
commit 78e0f6b, whose first load is held twelve periods so that its pulse closes by itself.

The bench costs about 24 CPU minutes a corner, three times its budget of 8. The run holds 85 loads of six periods or
more (69 ns), and the clock path costs about 20 CPU seconds a simulated nanosecond. A unit that moves from mixer B
to mixer A reaches the output about 0.5 ns after the edge at the slow corners, so six periods is the shortest hold
that settles there. The first unit into an empty mixer comes about 150 ps later still, because a pair with no
current lets its emitter node float about 0.3 V above its working level (failure notes, "Interpolator settle at
slow_hot"). At slow_hot it is not quite enough for code 17 (0.21 ps) nor for the four-code step from 16 to 20
in the walk from 8 to 40, which moved 0.18 ps between its last two edges in the same run (read afterwards from that
run's waveforms, because the bench prints only the worst load). A largest time step of 5 ps instead of 2 ps
saved a fifth of the time in a three-code run of the first slice at typ, but moved the phases by up to 0.08 ps, so
the bench keeps 2 ps. The deck already uses KLU. It was not compared with the default
solver in this pass. The pi bench was run once at each crossed corner (slow_cold_high, fast_hot_low, slow_fast_passives,
fast_slow_passives) and passes every check there. The figures are in doc/corners.md.
