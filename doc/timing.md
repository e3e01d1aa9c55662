# Sampling instants and other model inputs

The lane model places every data and edge sample in time from curves measured on transistors, one set a corner.
`benches/model_inputs.py` makes them, on its own or from the blocks bench (which does not call it yet). Each
corner gives one JSON file with the CTLE response, the D0 and E0 sampling instants of all 64 codes, the latch
aperture at a few codes and the untrimmed offset of the D0 latch over a set of mismatch samples.

```
python3 benches/model_inputs.py --corner typ --out build/model_inputs/typ.json
```

## Timing curves

A latch decides when its clock pair switches, so we read the clock where the latch sees it. D0's master latch
holds on the rising crossing of `si_p - si_n` inside the sampler quad, and E0's on `sq_p - sq_n`. These nets sit
behind the quad's local buffer and clock follower, so the curve includes clock_input, the interpolator, the
local buffer, the follower and the load of every latch on them. The deck holds the clock path with the static
interpolator cores (`clock_path_static`), the divider's input follower on `ckd`, the front end ahead of the quad
and the retimer behind it. The bench clocks come from `leytra.lane.clocks()` through 50 ohm, and every instant
is given in ps after the rising crossing of the bench I source, modulo 125 ps.

One transient steps the code. It starts from the AVDD25 ramp's operating point at code 60, walks through 60 to
63 and then through 0 to 63, so that code 0 is reached from 63 like every other code from its neighbour. The
bench drives the thermometer and Gray inputs at CMOS level through 50 ohm with 50 ps edges. Each code is held
for six clock periods, and its instant is the last rising crossing before the next change. A change reaches the
pins 0.2 to 0.35 ns after the control edge, latest in quadrant 3, and then takes a few more periods to settle.
With a hold of four periods at typ, code 1 still moved 0.43 ps between its last two crossings and codes 49 to
54 up to 2.1 ps, so six is the shortest hold that leaves two settled crossings at the end of every code.

The reader refuses the run when any of these fail:

| Check | Limit |
|---|---|
| interval between neighbouring rising crossings at the pins | 125 ps within 5% |
| peak-to-peak clock at the pins, every period | at least 0.2 V differential |
| last two crossings of a code | one period apart within 0.2 ps |
| clock running to the end of the run | no gap longer than 1.05 periods at the end |

The step limit is 2 ps, as in the pi bench. A short run at typ (codes 60 to 7, four periods each, static path)
gave the same steps at 5 ps but moved every crossing about 0.35 ps later, with about 0.15 ps of scatter
between neighbouring periods. That scatter alone would trip the settle check, so the cheaper step was not used.

## Aperture

The sampling instant is the clock-pin crossing plus the latch's aperture. A CML latch decides on its input as it
stood a few picoseconds before its clock crossed, and how early depends on the data's edge, so the aperture is
measured on the lane's own data: PRBS7 from the far-end driver through the channel and the front end, at codes 0,
21 and 42, with the bit time 1/128 longer than a UI so that the data crossings slide by one UI against the clock
over the run. doc/model.md ("Latch aperture") gives the method and its figures. Between the codes measured, the
aperture is interpolated linearly around the code circle. A negative aperture means that the latch decides before
its clock pair crosses zero.

The aperture used to come from a search with a lone data step of 20 ps edges at the pads. That step is faster
than the lane's data after the channel, and at slow_hot it put the model's edge samples about 3.5 ps after the
lane's (doc/failures.md). The aperture rows of the table below come from that search.

## CTLE response

`benches/ctle_ac.py` gives the differential voltage at the quad's data inputs over the differential pad
voltage, from 10 MHz to 40 GHz at 40 points a decade. The pads are driven from 50 ohm with their 200 fF in
`pad_esd`, and the channel is left out because the model multiplies it in. The real sampler quad is the load,
with its clock inputs parked (I and Q high), so two of its four first latches track and two hold, as on average
in operation. The same run gives the quad's input level, which the offset runs use.

## Sampler offset

The offset runs take D0's master latch with its slave as load, held transparent by a clock follower of the
quad's size, and sweep one data input over 100 mV in 0.25 mV steps at the quad's input level. The offset is
the differential input at which the master's output crosses zero. The corner's header is switched to the kit's
`hbt_*_mismatch` and `res_*_mismatch` sections, which draw a fresh emitter area and resistor value for every
instance, and the seed is set by `.option seed`. Seeds 1 to 20 give twenty samples. The same deck without the
mismatch sections must balance within 0.1 mV, and the samples must differ, or the run fails.

This is the offset of the tracking stage. It leaves out the regeneration pair, which carries no current while
the master tracks.

## Results

Every figure below comes from a schematic simulation, made by
`python3 benches/model_inputs.py --corner CORNER --out FILE` with one ngspice thread.

| Figure | typ | slow_cold |
|---|---|---|
| D0 and E0 sampling instant at code 0 | 35.68 ps, 64.38 ps | 38.07 ps, 67.13 ps |
| clock-pin curve of D0: monotonic, largest step, INL | 1, 2.40 ps, 0.96 ps | 1, 2.72 ps, 1.15 ps |
| clock-pin curve of E0: monotonic, largest step, INL | 1, 2.39 ps, 0.91 ps | 1, 2.75 ps, 1.13 ps |
| largest drift over the last period of a code | 0.094 ps | 0.099 ps |
| D0 aperture at codes 0, 21, 42 | -2.70, -2.49, -3.79 ps | -5.34, -5.28, -4.29 ps |
| E0 aperture at codes 0, 21, 42 | -3.60, -3.56, -4.13 ps | -5.61, -5.70, -6.03 ps |
| E0 instant after D0 over the 64 codes | 28.55 to 29.30 ps | 27.47 to 29.14 ps |
| pad source to quad input delay | 2.65 ps | 3.52 ps |
| CTLE gain at DC, at 8 GHz, peak | -4.20 dB, 4.09 dB, 4.19 dB at 10.0 GHz | -4.22 dB, 4.04 dB, 4.04 dB at 8.4 GHz |
| quad input level | 2.348 V | 2.205 V |
| D0 offset over 20 seeds: mean, sigma, largest | 0.30 mV, 4.12 mV, 7.97 mV | 0.28 mV, 3.90 mV, 7.61 mV |
| CPU seconds: CTLE, ramp, sweep, aperture, offset | 2, 39, 855, 375, 16 | 1, 48, 1039, 499, 25 |
| CPU seconds in all | 1288 | 1612 |

The aperture rows come from the earlier data-step search: typ with five periods of settling a code, and the
slow_cold aperture and offsets from a second pass over that corner's saved ramp and sweep with ten (the first
pass stopped in the aperture search, as described above). At fast_cold only the
sweep was finished (the run was stopped in its aperture search for lack of time). Its clock-pin curves are
monotonic, with a largest step of 3.11 ps for D0 and 3.07 ps for E0, an INL of 2.25 and 2.14 ps, a largest
drift of 0.110 ps, a pad-to-quad delay of 1.14 ps and 1154 CPU seconds for the sweep.

The E0 instant runs 2 to 2.7 ps short of a quarter period after D0. About 0.9 ps of that is E0's larger
aperture, and the rest is skew between the I and Q paths to the latch pins.

The shared corner file holds the D0 aperture in `aperture_ps`. E0's aperture is folded into `e0_instant_ps` and
printed by the bench, but the file has no key for it.

## Cost

A corner costs about 21 CPU minutes at typ and 27 at slow_cold, against a budget of about 8 for these inputs.
The sweep takes two thirds of it: 68 codes of six periods at about 15 CPU seconds a simulated nanosecond, with
the front end, quad and retimer on the clock path. Six periods is what the interpolator needs to settle, and a
5 ps step would halve the cost but moves the crossings as described above. The aperture runs of PRBS7 through
the channel took 577 CPU seconds at slow_hot and 726 at typ (doc/model.md). Until the clock path
settles faster or the budget moves, this part is over its budget.
