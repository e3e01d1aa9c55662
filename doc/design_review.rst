Design review
=============

The plan was reviewed before design by readers who had no part in it and got only the requirement and the
plan. Each row is a failing case they showed, with its fix and the run that covers it. Status says what the
committed benches cover today. A case found by reading the plan a second time is marked "second read".

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - CTLE stack does not fit at slow_cold with input followers (tails saturate), and puts 1.86 V across the
       pair at fast_cold.
     - high
     - No input followers. The pair takes the pads directly with Vbc up to +0.3 V, and each stack is written
       as a voltage sum at slow_cold.
     - blocks headroom figures; eye and prbs7 rows at slow_cold
     - typical corner only
   * - 2
     - Lane codes taken from the PI output miss the transistor eye (buffers and aperture left out, unequal
       I and Q loads).
     - high
     - The code comes from the measured D0 capture instant through the real clock path. PI I and Q see equal
       loads.
     - lane vote_balance at the applied code; prbs7
     - covered at every corner on the extracted quad (run of 0ac27db): prbs7 0 of 128 at the applied codes;
       the quad's own D0-to-E0 skew is 31.50 to 31.74 ps against 31.25 +- 2 ps; the vote balances of lane and
       model differ by 0.077 to 0.640 (vote_balance_agreement, listed at slow_hot and slow_cold)
   * - 3
     - Lock declared while the loop slips cycles at 1000 ppm.
     - high
     - Slip triplets counted in each lock window and required near zero. The clamp test is held over each
       whole window.
     - logic bench time-out cases at 1000, 2000 and 10000 ppm
     - covered on the RTL: each case ends in the lock time-out flag and never locks
   * - 4
     - A binary PI code glitches at carries (15 to 16 can show 31 for a moment).
     - high
     - Thermometer word per slice counting up and down by quadrant, Gray quadrant, registered once in the
       slice. A mixer flips polarity only with no units.
     - pi bench steps: every move of its sweep and walks, among them 15 to 16, 63 to 0, 12 to 16, 13 to 17,
       8 to 40 and four codes
     - covered at typ, slow_cold and slow_hot, 76 steps each, largest excursion 0.27 ps (typ, 20 to 24);
       fast_cold 76 steps, largest 0.24 ps
   * - 5
     - Damped decap passes more of the supply tone than budgeted.
     - high
     - Resonance below the tone only, sized on the damped response at cap bcs.
     - supply_jitter row
     - covered at every corner by the supply bench: worst 0.022 ps at slow_hot, 14.6 to 15.0 mVpp of ripple
       on the die (schematic)
   * - 6
     - Edge words arrive one 8 GHz period late and nothing checked the map.
     - medium
     - One bit map, read by the lane bench. A test checks that its readers agree.
     - lane edge_map_errors
     - typical corner only; the map is now in the RTL package, and a unit test checks that the bench's and
       bitmap.py's readings of it agree
   * - 7
     - Retimer clock missed the quad's local buffer delay.
     - medium
     - The retimer is clocked from a tap of the quad's local I buffer.
     - quad bench margins (make quad); prbs7
     - typical corner only: the quad bench on the extraction of 5d48af7 (before the dummy's capacitors) keeps
       38.4 ps at its smallest retiming stage; prbs7 at every corner on the extracted quad; the blocks bench does
       not print the margins yet
   * - 8
     - Converter-to-tree hand-off was edge-aligned and unjudged.
     - medium
     - The tree captures on the opposite edge and the clock converter drives a buffer of one data
       converter's load. The lane compares at the tree's first latches.
     - prbs7; tree bench driven through the converters
     - typical corner only
   * - 9
     - Hold mode lost the data at +200 ppm.
     - medium
     - Hold freezes votes and integrator but keeps adding the integrator to the phase.
     - logic bench hold case at +200 ppm
     - covered on the RTL: no PRBS31 errors over 2 us of hold; hold starts from the integrator's mean
   * - 10
     - Loop delay did not fit four word clocks.
     - medium
     - Latency listed register by register, at most five word clocks.
     - logic bench latency figure; flow setup slack
     - latency_words = 5 on the RTL; the flow is not built
   * - 11
     - Power budget left out the clock followers.
     - medium
     - Followers counted in the budget table.
     - energy row and power by block
     - typical corner only
   * - 12
     - Dividers may never start in ngspice.
     - medium
     - Benches start each divider from a set state by initial condition.
     - every lane run
     - typical corner only
   * - 13
     - An off sg13_lv switch in the PI or converters sees about 1.6 V.
     - medium
     - HBT steering in the PI, and no sg13_lv device above 1.32 V in any state.
     - blocks largest sg13_lv voltage
     - typical corner only
   * - 14
     - Model and transistor eyes were not alike.
     - medium
     - The model_eye comparison uses the same pattern, code and timing without noise.
     - model_eye row
     - covered: the lane prints model_eye_error_pct from the model's noiseless eye for the same pattern, code
       and timing (4.0% at typ, 3.2% at slow_hot in the lane runs outside sign-off, schematic against model)
   * - 15
     - Faults on the lane bench would overrun CI.
     - medium
     - Faults aim at pi, supply, tree, blocks and logic.
     - the faults check
     - the inverted-vote fault runs on the logic bench alone, and the layout fault (one latch clock pair crossed
       in the quad's script) is caught by the quad's LVS in seconds; the PI and CTLE faults are not planted
   * - S1
     - Second read: CTLE output followers would leave the sampler latches 0.475 V at most for clock pair and
       tail at slow_cold.
     - high
     - The CTLE collectors drive the quad's data pairs directly, with no followers.
     - blocks headroom figures; prbs7 at slow_cold
     - covered: prbs7 0 of 128 at slow_cold on the extracted quad; the tails' Vbc at slow_cold is listed under
       vbc_max
   * - S2
     - Second read: the worst device stress is at 2.625 V and 100 degC, which no corner of the table covers.
     - medium
     - blocks adds an operating point at 2.625 V, 100 degC with bcs devices and fails when a Vce, Vbc or
       sg13_lv limit is exceeded.
     - blocks stress rows (stress_vce_max, stress_vbc_max, stress_lv_max, stress_lv_max_low_lv), at fast_cold,
       since the stress decks are the same at every corner
     - covered; its first run found the quad's buffer tails at 1.66 V, since fixed
   * - S3
     - Second read: launch and capture edges from the tree to the RTL, and from the RTL to the PI registers,
       were undefined.
     - medium
     - Tree outputs and PI controls launch on the edge opposite to capture, and the flow's constraints carry
       the tree's simulated output delays and the slice registers' timing.
     - flow setup and hold slack rows; tree bench output timing
     - not yet covered: the logic and its flow are not built
   * - R1
     - Review of the first lane: the converter's comparator sits in triode at every corner and its reference
       is a resistor from DVDD12 (250 to 350 ps of delay, duty cycle 0.63 at slow_hot).
     - high
     - Comparator biased by a mirror from vbias, its devices in saturation at every corner.
     - tree bench converter_delay, converter_duty_low, converter_duty_high and converter_saturation rows
     - saturation met at every corner (12 mV least margin); a transimpedance stage after the push-pull
       mirror brings the duty cycle to 0.467 to 0.530 and the delay to 180 to 350 ps, so delay (120 ps) and
       duty (0.50 +- 0.03, missed by 0.003 at slow_cold and fast_cold) stay open
   * - R2
     - Review of the first lane: the tree's first stage is transparent for half the period, so its outputs hold
       only 250 ps and the 1 GHz divider stops at slow_hot.
     - high
     - Edge-triggered first stage (tree_flop); the 1 GHz divider's edges land inside the 500 ps hold.
     - tree_prbs, tree_divider_margin, tree_first_margin; prbs7 at every corner
     - covered: tree_prbs 0 of 256, first-stage setup and hold at least 215 ps and divider margin 104 to 162 ps
       at every corner, with bench edges as slow as the slow_cold lane's; the clock's buf_4 and inv_8 drivers
       keep k2's high phase wide enough at slow_cold, where the lane had lost one bit; the lane reads the
       flip-flops 375 ps after k2 falls
   * - R3
     - Review of the first lane: latch clock headroom at slow_cold leaves 0.41 V of tail Vce and 0.46 V of
       tail Vbc.
     - medium
     - Latch clocks AC coupled onto a bias one diode below AVDD25.
     - vbc_max and tail_vce_min at every corner
     - at the true 2.375 V the committed cells meet tail_vce_min (0.416 V at slow_cold) and miss vbc_max
       (0.455 V, divider tails); the coupled cells give 0.321 V and now start in the lane with a 10 ps print
       step, but are held back until a full lane run at every corner checks the model comparison with them
   * - R6
     - Review of the first lane: lane words read on an unchecked clock (224 and 336 bits in a window of 160).
     - high
     - k2's swing, every interval and the word count checked; samples near mid-rail refused.
     - unit tests (flip-flop lines, one flipped sample, a 4 GHz clock, the capture bisection); prbs7_bits
     - covered; prbs7_bits 144 at typ and 136 at slow_hot in the lane runs outside sign-off
   * - R7
     - Review of the first lane: the stress point could fall back to the corner's header.
     - medium
     - Each header move must match exactly once, or the bench fails.
     - unit tests of the stress header, with garbled headers
     - covered; the start-up ramp's step is rounded down, and every ramp is checked to end on the supply
       (a rounded-up step had ended the slow corners' ramps at 2.3255 V)
   * - R8
     - Review of the first lane: energy and code_error_ps printed as measurements.
     - medium
     - energy is labelled an estimate and cross-checked by the lane's own supply currents; the lane prints
       the D0 offset from its own eye centre.
     - blocks energy_pj_per_bit, lane energy_lane_pj_per_bit and d0_offset_from_eye_centre_ps
     - 14.15 pJ/bit (blocks, typ) against 13.30 pJ/bit (lane run, typ), within 10%
   * - R9
     - Review of the first lane: no operating point at fast_cold.
     - high
     - One start-up route at every corner: the bench reference ramps AVDD25, clocks and driver together.
     - prbs7 at fast_cold
     - covered: the ramp converges at every corner; with the quad extracted, single ramps failed at fast_cold or
       slow_hot depending on small changes, so a ramp that reaches ngspice's transient operating point is
       stopped and tried again with the next of three shunt settings
   * - R10
     - Review of the first lane: bench cost against CI.
     - high
     - KLU, static controls, shorter runs, CPU seconds printed by every bench.
     - each bench's CPU seconds; the CI run's wall time
     - as R25: CI 36 min and 178 CPU minutes on 8 cores (44 and 219 in another run); lane, blocks and pi still
       over their budgets (open)
   * - R11
     - Review of the revised plan: lock is rarely declared with short vote-balance windows.
     - high
     - Four windows of 128 words judged on code movement, integrator drift and slips.
     - logic bench lock cases at +-200 ppm over several seeds; lock_time
     - covered on the RTL: lock at 5.624 us at +-200 ppm, seeds 1 to 3
   * - R12
     - Review of the revised plan: the code sweep would be paid many times a CI run.
     - high
     - One sweep at the latch clock pins with a few aperture searches; static-code benches without latches.
     - each bench's CPU seconds
     - the sweep runs once in blocks and once in lane at each corner
   * - R13
     - Review of the revised plan: the tail rules need 0.52 V of Vce at slow_cold.
     - high
     - Rule written as tail Vce of at least Vbe - 0.35 V; the rest found in the stack.
     - vbc_max and tail_vce_min at every corner
     - as R3: tail_vce_min met at every corner at the true supply; vbc_max met at slow_cold only by the
       held-back coupled cells
   * - R4
     - Review of the first lane: the 1 um polarity switch pulls 38 uA instead of 125 uA at slow_cold, the units
       share one emitter resistor, and the PI swing falls to 163 mVppd at slow_hot.
     - medium
     - 16 um sg13_hv switches driven by an inverter, one emitter resistor a unit, steering lines of 7.5 kohm.
     - pi bench swing_mvppd, settled, max_step_ps at every corner
     - PI swing 329 mVppd at typ, 314 at slow_cold and 216 at slow_hot (163 before); settle check met at typ
       and slow_cold; at slow_hot it missed (0.21 ps at code 17) until the sequenced steps moved to 1 ns loads
       and the sweep held the last code of a quadrant and the loads after a Gray flip longer, and it is now met
       at every corner (0.054 ps at slow_hot); swing 330, 217, 315 and 411 mVppd
   * - R5
     - Review of the first lane: logic launching the controls on the word clock's rising edge would change them
       inside the slice's write pulse.
     - medium
     - The logic launches on the falling edge. The pi bench does the same and prints the pulse window for the
       flow's constraints.
     - pi bench write_open_ps and write_close_ps; flow hold and setup rows
     - write pulse open 102 to 396 ps after the edge at typ and 139 to 529 ps at slow_cold; at slow_hot it
       opens at 146 ps and its natural close was not measured; 75 to 286 ps at fast_cold; the flow rows are not built
   * - R14
     - Review of the first lane: a mixer's polarity flips while it still carries units (15 to 16, 12 to 16, 8 to
       40 in one load).
     - medium
     - A quadrant crossing in two loads and at most four codes a load, as `leytra.pi.walk` gives them.
     - pi bench steps 12 to 16, 13 to 17 and 8 to 40; logic bench checks of the encoder's sequence
     - pi bench steps at typ, slow_cold and slow_hot, none more than 0.27 ps outside its end phases;
       fast_cold 76 steps, largest 0.24 ps; the logic checks are not built
   * - R15
     - Review of the corners: the largest Vce at 2.625 V, 100 degC, ff and bcs with DVDD12 at 1.14 V is printed
       (1.612 V) but held by no row.
     - medium
     - A project row on that stress point; the cause looked for in the device that reads it.
     - stress_vce_max_low_lv from the blocks bench's stress ramp
     - open: the cause is found (balanced, pi_core's off select pull at 1.612 V; at a full clock state the
       clock_input tail at 1.747 V); not mended, listed with its figure
   * - R16
     - Review of the corners: headroom and stress read only with every CML pair balanced.
     - medium
     - Every headroom and stress figure the worst of three operating points: balanced, and every clock and
       data pair at each of its full states.
     - vbc_max, tail_vce_min, vce_max and the stress rows from the three points
     - covered for the bench clocks and the far-end data at both full states; the data pairs' crossing is not
       read. Newly missed at a full clock state: vce_max 1.644 V at fast_cold and stress_vce_max 1.747 V
       (clock_input tail), both listed
   * - R17
     - Review of the corners: the supply bench cannot show supply-induced jitter (ideal grounds, ideal reference,
       no mismatch, constant data).
     - medium
     - AVSS and DVSS through 1 nH, the reference through a mirror's 600 kohm output resistance from the on-die
       AVDD25, one fixed-seed mismatch sample (seed 1, the kit's own sigma), PRBS7 through the front end.
     - supply_jitter at every corner
     - covered: jitter_pp_ps 0.011, 0.025, 0.022 and 0.010 ps at typ, slow_hot, slow_cold and fast_cold, with
       an 8 ns settle and two tone periods, which overstates the ripple
   * - R18
     - Review of the corners: a locked lane reports loss of lock under 0.4 UIpp at 1 MHz, which it tolerates.
     - high
     - The spread test judges acquisition only; once locked, lock is lost only on slips, the integrator on its
       clamp or too few transitions.
     - logic bench case jitter_after_lock (+200 ppm, 0.4 UIpp at 1 MHz for 2300 words)
     - covered on the RTL: lock held with no flag, worst sampling error 0.201 UI
   * - R19
     - Review of the corners: lock declared on a dead input.
     - high
     - Transitions counted in every window and state; lost data ends in the no-transition time-out.
     - logic bench cases data_stops after activity and after lock
     - covered on the RTL: flags 0b001 and 0b101, never locked
   * - R20
     - Review of the corners: the pull-in range is set by loop delay, not by the clamp.
     - medium
     - Move clamp at the encoder's 3.2 codes a word; the measured range stated in doc/logic.md.
     - logic bench cases at +-300 and +-500 ppm; the model with six words of delay at +-200 ppm
     - covered: lock at 8.696 and 7.672 us at +300 and -300 ppm, time-out flagged at +-500 ppm; six words of
       delay lock at 5.624 us; the model locks up to about +-375 ppm
   * - R21
     - Review of the corners: the sequencer freezes outside track mode.
     - medium
     - Lock low outside track; windows restart on every mode change.
     - logic bench case fixed_and_back (code + 32 and back)
     - covered on the RTL: lock low while fixed, no flag, relock 5.128 us after the return
   * - R22
     - Review of the corners: the model's tolerance has no known answer.
     - medium
     - Known answers for the applied sinusoidal amplitude, the random jitter's rms, an open-loop tolerance on a
       rectangular eye and a threshold at half the main cursor.
     - tests/test_jtol.py, tests/test_stateye.py
     - covered: each of the three changes (sinusoidal amplitude doubled, random jitter doubled, sampler offset
       ignored) was run on a scratch copy and failed at least one of the tests; the open-loop tolerance reads
       0.8661 UIpp against 0.8662 exact
   * - R23
     - Review of the corners: supply-induced jitter assumed at 3 ps, not measured.
     - medium
     - blocks measures it in a short run at its corner and the model takes that figure; the model refuses to
       run without one.
     - blocks supply_jitter_model_pp_ps; the refusal test in tests/test_jtol.py
     - covered: blocks reads 0.011, 0.027, 0.020 and 0.076 ps (one tone period after 1 ns) and its model takes
       it; the lane's noiseless comparisons leave it out and say so
   * - R24
     - Review of the corners: the noiseless vote balance saturates, so it cannot show a timing error.
     - medium
     - The D0 instant's offset from the eye centre compared in picoseconds, lane against model, within 4 ps.
     - d0_offset_agreement at every corner; a unit test in which a model shifted by 10 ps fails
     - covered: 0.487, 1.138, 0.947 and 0.213 ps at typ, slow_hot, slow_cold and fast_cold on the extracted quad
       (run of 0ac27db); the vote balance row misses at slow_hot (0.640) and slow_cold (0.573) and is listed
   * - R25
     - Review of the corners: the bench budget cannot hold the rest of the specification.
     - high
     - The budgets of the architecture's bench table.
     - each bench's CPU seconds; the CI run's CPU minutes
     - open: 178 CPU minutes and 36 minutes of wall time on 8 cores (commit 04fed1c), 219 and 44 in a run of
       the same benches (e5cfbdd); in the run of 04fed1c, lane 856 to 1170 CPU s a corner (18 min budget), blocks 686 to
       1233 (10), pi 355 to 433 (6), supply 137 to 182 (5), tree 109 to 127 (5), eye 11 to 16 (1), logic 46 once
       (2); listed as budget_benches. The hot stress decks run once, at
       fast_cold, the energy's tree transient at typ, and the code sweep on holds of four to six periods; in the
       run of e5cfbdd the unchanged benches took 10 to 45% more CPU a run than in the run of 6e2ea54
   * - R26
     - Second review of the corners: a spread test on the raw code never locks at +-200 ppm.
     - high
     - The RTL judges the running sum of the proportional moves, unwrapped.
     - lock_time at both signs; logic bench case lock_at_wrap
     - covered on the RTL and the model: lock at 5.624 us at +-200 ppm; the lock point at the wrap locks
   * - R27
     - Second review of the corners: the mean of a wrapped code lands half a period away.
     - high
     - The applied code is the mean of the unwrapped phase over the lock windows of the 0 ppm run, modulo 64.
     - tests/test_logic_harness.py (codes across the wrap in both orders, a ramp); lane code_lock_mean
     - covered
   * - R28
     - Second review of the corners: the revised budget still did not close.
     - high
     - pi register loads on a 1 ns bench write clock, supply jitter measured in blocks only, the aperture
       from one short run.
     - each bench's CPU seconds
     - covered in part: the pi steps run on a 1 ns write clock, supply jitter is measured in blocks only and
       the aperture comes from one run; the code sweep holds four periods a code (six at a flip, five on the
       three codes after it and on a quadrant's last code), within 0.11 ps of the six-period curves; the model
       inputs still take 388 to 529 CPU s a corner in the lane against 300 (run of 04fed1c)
   * - R29
     - Second review of the corners: headroom at the full clock states misses the crossing.
     - medium
     - Headroom and stress the worst of three points, balanced and both full states.
     - vbc_max, tail_vce_min and the stress rows from the three points
     - covered: tails and clock pairs read at the crossing and both full states; the worst tail at slow_cold is
       0.417 V at the crossing
   * - R30
     - Second review of the corners: the integrator clamp outruns the encoder.
     - medium
     - Integrator and proportional moves clamped together at 3.2 codes a word. The accumulator restarts each
       word from the delivered code plus at most two loads of undelivered request, because with the delivered
       code alone every quadrant crossing lost its flip load's move and the loop never locked at +200 ppm.
     - logic bench cases at 750, 800 and 900 ppm and hold_at_clamp
     - covered on the RTL: every offset flagged and never locked; hold at the clamp moves 2.699 codes a word
       against 2.699 requested
   * - R31
     - Review of the corners: `make lane` on a fresh clone stops at a missing Python package.
     - medium
     - The Makefile makes the virtual environment on first use and every Python target takes it; .ci/run
       installs the system tools and calls `make test`.
     - `make lane` and `make test` on a fresh clone with an empty HOME and the system Python
     - covered: `make lane` on a fresh clone with an empty HOME and /usr/bin/python3 made the environment, the
       netlists and started the lane bench, and that run was cut off after five minutes to save its CPU time;
       `make test` ran the whole sign-off through .ci/run with /usr/bin/python3
   * - R32
     - Review of the drawn quad: the clock input's tail is stressed past the card's 1.6 V Vce at a full clock
       state (1.644 V at fast_cold, 1.747 V at 2.625 V, 100 degC, ff and bcs), because its inputs are
       terminated to AVDD25.
     - high
     - A 135 ohm rppd between the pair's emitters and the tail of clock_input. The devices that the old figure
       hid were mended next: a 250 ohm common resistor under the quad's local clock buffer pairs (150 ohm
       before) and longer follower drops in the quad, drawn in the layout.
     - vce_max at every corner, stress_vce_max and stress_vce_max_low_lv (stress bench); pi_max_step,
       pi_monotonic, supply_jitter, the eye rows and the quad's skews
     - covered on the schematic with the quad extracted (run of 6da0ba5): vce_max 1.360, 1.264, 1.241 and 1.483 V
       at typ, slow_hot, slow_cold and fast_cold; 1.597 V at the stress point at both DVDD12 levels, on the
       clock followers of the divider input and the clock path's Q load; pi_max_step 2.70 to 3.35 ps, supply
       jitter 0.067 to 0.610 ps, the eye rows and the skews met. The pi bench's step excursion now misses its
       own 0.5 ps bound at typ and fast_cold (pi_step_excursion, listed)
   * - R33
     - Review of the drawn quad: hold drifts by the truncation of its 128-word mean (0.33 UI over 1700 words at
       +200 ppm on the loop model).
     - medium
     - The mean's fraction is kept in a register of its own whose carry adds a unit to the move (see R37).
     - logic bench cases hold_after_lock at +-200 ppm; codes_match_model through a hold at +200 ppm
     - covered on the RTL: worst hold error 0.146 UI at +200 ppm and 0.164 UI at -200 ppm over 2000 words
   * - R34
     - Review of the drawn quad: one bench sets CI's wall time (blocks at fast_cold alone on one core for 21
       minutes), and CI took 94 minutes and 397 CPU minutes on a slower machine.
     - high
     - The hot stress decks in a bench of their own (stress), run once at fast_cold; the quad's configuration
       runs beside the lane's on two cores of its own; a shorter quad skew bench.
     - the clean-clone CI run's wall time and CPU minutes, each bench's CPU seconds (README)
     - covered in part (run of 6da0ba5): 47.2 minutes wall and 224.7 CPU minutes on 8 cores, against 60 and 200;
       the CPU figure is listed (budget_benches)
   * - R35
     - Review of the drawn quad: the README does not say that the quad is drawn outside Magic.
     - low
     - The README says that a KLayout script draws the quad on the kit's PCells, because the kit's Magic
       generators give npn13G2 layouts that its DRC deck refuses, and that Magic extracts it.
     - the README
     - covered
   * - R36
     - Review of the drawn quad: the skew bench's 15-minute time-out fails CI under ordinary load (990 CPU s at
       typ on a slower machine).
     - high
     - The skew bench starts from a 36 ps bracket, runs the first halving and both bracket ends in one transient
       and starts its later runs from the first run's operating point (7 transients in place of 11). Every
       bench's time-out is at least three times its slowest run in the clean-clone CI run.
     - the quad skew bench's CPU seconds and each bench's time-out against its slowest run (README)
     - covered (run of 6da0ba5): the skew bench took 124 to 241 CPU s a corner against a 20-minute time-out, and
       every bench's time-out is at least three times its slowest run (README)
   * - R37
     - Second review of the drawn quad: a 128-word mean scatters by about 0.8 unit of 1/256 code a word, so
       hold reached 0.36 UI over 2000 words at +200 ppm even with its fraction kept.
     - high
     - The mean over the four lock windows (512 words), rounded toward minus infinity in RTL and model, with its
       fraction in a register of its own whose carry adds a unit to the move. A hold requested in the first
       lock window waits in track for that window's end, so that its mean leaves out the end of the
       integrator's approach.
     - logic bench hold_after_lock (+-200 ppm, two seeds, entered 128 to 512 words after lock), hold_at_lock
       (requested at lock and 64 words after, seeds 1 to 3) and hold_request_timing; unit tests of the mean and
       of the wait in tests/test_loop.py
     - covered on the RTL: every hold case passes, worst 0.164 UI at -200 ppm for holds entered a window or
       more after lock and 0.147 UI for holds requested at lock or 64 words after
   * - R38
     - Second review of the drawn quad: the hold mean is rebuilt in hold and fixed phase, so a second hold or a
       hold after fixed phase drifts (0.35 UI, and a slip).
     - medium-high
     - The window sums run in track only, restart on every mode change, latch at the end of each full window,
       and hold runs on the last latched mean.
     - logic bench cases hold_track_hold and fixed_then_hold at +-200 ppm, hold_without_mean
     - covered on the RTL: every hold_track_hold, fixed_then_hold and hold_without_mean case passes
   * - R39
     - Second review of the drawn quad: two of the three clock-input fixes cannot reach 0.2 V, and the low-DVDD12
       stress has a second cause (pi_core's off select pull follows a reference taken from DVDD12, 1.612 V).
     - high
     - The common resistor in clock_input. pi_core's select pairs are driven from both latch polarities in
       place of the DVDD12 reference, so the off side sits one Vbe below DVDD12 in either state (three attempts
       in the design failures).
     - stress_vce_max_low_lv (stress bench); pi_max_step and pi_monotonic at every corner
     - covered (run of 6da0ba5): pi_core's select pull reads 1.491 V at the stress point with DVDD12 at 1.14 V
       (1.612 V before), stress_vce_max_low_lv 1.597 V; pi_monotonic and pi_max_step met at every corner
   * - R40
     - Second review of the drawn quad: moving the stress decks does not shorten CI's longest bench enough,
       because ramps fail and run again with the next shunt setting, and two configurations side by side
       oversubscribe the machine.
     - medium-high
     - Every DC ramp starts with the setting listed for its deck and corner (a note is printed if it stalls);
       `signoff run -j` splits the cores, six for the lane's configuration and two for the quad's on eight.
     - each bench's CPU seconds and time-out in the README; notes of stalled ramps in the CI log
     - covered in part (run of 6da0ba5): the quad's configuration ran beside the lane's on two cores; two ramps
       stalled on their listed setting (blocks with the clocks low at typ and slow_hot, 287 and 403 CPU s) and
       their listed setting was changed after that run; blocks took at most 1708 CPU s a corner
