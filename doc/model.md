# Statistical eye and jitter tolerance model

The model takes one corner's block measurements and turns them into the lane's system figures: lock time,
jitter tolerance, dither and the eye at the data sampler input. It has one module a concern. `model_inputs`
reads the corner's measurements, `pulse` builds the pulse response at the sampler input, `stateye` turns it
into error rates, `jtol` closes the loop model around the eye, and `model_lane` repeats the transistor lane's
run without noise so that the two can be compared.

Every rate the model gives is an estimate. It assumes 0.01 UI rms random jitter, the corner's measured
supply-induced jitter, the worst sampler offset of the corner's mismatch samples and no voltage noise, and it
holds for random data (the loop runs PRBS31). The model assumes no supply jitter of its own: inputs without a
measured figure are refused by every function that computes a rate.

## Corner inputs

`model_inputs.load(path)` reads the JSON file that the model-inputs bench writes for a corner and returns a
`CornerInputs`. It refuses a file with a missing or unknown key, a curve that is not 64 entries long, a NaN, an
instant outside [0, 125) ps, a CTLE sweep that does not cover 10 MHz to 40 GHz at 20 points a decade or more,
a CTLE gain whose real part is not positive at the bottom of the sweep (an inverted front end), an offset beyond 100 mV, or offsets
without one distinct seed each. `CornerInputs.ideal()` is a flat unit-gain front end with the interpolator on
its ideal steps, E0 a quarter period after D0, and no offset or supply jitter.

| Field | Unit | Meaning |
|---|---|---|
| `frequency_hz`, `ctle_gain` | Hz, V/V | sampler-input over pad voltage, differential, from pad_esd, rx_term and ctle loaded by the quad |
| `d0_instant_ps`, `e0_instant_ps` | ps | sampling instant of D0 and E0 at each code, after the bench I clock's rising crossing, modulo 125 ps |
| `aperture_ps` | ps | D latches' aperture at the codes measured (already inside the instants) |
| `edge_window_ps` | ps | change and repeat instants of the edge latches, after the E0 instant (see Latch aperture) |
| `offset_mv`, `offset_seeds` | mV | untrimmed D0 offset of each mismatch sample and its seed |
| `supply_jitter_pp_ps` | ps | supply-induced sampling-clock jitter measured at the corner, or null for the noiseless lane runs |

## Pulse response

`pulse.sampler_pulse(inputs)` gives the differential sampler-input voltage for one bit of the far-end driver.
The bit is a trapezoid of 400 mV (into a matched load) whose edges take 20 ps, as `leytra.prbs.pwl` makes
it, and its spectrum is multiplied by the channel's S21 (scikit-rf, 200 fF and 50 ohm at each end) and the
corner's CTLE gain:

    p(t) = IFFT[ 0.4 V * T sinc(f T) sinc(f t_edge) exp(-j pi f (T + t_edge)) * S21(f) * G(f) ]

The FFT runs on a 20 ns window with 256 points a UI. The CTLE gain is interpolated in log magnitude and
unwrapped phase, so its delay is kept. Below 10 MHz it holds its lowest magnitude, and above 40 GHz it falls as
1/f with the top group delay, because cutting it off there rings by a few percent of the pulse on both sides.
Note that a front end whose gain still moves at 10 MHz (a degeneration cap far too large, for example) is
taken as flat below the sweep.
The pulse keeps absolute time, with bit 0 starting at `leytra.lane.DATA_START` (200 ps), so it lies where the
lane's own waveform has it.

A gain whose phase has the wrong sign puts the CTLE's response ahead of its input. The function checks the
front end alone and the whole pulse for anything above 1% of the peak before its start or in the last
nanosecond of the window (where the FFT puts negative times and a tail that is too long), and fails.

`pulse.waveform(pulse, bits, time)` adds up shifted pulses, `sum_n (b_n - 1/2) p(t - n T)`, with the bits
before the first held at the first bit and those after the last at the last, as the lane's PWL driver holds
them.

## Statistical eye

At a sampling instant `s` for bit 0 the sampler sees the main cursor `h0 = p(s)` and the ISI
`sum_k a_k p(s + k T)`, with `a_k = +-1/2` equally likely. `stateye.build` computes the distribution of the
ISI on a 0.25 mV grid at every instant over two UI, by splitting the probability mass at `+-h_k / 2` for one
cursor after the other. Cursors at both ends are left out for as long as the worst-case ISI of the
left-out ones stays below 0.125 mV at each end.

The bit error rate at an instant and threshold `v` is

    BER(s, v) = (P(h0/2 + ISI < v) + P(-h0/2 + ISI > v)) / 2

The ISI is symmetric, so the sign of `v` does not matter. The threshold is the worst (largest magnitude)
offset of the corner's mismatch samples. We take the worst rather than a sigma because a handful of fixed
seeds gives a poor sigma.

Timing jitter is convolved into the instant axis. Random jitter is a Gaussian of 0.01 UI rms (0.625 ps),
integrated over each 0.244 ps bin. Supply-induced jitter is a dual-Dirac of the corner's peak-to-peak. The
blocks bench measures it at its own corner and passes it to the inputs
(`corner_model.measured_inputs(supply_jitter_pp_ps=...)`). Where the inputs carry null, `stateye.jitter` and
`jtol.model_figures` raise an error rather than assume a figure. Outside the two UI the BER is taken as 0.5.

The data sampler's place comes from the loop. A bang-bang loop on random data settles where its edge votes
balance, which is where `p(s) = p(s - T)` on the pulse's falling side (`stateye.edge_lock`). The data sampler's
reference place is half a UI before that, and the loop model's phase error is counted from there.

The eye height at a target BER is the opening between the level below which a one falls with that probability
and its mirror for a zero. It is the opening at the sampler input, so the offset is not taken off it.

The interpolator curves enter in two ways. In the loop model they set every sampling instant, so their
nonlinearity is inside the loop's phase error. Where no loop runs (`stateye.jitter(..., include_curves=True)`),
the largest step of the D0 curve away from 125/64 ps is added as a dual-Dirac, because a loop that dithers
across that step moves the data sampler by that much.

## Lock, dither and jitter tolerance

`jtol.model_figures(inputs)` runs `leytra.loop.run` with the package's gains and the corner's curves, with
0.01 UI rms random jitter and seed 1 throughout. It returns the figures below and its own CPU seconds.

| Figure | How it is made |
|---|---|
| `lock_time_us` | the lock detector's declaration, the later of +200 and -200 ppm, in a run of 2500 words |
| `dither_codes_pp` | peak-to-peak code after lock at +200 ppm, with the frequency offset's ramp fitted and taken out |
| `model_eye_height_mv` | eye height at 1e-12 over the data sampler's places after lock at +200 ppm |
| `jtol_1mhz_uipp`, `jtol_20mhz_uipp` | largest sinusoidal amplitude at +200 ppm whose estimated BER stays at or below 1e-12 |
| `supply_jitter_pp_ps`, `offset_mv` | the measured supply jitter and the offset that the rates take |

For the tolerance, each amplitude is a fresh run from reset. The bits from the word at which the run without
sinusoidal jitter declared lock, plus 128 words, are measured over 4000 words (512000 bits). The loop's phase
error carries one random-jitter draw per bit, which no run of that length takes out to 1e-12. We take a
centred mean over 16 bits, which keeps the loop's own movement and leaves a quarter of the random part, and
the eye then adds the random jitter back as a Gaussian. The error is unwrapped before that mean, because the
loop wraps it into half a UI and a sampler on the crossing would otherwise average to the centre. A place more
than half a UI from the centre is a slip and counts as 0.5.

    BER(A) = mean over bits of BER_jittered(s_ref + x_i T, v_offset)

The amplitude is found by bisection: 8 steps over 0 to 2 UIpp at 1 MHz and 0 to 1 UIpp at 20 MHz. The result
is the last amplitude that passed. If the top of the range passes, the figure is a lower bound and a note says
so. If the loop does not lock without jitter, or locks too late to leave 256 words after the settling margin,
the figures that need lock are None with a note, and they print as `none`, which sign-off cannot read as a
pass.

### Known answers

The unit tests in `tests/test_jtol.py` hold the model to answers that can be worked out by hand, each tight
enough that a factor of 2 in the quantity fails.

| Case | Expected | Held to |
|---|---|---|
| phase model at a fixed mid-bit code, 0.4 UIpp of sinusoidal jitter at 20 MHz | 0.4 UIpp of phase error | 1% |
| same, 0.01 UI rms random jitter, seed 1, 12800 bits | 0.01 UI rms | 3% (five standard errors) |
| `stateye.jitter` kernel on the ideal inputs | 0.01 UI rms | 1% |
| open-loop tolerance at a fixed code on a rectangular eye one UI wide, 20 MHz | 0.866 UIpp | 0.004 UIpp |
| threshold at half the main cursor, main 100 mV, one post-cursor of 20 mV | BER 0.25 | 1e-9 |

The open-loop case is `jtol.Model.tolerance` with its pulse replaced by the rectangle and a stand-in loop that
holds the code. A textbook budget gives 1 - 2 Q^-1(1e-12) sigma = 0.859 UIpp for sigma = 0.01 UI. The exact
answer is a little higher, because the BER is averaged over the sinusoid and is 0.5, not 1, beyond the eye.
It also takes the quarter of the loop's own random jitter that the 16-bit mean leaves, so sigma is
0.01 (1 + 1/16)^(1/2) UI and the exact answer 0.866 UIpp. The search (model, `pytest tests/test_jtol.py`, seed
1, 25600 bits a step) finds 0.866 UIpp as well, and a doubled sigma would move the exact answer to 0.730. The
test also holds the search within 0.015 UIpp of the textbook figure.
The offset case goes through `jtol.Model.ber`, so a model that left out the corner's offset would read 0.

Each of these changes, applied to a scratch copy, fails at least one of the tests: a doubled sinusoidal
amplitude in the phase model, a doubled random jitter (in the phase model, in `jtol` or in `stateye`), and a
threshold of zero in place of the corner's worst offset (in `jtol.Model` or in `stateye.ber_curve`).

## Tolerance curve and bathtub

`make jtol-curve INPUTS=<corner file>` runs the same search at 0.1 to 50 MHz, with a range of 4 UIpp at 1 MHz
scaled by 1/f (1 to 16 UIpp), and writes the curve, the bathtub at lock and the training trace (integrator
from reset and the code after lock less its ramp, at +200 ppm) as PNG files under `build/model`. On the test
case's inputs it took 43 CPU seconds. Given several corners' files (`make datasheet-jtol` passes the four of a sign-off run) it draws
every corner on one plot of each kind and lists any specification or stretch point that a curve misses.

The table gives the curve of `make jtol-curve INPUTS=tests/cases/model_inputs_typ.json` with the package's
gains (Kp = 128, Ki = 3). The column for the earlier gains (Kp = 64, Ki = 2) comes from the same search,
`tools/jtol_curve.curve` on the same inputs with those two values in place of the package's. Both are model
estimates at 1e-12 with the assumptions above, and with the test case's made-up 1.8 ps pp of supply jitter.

| Frequency (MHz) | Kp = 128, Ki = 3 (UIpp) | Kp = 64, Ki = 2 (UIpp) |
|---|---|---|
| 0.1 | 16 or more | 16 or more |
| 0.3 | 3.70 | 2.50 |
| 1 | 0.703 | 0.391 |
| 2 | 0.391 | 0.313 |
| 5 | 0.395 | 0.340 |
| 10 | 0.492 | 0.438 |
| 20 | 0.535 | 0.531 |
| 50 | 0.473 | 0.480 |

The 1 MHz point is 0.703 here and 0.711 in `model_figures`, because the two searches bisect different
ranges. The curve dips between 2 and 5 MHz, where the jitter is too fast for the loop to follow and too
large for the eye alone to absorb. The specification sets tolerance at 1 and 20 MHz only.

## Comparison with the transistor lane

For the `model_eye` row the model repeats the lane run without noise. `model_lane.model_lane_eye` builds the
waveform for the lane's repeated PRBS7 with bit 0 at `DATA_START`, and measures it with `leytra.measure.eye`
with the lane's settings (3.5 ns settle, 13 ns stop, aligned to the sent period). It returns the height (mVppd),
width (UI), centre time and the D0 instant's offset from that centre at the given code and first rise of the
bench I clock.

`model_lane.model_vote_balance` samples the same waveform at the D0 instants of the code (D1 half a period
later) and around the E0 instants after them (E1 likewise), with no sampler offset, and counts votes from 4 ns
on with `leytra.measure.votes`, as the lane does. The edge latches follow the edge window of the inputs (see
Latch aperture), so each one runs from the start of the waveform and carries its own previous answer. A
balance of +1 means every edge sample voted early. The two balances must agree within 0.5.

A noiseless vote balance saturates at +1 or -1 once the edge samples are more than about two codes from the
crossings, so a timing error of 4 to 20 ps between model and lane hardly moves it. The timing is therefore also
compared in picoseconds. The lane bench prints the D0 sampling instant's offset from its own eye centre
(`d0_offset_from_eye_centre_ps`, the I clock's rising crossings at the D0 latch's pins plus the aperture), and
the model gives the same offset for its own eye at the same pattern, code and first rise of the I clock
(`model_d0_offset_from_eye_centre_ps`). Their distance, taken modulo one UI, is `d0_offset_difference_ps`,
which must stay within 4 ps. A unit test places a stand-in lane on the model's own waveform and shifts the
model's D0 curve by 10 ps either way, and the difference then reads 10 ps.

The model-inputs bench now measures the aperture at one code (56, near where the lane locks at every corner),
so the lane and the model take the same aperture at every code. When it was measured at three codes, the lane
took the nearest while the model interpolated between them, which alone could put about 1.3 ps into
`d0_offset_difference_ps` at typ.

The eye error is `100 * |model - transistor| / transistor` (`model_lane.eye_error_pct`), held to 20% at every
corner. `model_lane.lane_figures(inputs, result, stream, period, code, lane_d0_offset_ps=...)` takes the lane's
own `LaneResult` and D0 offset and returns the model's eye, the error, the model's D0 offset and its distance
from the lane's, and the model's vote balance and its distance from the lane's, ready to print.

The model's eye, vote balance and D0 offset, like the code at lock that the RTL finds on the model, come from
noiseless runs. They take neither random nor supply-induced jitter, so the lane bench builds their inputs with
the supply jitter left out (null) and prints a note saying so.

Note that the lane carries the 50 mVpp supply tone and starts its line from zero, while the model has neither.
The 4 ns settle covers the start, and the tone's effect on the eye is part of what the comparison shows.

### Latch aperture

The model samples at an instant, the latch's clock-pin crossing plus its aperture. A CML latch follows its
input through its own load until the clock crosses, so it decides on the input as it stood a few picoseconds
earlier, and the slower the data's edge, the earlier that is. An aperture found with one data edge therefore
holds for data of that shape only. The model-inputs bench used to find it with a data step of 20 ps edges at
the pads, straight into the front end, and at slow_hot the model's edge samples then fell about 3.5 ps after
those of the lane at every transition.

The bench measures the aperture on the lane's own data, in one run at code 56 (it used to run codes 0, 21 and
42, with the results below). The run takes PRBS7 from
the far-end driver through the channel, at a bit time 1/128 longer than a UI, so that over the 128 bits after
the 3.5 ns settle the data crossings slide by exactly one UI against the clock. At every clock-pin crossing of
D0 and D1 (E0 and E1 for the edge pair) with a data crossing within 25 ps, the transition is taken when the
latch output, three quarters of a period later, equals the level after the crossing. With n of a pair's
transitions taken, the aperture is the middle of the gap between the nth and the (n + 1)th data crossing in
time order. The model then takes as many of them as the latch did, and the transitions that the latch takes
out of order (its boundary moves by a picosecond or two with the pattern) cancel. A run fails on a latch output
near mid-rail, a latch that disagrees with steady data, two data crossings near one pin, or fewer than 8
transitions taken or missed. About 50 transitions a pair and code leave roughly 1 ps of scatter, which is the
spread of the E figures below.

| slow_hot, schematic | Data step, 20 ps edges | Lane's PRBS7 through the channel |
|---|---|---|
| D aperture at codes 0, 21, 42 (ps) | -4.37, -2.80, -4.97 | -7.56, -7.99, -7.90 |
| E aperture at codes 0, 21, 42 (ps) | -4.27, -4.15, -4.16 | -9.20, -9.81, -7.63 |
| E0 instant at code 53 (ps) | 52.42 | 48.22 |
| model vote balance at code 53, lane +0.265 | -0.972 | +0.239 |
| model vote balance at code 54, lane -0.382 | -1.000 | -0.521 |
| code at lock on the model | 53 | 54 |

The step column is the clean-clone sign-off run of the lane bench at slow_hot. The PRBS7 column is
`LEYTRA_CORNER=slow_hot python3 benches/model_inputs.py --out inputs.json` (1270 CPU seconds, 577 of them
in the aperture runs). The lane's balances are its own edge samples over 68 transitions, at code 53 in that
sign-off run (43 early, 25 late) and at code 54 in `LEYTRA_CORNER=slow_hot python3 benches/lane.py --code 54`
(21 early, 47 late, 720 CPU seconds). The model's balances are `model_lane.lane_figures` on those two lane
tables with each set of inputs. With the PRBS7 aperture they differ from the lane's by 0.03 and 0.14.

At typ the same bench gives D apertures of -6.59, -5.82 and -8.35 ps and E apertures of -6.32, -5.89 and
-6.47 ps at codes 0, 21 and 42 (`LEYTRA_CORNER=typ python3 benches/model_inputs.py --out inputs.json`, 1529
CPU seconds, 726 in the aperture runs), against -2.73, -2.63, -4.18 and -3.60, -3.57, -3.87 ps from the step in
the sign-off run. The model now locks at code 54 rather than 52. Against the sign-off lane run at code 52 both
balances stay +1.000, and at code 54 (`LEYTRA_CORNER=typ python3 benches/lane.py --code 54`, 897 CPU seconds)
the lane votes +1.000 (71 early) and the model +0.915.

A latch also remembers its previous answer. A crossing that would give the previous answer again is taken later
than one that would change it. We take this to be the master, which tracks the input for only half a period and
does not quite leave the level it regenerated to one period earlier, but we have not probed the latch's nodes. The
same run splits the transitions of all four latches (they are one cell) by whether the latch's answer one period
earlier equals the level after the crossing, and gives each half its own balance point. These are the change and
repeat instants, stored after the E0 instant as `edge_window_ps`. In the aperture runs of the clean-clone run of
commit 6da0ba5 (schematic, with the extracted quad), read again this way, they were 9.3 ps apart at slow_hot and
1.0 to 4.9 ps apart at the other corners, and neither half had a transition on the wrong side of its own balance
point. The model's edge latch answers the input's sign where it is the same at both instants, and repeats its own
previous answer where the input crosses between them. A run fails where either half has fewer than 4 transitions
taken or missed.

This matters only where the edge samples sit on the crossings, as they do at the mean lock code. There a noiseless
balance moves by about 0.5 a picosecond, and a point sampler at the E aperture put the model's balance 0.077 to
0.640 from the lane's, over the 0.5 row at slow_hot and slow_cold. The lane's own votes show the memory plainly. Of
its 64 edge samples on transitions at slow_hot, the 32 whose latch had already given the new level one period
earlier all voted late, and 30 of the 31 others voted early, whatever the crossing's place within its 5.5 ps
spread. The figures and CPU seconds of each step are in Design failures (Vote balance agreement, attempts).

Only the vote balance that is compared with the lane uses the edge latch's memory. The loop model behind lock,
jitter tolerance, dither and the statistical eye still samples each edge at the E0 instant. A window of 1 to
9 ps that repeats the last answer acts on the loop like a small dead band in the phase detector, so those
figures are not yet checked against it.


## Eye bench

The eye bench (`benches/eye.py`, `make eye` at typ) gives the model's statistical eye at the data sampler input
on one corner's transistors, in about 15 CPU seconds rather than the 20 to 33 CPU minutes that the model inputs
take inside blocks and lane. It runs two parts of the model-inputs bench at the corner: the CTLE's AC response,
loaded by the quad, and the sampler offset loop over the same 20 seeds. The channel (scikit-rf) and the CTLE
give the pulse, and `stateye` gives the eye at the data sampler's locked place. No interpolator curves are
measured, because no loop runs here.

The eye assumes 0.01 UI rms random jitter and no supply jitter, and the bench prints a note saying so. The
supply bench's figure cannot be used here because benches share no results. Every figure is a model estimate
at a BER of 1e-12.

| Figure | Meaning |
|---|---|
| `stat_eye_height_mv` | opening at the sampler input at 1e-12, as `stateye.eye_height` gives it (the offset is not taken off) |
| `stat_eye_width_ui` | span around the data sampler's place where the BER stays at or below 1e-12 with the threshold at the worst of the 20 offsets, its ends interpolated in log BER |
| `offset_worst_mv` | largest offset magnitude of the 20 mismatch samples |
| `eye_cpu_s` | CPU seconds of the whole bench, ngspice included |

A height below zero means that the eye is closed at 1e-12, and the width is then zero. The width fails if
the open span reaches the end of the eye's two UI, since its ends would not be known. On a lossless line with
a flat front end the bench gives the eye of the known pulse, 400 mVppd and 0.861 UI, and 0.783 UI with a
50 mV offset (`tests/test_eye.py`).

The table gives `LEYTRA_CORNER=<corner> python3 benches/eye.py` at each corner (schematic inputs, model eye).

| Corner | Height (mVppd) | Width (UI) | Worst offset (mV) | CTLE boost at 8 GHz (dB) | CPU seconds |
|---|---|---|---|---|---|
| typ | 117.22 | 0.6778 | 7.970 | 8.29 | 11 |
| slow_hot | 101.35 | 0.6467 | 9.967 | 7.73 | 16 |
| slow_cold | 114.94 | 0.6670 | 7.605 | 8.26 | 13 |
| fast_cold | 125.63 | 0.7008 | 6.478 | 8.64 | 13 |

The height is held to 60 mVppd at every corner. It is the row that shows a wrong CTLE degeneration
capacitor, and sign-off plants one in a copy of the project (`tests/faults/ctle_cap_prefix.patch`, fault
ctle_cap_prefix). The patch gives the width of CS in `cells/ctle.dev` as 23n instead of 23u, which leaves
about 3 fF of the 0.8 pF (1/300 of it with the perimeter term), so the zero moves far above the band and the
stage loses its peaking. On such a copy, with its schematics and netlists rebuilt by `make schematics netlists`,
`signoff sim signoff/leytra.toml eye --corner <corner>` read the figures below (schematic inputs, model eye).
The clean figures are those of the sign-off run in the clean-clone CI run of commit 6da0ba5.

| Corner | Height (mVppd) | Clean height (mVppd) | Width (UI) | CTLE DC gain (dB) | CTLE boost at 8 GHz (dB) | CPU seconds |
|---|---|---|---|---|---|---|
| typ | -40.95 | 113.5 | 0 | -4.20 | -0.67 | 8 |
| slow_hot | -40.78 | 98.1 | 0 | -4.65 | -0.82 | 16 |
| slow_cold | -43.78 | 111.9 | 0 | -4.22 | -0.94 | 10 |
| fast_cold | -40.86 | 121.5 | 0 | -3.83 | -0.50 | 11 |

The eye is closed at 1e-12 at every corner, so the row misses by about 100 mVppd. Sign-off's own fault run on a
copy of this tree (`signoff run -j 2 signoff/leytra.toml --only faults`) planted the patch and read the same four
heights. That run gave no verdict on the fault, because its run of every clean row was stopped before it ended. An
earlier run of the eye bench at typ with the width given as 23m (about 1000 times the capacitance) read -90.19
mVppd (DC gain +4.44 dB, boost 0.88 dB).
