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

Here k is the code modulo 16. `leytra.pi.code_controls` gives the 18 control bits of a code. The 16 tail devices share
one emitter resistor (the unit resistor with m=16).

### Steering lines

The switch takes the unit to whichever of its four bases (lines) is highest, so each line is built as a sum of two
drops. Each line hangs from one of four polarity rails through 15 kohm. A rail is an emitter follower from AVDD25,
and the rails of the polarity that is not chosen sit about 0.22 V lower, because a thick-oxide NMOS (sg13_hv, gate
from the polarity latch) pulls 125 uA through the follower's 1.8 kohm base resistor. The thermometer bit then lowers
both lines of the mixer that the unit leaves: a select pair of HBTs per unit, with two collectors on each side, pulls
16 to 25 uA from each of those two lines. One side of the pair takes the latch output `tb`, the other a reference
`vref` 0.14 V below DVDD12, so a set bit (low `tb`) pulls the A lines and a clear bit the B lines. Only the chosen
line carries neither drop. It leads the others by about 0.25 V at typ, and by an estimated 0.15 V at slow_cold,
where the select current is lowest.

Because the unit current comes from the tail, the line levels only set headroom and need not be exact. The rails
still move by a few tens of millivolts as units change mixer, since the follower current changes with the number
of lines pulled. The selected line sits one follower Vbe below AVDD25, which keeps the tail unit above 0.55 V of Vce
at slow_cold and the steering device's Vbc below +0.3 V. The select HBTs see the largest Vce, 1.55 V at 2.625 V and
100 degC with slow devices, because their collectors sit on the lines and their emitters near 0.5 V.

The two slices draw 9.1 mA from AVDD25 at typ. The units take 8 mA, and the rail followers, polarity pulls and
select pairs take the rest. DVDD12 supplies 0.1 mA, most of it for the `vref` dividers.

### Control latches

The 18 control bits are taken once, on the rising edge of `wclk`, by pulsed latches. One pulse generator per slice
(`pi_pulse`: three slow inverters and a NAND) makes a write pulse of about 250 ps at typ, starting about 100 ps after
the edge. Each latch (`pi_latch`) is a transmission gate, an output inverter and a weak keeper, six transistors in
all. We use latches rather than master-slave flip-flops because the slice's simulation cost is dominated by its
sg13_lv devices. The price is a hold time. The controls must not change until the pulse is over, which is up to
0.5 ns after the edge at the slow corners, and they may change any time after that up to the next edge. A slice
update reaches the output phase about 0.3 ns after the edge and has settled to within 0.1 ps after about 0.8 ns.

The latch's own node `q` only drives the output inverter and the hv polarity switches. The select pairs take the
inverter's output, because loading `q` with HBT bases made the write fail.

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
slices step through the latches in one transient. Each code is held for seven clock periods, with `wclk` high for
the first three, and the controls change one period before the next rising edge. The phase of a code is the mean
delay of the I slice's last two rising differential crossings after the bench I clock's rising edges, modulo
125 ps, so it includes the clock input. The deck uses the KLU solver.

The slices heat themselves. A unit that changes mixer moves about 0.2 mW, and the HBTs' thermal time constant in
the kit's model is about 5 ns, so a code's phase keeps drifting for several nanoseconds after a large jump (0.4 ps
over 2.6 ns after the jump from 63 to 30). A sweep of neighbouring codes is hardly affected, because every code
lags by about the same amount. The run therefore starts its latches at code 58 by initial condition and walks
through 58 to 63 before the sweep, so that code 0 is reached from 63 like any other code from its neighbour. The
steps 15 to 16 and 63 to 0 are taken from the sweep itself. The four-code step 30 to 34 comes last, after a hold of
21 periods on code 30. For each step, every output edge during six periods after it is compared with the two end
phases.

| Figure | Meaning |
|---|---|
| monotonic | 1 when every step of the 64-code curve is positive and the curve closes over one period |
| max_step_ps | largest step between neighbouring codes, 63 to 0 included |
| step_excursion_ps | largest distance of an output edge outside the two end phases during a step |
| settle_drift_ps, settled | largest phase change between the last two measured edges of a code, and 1 when it is at most 0.1 ps |
| phase_ps_N | phase of code N |
| swing_i_mvppd, avdd_current_ma | output swing and AVDD25 current of the whole bench |

## Results

The figures below come from schematic simulations. Runs that were not made are listed as such.

| Run | Corner | Result |
|---|---|---|
| clock path alone, 1 ns at a static code, step 2 ps | typ | 20 CPU s of transient a simulated ns (2300 Newton iterations) |
| both slices at code 8 | typ | 9.1 mA from AVDD25, 0.1 mA from DVDD12 |
| headroom over one clock period, code 8 | slow_cold | smallest tail Vce 0.57 V, largest Vbc 0.29 V |
| headroom over one clock period, codes 8 and 40 | fast_cold | largest Vce 1.48 V, largest Vbc 0.25 V, sg13_lv at most 1.26 V |
| headroom at 2.625 V and 100 degC, slow devices, code 24 | slow_hot | largest Vce 1.55 V, largest Vbc 0.15 V |
| codes 0 to 17, eight periods a code | typ | a step settles to within 0.1 ps about 0.8 ns after the `wclk` edge |
| pi bench, whole | typ | monotonic, largest step 2.63 ps (52 to 53), smallest 1.46 ps, INL 1.57 ps |
| pi bench, whole | typ | step excursions 0.004 ps (15 to 16), 0.012 ps (63 to 0), 0.46 ps (30 to 34) |
| pi bench, whole | typ | settle drift 0.02 ps, 0.41 Vppd out, 1250 CPU s |
| pi bench, whole | slow_cold, fast_cold, slow_hot | not run |
| `benches/pi.py --static-check 21`, then 40 | typ | clock_path_static against clock_path, 16 periods: PI I and PI Q phases differ by at most 0.001 ps, 70 and 63 CPU s |

The closing step from 63 to 0 (2.44 ps) is about 0.3 ps larger than the other quadrant edges, because code 0 is
measured 5 ns after the run starts and code 63 after 60 ns of sweep, with different self-heating. The bench costs
about 21 CPU minutes a corner, twice its budget, because each code needs seven periods to settle. The whole clock
path costs about 20 CPU seconds a simulated nanosecond, against about 97 with kit flip-flops and the default
solver, of which the KLU solver gives a factor of 1.5 and the lighter slice the rest.
