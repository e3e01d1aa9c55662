# Clock path

The clock path takes the bench's I and Q clocks at 8 GHz and delivers two interpolated clocks, PI I at code c and
PI Q at code c + 16, to the sampler quad and the divider. It is `spice/clock_path.spice`, built from three leaf cells:
two clock_input cells, two pi_slice cells and two clock_buffer cells.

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

Here k is the code modulo 16. `leytra.pi.code_controls` gives the 18 control bits of a code.

The 18 control bits are registered once on `wclk` by kit flip-flops (sg13g2_dfrbp_1). Each base of the four-way
switch hangs from a common line supply `vtop` through 14 kohm and is pulled down 0.2 V by a 14 uA sink whenever the
unit must not go there. A sink is an npn13G2 on `vbias` with 20 kohm of emitter resistance and two sg13_lv switches in
parallel below it, so a line is pulled by either of its two conditions (for +I, the unit's thermometer bit or g0). In
every state 48 of the 64 lines are pulled, so the current through the 1.3 kohm feeding `vtop` is constant and `vtop`
sits about 0.81 V below AVDD25. The sg13_lv switches never see more than `vbias` on their drains. Note that the lines
take about 0.3 ns to settle, which is fine against the 8 ns word clock but sets the hold time in the bench.

Headroom sets `vtop`. The selected steering base must keep the tail unit at 0.4 V of Vce at slow_cold while staying
within +0.35 V of Vbc against the emitters of the mixer pairs, which sit one Vbe and the 30 ohm degeneration below the
clock input's common mode. The window is about 0.13 V wide at slow_cold, and `vtop` tracks AVDD25 to stay inside it.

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
slices step through the registers in one transient, each code held for five clock periods and measured over the last
two. The phase of a code is the mean delay of the I slice's rising differential crossings after the bench I clock's
rising edges, modulo 125 ps, so it includes the clock input. Then the steps 15 to 16, 63 to 0 and 30 to 34 are applied
through the registers, and every output edge during ten periods after each step is compared with the two end phases.

| Figure | Meaning |
|---|---|
| monotonic | 1 when every step of the 64-code curve is positive and the curve closes over one period |
| max_step_ps | largest step between neighbouring codes, 63 to 0 included |
| step_excursion_ps | largest distance of an output edge outside the two end phases during a step |
| phase_ps_N | phase of code N |
| swing_i_mvppd, avdd_current_ma | output swing and supply current of the whole run |

## Results

The figures below come from schematic simulations. Runs that were not made are listed as such.

| Run | Corner | Result |
|---|---|---|
| codes 0 to 17 through the registers, both slices, five periods a code | typ | steps 1.39 to 2.55 ps, 15 to 16 is 1.99 ps, 0.42 Vppd out |
| code 8, one slice, headroom | slow_cold | smallest tail Vce 0.45 V, largest Vbc 0.22 V (steering and mixer pairs), `vtop` 1.57 V |
| code 8, one slice, headroom | fast_cold | smallest tail Vce 0.80 V, largest Vbc 0.26 V, largest mixer Vce 1.03 V, `vtop` 1.86 V |
| 64 codes and the three steps | any | not run |

The phase of code 0 is about 24.5 ps after the bench I clock's rising edge, which is the delay of the clock input and
the slice at typ. The run with five periods a code showed that the phase of a code still moves by up to 0.3 ps in its
last two periods after a quadrant change, so the bench now holds each code for eight periods.

The full bench costs about 110 CPU seconds for every nanosecond of simulated time, most of it in the 36 kit
flip-flops and the sg13_lv switches, so the 64 codes and three steps (about 75 ns) take over two hours a corner.
