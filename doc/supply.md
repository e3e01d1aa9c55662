# Supply and sampling-clock jitter

AVDD25 and DVDD12 each reach the die through 1 nH of bond wire. Every lane run, and the supply bench, puts a
50 mVpp tone at 250 MHz on AVDD25 at the bench side of the wire. What the samplers see of that tone depends on two
things: how much ripple the decoupling lets onto the die, and how far that ripple moves the clock edges at the
latch clock pins. The requirement is at most 3 ps peak to peak of sampling-clock jitter from the tone, at every
corner, on transistors.

## Decoupling

`decap_avdd` is 3 nF of cap_cmim (2220 cells of 30 um by 30 um, 2.0 mm²) in series with 0.36 ohm of rppd (56
strips of 10 um by 0.5 um). With the 1 nH bond wire this is a series resonance near 92 MHz, well below the tone,
and the resistor damps it to a Q of about 1.6. We keep the resonance below the tone on purpose. Above its
resonance the network divides the tone by roughly ωL against the capacitor branch, which at 250 MHz is mostly the
damping resistor. A resonance above the tone would instead amplify it.

The damping resistor sets most of what passes at 250 MHz, so the sizing was done on the damped response and at
cap bcs, where the capacitance is 10% low. For the bare network (bond wire, capacitor and resistor, no load)
the tone at the die is:

| Case | Resonance | Q | Ripple at the die |
|---|---|---|---|
| 3.0 nF, 0.36 ohm (cap typ) | 91.9 MHz | 1.60 | 14.9 mVpp |
| 2.7 nF, 0.36 ohm (cap bcs) | 96.9 MHz | 1.69 | 15.6 mVpp |
| 3.3 nF, 0.36 ohm (cap wcs) | 87.6 MHz | 1.53 | 14.3 mVpp |
| 2.7 nF, 0.40 ohm (cap bcs, rppd 10% high) | 96.9 MHz | 1.52 | 16.7 mVpp |

These are hand calculations from the element values (model). The bench's own ripple figures below come from
the schematic with the lane's load on the rail. The envelope of the start-up transient decays with 2L/R, about
5.6 ns, so after 15 ns it is down to about 7% of its first swing.

`decap_dvdd` is 1 nF with 0.6 ohm on DVDD12 (resonance near 160 MHz, Q near 1.7). No tone is applied there.

## Why the clock path rejects the ripple

Every block in the clock path is differential CML. The tails are npn13G2 units on `vbias`, which mirrors the
bench's 100 uA reference, so the tail currents do not follow AVDD25. The loads and the followers hang from
AVDD25, so the ripple moves the common mode of every clock pair by almost the full ripple, but it moves both
sides alike and the differential crossing stays put. What remains should come from second-order effects, such
as collector-base capacitances and Early effect that change a little with Vce, and the clock inputs' 50 ohm
terminations to AVDD25, which move the input common mode against the bench clocks. We have not separated these
by simulation.

The architecture (section "Supplies, bias and input") allows the clock path up to 0.15 ps/mV, which with
16 mVpp on the die is 2.4 ps. The bench finds far less than that (see the results).

## The supply bench

`benches/supply.py` runs the clock path into the quad twice at one corner: once with the tone and once without.
Both runs start from the circuit's operating point and last 47.25 ns. The bench then compares the rising
crossings of the latch clock pins in the two runs, edge by edge, from 15 ns to 47 ns (eight tone periods, 256
edges). The jitter is the peak-to-peak of that difference, taken on the worse of the D0 and E0 clocks.

| Part | In the bench |
|---|---|
| AVDD25, DVDD12 | bench sources through 1 nH each, tone on AVDD25 ahead of the wire, `decap_avdd` and `decap_dvdd` on the die |
| Tail reference | 100 uA from the die's AVDD25 into `bias` |
| Clocks | bench I and Q at 8 GHz, 0.8 V sine a side through 50 ohm (as in the lane) |
| Clock path | `clock_path_static` at code 8, controls held at DVDD12 or 0 through 50 ohm |
| Sampler quad | `sampler_quad` with its local buffers |
| Ahead of the quad | far-end driver holding a one, straight onto `frontend` (pads, termination, CTLE) |
| Behind the quad | `retimer`, each output into the two input latches of a demultiplexer, held transparent |
| Divider | its input follower (`clock_follower` with units=3) and its 8 GHz wire loads |

Code 8 puts both slices in mid-quadrant, where each mixer carries half the units and the interpolated edge is
slowest. The divider and the demultiplexers are cut down to their own input stages, because only their loading of
the clock path and the retimer matters here and the full cells cost simulation time. The data input is held at a
one so that the latches sit in a defined state. Data-dependent effects would appear equally in both runs.

The measurement checks what it reads before it yields a figure. Each clock must swing at least 100 mVppd in the
window and every period between its rising crossings must be within 5% of 125 ps. There must be no missing
edge, no edge of the run with the tone may be more than a quarter period from its partner, and both runs must
cover the window. Anything else fails the bench.

The bench prints these figures:

| Figure | Meaning |
|---|---|
| jitter_pp_ps | worse of the two clocks' peak-to-peak shift (the row's figure) |
| d0_clock_shift_pp_ps, e0_clock_shift_pp_ps | the same for each clock |
| d0_clock_swing_mvppd, e0_clock_swing_mvppd | clock swing at the latch clock pins with the tone |
| d0_clock_edges, e0_clock_edges | rising crossings compared |
| d0_clock_quiet_residual_pp_ps, e0_clock_quiet_residual_pp_ps | crossings of the run without the tone about a straight line |
| ripple_mvpp | on-die AVDD25 with the tone less AVDD25 without it, peak to peak |
| sensitivity_ps_per_mv | jitter_pp_ps over ripple_mvpp |
| supply_cpu_s | CPU seconds of both ngspice runs |

The quiet residual shows how settled and how exact the run without the tone is. At the bench's settings it is
mostly the simulator's own timing error, of the order of 0.3 ps. That error repeats almost exactly in the run
with the tone, because both runs take nearly the same time steps, and it cancels in the difference (see the
check at the end).

## Results

All figures are from schematic simulations with estimated wire loads, at code 8. The slow and fast corners were
run outside sign-off as `LEYTRA_CORNER=<corner> python3 benches/supply.py`, and typ as
`signoff sim signoff/leytra.toml supply --corner typ`.

| Corner | jitter_pp_ps | D0, E0 shift (ps pp) | ripple_mvpp | sensitivity_ps_per_mv | Clock swing D0, E0 (mVppd) | Quiet residual D0, E0 (ps) | supply_cpu_s |
|---|---|---|---|---|---|---|---|
| typ | 0.011 | 0.011, 0.010 | 14.63 | 0.0008 | 598, 585 | 0.317, 0.255 | 641 |
| slow_hot | 0.022 | 0.022, 0.017 | 14.62 | 0.0015 | 462, 469 | 0.208, 0.196 | 538 |
| slow_cold | 0.006 | 0.006, 0.006 | 14.85 | 0.0004 | 654, 643 | 0.393, 0.460 | 868 |
| fast_cold | 0.013 | 0.013, 0.012 | 15.03 | 0.0009 | 583, 566 | 0.353, 0.280 | 870 |

The limit of 3 ps is met at every corner by more than a factor of 100, so no mend was tried and the decap is
unchanged. The ripple on the die agrees with the hand calculation to within 0.6 mV, and it is highest at
fast_cold, where cap bcs puts the resonance closest to the tone. The sensitivity is two orders of magnitude
below the 0.15 ps/mV allowed. At slow_cold the shift (about 0.003 ps amplitude) is only a few times the
edge-to-edge scatter of the difference, so that figure is close to what the bench can resolve.

The shift at each corner is a sinusoid at the tone frequency, one cycle every 32 clock edges, which is what a
supply-driven delay change looks like. For example, at typ the D0 clock's edges move by about ±0.005 ps in step
with the tone, and the run without the tone sits within 0.3 ps of a straight line.

## Simulation cost

Both runs together take 538 to 870 CPU seconds a corner, above the 8 CPU-minutes planned for this bench. The
circuit has 638 transistors, of which 330 are in the clock path, and it needs about 5 Newton iterations a time
point. At typ the transient runs at about 6 CPU-s a simulated nanosecond with KLU, a 7 ps step limit and
reltol 2e-3, and the slow_cold and fast_cold runs are about 40% slower. The operating point takes about
20 CPU-s a run at typ. A 10 ps step limit failed to converge, and reltol 3e-3 left the transient's cost
unchanged in a 4 ns trial.


We checked at typ that these settings do not move the answer. The same bench with ngspice's default sparse
solver, a 5 ps step limit and the default reltol of 1e-3 gives 0.013 ps (D0 0.013, E0 0.011) against 0.011 ps,
and the same 14.63 mVpp of ripple. Its runs without the tone sit within 0.001 ps of a straight line, so the
0.3 ps of quiet residual in the table is the simulator's timing error at the faster settings, and it cancels in
the difference to within about 0.002 ps. That check took 1468 CPU-s, 2.3 times the bench's cost. It was run
outside sign-off, with the bench's options changed from a script that is not part of the project.
