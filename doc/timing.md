# Sampling instants and other model inputs

The lane model places every data and edge sample in time from curves measured on transistors, one set a corner.
`benches/model_inputs.py` makes them, on its own or inside the lane and blocks benches (through
`benches/corner_model.py`). Each corner gives one JSON file with the CTLE response, the D0 and E0 sampling
instants of all 64 codes, the latch aperture at one code and the untrimmed offset of the D0 latch over a set of
mismatch samples.

```
python3 benches/model_inputs.py --corner typ --out build/model_inputs/typ.json
```

Run on its own, the bench also leaves `pin_curves_ps.json` in its run folder, the clock-pin instants of both
curves before the aperture is added.

## Timing curves

A latch decides when its clock pair switches, so we read the clock where the latch sees it. D0's master latch
holds on the rising crossing of `si_p - si_n` inside the sampler quad, and E0's on `sq_p - sq_n`. These nets sit
behind the quad's local buffer and clock follower, so the curve includes clock_input, the interpolator, the
local buffer, the follower and the load of every latch on them.

The sweep's deck is the clock path with no data path. It holds `clock_path_static` (with the dummy
clock_buffer inside it and the divider's input follower on `ckd`), the sampler quad and the retimer, so the pins
carry the lane's loads. The front end and the channel are left out. The quad's data inputs are held 100 mVppd
apart around the CTLE's output level from the CTLE run, through 50 ohm from the bench reference, so every latch
keeps one state and the retimer's clock follower carries its usual load. The bench clocks come from
`leytra.lane.clocks()` through 50 ohm, and every instant is given in ps after the rising crossing of the bench I
source, modulo 125 ps.

The supplies and their bond wires are the lane's (`leytra.lane.supplies()`), and the clock path's DVDD12 parts and
the DVDD12 decap return through DVSS as they do in the lane. When they still returned through AVSS, the instants
of every code came within 0.008 ps of the present ones and the apertures within 0.003 ps, at typ and at slow_hot
(benches/model_inputs.py, schematic with the quad extracted, against the clean-clone CI run of commit 6da0ba5).

One transient steps the code. It starts from the AVDD25 ramp's operating point at code 60, walks through 60 to
63 and then through 0 to 63, so that code 0 is reached from 63 like every other code from its neighbour. The
bench drives the thermometer and Gray inputs at CMOS level through 50 ohm with 50 ps edges, with no control
latches. Each code is held for four clock periods, six on a quadrant's first code (0, 16, 32 and 48), where a
polarity flips, and five on the three codes after it and on a quadrant's last code, and its instant is the last
rising crossing before the next change (Hold and step limit, below).

The reader refuses the run when any of these fail:

| Check | Limit |
|---|---|
| interval between neighbouring rising crossings at the pins | 125 ps within 5% |
| peak-to-peak clock at the pins, every period | at least 0.2 V differential |
| last two crossings of a code | one period apart within 0.2 ps |
| clock running to the end of the run | no gap longer than 1.05 periods at the end |

### Hold and step limit

A code change starts to reach the pins almost at once for some codes (the first crossing after the control edge
moved by 0.05 ps or more as early as 2 ps after the edge) and 0.26 ns after the edge at the latest, and most of
the move is done within three periods. We read shorter holds out of the six-period sweeps of the earlier deck
(below), taking each code's last crossing before the shorter hold would have ended:

| Hold (periods) | typ: largest difference, largest drift over the last period | slow_cold: the same |
|---|---|---|
| 3 | 0.39 ps, 2.31 ps | 2.26 ps, 2.60 ps |
| 4 | 0.13 ps, 0.33 ps | 0.23 ps, 2.25 ps |
| 5 | 0.10 ps, 0.13 ps | 0.16 ps, 0.17 ps |

The largest drifts at a hold of five come from the quadrant boundaries (codes 0, 16, 32 and 48), where a
polarity flips. The new deck ran with five periods a code at typ, and with five and seven at the boundaries
at slow_cold. With five and seven it stopped at slow_hot at the change to code 33 ("Timestep too small" in an
interpolator device, with 50 ps and with 100 ps control edges), while the same deck with six periods a code ran
to the end there. The hold then stayed at six periods (doc/failures.md).

The holds per code now come from the six-period sweeps of the lane and blocks benches of the clean-clone CI run of 6e2ea54
(all four corners, both latches). For each code we took the shortest hold whose last two crossings were one
period apart within 0.15 ps and whose last crossing lay within 0.15 ps of the sixth period's: four periods for
every code but a quadrant's first (six) and the two after it (five). With 0.1 ps in place of 0.15 the third code
after a flip and a quadrant's last code needed five at some corners. The bench holds four, six at a flip and five
on the three codes after it and on a quadrant's last code, 299 periods in place of 408.

Three periods on every code, with three more at a flip and two more on the four codes after it and on a quadrant's
last code, was run first at all four corners: the last crossings agreed with the six-period sweeps within 0.11 ps,
but the settle check refused every run (0.23 to 1.16 ps over the last period, first at code 5 or 53), because a
code change reaches the pins up to two periods after its control edge, so the second-last crossing of a
three-period hold can still sit before the move.

The tailored holds ran at all four corners with the bench's ramp and reader (`benches/model_inputs.py`,
schematic, one ngspice thread each, four runs at once):

| Corner | Largest difference from the six-period sweep, D0 / E0 | Largest drift over the last period, D0 / E0 | Sweep CPU s, now / six periods in the CI run (lane, blocks) |
|---|---|---|---|
| typ | 0.081 ps (code 49) / 0.076 ps (code 1) | 0.090 / 0.094 ps | 267 / 336, 317 |
| slow_hot | 0.049 ps (code 34) / 0.050 ps (code 63) | 0.102 / 0.097 ps | 254 / 327, 299 |
| slow_cold | 0.063 ps (code 47) / 0.087 ps (code 31) | 0.138 / 0.140 ps | 327 / 438, 407 |
| fast_cold | 0.103 ps (code 47) / 0.095 ps (code 50) | 0.103 / 0.108 ps | 325 / 432, 415 |

The CI run had eight benches on eight cores and this one four, so part of the CPU difference is the load.

The step limit stays at 2 ps. A 3 ps limit (new deck, five periods, typ) took 261 CPU seconds instead of 348,
but it moved the curves by 0.12 ps on average and 0.22 ps at most against the same run at 2 ps, and left a drift of 0.19 ps over the last
period, too close to the settle check to hold at every corner. The transient runs at the step limit for nearly
every point, and the two interpolator cores hold about two thirds of the deck's transistors, so leaving the
front end out saves little a point. At typ the earlier deck took 15.9 ms a point, and two runs of the new one took
16.0 and 13.4 ms on a machine shared with other runs.

### Check against the earlier sweep

The earlier sweep had the front end ahead of the quad, a data toggle at the pads in its warm-up and the same
six-period hold. Its ramp and sweep were run once at typ and once at slow_cold from a copy of the earlier
`benches/model_inputs.py` kept outside the project, and every new sweep was compared with it code by code at the
same corner (schematic, one ngspice thread):

| Run | Corner | Largest difference, D0 | Largest difference, E0 | Mean difference, D0 and E0 |
|---|---|---|---|---|
| new deck, six periods (lane bench) | typ | -0.033 ps (code 22) | -0.016 ps (code 25) | -0.023 ps, -0.002 ps |
| new deck, six periods (ramp and sweep alone) | slow_cold | -0.051 ps (code 52) | +0.028 ps (code 33) | -0.036 ps, +0.012 ps |
| new deck, five periods | typ | -0.109 ps (code 16) | -0.095 ps (code 32) | -0.025 ps, -0.006 ps |
| new deck, five periods, seven at the boundaries | slow_cold | -0.112 ps (code 2) | +0.123 ps (code 0) | -0.035 ps, +0.017 ps |
| new deck, five periods, 3 ps step limit | typ | +0.215 ps (code 63) | +0.237 ps (code 29) | +0.092 ps, +0.110 ps |

The six-period sweep gave the earlier curves within 0.06 ps, a thirtieth of a code step (about 1.95 ps). With
five periods the curves stayed within 0.13 ps. The tailored holds that the bench now runs stay within 0.11 ps of
the six-period sweep at every corner (Hold and step limit, above).

## Aperture

The sampling instant is the clock-pin crossing plus the latch's aperture. A CML latch decides on its input as it
stood a few picoseconds before its clock crossed, and how early depends on the data's edge, so the aperture is
measured on the lane's own data. One PRBS7 run at code 56 sends the pattern from the far-end driver through the
channel and the front end, with the bit time 1/128 longer than a UI, so that the data crossings slide by one UI
against the clock over the 128 bits after the 3.5 ns settle. The D pair (D0 and D1) and the E pair (E0 and E1)
are read on their own clock pins as doc/model.md ("Latch aperture") describes, and the value of each pair is
added to every code of its curve. A negative aperture means that the latch decides before its clock pair crosses
zero.

Code 56 is used because the lane locks between codes 54 and 57 at every corner, so the aperture is measured where
the lane runs. The earlier bench ran three of these transients, at codes 0, 21 and 42, and interpolated between
them. At typ it found D apertures of -6.59, -5.82 and -8.35 ps and E apertures of -6.32, -5.89 and -6.47 ps
(doc/model.md), which spread about as much as the scatter of one run (roughly 1 ps with about 50 transitions a
pair). Taken between codes 42 and 64 as that bench did, they give -7.23 ps (D) and -6.37 ps (E) at code 56,
against -5.93 ps and -7.74 ps from the new run at code 56.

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

Every figure below comes from a schematic simulation with one ngspice thread. The typ column is the model-input
part of the lane bench (`LEYTRA_CORNER=typ python3 benches/lane.py`), with six periods a code. The slow_cold column
is `LEYTRA_CORNER=slow_cold python3 benches/model_inputs.py --out build/model_inputs/slow_cold.json`, run with five
periods a code and seven at the quadrant boundaries, the version before the slow_hot stop, so its curve, drift
and sweep seconds belong to that hold. The six-period sweep alone at slow_cold (ramp 21 and sweep 450 CPU
seconds) gave D0 a largest step of 2.676 ps and an INL of 1.258 ps, E0 2.772 ps and 1.187 ps, and a largest
drift of 0.152 ps. At slow_hot and fast_cold only the six-period sweep was run (its ramp and sweep alone, with
the same deck and reader):

| Figure | slow_hot | fast_cold |
|---|---|---|
| clock-pin curve of D0: monotonic, largest step, INL | 1, 2.854 ps, 1.309 ps | 1, 3.109 ps, 2.239 ps |
| clock-pin curve of E0: monotonic, largest step, INL | 1, 2.858 ps, 1.252 ps | 1, 3.064 ps, 2.120 ps |
| largest drift over the last period of a code | 0.102 ps | 0.110 ps |
| CPU seconds: ramp, sweep | 4, 288 | 13, 424 |

At fast_cold an earlier version of the bench, with the front end in the deck, gave 3.11 and 3.07 ps, 2.25 and
2.14 ps and 0.110 ps.

| Figure | typ | slow_cold |
|---|---|---|
| D0 and E0 sampling instant at code 0 | 32.07 ps, 59.96 ps | 34.30 ps, 61.28 ps |
| clock-pin curve of D0: monotonic, largest step, INL | 1, 2.412 ps, 1.018 ps | 1, 2.668 ps, 1.281 ps |
| clock-pin curve of E0: monotonic, largest step, INL | 1, 2.378 ps, 0.948 ps | 1, 2.696 ps, 1.249 ps |
| largest drift over the last period of a code | 0.097 ps | 0.103 ps |
| D and E aperture at code 56 (transitions read) | -5.93 ps (54), -7.74 ps (48) | -8.24 ps (52), -10.69 ps (48) |
| E0 instant after D0 over the 64 codes | 27.71 to 28.02 ps | 26.65 to 27.09 ps |
| CTLE gain at DC, boost at 8 GHz | -4.20 dB, 8.29 dB | -4.22 dB, 8.26 dB |
| quad input level | 2.348 V | 2.205 V |
| D0 offset over 20 seeds: mean, sigma | 0.30 mV, 4.12 mV | 0.28 mV, 3.90 mV |

The E0 instant runs about 3 ps short of a quarter period after D0. About 1.8 ps of that is E's earlier aperture,
and the rest is skew between the I and Q paths to the latch pins. The sweep no longer gives a pad-to-quad delay,
because it has no data path.

The shared corner file holds the D aperture in `aperture_ps`, under its code. E's aperture is folded into
`e0_instant_ps` and printed by the bench, but the file has no key for it. The edge latches' change and repeat
instants, which the model's vote balance uses, are held in `edge_window_ps` after the E0 instant.

## Cost

CPU seconds of each part, as the benches print them (schematic, one ngspice thread):

| Part | typ, earlier bench | typ, lane bench | slow_cold |
|---|---|---|---|
| CTLE response | 2 | 1 | 0 |
| ramp of the sweep's deck | 17 | 13 | 18 |
| code sweep | 412 (51 ns) | 347 (51 ns) | 419 (43.6 ns) |
| aperture, ramps and transients | 726 (three codes) | 127 (one code) | 148 (one code) |
| offset sweeps | 16 | 6 | 10 |
| in all | about 1170 | 497 | 595 |

The earlier bench's sweep and ramp come from its run before this change (the copy above), its
aperture from the earlier typ run in doc/model.md and its CTLE and offset from the table that this one replaces.
The ramp at slow_cold took 95 CPU seconds with the front end in the deck, where ngspice fell back on its transient
operating point after gmin and source stepping failed, and 18 without it.

The budget is 5 CPU minutes (300 s) for these inputs in the lane bench and 7 (420 s) in blocks, and neither is
met. The sweep alone is close to the lane's budget. It runs at the 2 ps step limit for nearly every point, so
its cost follows the simulated time, which is now 299 periods (408 with six periods on every code). Five periods on
every code stopped the run at slow_hot, three on most codes failed the settle check, and a 3 ps step limit would
cut a quarter but moves the curves by up to 0.24 ps and leaves no margin on the settle check (Hold and step limit,
above).
