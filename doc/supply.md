# Supply and sampling-clock jitter

AVDD25 and DVDD12 each reach the die through 1 nH of bond wire, and so do their returns AVSS and DVSS. Every
lane run, and the supply bench, puts a 50 mVpp tone at 250 MHz on AVDD25 at the bench side of the wire. What the
samplers see of that tone depends on two things: how much ripple the decoupling lets onto the die, and how far
that ripple moves the clock edges at the latch clock pins. The requirement is at most 3 ps peak to peak of
sampling-clock jitter from the tone, at every corner, on transistors.

## Supplies and grounds on the bench

Every bench deck that takes its sources from `leytra/lane.py` (`supplies()`, `clocks()`, `controls()`,
`driver()`) has the same supply network:

| Node or element | In the deck |
|---|---|
| node 0 | the die's AVSS, so the cells' `avss` ports stay on 0 |
| `bench_ground` | the bench's own ground, joined to node 0 by `lbond_avss` (1 nH) |
| `dvss` | the die's DVSS, joined to `bench_ground` by `lbond_dvss` (1 nH) |
| `lbond_a`, `lbond_d` | 1 nH from the bench supplies to the die's `avdd` and `dvdd` |
| bench sources | supplies, bench clocks, far-end driver, channel return and bench data all stand on `bench_ground` |
| controls | the held interpolator controls stand on `dvss`, as the logic that drives them would |
| reference | 98.7 uA in parallel with 600 kohm, from the die's `avdd` into the bias cell's `iref` |

The reference stands for an sg13_hv_pmos mirror (w=40u, l=1u) on the die's AVDD25. A DC sweep of that mirror at
typ, a schematic run from a short script outside the project, gave 100 uA and an output resistance of 600 kohm
with 0.78 V across it, which is where the bias cell's input sits at typ (it sits at 1.72 V). The source is set
so that the pair gives 100 uA at that point. The tone therefore reaches the bias through the mirror's output
resistance, as it would on a die.

The start-up ramp raises `bench_ref`, and the transient of the lane and the model inputs starts with every bond
wire carrying its current from the ramp's last point (`lbond_*_start`). In DC the wires are shorts, so the
operating points of blocks are unchanged by the grounds.

## Decoupling

`decap_avdd` is 3 nF of cap_cmim (2220 cells of 30 um by 30 um, 2.0 mm²) in series with 0.36 ohm of rppd (56
strips of 10 um by 0.5 um). With the supply wire and the return wire the loop holds 2 nH, which with the decap is
a series resonance near 65 MHz, well below the tone, and the resistor damps it to a Q of about 2.3. We keep the
resonance below the tone on purpose. Above its resonance the network divides the tone by roughly 2ωL against the
capacitor branch, which at 250 MHz is mostly the damping resistor. A resonance above the tone would instead
amplify it.

The damping resistor sets most of what passes at 250 MHz, so the sizing was done on the damped response and at
cap bcs, where the capacitance is 10% low. For the bare network (both wires, capacitor and resistor, no load)
the tone at the die and the die's movement against the bench ground are:

| Case | Resonance | Q | Ripple across the die | Die against bench ground |
|---|---|---|---|---|
| 3.0 nF, 0.36 ohm (cap typ) | 65.0 MHz | 2.27 | 7.1 mVpp | 26.6 mVpp |
| 2.7 nF, 0.36 ohm (cap bcs) | 68.5 MHz | 2.39 | 7.4 mVpp | 26.8 mVpp |
| 3.3 nF, 0.36 ohm (cap wcs) | 62.0 MHz | 2.16 | 6.9 mVpp | 26.4 mVpp |
| 2.7 nF, 0.40 ohm (cap bcs, rppd 10% high) | 68.5 MHz | 2.15 | 7.9 mVpp | 26.8 mVpp |

These are hand calculations from the element values (model). The envelope of the start-up transient decays with
2L/R, about 11 ns with 2 nH in the loop, so a run that reads the ripple after a shorter settle overstates it.

`decap_dvdd` is 1 nF with 0.6 ohm on DVDD12. No tone is applied there.

## Why the clock path rejects the ripple

Every block in the clock path is differential CML. The tails are npn13G2 units on `vbias`, which mirrors the
reference, so the tail currents follow AVDD25 only through the mirror's output resistance. The loads and the
followers hang from AVDD25, so the ripple moves the common mode of every clock pair by almost the full ripple,
but it moves both sides alike and the differential crossing stays put. What turns the ripple into timing is
the asymmetry between the two sides, which is why the bench runs on a mismatch sample, and second-order effects
such as collector-base capacitances that change with Vce and the clock inputs' 50 ohm terminations to AVDD25.

## The supply bench

`benches/supply.py` runs the clock path into the quad twice at one corner, once with the tone and once without,
on one fixed-seed sample of the kit's mismatch sections. Both runs start from one start state and last
16.25 ns. The start state comes from the lane's supply ramp (a DC sweep of `bench_ref` on ngspice's default
solver), and each run is a `uic` transient under KLU from it, with every bond wire carrying its current. A plain
operating point under KLU failed at fast_cold with the mismatch sample. There is no channel in this bench, so
the pads start from the ramp as well, and only the data node and the driver's internal level, which touch
nothing but sources, start free. The bench then compares the rising crossings of the latch clock pins in the
two runs, edge by edge, from 8 ns to 16 ns (two tone periods, 64 edges a clock). The jitter is the peak-to-peak
of that difference, taken on the worse of the D0 and E0 clocks.

| Part | In the bench |
|---|---|
| Supplies and grounds | `supplies()` as above, `decap_avdd` on the die's AVDD25 and AVSS, `decap_dvdd` on DVDD12 and DVSS |
| Mismatch | the kit's `hbt_*_mismatch`, `res_*_mismatch` and both `mos_*_mismatch` sections at the corner, `.option seed=1` |
| Clocks | bench I and Q at 8 GHz, 0.8 V sine a side through 50 ohm (as in the lane) |
| Clock path | `clock_path_static` at code 8, controls held at DVDD12 or DVSS through 50 ohm |
| Sampler quad | `sampler_quad` with its local buffers |
| Ahead of the quad | far-end driver sending PRBS7 at 16 Gb/s straight onto `frontend` (pads, termination, CTLE) |
| Behind the quad | `retimer`, each output into the two input latches of a demultiplexer, held transparent |
| Divider | its input follower (`clock_follower` with units=3) and its 8 GHz wire loads |

The mismatch sections draw each device's deviation at the kit's own one sigma: 10% of emitter area for every
npn13G2, the kit's sheet, width and length deviations for every rppd, and the Pelgrom terms of threshold and
mobility for every MOS device. Seed 1 is one sample of those, not a worst case. The capacitor sections are left
at the corner, because the kit draws their mismatch once for the whole die. An operating point of the bench's
circuit at typ, run once outside the bench with and without the mismatch sections, put the quad's clock pins
100 mV (D0) and 149 mV (E0) off balance with this sample and the bench clocks at mid level, against less than
1 µV without mismatch, so the two sides of each clock path differ clearly.

Code 8 puts both slices in mid-quadrant, where each mixer carries half the units and the interpolated edge is
slowest. The divider and the demultiplexers are cut down to their own input stages, because only their loading of
the clock path and the retimer matters here and the full cells cost simulation time. Both runs send the same
PRBS7, so the data's own coupling into the clocks cancels in the difference, and what remains is the tone's
effect on a path that carries data.

The settle of 8 ns is shorter than the network's 11 ns time constant, so about half of the start-up ringing is
still there in the window, and the ripple and the jitter read from it are overstated. We accept that to keep the
bench within 5 CPU-minutes a corner.

The measurement checks what it reads before it yields a figure. Each clock must swing at least 100 mVppd in the
window and every period between its rising crossings must be within 5% of 125 ps. There must be no missing
edge, no edge of the run with the tone may be more than a quarter period from its partner, and both runs must
cover the window. Both runs must also begin together, at the same first point no later than 1 ps, and every
saved wave must agree there within 1 µV, since the tone is still zero. Anything else fails the bench.

The bench prints these figures:

| Figure | Meaning |
|---|---|
| jitter_pp_ps | worse of the two clocks' peak-to-peak shift (the row's figure) |
| d0_clock_shift_pp_ps, e0_clock_shift_pp_ps | the same for each clock |
| d0_clock_swing_mvppd, e0_clock_swing_mvppd | clock swing at the latch clock pins with the tone |
| d0_clock_edges, e0_clock_edges | rising crossings compared |
| d0_clock_quiet_residual_pp_ps, e0_clock_quiet_residual_pp_ps | crossings of the run without the tone about a straight line |
| ripple_mvpp | on-die AVDD25 against AVSS with the tone, less the same without it, peak to peak |
| sensitivity_ps_per_mv | jitter_pp_ps over ripple_mvpp |
| supply_cpu_s | CPU seconds of the ramp and both runs |

The quiet residual shows how settled and how exact the run without the tone is (0.3 to 0.9 ps here). That
error repeats almost exactly in the run with the tone, because both runs take nearly the same time steps, and it
cancels in the difference. The earlier version of this bench, with no mismatch and the data held at a one, was
checked once at typ with ngspice's default solver, a 5 ps step limit and the default reltol: its run without the
tone sat within 0.001 ps of a straight line and the jitter moved by 0.002 ps, so the residual is the simulator's
timing error at the faster settings. That check was not repeated for this version.

## The figure in the model

blocks measures the same jitter at its corner in a shorter run and gives it to the model
(`supply_jitter_model_pp_ps`). It runs the supply bench's circuit, mismatch sample and data (`short_jitter()` in
`benches/supply.py`), but reads one tone period (32 edges) after a settle of only 1 ns, so the start-up ringing
is still near its full size and the figure overstates the bench's. It also prints the ripple it read and its own
CPU seconds (`supply_jitter_model_ripple_mvpp`, `supply_jitter_model_cpu_s`).

## Results

All figures are from schematic simulations with estimated wire loads, at code 8, mismatch seed 1. They come from
runs of this version outside sign-off, one corner at a time, as `LEYTRA_CORNER=<corner> python3 benches/supply.py`
for the bench and `short_jitter()` of the same file for the short run.

| Corner | jitter_pp_ps | D0, E0 shift (ps pp) | ripple_mvpp | sensitivity_ps_per_mv | Clock swing D0, E0 (mVppd) | Quiet residual D0, E0 (ps) | supply_cpu_s |
|---|---|---|---|---|---|---|---|
| typ | 0.011 | 0.010, 0.011 | 8.57 | 0.0013 | 614, 594 | 0.320, 0.782 | 169 |
| slow_hot | 0.025 | 0.025, 0.019 | 8.25 | 0.0030 | 579, 575 | 0.469, 0.615 | 132 |
| slow_cold | 0.022 | 0.022, 0.012 | 8.35 | 0.0026 | 680, 654 | 0.502, 0.473 | 157 |
| fast_cold | 0.010 | 0.006, 0.010 | 9.84 | 0.0011 | 595, 579 | 0.352, 0.902 | 151 |

| Corner | supply_jitter_model_pp_ps | supply_jitter_model_ripple_mvpp | supply_jitter_model_cpu_s |
|---|---|---|---|
| typ | 0.011 | 8.70 | 52 |
| slow_hot | 0.027 | 8.52 | 48 |
| slow_cold | 0.020 | 8.69 | 53 |
| fast_cold | 0.076 | 9.09 | 56 |

The limit of 3 ps is met at every corner, by more than a factor of 100. The ripple across the die is 1.4 to 2.5 mV
above the bare network's hand figure, from the lane's load and the residual start-up ringing, and it is highest
at fast_cold, where cap bcs puts the resonance closest to the tone. The short run's figure is
larger than the bench's at fast_cold (0.076 against 0.010 ps). It reads the first tone period after 1 ns, where
the start-up transient is strongest, and we have not separated the cause further. The model takes the harsher
figure. At typ the D0 clock's shift is a
clean sinusoid at the tone frequency, one cycle every 32 clock edges and about ±0.005 ps, which is what a
supply-driven delay change looks like.

## Simulation cost

Both runs and their shared ramp take 132 to 169 CPU seconds a corner. The circuit has about 640 transistors, of
which 330 are in the clock path. The transient runs with KLU, a 7 ps step limit and reltol 2e-3. A 10 ps step
limit failed to converge. The short run in blocks takes 48 to 56 CPU seconds a corner.
