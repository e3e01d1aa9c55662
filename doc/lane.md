# Lane bench

The lane bench (benches/lane.py) runs the whole transistor lane at one corner. PRBS7 at 16 GBd leaves the far-end
driver, crosses the channel into the pads and goes through the front end, the sampler quad, the retimer and the
deserializer to the tree's first latches, where the bench reads it back. One interpolator code is held for the
whole run, so the clock path is `clock_path_static`, with the slices' controls held at CMOS levels by the bench
and no control latches.

## Start-up

ngspice can't find the whole lane's operating point directly, so every lane deck starts the same way at every
corner. A DC sweep raises the bench reference (`vbench_ref`) from 0 V to AVDD25 in 50 mV steps, each point from
the last. AVDD25, the bench clocks, the far-end driver's supply and the capture bench's data step all stand on that
reference, so they rise together and no bench source drives a junction of an unpowered block. The step is the
largest one of at most 50 mV that lands on AVDD25, written rounded down to six digits, because ngspice drops the
sweep's last point when the written steps pass the stop by a hair. A sweep that ends more than 0.1 mV off the
supply stops the bench, since the transient would then start with a step across the AVDD25 bond wire. DVDD12 and the
interpolator controls sit at their corner values throughout. The last point of the sweep gives the transient's
initial conditions, with three exceptions:

- The divider gets a set state (c4 and c2 high), so the word boundary is the same in every run.
- The channel, the driver, the pads and the front end's input nodes get none, and the transient's operating point
  finds them.
- Nodes that only sources and bond wires touch get none, because KLU refuses one there. These are the bench-side
  supply nodes and the bench ground.

The transient is not a `uic` run. ngspice holds the initial conditions while it solves the transient's own
operating point, which fills in the channel, the pads and the devices' internal nodes, and then lets go. A `uic`
start skips that step, and ngspice then starts every npn13G2 thermal node (`t` inside each instance, for example
`xlane.xfe.xctle.xq1.t`) at ambient, whatever its initial condition says. The HBTs would then still be warming
up, with a time constant of about 5 ns, through the words that are read. The operating point can be costly. At typ
it needs ngspice's gmin stepping, and the transient took 805 CPU seconds with it, against 345 as a `uic` run in
the clean-clone CI run of commit 6da0ba5. A 0.4 ns cut of the transient found it directly at fast_cold and took
30 CPU seconds in all, and needed gmin stepping again at slow_hot, where it took 526.

The warm start moved the lane's figures at typ (benches/lane.py, schematic with the quad extracted, code 55 in
both runs, against that CI run). Errors stayed at 0 of 128 bits. The vote balance went from -0.206 to +0.016,
the eye from 144.3 mVppd and 0.928 UI to 144.6 mVppd and 0.915 UI, and D0's offset from the eye centre from
1.43 to 1.35 ps. The AVDD25 current went from 85.20 to 89.30 mA and DVDD12 from 5.540 to 5.798 mA. We take the
HBTs that were still cooler than at their operating point over the power window as the cause, but did not check
it block by block.

Transients run with `.options klu`. The sweep stays on ngspice's default solver, because HBT operating points can
fail under KLU.

## Choosing the code

The code comes from the logic, closed on the model of the same corner. The bench first measures the model's
inputs on the transistors (benches/model_inputs.py, doc/timing.md): the CTLE's response into the quad, the D0 and
E0 sampling instants at every code from one code sweep at the latch clock pins plus the latches' aperture,
measured on PRBS7 through the channel at three codes, and the sampler offset over 20 seeds. The model's noiseless eye for the lane's own PRBS7 pattern places the
data against the bench I clock, and the RTL then runs from reset at 0 ppm in the logic bench's harness around the
phase model with those curves (leytra.logic_harness.code_at_lock). The code it holds when its sequencer declares
lock is applied to the transistor lane for the whole run. Codes 32 apart are the same phase for the other data
sampler, so the logic may settle on either.

`--code N` applies code N instead and skips the model, and then no aperture is known and neither the D0 offset nor
the model's comparison is printed.

After the run, the bench prints the model's noiseless eye and vote balance for the same pattern, code and timing
(model_eye_height_mv, model_eye_error_pct, model_vote_balance, vote_balance_difference).

## Reading the words

The first latches close on the falling edge of k2, and the bench reads every line in the middle of the hold
phase, 125 ps after that edge. Before any bit is read, the clock and the samples are checked, and a failed check
stops the bench with a non-zero exit:

| Check | Rule |
|---|---|
| k2 swing | below 10% and above 90% of DVDD12 after the settling time |
| k2 period | every interval between falling crossings within 5% of 500 ps |
| Word count | within one of the window (settling time to the end, less 125 ps) over 500 ps |
| Sample level | every sample below 25% or above 75% of DVDD12 |
| I clock at the D0 latch's clock pins | every period within 5% of 125 ps, for the D0 offset |

The lines are put in time order through the bit map (leytra/bitmap.py) and aligned against one PRBS7 period.

## Figures

| Figure | Meaning |
|---|---|
| prbs7_errors, prbs7_bits | wrong bits and bits compared after the settling time (5 ns) |
| words_read | 2 GHz words read |
| eye_height_mv, eye_width_ui | eye at the sampler input (the CTLE output) after 4 ns |
| vote_balance, votes_early, votes_late | edge samples against data at the applied code |
| edge_map_errors | edge samples that differ from both neighbouring data bits where those agree |
| d0_offset_from_eye_centre_ps | mean D0 sampling instant (I crossing at the quad plus the aperture) less the eye centre, modulo one UI |
| energy_lane_pj_per_bit | lane power from its own supply currents over 16 Gb/s |
| lane_cpu_s | CPU seconds of every ngspice run of the bench |

A positive D0 offset means D0 samples after the eye centre. It replaces an offset that extrapolated from code 0
with the ideal step, which missed the interpolator's own nonlinearity.

## Energy

We give energy twice. The blocks bench's energy_pj_per_bit is an estimate: AVDD25 and static DVDD12 currents by
block come from operating points with the bench clocks parked, and the switching power of the converters and the
whole 1:8 tree comes from the tree bench's transient with 2 Gb/s PRBS7. The termination current and the bench
clocks' current through the clock inputs' terminations are left out. The specification holds energy at the typical
corner, so blocks runs its tree transient for the switching power there alone; at the other corners it prints the
static power by block and says that energy is not run.

The lane bench's energy_lane_pj_per_bit comes from its own run. The mean currents of the AVDD25 and DVDD12 bench
supplies are taken over two periods of the 250 MHz tone (5 to 13 ns), and the termination current (the current
into the far-end driver's supply) and the bench clocks' current are subtracted from AVDD25. It contains the 100 uA
bench reference current and only the first latches of the tree. At typ the two must agree within 10%, and the
lane's figure is 5.9% below the estimate.

Both figures come from schematic simulations:

| Figure | typ | fast_cold | Run |
|---|---|---|---|
| energy_pj_per_bit (blocks, estimate) | 13.83 pJ/bit (86.16 mA AVDD25, 5.73 mW DVDD12 switching) | not run | blocks bench, `benches/blocks.py` |
| energy_lane_pj_per_bit (lane run) | 13.01 pJ/bit (81.60 mA AVDD25, 3.44 mA DVDD12) | 13.54 pJ/bit | lane bench, `benches/lane.py` |

## Headroom at the clock and data states

The blocks bench reads device voltages at three operating points of the whole lane. At the first every clock
pair is balanced: the bench clocks sit at their mid level, and the far-end data is held at zero. At the other
two every clock and data pair is at a full state. Both bench clocks have the positive side at AVDD25 and the negative
side 0.8 V below it at the source with the data at one, and then the reverse with the data at zero. A pair's
common emitter, and so its tail's collector, sits lowest at the crossing, while a follower or an input stage whose
base reaches AVDD25 sees its largest Vce at a full state. Every headroom figure of blocks, and every figure of
the stress bench, is the worst of the three, and the figures of each point carry its name (for example vbc_max_balanced_v). The power by block
comes from the balanced point. A clock pair is the lower pair of a stacked latch, whose emitters sit on a tail's
collector and whose collector carries the emitters of the pairs above. blocks prints their smallest Vce and
largest Vbc as clock_pair_vce_min_v and clock_pair_vbc_max_v, because they must keep a Vce of at least Vbe - 0.35 V
like the tails.

Each point takes a ramp of AVDD25 of its own. Moving the clocks in a DC sweep after the ramp does not converge,
and a transient from the ramp's point starts every thermal node at zero (doc/failures.md). The data pairs'
crossing is not read, because the ramp with the data at half its swing did not converge at fast_cold. At typ and
slow_cold it did, and gave the balanced figures of the table below. Their largest Vce and Vbc and smallest tail
Vce are those that the bench gave with the data at zero before the full states were added.

| Figure (V) | typ balanced, data at half swing | typ full states | slow_cold balanced, data at half swing | slow_cold full states |
|---|---|---|---|---|
| vce_max | 1.434 | 1.536 | 1.354 | 1.354 |
| vbc_max | 0.300 | 0.293 | 0.455 | 0.431 |
| tail_vce_min | 0.606 | 0.606 | 0.416 | 0.440 |
| clock_pair_vce_min | 0.786 | 0.670 | 0.846 | 0.707 |
| clock_pair_vbc_max | 0.010 | 0.149 | 0.003 | 0.163 |

Both full states give the same figures at both corners, because the lane is symmetric. At slow_cold the worst
stack is at the crossing, as expected: the divider's first toggle has a tail Vce of 0.416 V and a Vbc of
0.455 V, and at a full state the smallest tail Vce is 0.440 V in a demux_2g latch (Vbc 0.431 V). The clock
pairs keep at least 0.707 V of Vce there, so their Vbc stays at 0.163 V or less. The largest Vce at typ moves
from the interpolator's select pulls (1.434 V) to the clock input's tail at a full state (1.536 V), whose
collector follows the input at AVDD25 down by one Vbe.

The three corner ramps alone, with the data at zero at the balanced point, gave at fast_cold a largest Vce of
1.507 V balanced and 1.644 V at a full state (the clock input's tail again, over the 1.6 V rule), a largest Vbc
of 0.284 V and a smallest tail Vce of 0.709 V, and at slow_hot 1.361 and 1.452 V, 0.323 V and 0.522 V. Their
clock pairs kept a Vbc of 0.137 V (fast_cold) and 0.159 V (slow_hot) at most.

The hot stress decks move every model section, the temperature and both supplies, so they are the same deck at
every corner (the stress decks of the clean-clone CI run of 6e2ea54 differed only in their file paths, and gave the same five
figures at all four corners). The stress bench (`benches/stress.py`) runs them once, at fast_cold, the corner with
the same ff and bcs sections, and the stress rows are held at that corner alone. At the other corners it reads
the corner's header and netlist, checks that every line it would move is there, and prints a note instead of
figures. Its figures carry the level's name, those of each state the state's too (for example
stress_hot_lv_low_vce_max_balanced_v), and those of each cell, the worst of the three states, the cell's (for
example stress_hot_vce_max_sampler_quad_v).

At the hot stress point (2.625 V, 100 degC, ff and bcs) the same tail reaches 1.748 V at a full state at both
DVDD12 levels, against 1.594 V balanced. With every pair balanced the largest Vce at DVDD12 of 1.14 V is
1.612 V on an off select pull of pi_core (QXBP): its emitter follows the select reference, which is taken from
DVDD12, while its collector sits on a line near AVDD25 less one Vbe, so its Vce grows as DVDD12 falls.

The figures are from `measure()` of `benches/blocks.py` run alone at typ and slow_cold (schematic). The
corner's three ramps took 75, 90 and 109 CPU seconds at typ and 101, 65 and 145 at slow_cold, the stress ramps
57, 90 and 91 at typ and 55, 83 and 98 at slow_cold, and the whole of `measure()` 635 and 651 CPU seconds, against
419 at typ with one balanced ramp for each (operating point 139, tree transient 129, stress 146).

## Results

Every figure here comes from the schematic (no layout is drawn), from the lane bench run outside sign-off with
`LEYTRA_CORNER` set. Both read words from 4 ns. The typ run stopped at 13 ns and the fast_cold run at 12.5 ns (the bench now
stops at 12.4 ns).

| Figure | typ | fast_cold |
|---|---|---|
| applied_code | 22 | 24 |
| prbs7_errors of prbs7_bits | 0 of 144 | 0 of 128 |
| eye_height_mv, eye_width_ui | 154.9, 0.918 | 162.5, 0.921 |
| vote_balance (early, late) | 1.000 (72, 0) | 0.206 (38, 25) |
| edge_map_errors | 0 | 0 |
| d0_capture_after_pi_ps (aperture at code 0) | 10.91 | 8.22 |
| d0_offset_from_eye_centre_ps | 0.55 | 3.36 |
| lane_cpu_s | 1182 | 1582 |

A later typ run of the lane bench (`LEYTRA_CORNER=typ python3 benches/lane.py`, schematic), made after the ramp's
step was fixed for the slow corners (the typ step of 50 mV did not change), applied code 52, which is code 20 for
the other data sampler, and read 0 of 144 bits wrong. Its eye at the sampler input was 151.5 mV and 0.920 UI, the
votes were 71 early and 0 late with no edge-map error, the D0 offset from the eye centre was -4.27 ps and
lane_cpu_s was 1980 (the whole bench, model inputs included). At slow_cold a hand-run lane deck with the same
start, code 54 and a `stop when time > 300p` line ran past 300 ps. No word is read there until the clock converter
toggles at that corner.

These runs compare 128 and 144 bits, which says nothing about a low error rate. The window was chosen from an
earlier typ run to 15 ns, whose words were right from 3 ns on.

## Cost

The lane bench prints the CPU seconds of each of its parts. At typ (`LEYTRA_CORNER=typ python3 benches/lane.py`,
schematic, one ngspice thread) they were:

| Part | CPU seconds |
|---|---|
| model inputs (model_inputs_cpu_s; doc/timing.md gives its parts) | 497 |
| model and RTL to the code at lock (model_and_rtl_cpu_s) | 28 |
| ramp of the whole lane (lane_ramp_cpu_s) | 121 |
| lane transient to 12.4 ns (lane_transient_cpu_s) | 344 |
| whole bench (lane_cpu_s) | 991 |

That is 16.5 CPU minutes against the bench's budget of 18, while the model inputs alone take 8.3 against their
budget of 5. The same run locked at code 54 as the sign-off run did, and read 0 errors of 128 bits, an eye of
154.0 mVppd and 0.918 UI, a vote balance of +1.000 for the lane and the model, a model eye 4.0% below the lane's
and 13.41 pJ/bit. The other corners were not run with these inputs.

The transient stops at 12.4 ns instead of 13 ns. From 4 ns that leaves 16 or 17 words whatever the phase of k2, so
at least 128 bits are compared, one PRBS7 period and one bit more. The first time step does not change with the
stop at this length, because ngspice takes it from the print step (Design failures).

The blocks bench at typ took 2253 CPU seconds before the stress cut below (`LEYTRA_CORNER=typ python3
benches/blocks.py`). The table gives each ngspice run's wall seconds in that run, from the run folder's file
times, with one thread each. The model inputs take about two thirds of the bench, and their transients run at
the 2 ps step limit for nearly every time point (97% of the sweep's 25930 points). Its model-input rows come
from the earlier sweep deck, with the front end, and from three aperture codes; doc/timing.md gives the present
ones.

| Run | Analysis | Seconds at typ |
|---|---|---|
| corner operating point of the whole lane | DC ramp, 51 points | 215 |
| tree transient for the DVDD12 switching power | 8.5 ns | 183 |
| hot stress points, one ramp each (now one ramp for both) | DC ramps | 153 and 176 (now 175) |
| CTLE response | AC | 2 |
| model inputs: ramp of the sweep bench at code 60 | DC ramp | 30 |
| model inputs: code sweep | 51 ns | 736 |
| model inputs: aperture ramps at codes 0, 21 and 42 | DC ramps | 31, 36, 44 |
| model inputs: aperture transients at the same codes | 11.6 ns each | 210, 192, 201 |
| model inputs: 21 offset sweeps | DC | 13 |
| the model | Python | 25 |

Both hot stress points now come from one ramp. AVDD25 rises to 2.625 V with DVDD12 and the control levels at
1.26 V, and then DVDD12 and the controls fall to 1.14 V over three more points, each from the last. That ramp
took 175 CPU seconds at typ against 329 for the two, and it gave the same six figures as the two ramps at typ
and at slow_cold (1.594, 0.284 and 1.260 V at 1.26 V, 1.612, 0.284 and 1.140 V at 1.14 V, schematic). The stress
deck is the same at every corner, because its header moves every model section, the temperature and both
supplies. At the second point the tree's first flip-flops sit in the other state than after a ramp at 1.14 V
alone. Either state is an operating point of the lane, and both put the full DVDD12 across the flip-flops.
A rerun of the whole bench at typ with the one stress ramp printed every figure as before and took 2236 CPU
seconds. Its stress ramp took 175 s, but the machine was busier and the other runs took longer (the operating
point 278 s against 215 s), so the CPU seconds of a whole run move by more than the cut.

With a 4 ps step limit the sweep took 476 s instead of 736 s, but at typ D0's largest step went from 2.410 to
2.550 ps, its INL from 1.019 to 1.065 ps and its drift over the last period from 0.084 to 0.164 ps, so the 2 ps
limit was kept. Shorter holds and a 3 ps limit are in doc/timing.md (Hold and step limit). A 100 mV step in the
corner's ramp took 296 s instead of 215 s. Saving only the read nodes in an
aperture transient gave the same table bit for bit in a 1.5 ns trial, but no time. One ramp for all three
aperture codes, moving the code at the supply, failed to converge (Design failures, Cost of the blocks bench).

The hot stress ramps now run in the stress bench, once at fast_cold, so blocks runs only the corner's three
ramps. Each ramp starts with the setting listed for its deck and corner in `leytra/lane.py`, so no ramp runs
into ngspice's transient operating point before it converges (doc/failures.md, Bench budget, fourth pass). On
the cells of commit c49c338, `signoff sim signoff/leytra.toml stress -j 1` took 396 CPU seconds (the three
ramps 178, 116 and 99) and `signoff sim signoff/leytra.toml blocks --corner fast_cold -j 1` took 1005 (ramps
83, 171 and 119, supply jitter 62, code sweep 366, aperture 164), against 2134 for blocks at fast_cold with
the stress ramps and two stalled ramps in the clean-clone CI run of 0ac27db, which shared the machine's eight
cores with seven other runs. Both runs here had three to five ngspice runs at once on the same eight cores.
With the listed settings at slow_cold (`LEYTRA_CORNER=slow_cold python3 benches/blocks.py` and `benches/lane.py`,
two at once, schematic with the quad extracted) blocks took 1055 CPU seconds (ramps 177, 105 and 151) and the
lane 1146 (its ramp 112, transient 467, model inputs 540), against 1429 and 1376 with 1 Tohm first on the same
cells, with the same figures.
