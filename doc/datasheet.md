# Leytra datasheet

Leytra is a 16 GBd NRZ receive lane with clock and data recovery, built in IHP SG13G2 as IP for the retimer on
the host side of an optical module. The analog path is npn13G2 CML on AVDD25 (2.5 V) and the deserializer tree is
sg13_lv CMOS on DVDD12 (1.2 V). A 50 ohm termination and one CTLE stage feed a sampler quad clocked by a CML phase
interpolator with 64 codes over the 125 ps period of the 8 GHz clock. Data samplers sit at the eye centre and edge
samplers at the crossings (half-rate bang-bang, or Alexander, phase detection). CML demultiplexers, converters and
a 1:8 tree bring the bits to the logic, which forms 128-bit data and edge words at 125 MHz, runs a second-order
loop and sets the interpolator code. The lane ships with its training sequence, three modes and a Python model. No
compliance with a standard is claimed, and the channel is the project's own 14 dB model.

Every figure below says whether it comes from the model, the schematic or the extracted layout of the sampler
quad. Transistor runs are ngspice runs of the schematics, with the quad's extracted layout (Magic, capacitance
only) in place of its schematic wherever the quad is in the bench. A lane run compares 128 PRBS7 bits, which shows
the recovered codes work but proves no low error rate. Error rates are model estimates, and each states the
jitter and noise it assumes.

## Key figures

From the clean-clone CI run of commit 6da0ba5 (`signoff run` on both configurations, four corners). The worst
corner is named.

| Figure | Specification | Result, worst corner | Source | Status |
|---|---|---|---|---|
| PRBS7 errors through pads and channel, recovered codes | none over 127 bits, every corner | 0 of 128 bits at every corner | lane bench (schematic, quad extracted) | met |
| Eye at the data sampler input, slow corners | at least 60 mVppd and 0.55 UI | 129.1 mVppd (slow_hot), 0.909 UI (slow_cold) | lane bench (schematic, quad extracted) | met |
| Interpolator monotonic, largest step | monotonic, at most 4 ps, every corner | monotonic, 3.35 ps (fast_cold) | pi bench (schematic) | met |
| Sampling-clock jitter from the supply tone | at most 3 ps pp | 0.610 ps (slow_cold) | supply bench (schematic, quad extracted) | met |
| Energy, analog blocks, clock buffers and tree | at most 16 pJ/bit at typ | 14.31 pJ/bit (typ) | blocks bench (schematic, quad extracted), estimate, termination currents of the data driver and clock sources not counted | met |
| Lock from reset at +200 and -200 ppm | at most 10 us | 5.624 us (typ, slow_hot, fast_cold) | model on each corner's transistor inputs | met |
| Sinusoidal jitter tolerance at 1 MHz, +200 ppm | at least 0.4 UIpp at 1e-12 | 0.695 UIpp (slow_cold) | model estimate | met |
| Sinusoidal jitter tolerance at 20 MHz, +200 ppm | at least 0.1 UIpp at 1e-12 | 0.375 UIpp (slow_cold) | model estimate | met |
| Model eye height against the transistors | within 20% | 5.5% (slow_cold) | lane bench (model against schematic, quad extracted) | met |
| Dither at lock (stretch) | at most 4 codes pp | 7.12 codes (fast_cold) | model | missed at every corner |
| Jitter tolerance at 20 MHz (stretch) | at least 0.2 UIpp | 0.375 UIpp (slow_cold) | model estimate | met at every corner |

The jitter tolerance figures assume 0.01 UI rms random jitter, the supply-induced jitter that the blocks bench
measures at the corner and the worst of 20 seeded sampler offsets, with no voltage noise. They are estimates at a
bit error rate of 1e-12, over 512,000 modelled bits from 128 words after lock. Lock and dither come from the same
model runs, with the same random jitter and seed.

Sign-off also holds rows of its own beyond the list above. In the same run these were not met: the largest
npn13G2 base-collector voltage (0.453 V at slow_cold against 0.35 V, in the divider tails), the CML-to-CMOS
converter delay (364.7 ps at slow_cold against 120 ps), the converted duty cycle (0.4519 at slow_cold and 0.5336
at fast_cold against 0.47 to 0.53) and the agreement of the lane's vote balance with the model's (0.640 at
slow_hot against 0.5). The logic's OpenROAD flow is not built, so its routing and slack rows were not measured.
All of them are listed as open items with their causes, and the attempts are recorded in the design failure
notes (Design failures).

## Operating conditions

| Corner | Devices (MOS, resistors, capacitors, HBT) | AVDD25 | DVDD12 | Temperature |
|---|---|---|---|---|
| typ | tt, typ, typ, typ | 2.5 V | 1.2 V | 27 degC |
| slow_hot | ss, wcs, wcs, wcs | 2.375 V | 1.14 V | 100 degC |
| slow_cold | ss, wcs, wcs, wcs | 2.375 V | 1.14 V | -20 degC |
| fast_cold | ff, bcs, bcs, bcs | 2.625 V | 1.26 V | -20 degC |

Each supply reaches the die through 1 nH of bond wire, and AVDD25 carries a 50 mVpp tone at 250 MHz ahead of its
wire in every lane run. The four crossed corners (the other ends of supply and temperature, and passives against
devices) are run block by block outside sign-off and are described in the notes on them (Crossed corners).

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| padp, padn | in | CML, 50 ohm rppd to AVDD25 on chip, 200 fF with ESD | data from the channel |
| cki_p, cki_n, ckq_p, ckq_n | in | 0.4 Vpp a side around AVDD25 - 0.2 V, 50 ohm on chip | 8 GHz I and Q clocks, Q a quarter period after I |
| iref | in | 100 uA | bias reference |
| avdd, avss | supply | 2.5 V +-5% | CML |
| dvdd, dvss | supply | 1.2 V +-5% | converters, tree and logic |
| data_o[127:0] | out | CMOS, on word_clk_o | recovered data, bit 0 first in time |
| word_clk_o | out | CMOS, 125 MHz | word clock |
| locked_o | out | CMOS | lock declared (track mode only) |
| flags_o[2:0] | out | CMOS | sticky no-transition, lock time-out and lock-lost flags |
| reg_addr_i, reg_wdata_i, reg_write_i, reg_rdata_o | in, out | CMOS, on word_clk_o | register port (3-bit address, 32-bit data) |

Inside the IP the tree hands the logic 128 lines at 250 Mb/s with their 250 MHz clock, and the logic drives each
interpolator slice with a 16-bit thermometer word and a 2-bit Gray quadrant. The registers and the word clock's
timing are given in the logic notes (Logic, sections Registers and Word clock).

## Eye at the data sampler input

![Eyes at the data sampler input, four corners](eye_corners.png)

From the lane bench in the clean-clone CI run of commit 6da0ba5 (schematic, quad extracted, PRBS7 through the
channel at the code the RTL found on the model). The statistical eye is the eye bench's model at the corner's
CTLE response and sampler offsets.

| Figure | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| Code applied | 55 | 52 | 56 | 57 |
| PRBS7 errors of bits compared | 0 of 128 | 0 of 128 | 0 of 128 | 0 of 128 |
| Eye height, width (lane) | 144.3 mVppd, 0.928 UI | 129.1 mVppd, 0.924 UI | 147.0 mVppd, 0.909 UI | 152.6 mVppd, 0.930 UI |
| Model's noiseless eye for the same bits, error against the lane | 144.0 mVppd, 0.2% | 124.2 mVppd, 3.8% | 138.9 mVppd, 5.5% | 156.1 mVppd, 2.3% |
| D0 offset from the eye centre, lane against model | 0.51 ps | 1.16 ps | 0.95 ps | 0.21 ps |
| Statistical eye at 1e-12, 0.01 UI rms random jitter, no supply jitter (model) | 113.5 mVppd, 0.678 UI | 98.1 mVppd, 0.647 UI | 111.9 mVppd, 0.669 UI | 121.5 mVppd, 0.700 UI |
| Worst of 20 sampler offsets, sigma | 7.97 mV, 4.12 mV | 9.97 mV, 5.15 mV | 7.61 mV, 3.90 mV | 6.48 mV, 3.35 mV |
| CTLE DC gain, boost at 8 GHz | -4.20 dB, 8.07 dB | -4.65 dB, 7.52 dB | -4.22 dB, 8.06 dB | -3.83 dB, 8.41 dB |

The lane's eye is the folded waveform after 3.5 ns, about 140 UI or a little more than one PRBS7 period, with
no noise, since ngspice's devices are silent in transient. The statistical eye adds the random jitter and the worst
offset, which is why it is narrower.

## Jitter tolerance

![Jitter tolerance against frequency, four corners](jtol_corners.png)

The curve is the model's largest sinusoidal jitter at +200 ppm whose estimated bit error rate stays at or below
1e-12, with the assumptions under Key figures. Each point is a bisection of eight steps over 0 to (4 MHz / f)
UIpp, held between 1 and 16 UIpp. It was made by

    make datasheet-jtol SIGNOFF_RUN=<copy of the run's build/signoff> RUN_NAME="CI run of 6da0ba5 (blocks bench, schematic, quad extracted)"

which runs `tools/jtol_curve.py` on the model inputs that the blocks bench measured at each corner of the
clean-clone CI run of commit 6da0ba5. Three runs gave the same results in 155 to 165 CPU s for the four corners.
Every point is in UIpp.

| Frequency (MHz) | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| 0.1 | 16 or more | 16 or more | 16 or more | 16 or more |
| 0.3 | 3.906 | 3.854 | 3.542 | 3.750 |
| 1 | 0.7344 | 0.7188 | 0.6875 | 0.7188 |
| 2 | 0.4297 | 0.3984 | 0.3203 | 0.4375 |
| 5 | 0.3008 | 0.3438 | 0.2539 | 0.2656 |
| 10 | 0.4609 | 0.4180 | 0.3320 | 0.4844 |
| 20 | 0.5547 | 0.4922 | 0.3750 | 0.5430 |
| 50 | 0.4648 | 0.4180 | 0.3516 | 0.4570 |

No point failed, and every corner locked before its curve. At 0.1 MHz the top of the search passed, so those
points are lower bounds. At slow_cold the 1 MHz point reads 0.6875 UIpp here and 0.6953 UIpp in sign-off,
because sign-off bisects 0 to 2 UIpp there. The curve dips between 2 and 5 MHz, where the jitter is too fast for
the loop to follow and too large for the eye alone, and nothing in the specification is set there. Negative
frequency offsets were not run for the curve.

![Bathtub at lock, four corners](bathtub_corners.png)

The bathtub is the model's estimated bit error rate against the data sampler's place, on the statistical eye
with the random and supply-induced jitter and the worst offset as the threshold. It leaves out the loop's own
movement, which the tolerance search includes. It comes from the same command and run as the curve.

## Lock, training and dither

![Integrator from reset and code at lock, four corners](training_corners.png)

After reset the sequencer waits for an active window, then acquires. The integrator settles to the frequency
offset within about 100 words (at +200 ppm it reads about -0.82 codes a word), and lock is declared after four
good 128-word windows. The lower panel shows the code after lock with its ramp taken out. This is the loop's
limit cycle, whose peak to peak is the dither figure. The traces are the +200 ppm runs from the same command as
the tolerance curve (model, seed 1).

From the blocks bench in the clean-clone CI run of commit 6da0ba5 (model on each corner's transistor inputs):

| Figure | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| Lock from reset, the later of +200 and -200 ppm | 5.624 us | 5.624 us | 4.600 us | 5.624 us |
| Jitter tolerance at 1 MHz, 20 MHz (UIpp) | 0.7344, 0.5547 | 0.7188, 0.4922 | 0.6953, 0.3750 | 0.7188, 0.5430 |
| Dither at lock, +200 ppm | 6.52 codes | 6.98 codes | 6.48 codes | 7.12 codes |
| Model eye height at 1e-12 over the places after lock | 102.5 mVppd | 82.3 mVppd | 88.6 mVppd | 102.6 mVppd |
| Supply-induced jitter the model takes | 0.214 ps | 0.056 ps | 0.314 ps | 0.726 ps |
| Sampler offset the model takes | 7.97 mV | 9.97 mV | 7.61 mV | 6.48 mV |

The dither misses its stretch limit of 4 codes at every corner, by 2.5 to 3.1 codes. Its cause is written down
in the logic notes (Logic, section Gain choice). With five word clocks from a bit to its code, the loop keeps
voting one way for about five words after the phase has passed the lock point, so the proportional path swings
by roughly eleven steps of Kp. At Kp = 128 (half a code) that is about 5.5 codes, and the integrator adds a
little.
The gain sweep on the typical inputs gave 4.43 codes at Kp = 64, but only 0.391 UIpp at 1 MHz, and no setting
that met the 1 MHz limit came near 4 codes, because the limit cycle and the loop's slew both scale with Kp.
The five word clocks of delay are the RTL's pipeline (Logic, section Loop). The supply jitter the model
takes comes from the blocks bench's short supply run, which reads 1 to 5 ns after a short settle and differs
from the supply bench's figure below.

## Modes and timing

The logic runs in one of three modes, set in RegControl[1:0]. Every change of mode restarts the sequencer's
windows, and lock reads low in every mode but track.

| Mode | RegControl[1:0] | Behaviour |
|---|---|---|
| track | 0 | the loop moves the code from the votes |
| hold | 1 | votes are ignored, and the phase keeps moving at the integrator's mean over the last four lock windows, fraction included; a request in the first lock window after lock waits for that window's end |
| fixed phase | 2 | the code walks to RegFixedCode and stays there |

The figures come from two kinds of source. Counts of words are set in the RTL's package and hold by design. The
measured ones are from the logic bench in the clean-clone CI run of commit 6da0ba5 (RTL in Verilator around the
model, seed 1), unless the row names another run.

| Event | Figure | Source |
|---|---|---|
| Word clock | 125 MHz (8 ns), from the tree's 250 MHz clock | design |
| Delay from a sampled bit to its code | 5 word clocks (40 ns) | logic bench |
| Code movement | at most 4 codes a load, one more load to cross a quadrant, 3.2 codes a word sustained (781 ppm) | design |
| Activity detection | windows of 64 words, active with 1024 transitions or more | design |
| No-transition time-out | 256 words (2.048 us) without an active window, flag set, back to activity detection | design |
| Lock | four good 128-word windows in a row, declared at a window's end (steps of 1.024 us) | design |
| Lock from reset at +200 and -200 ppm | 5.624 us, 5.624 us | logic bench |
| Lock time-out | RegLockTimeout words (2000, or 16 us, by default) after acquisition begins, flag set, sequencer stops until a restart | design |
| Cases ending in a flagged time-out | 14 (no transitions, data stopping twice, 11 offsets of 500 to 10000 ppm) | logic bench |
| Pull-in range | about +-375 ppm, and lock within 10 us up to +-300 ppm | model, logic notes (Logic, Pull-in range) |
| Hold taking effect after its request | one word once lock has been high for a full window; at most 128 words (1.024 us) for a request in the first lock window | design |
| Hold requested one lock window or more after lock, worst sampling error in 2000 words | 0.146 UI at +200 ppm, 0.164 UI at -200 ppm | logic bench, logic notes (Logic, Hold) |
| Hold requested at lock or 64 words after, worst error from the request to 2000 words of hold | 0.137 UI at +200 ppm, 0.147 UI at -200 ppm | logic bench, logic notes (Logic, Hold) |
| Hold time to 0.25 UI, any entry, shortest | 8444 words (67.6 us) | model, `make hold-drift` in the logic notes (Logic, Hold) |
| Hold on the integrator's clamp | 2.70 codes a word | design, logic notes |
| Fixed-phase walk from 8 to 40 | ten loads (80 ns) | design |

At lock the four lock windows can still carry the end of the integrator's approach, so a hold requested in the
first window after lock keeps the loop in track until that window ends and then holds on the mean latched there.
Lock stays high while the request waits. Returning from hold or fixed phase to track acquires lock again from
fresh windows.

## Power and energy

From the blocks bench in the clean-clone CI run of commit 6da0ba5 (schematic, quad extracted). Each block's
power is static, at the operating point with the bench clocks balanced, from AVDD25 and DVDD12 together. The
currents in the terminations of rx_term and clock_input are not counted, because the far-end driver and the clock
sources set them.

| Block (mW) | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| ctle | 12.61 | 11.44 | 12.37 | 13.48 |
| bias | 1.50 | 1.77 | 1.53 | 1.41 |
| clock_input (bench clock receivers) | 10.07 | 9.22 | 9.89 | 10.73 |
| pi_core (interpolator cores, both slices) | 29.86 | 26.77 | 26.45 | 33.26 |
| clock_buffer (divider clock and its twin) | 25.20 | 22.88 | 24.72 | 26.94 |
| clock_follower (the Q clock buffer's load, a twin of the divider's input) | 2.50 | 2.27 | 2.46 | 2.67 |
| sampler_quad, with its local clock buffers | 37.37 | 34.10 | 36.70 | 39.81 |
| retimer | 13.60 | 12.40 | 13.36 | 14.47 |
| divider | 14.94 | 13.66 | 14.67 | 15.90 |
| demux_4g | 29.75 | 27.16 | 29.24 | 31.66 |
| demux_2g | 34.72 | 31.68 | 34.13 | 36.96 |
| cml_to_cmos | 12.78 | 10.54 | 9.53 | 16.12 |
| pad_esd, tree_first, decap_avdd, decap_dvdd | 0.00 | 0.00 | 0.00 | 0.00 |
| AVDD25 current, all blocks | 88.00 mA | 84.13 mA | 89.08 mA | 90.32 mA |

The bench does not split the quad's local clock buffers from its latches. By design they take about 7 mA of the
quad's 15 mA (two 1 mA pairs, and followers of 1.5 mA and 1 mA on each side), about 17 mW at typ. The clock path
as a whole (clock inputs, interpolator, clock buffers and follower, and the quad's local buffers) then takes
about 85 mW at typ.

The energy is held at typ only. The blocks bench adds the AVDD25 total (220.0 mW), the DVDD12 power of the
converters and the tree from a tree transient with 2 Gb/s PRBS7 (9.00 mW) and the static DVDD12 of the other
blocks, 229.0 mW in all or 14.31 pJ/bit at 16 Gb/s. It is an estimate from an operating point. The lane bench's
own supply currents, with the termination and bench clock currents taken out and only the tree's first latches
on DVDD12, give 13.73, 12.47, 13.24 and 14.82 pJ/bit at typ, slow_hot, slow_cold and fast_cold. The logic is
excluded from both.

## Supply-tone jitter

From the supply bench in the clean-clone CI run of commit 6da0ba5 (schematic, quad extracted, mismatch seed 1).
The 50 mVpp, 250 MHz tone sits on AVDD25 ahead of its bond wire, and the jitter is the peak-to-peak shift of the
clock crossings at the D0 and E0 latch clock pins against a run without the tone.

| Figure | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| Jitter, the worse of D0 and E0 | 0.469 ps | 0.067 ps | 0.610 ps | 0.441 ps |
| Ripple on the die's AVDD25 | 8.59 mVpp | 8.24 mVpp | 8.39 mVpp | 9.88 mVpp |
| Sensitivity | 0.055 ps/mV | 0.008 ps/mV | 0.073 ps/mV | 0.045 ps/mV |

The bench reads two tone periods after a settle shorter than the supply network's 11 ns time constant, which
overstates the ripple. The specification allows 3 ps.

## Interpolator linearity

![Interpolator phase and step against code, four corners](pi_corners.png)

From the pi bench in the clean-clone CI run of commit 6da0ba5 (schematic). The phase of a code is measured at the
slice's output after the bench I clock, with the Q slice 16 codes after the I slice as in the lane. The ideal step
is 125/64 = 1.953 ps.

| Figure | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| Monotonic over 64 codes, both slices | yes | yes | yes | yes |
| Largest step, I slice (from code) | 2.698 ps (52) | 3.030 ps (16) | 3.011 ps (32) | 3.350 ps (54) |
| Largest step, Q slice (from code) | 2.701 ps (52) | 3.039 ps (32) | 3.023 ps (32) | 3.343 ps (38) |
| Smallest step, I and Q | 1.441, 1.439 ps | 1.324, 1.327 ps | 1.332, 1.337 ps | 1.219, 1.229 ps |
| INL, I and Q | 1.741, 1.613 ps | 2.008, 1.989 ps | 1.878, 1.904 ps | 2.522, 2.474 ps |
| Output swing, smallest | 329.0 mVppd | 216.7 mVppd | 314.6 mVppd | 406.4 mVppd |

The step pattern repeats every 16 codes, once a quadrant. In the steps through the control latches an output
edge overshoots its end phases by up to 0.718 ps (typ), over the pi bench's own bound of 0.5 ps. No row of the
specification reads it, and it is listed as an open item.

## Sampler quad

The sampler quad with its local clock buffers is the one drawn block. Its figures are from the run of
signoff/sampler_quad.toml in the clean-clone CI run of commit 6da0ba5 (extracted).

| Figure | Value |
|---|---|
| Area, as information | 216.4 um by 172.9 um, 37,416 um² |
| Devices | 128 (78 npn13G2, 48 rppd entries, 2 MIM capacitors), LVS match with 19 ports |
| DRC | no violation |
| Extracted wiring | 1305 fF |
| E0 capture after D0 at typ, slow_hot, slow_cold, fast_cold (29.25 to 33.25 ps) | 31.82, 31.81, 31.83, 32.09 ps |
| E1 capture after D1, same corners and rows | 31.82, 31.81, 31.83, 31.81 ps |

## What was not run

Error rates below what a 128-bit run can show were not simulated on transistors. The energy was run at typ only,
as the specification holds it. The tolerance curve was run at +200 ppm only. Long training runs, the curve and
the dither come from the model, whose inputs are measured on the transistors at the same corner, and the
dither was run at +200 ppm only. Supply jitter was read on one mismatch sample. The crossed corners are not in
this datasheet.

## How the figures were made

Every plot is made from a sign-off run's folder (its build/signoff) by a committed tool. The run is named in each
plot's title. The plots above come from a copy of the folder of the clean-clone CI run of commit 6da0ba5.

| Plot | Tool | Make target | Source |
|---|---|---|---|
| eye_corners.png | tools/plot_eye.py | `make datasheet-plots` | lane bench waveforms (schematic, quad extracted) |
| pi_corners.png | tools/plot_pi.py | `make datasheet-plots` | pi bench phases (schematic) |
| jtol_corners.png, bathtub_corners.png, training_corners.png | tools/jtol_curve.py | `make datasheet-jtol` | model on the blocks bench's inputs |

Both targets take `SIGNOFF_RUN` (build/signoff by default) and `RUN_NAME` for the titles. The eye plot refuses a
waveform whose eye differs from the figures its bench printed, and the interpolator plot refuses phases whose
largest step differs from the bench's. `tools/run_figures.py RUN BENCH NAME...` prints a table of a bench's
printed figures at the four corners, which is how the tables above can be refreshed from a newer run.
