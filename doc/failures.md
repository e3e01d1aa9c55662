# Design failures

Each entry is a failure met while building the lane, with its cause and the fix. Figures are from schematic
runs at the corner named.

## Channel and benches

- A plain LC ladder of 400 sections took 277 CPU seconds for one side over 20 ns. The delay now sits in
  lossless T lines (rel=10) with the loss lumped between them in 30 segments, about 11 s a side.
- Evenly spaced lumped loss leaves notches at 10.8 GHz (0.9 dB) and 21.6 GHz (5.7 dB, where S21 is already
  -32 dB). Uneven spacing and an extra shunt capacitor were worse in an ABCD model, so the ladder stays as it is.
  Its pulse agrees with the scikit-rf network to 0.06% in peak and 0.04 ps in time.
- Four skin and four dielectric branches left up to 6 ps of phase error near 100 MHz. Five of each fit to 2%.
- ngspice refuses `pwl file=` in its default mode. Inline PWL is the main form, and the file writer targets the
  XSPICE filesource model, whose times must be plain exponent numbers (`1n` came out wrong).
- The first front-end eye read -230 mV against the sent bits because the bench driver was inverted. The driver
  polarity now has its own test.
- wrdata with a single time scale writes one time column, not one a vector. The lane's table reader takes that
  form only and refuses any other column count.

## Front end and bias

- The bias bench's 350 stand-in tail units sat at Vce 2.1 V, above BVceo, and sourced base current into vbias,
  which shut off the beta helper. The bench now holds their collectors at 1.2 V.
- The CTLE tail reached Vce 1.595 V at 2.625 V and 100 degC (ff, bcs). 60 ohm between each emitter and its tail
  brings it to 1.46 V.
- The bias reference would have seen two Vbe of Vce and its helper over 1.6 V at 2.625 V and 100 degC. A 4.5 kohm
  collector resistor on the fixed iref and 600 ohm on the helper's collector keep both under the limit.
- The pad capacitance came out at 231 fF. The pad cap_cmim went from 10.4 um to 9.35 um square, giving 200 fF at
  typ.

## Latches, quad and retimer

- At 2.625 V, 100 degC with ff and bcs devices (blocks bench, first run) the tails of the quad's local clock
  buffers reached Vce 1.658 V and those of the clock buffers 1.619 V, over the card's 1.6 V. Their pairs take
  CML-level inputs, so the tail collector sits one Vbe below AVDD25, and the smaller tail-unit resistor had
  raised it by 0.15 V. A 150 ohm (quad buffers, 1 mA) and a 30 ohm (clock buffers, 5 mA) rppd between the pair's
  emitters and the tail take the 0.15 V back.

- Every latch tail had Vbc +0.435 V at slow_cold with an emitter resistor of 850 ohm, because the tail collector
  sits two Vbe below AVDD25 and its base one Vbe plus the resistor's drop above ground. The tail unit's resistor
  is now rppd w=1u l=1u (about 330 ohm, 80 mV at 0.25 mA) across the lane, and the bias reference was re-sized to
  keep 0.25 mA (250 uA at typ, 246 to 264 uA over the corners).
- A leaf cell can't wire one port straight to another, so D1 passes the retimer through one latch open while Ib
  is high (0.75 mA). That also lines its output up with the other three streams.
- Merging E0's I slave with its Ib master into one latch would leave only clock-to-q (about 12 ps) of hold, so
  all four latches stay.
- The quad bench mapped Ib edges after the last quad sample to the wrong sample and counted one false error on
  r1 and s1. Ib edges are now limited to the compared window.

## Schematic flow

- The schematic generator placed rows 160 units apart while a 9-pin cell symbol is 200 tall, so a cell placed
  below another in the same column had its pins merged (vbias shorted to dp in the first quad netlist). Rows are
  now as tall as their tallest symbol, and the generator stops if two pins of different devices would meet.
- xschem wraps a long `.subckt` line into a `*+` line, which the netlist fix-up left commented out, so the
  interpolator slice's netlist lost its last ports. The continuation is now joined.
- xschem writes a copy of every subcell into its parent's netlist, so several stale copies of `cml_latch` could
  shadow the current one. Each netlist now keeps only its own subcircuit.

## Clock path

- A steering base at AVDD25 - 0.75 V gave 0.34 V of Vbc at typ, and the window between tail Vce >= 0.4 V and
  Vbc <= +0.35 V at slow_cold was only 65 mV wide. A higher clock_input common mode (125 ohm loads), 30 ohm of
  mixer degeneration and the steering line at AVDD25 - 0.81 V widen it to 0.13 V.
- sg13_hv steering switches gave 1.4 kohm at 4 um with the gate at AVDD25, so a 4 mA polarity switch would need
  over 200 um. The slice steers with four-way HBT switches instead.
- With 36 kit flip-flops and 256 sg13_lv pull switches, the clock path cost about 93 CPU seconds a simulated
  nanosecond at typ, 60% of it in the flip-flops.
- The slice's first control latch had a keeper (0.15/0.4 um) strong enough to hold `q` against a 0.3 um
  transmission gate. The keeper is now 1.5 um long.
- With `q` driving the select HBTs' bases, the latch's small inverter could not flip them within the write
  pulse and the keeper won back. The select pair now takes `qb` against a reference, with a larger inverter
  (1/2 um), a 0.6 um gate and a longer pulse.
- The first write-pulse generator was slow, and `write` and `write_b` barely overlapped. Its NAND and driver
  were sized up.
- A CMOS-driven HBT pulling a line near AVDD25 would see about 2.2 V of Vce. The polarity rails are pulled by
  an sg13_hv_nmos and followed by HBTs.
- The HBTs' thermal time constant is about 5 ns, so a code read right after a large jump is off by up to
  0.4 ps. The pi bench starts its latches at code 58 and walks to 63 before the sweep.
- The pi bench's windows on whole periods lost an edge for codes whose phase sits near 0 or 125 ps. It now takes
  the last edges before the next register update. A hold of five periods was too short after a quadrant change
  (0.3 ps still moving), so the hold is longer.

## Divider and demultiplexers

- Loads sized for 280 mV gave a data-pair Vbc of 0.337 V at typ, about 0.37 V at wcs. The loads now give
  255 mV (rl 1.05u, 3.7u and 7.8u), and typ Vbc is 0.30 V.
- The demux_4g hold margin was 18.7 ps at slow_hot, because the capture comes one divider clock-to-output and
  one follower delay after the I edge. The 8 to 4 GHz toggle now runs at 1.5 mA with a 3-unit follower, which
  gives 22.4 ps.
- Without its start state the divider picked one of its own and gave runt edges in the first 0.3 ns. Every
  bench sets the state.

## Converters and tree

- With vbias tails in the converter's followers, tail Vce >= 0.4 V at slow_cold and comparator gates <= 1.26 V
  at fast_cold could not both be met, and with no bias at 2.625 V the gates rose to 1.44 V. The followers now
  drive a resistor divider of 0.58.
- At a divider ratio of 0.69 the comparator gates sat near 1.08 V, the pair went into triode and the output low
  rose to 0.38 V. The ratio is now 0.58.
- The converter's tail was in triode at slow_hot. A 3 um tail with a 6:1 mirror helps but does not cure it: the
  converted clock's duty cycle is 0.63 at slow_hot.
- The converter's duty cycle was 58% at typ because the pull-down path has one more mirror than the pull-up. A
  1 um PMOS in the first inverter brings it to 51%.
- A tree of kit flip-flops took 16 s for ten flip-flops over 10 ns. The tree uses its own 8-transistor latch.

## Lane

- ngspice could not find the operating point of the whole lane. Every part converged alone, but any clocked
  retimer or divider together with the clock path failed: the first iteration ends in NaN, and gmin stepping,
  source stepping, KLU, shunt resistors, initial guesses for every latch and ngspice's transient operating
  point all failed too. Raising AVDD25 from zero in 50 mV steps (a DC sweep, each point from the last)
  converges in about 3 CPU minutes. The lane and capture transients start from that point with `uic`.
- With `uic` from a charged state the channel's lossless lines stopped the first time point. The lines, the
  driver and the pads now start from zero and charge in the first few nanoseconds, before any bit is compared.
- The bench clocks' DC current through the clock inputs' 50 ohm terminations first counted as clock_input
  power. The blocks bench now takes it out, as it leaves out the termination current of the far-end driver.

- The lane's divider start state named the 2 GHz clock inside the deserializer, where ngspice has no such node
  because it is the deserializer's port. The start state now names the lane's own c2 net.

## Logic

- Hold froze the integrator at its value of the moment. That value carries the bang-bang limit cycle's swing,
  and in the loop model at -200 ppm the phase error reached 0.44 UI within 2 us of hold. Hold now starts from
  the integrator's mean over the last 128 words, and stays within 0.13 UI in the same runs.
- The no-transition time-out fired again every word once its counter had reached the limit, so clearing its
  flag had no effect while the line stayed idle. The counter now stops one past the limit, and the flag is set
  once until the sequencer restarts.
- Icarus takes no array parameters, so the bit map first written as unpacked arrays in the package would not
  compile for the reset test. The map is now two vectors (one nibble a line for the positions, one bit a line
  for the edge lines).
## Model

- The CTLE gain was first set to zero above its 40 GHz sweep. The brick wall rang by 2.5 to 4% of the pulse's
  peak on both sides of the front end's response, which the causality check refused even for a flat gain. The
  gain now falls as 1/f above the sweep with the top group delay, and the check leaves out 10 ps around the
  start.
- The loop model wraps its phase error into half a UI. A moving mean over a sampler sitting on the crossing
  gave values near zero, so such a run looked centred. The error is now unwrapped before the mean.
- The ISI distribution took 7 CPU seconds a corner with about 300 cursors on every level. Cursors now go in
  order of size on a window that grows with them, which takes 1.8 seconds for the same result.
- The model-inputs sweep first set initial conditions on every ramp node, the bench supply nodes between each
  source and its bond wire included. Under KLU those nodes have no matrix entry, ngspice warned that it could not
  create one and the transient ran out of memory. Those two nodes are now left out of the start state.
- The aperture runs first checked the clock-pin period over the whole run. The jumps between the searched codes
  (0, 21 and 42) move an edge by up to 40 ps, so the check failed on a healthy clock. The period is now checked
  over each code's tests, after it has settled.
- The latch tails sat at 0.39 V of Vce and +0.48 V of Vbc at slow_cold, because each latch clock came through an
  emitter follower, two Vbe and half a clock swing below AVDD25. Halving the swing and doubling the emitters would
  have gained about 0.1 V. The latch clocks are now AC coupled onto a bias one diode below the rail, which leaves
  0.56 V of Vce and +0.31 V of Vbc.
- The first quad run with coupled clocks read a retimer clock-to-q of 36 ps, a spread of 20 ps between the retimed
  outputs and 10.7 ps of E0 hold on I at typ. The bench clock started from one side, so the operating point charged
  the coupling caps off centre, and the two sides of each coupled clock still differed by 0.1 V in their means
  4 ns later. The quad and demux bench clocks now start at their mid level.
- At fast_cold the capture deck never reached its transient. Its first sweep point, with AVDD25 at 0 V, had the
  bench's data step holding the quad's inputs at 2.3 V and the bench clocks at 2.2 V, which forward-biased the
  unpowered HBTs. Gmin and source stepping failed, and ngspice's transient operating point ran past the cut-off.
  AVDD25, the bench clocks, the far-end driver and the data step now stand on one bench reference, and the sweep
  raises that reference. The capture sweep at fast_cold then converges in 30 s.
- Under KLU a transient with an initial condition on a node that only sources and bond wires touch (the bench
  reference, the supplies ahead of the bond wires) stops at once with "out of memory". Those nodes get no initial
  condition.
- With Kp = 64 the loop was slew limited. The model tolerated only 0.39 UIpp at 1 MHz (typ inputs), below the
  specification's 0.4, because 0.4 UIpp at 1 MHz needs 0.32 codes a word and the proportional path gave 0.25.
  Kp is now 128 and Ki 3, which gives 0.71 UIpp.
- Kp = 192 never locked in the model. Its limit cycle moved the proportional path by 2112 units in every
  window, just over the lock detector's 2048, so the gain was held at 128 rather than the detector eased.
## Converter and tree first stage, second pass

- The converter's comparator was biased from a resistor to DVDD12 and sat in triode. It now takes its current
  from vbias through an npn (Q3) and a PMOS diode. With a 2u/0.5u diode the npn's collector sat 0.48 V below its
  base at slow_cold, over the 0.35 V Vbc rule. A 16u/0.2u diode in weak inversion gives 0.32 V.
- With the gates near 0.9 V the pair and the tail could not both stay in saturation at 1.14 V. Dividing by 0.53
  instead of 0.58, wider loads (5 um) and a 6 um pair keep every bias device in saturation at all four corners,
  with margins of 12 to 116 mV on the tree bench.
- The divider's 4 kohm source and the pair's gates added about 40 ps. A cap_cmim across each top resistor makes
  the divider flat in frequency, and the gates now follow the input within 2 ps.
- Three ways to make the converter faster were tried on a single converter at the four corners, and none met
  120 ps with the duty cycle within 0.50 +- 0.03. A tail of 220 uA with 6 um mirrors gave 176 ps at typ and
  0.54 duty but took twice the DVDD12 budget and pushed the pair out of saturation. A constant current sink in
  place of the NMOS mirror (one mirror each way) did not toggle with the sizes tried. An inverter held at its
  threshold by a 5 to 20 kohm feedback resistor (a transimpedance stage) worked at typ (295 ps, duty 0.50) but at
  slow_cold its devices, both near threshold, could not take the mirror current and the output stuck low. The
  rail-to-rail node with two inverters stayed.
- The 1 GHz divider was first moved to the rising edge of ck2g, to put its edges halfway between the flip-flop
  changes. Its delay with the clock buffers is about 300 ps, so at typ the edges landed within 1 ps of the
  changes. It toggles on the falling edge, as before, and that delay puts its edges inside the hold.
- A tree run cut at 10.3 ns assumed that ck250 rose near 5.3 ns at every corner, as at typ. The dividers' start-up
  differs by corner: ck250 first rose after the settle time at 6.3 ns at slow_hot and at 10.4 ns at slow_cold,
  and with the run cut at 12.9 ns slow_cold read only one word and failed. The run is 14.9 ns long again.
## Interpolator

- The 1 um sg13_hv polarity switch saturated at 33 to 54 uA instead of pulling 125 uA, so the unchosen rail sat only
  60 to 100 mV low. At slow_hot about an eighth of each unit went to the wrong polarity and PI I swung 150 mVppd
  against 373 at typ (clock_path_static at code 8). A 16 um switch stays in triode at slow_cold, the rail drops
  0.22 V, and PI I swings 252 mVppd at slow_hot in the same run.
- The wide switches were too much load for the latch's own node, so each Gray latch now drives them through an
  inverter.
- With the controls launched on the falling edge of `wclk` and a short low time, the pulse generator fired once and
  then never again: its three slow inverters had not reset when the next rising edge came. The inverters are now
  fast on the way back.
- At slow_cold a unit moving from mixer B to mixer A reached the output about 550 ps after the `wclk` edge, so six
  periods a load left 2.5 ps of drift. The select pair only switches once `tb` is within a few Vt of DVDD12, and the
  15 kohm lines were slow. Lines of 7.5 kohm with twice the select current bring the drift to 0.2 ps there.
- A load that flips a Gray bit alone still moves the phase by about 0.2 ps at slow_cold, most of a nanosecond after
  the edge, although the mixer is empty. The pi bench holds such loads three periods longer.
- At slow_cold the converted clock's duty cycle of 0.59 (0.61 at k2) leaves k2 low for about 195 ps, and the
  1 GHz divider of the tree misses toggles, so ck250 runs at 125 MHz and tree_prbs has no figure there. A
  narrower NMOS in the converter's first inverter brought slow_cold to 0.53, where the divider toggled, but
  slow_hot to 0.44, where it stopped. Not fixed: the converter's duty cycle must hold 0.50 +- 0.03.
## Supply bench

- With the latched clock path and its control latches set by `.ic`, the operating point of the supply bench took
  about 1750 iterations (46 CPU-s at typ). Without the `.ic`, on `clock_path_static` with the controls held from
  the bench, it takes about 18 CPU-s.
- A 10 ps step limit stopped the supply bench's transient in the bias cell's reference device within the first
  nanosecond. The bench uses 7 ps, which runs at about 6 CPU-s a simulated nanosecond at typ.

## Coupled latch clocks in the whole lane

- The latch clocks AC coupled onto a bias one diode below AVDD25 (quad, retimer, divider and demultiplexers) met
  the tail rows at the slow_cold operating point (vbc_max 0.313 V, tail_vce_min 0.564 V) and passed the quad and
  demux benches at typ and slow_cold. In the whole lane, though, the `uic` transient that starts from the ramp's
  last point stopped at its first time step (time 1e-14 s, "Timestep too small") at typ, with or without KLU and
  with the coupled clocks given their clocks' differences. Lanes with the coupled quad alone, or with the coupled
  retimer and deserializer alone, stopped the same way. The coupled cells are held back from the lane until its
  start-up takes them, so vbc_max and tail_vce_min at slow_cold stay open.
- The aperture search at slow_cold failed on its first round at code 42, whose answers changed three times
  across the bracket. The jump from code 21 to 42 moves the clock by 40 ps, and self-heating kept the pins moving
  by about 2 ps over the next ten periods, so each test period had its own boundary. The codes now settle for
  ten periods before their tests, where the pins move by about 0.1 ps.
- At slow_hot the pi bench's settle check still fails at code 17 (0.21 ps between the last two edges). Unit 15 is the
  first unit into mixer A after its polarity flipped, and it reaches the output about 570 ps after the edge. The
  released rail recovers slowly because the 18 kohm pull resistor charges the wide switch's drain. Not fixed yet.

## Lane integration

- The lane bench read the tree's first stage 125 ps after k2 fell, in the middle of a transparent latch's hold
  phase. The edge-triggered first stage changes 70 to 210 ps after that edge over the corners, so the bench now
  reads 375 ps after it, between the latest change and the next edge.
- The start-up ramps stepped AVDD25 in 50 mV steps from zero and so stopped at 2.35 V at the slow corners and at
  2.6 V at fast_cold and the stress point. Every operating-point figure there was taken 25 mV low. The step is now
  the largest one of at most 50 mV that lands on the supply, and the stress point's largest Vce reads 1.594 V at a
  true 2.625 V.
- The lane's D0 offset took the interpolator's output crossing and added the latch's aperture, which the model
  inputs measure from the latch's own clock pins, about 20 ps later. The lane now reads the D0 latch's clock pins.
- A hand-run of a lane deck with a 20 to 50 ps transient stops at its first time step, while the same deck with
  its full 13 ns transient runs. ngspice sizes the first step from the stop time, so short trial transients are no
  test of the lane's start-up.
- At slow_cold the lane's `uic` transient stops at 0.94 ps ("Timestep too small" in the bias cell) when the
  start-up ramp lands exactly on 2.375 V. Started from the ramp's point one step lower (2.35 V), the same lane runs
  to the end, but k2 stays between 1.10 and 1.16 V: the clock converter does not toggle there, so no word is read.
  The slow_cold lane waits on the converter (its delay and duty cycle rows).
- The slow_cold and slow_hot ramps never reached 2.375 V. Their step, 2.375 V / 48, was written to the deck rounded
  up (0.0494792), so 48 steps passed the stop by 1.6 uV and ngspice dropped the last point. The ramp ended at
  2.3255 V, and the `uic` transient then started with 50 mV across the AVDD25 bond wire. It stopped at 0.94 ps in
  the bias cell's reference device. A trial that started from a consistent 2.276 V point and raised the reference
  by 100 mV over the first 100 ps stopped at 0.95 ps in the same device, so that device does not take a fast supply
  step at the start. From the older 50 mV ramp (2.35 V, a 25 mV step) the lane ran. The step is now rounded down at
  six digits (the ramp ends 3.2 uV below the supply), and a ramp whose last point is more than 0.1 mV off the
  supply stops the bench. With it, the slow_cold lane's `uic` transient runs past 300 ps (trial with a `stop when`
  line, code 54, schematic). The blocks bench writes its sweep with the same step, so its slow-corner operating
  points were taken at 2.3255 V as well (inferred from the step, no blocks run at a slow corner was read for this).
- With the ramp fixed, the lane with the coupled latch clocks (the quad, retimer, divider and demultiplexers as
  they were before they were held back) still stops at its first time step at typ. Every trial below used the same
  typ ramp (which lands on 2.5 V), code 22, the full 13 ns stop time and a `stop when time > 300p` line, on the
  schematic. The `uic` start stopped at 1e-14 s in a CTLE device (xq1 or xq2), and so did the same start with
  `method=gear`, with `itl4=100`, with ngspice's default solver in place of KLU, and with the front end's core
  nodes and the pads started from the ramp. A 0.05 ps first step stopped at 5e-16 s, and `rshunt=1e12` moved the
  stop to an interpolator device. ngspice refuses `.ic` on device-internal nodes ("IC on non-existent node"), so
  the HBT and rppd internal nodes always start from zero under `uic`. Without `uic`, the ramp's state as `.ic` (an
  operating point with the nodes held) went into gmin stepping and had not finished after 733 s, and the same state
  as `.nodeset` went into gmin stepping after about 6 minutes and was stopped at 384 s. The held start without
  `uic` runs the uncoupled slow_cold lane past 300 ps in 50 s, but on the uncoupled typ lane (code 52) it also went
  into gmin stepping after about 7 minutes, so it is no route for every corner as it stands, coupled cells or not.
  Why the coupled lane's `uic` start fails was not found. The coupled cells stay held back, and vbc_max and
  tail_vce_min at slow_cold stay open.
- At slow_hot the model's edge samples voted -0.97 against the lane's own +0.27 at code 53, with the two eye
  centres within 1 ps. The interpolator output crossed 7.04 ps after the bench I clock in a hand run of the
  model-inputs bench held at code 53 and 7.08 ps after it in the sign-off lane run, so the clock path was not
  the cause. The model's E0 instant added an aperture of -4.2 ps, found with a data step of 20 ps edges at the
  pads, while the same latch on the lane's PRBS7 through the channel decides 7.5 to 10 ps before its clock
  crosses, so the model sampled every crossing about 3.5 ps late.
  The model-inputs bench now finds the aperture on the lane's PRBS7 through the channel. The model's balance
  against the same lane run is +0.24, and at code 54, where the model now locks, -0.52 against the lane's -0.38.

## Converter, third pass

- A single converter driven as the tree bench drives it shows where the delay goes (slow_cold, clock input). The
  diode-loaded drains d1 and d2 cross 26 to 48 ps after the input, the NMOS mirror node m 89 ps, and the
  node o 132 ps. o was a high-impedance node fed by copies of the pair's currents and swung 0.23 to 1.09 V, so
  each inverter after it took 76 to 92 ps on a slow ramp, and where its threshold cut the ramp set the duty
  cycle, which moved by corner. o now feeds a transimpedance stage (an inverter with a rppd from its output to
  its input), and M5 and M8 push and pull o by the difference of the pair's currents.
- A fully differential first stage (two nodes o1 and o2, each with a direct PMOS pull-up and a mirrored
  pull-down) with cross-coupled inverters after them kept both nodes' ramps. The duty cycle was 0.50 to 0.58 with
  cross-coupled 0.3/0.6 um inverters and 0.51 to 0.71 with 0.15/0.3 um ones, and the delay was 250 to 420 ps.
- NMOS cross-coupled pull-downs on o1 and o2 in place of the mirrors did not toggle. A 0.5 um NMOS held its node
  low against the 5 um PMOS copy, and with 0.15 um devices both nodes sat high, because the diode loads never
  turn the off side's PMOS copy fully off (7 to 18 uA of the 85 to 113 uA tail stays on the off side).
- Weak cross-coupled inverters directly on o1 and o2 made the nodes swing more but slower (30 ps more delay), and
  the duty cycle was still 0.45 to 0.82.
- In the transimpedance stage a 3 kohm resistor gave a swing at a of only 0.1 V at typ and 26 mV at slow_hot. With
  15.6 kohm the stage worked at every corner, but M5 fell into triode at slow_hot once it was trimmed up for the
  duty cycle, because o rose within a saturation voltage of DVDD12 in the static low state. 10.4 kohm keeps it out.
- Four inverters after the transimpedance stage, which would allow a smaller resistor, did not toggle at slow_cold
  with 5 kohm and gave a duty cycle of 0.60 there with 8 kohm. The inverters' gain at ss, -20 degC and 1.14 V is
  too low for a small-signal chain.
- The duty cycle moved by 0.056 between slow_cold and fast_cold with the transimpedance inverter and the next
  inverter at the same ratio. A weaker NMOS in the first and a stronger NMOS in the second move slow_cold more than
  fast_cold, and the spread is now about 0.05. The clock converter at slow_cold is the most sensitive point: 0.25 um
  on M5 moves its duty cycle by 0.04, against 0.01 to 0.02 elsewhere, because a swings only 0.33 to 0.77 V there.
  With a 1.2/3 um transimpedance inverter the tree bench read 0.476 to 0.533 over the four corners, and with a
  1.6/4 um one (a swings 0.27 to 0.80 V) 0.4671 to 0.5303. Both miss the row by a few thousandths at one end or
  both, so the spread itself is still open.
- The delay row (120 ps) is still missed: 180 to 350 ps. The diode-loaded pair alone takes 30 to 48 ps, and the
  transimpedance inverter at slow_cold has too little transconductance near its threshold to move a faster. A tail
  of 12 um (about 70 uA more a converter) took 35 ps off at the slow corners.

## Crossed corners

- The front-end bench's far-end driver stands on `bench_ref`, a node that only the lane benches define, so in
  the front-end bench the driver floats and the pads sit 100 mV either side of AVDD25. The CTLE's high input is
  then 100 mV over the rail. At fast_slow_passives this put the CTLE tail at Vce 1.622 V and the pair's Vbc at
  0.330 V. With `bench_ref` held at AVDD25 they read 1.527 V and 0.232 V, and at fast_hot_low the Vbc goes from
  0.282 V to 0.190 V. At slow_cold the bench now reads a Vbc of 0.336 V, where the front end notes list 0.23 V.
  The bench now defines `bench_ref` as the lane benches do.
- The front-end eye transient stops at 8.1375 ns ("Timestep too small") at fast_hot_low and fast_slow_passives,
  exactly at a breakpoint of the driver's data source. With `bench_ref` held, fast_hot_low runs to the end, while
  fast_slow_passives still stops there in the bias cell's reference emitter, with gear and trapezoidal
  integration alike. The cause is not found.
- The deserializer bench at slow_fast_passives (ss, -20 degC, 2.375 V, bcs passives) reads a Vbc of 0.400 V on a
  tail of the divider's first toggle, over the 0.35 V rule, as vbc_max does at slow_cold. Not fixed here.

## The lane at slow_cold

- With the ramp landing on 2.375 V and the new converter, the slow_cold lane bench (schematic, the clean-clone
  sign-off run) runs, locks the RTL on the model at code 57 and reads 136 bits, with one wrong: a 1 between two
  other ones on line 10, read as 0 by the line's first flip-flop. The eye at the sampler input is 144 mVppd and
  0.908 UI there. A first reading of a rerun to 9.3 ns took it for a hold race, because k2 fell 49 ps before the
  line's converter output changed. The data on the line do not change around that bit, though, so no race could
  take the wrong value. A second buf_1 on every data input (which centres the capture edge, see the tree notes)
  left the same bit wrong in a full lane run.
- A rerun of that deck to 9.3 ns that saved the flip-flop's inner nodes showed the real cause. The master's
  storage node rose to only 0.87 V while k2 was high, its output had not followed when k2 fell, and the feedback
  gate pulled the node back to 0. k2 was high for only 176 ps there. The clock converter's output was high for
  219 ps of the 500. Its buf_1 drove the two k2 drivers at a fan-out of six with 100 ps edges, reached only
  1.04 V and took 27 ps off the high phase, and the inverters after it another 16 ps. k2b, one inverter ahead of
  k2, also closed the feedback gate 46 ps before k2 closed the input gate.
- The clock drivers are now a buf_4 into an inv_8 for k2b and an inv_4 and an inv_8 for k2. The lane at slow_cold
  then read 0 of 136 at code 57 (`benches/lane.py --code 57`, schematic). Two trials that also widened the clock
  converter's duty cycle at slow_cold (its M5 at 5.05 and 4.8 um instead of 5.3 um) read 0 of 136 in the lane as
  well, but the tree bench at slow_cold then had 12 and 2 wrong bits in slots 1, 3 and 5, the 1 GHz latch race
  of the next section, so the converter was left as it is.
- The tree bench had missed all this because its bench sources had 20 ps edges. The divider and demux_2g drive the
  converters in the slow_cold lane with 20 to 80 % edges of 62 ps (clock, 0.28 V) and 50 ps (data), and the
  clock converter's duty cycle there falls from 0.468 to 0.449. The tree bench now uses those edges and swings,
  launches the data 37 ps after the clock crossing as the lane does, and prints k2's duty cycle.

## Word clock inside the logic

- With the word clock divided inside the logic, the first cocotb run on Verilator failed at its first load with
  the Q slice at code 0 against the I slice at 0. Verilator starts rst_ni at 0, so the asynchronous reset saw no
  falling edge, and the word clock stands still in reset, so the flip-flops on it never took their reset values
  either. Before, the separate word clock kept running through reset and reset them on its edges. The harness now
  drives rst_ni high for 1 ns and then low.
- A copy with the divider on the rising edge of clk_half_i passed the data-order check of the cocotb case on
  Verilator (no wrong word), for a reason we did not trace. The case's edge check (every rise of the word clock
  on a falling edge of clk_half_i) fails it. On Icarus the same copy gets 128 of 260 words wrong as well as failing the edge check.
## Cost of the blocks bench

- A 4 ps step limit in the model inputs' code sweep (instead of 2 ps) cut the sweep at typ from 736 to 476 CPU
  seconds, but moved D0's largest step from 2.410 to 2.550 ps, its INL from 1.019 to 1.065 ps and its drift from
  0.084 to 0.164 ps, and E0's largest step from 2.386 to 2.514 ps. The 2 ps limit is kept.
- The three aperture start states were taken from one ramp that went on from code 0 to 21 and 42 at the supply,
  the controls following the ramp through B sources over three steps a move. The part up to the supply is the
  old ramp, but at a code move dynamic gmin stepping, true gmin stepping and source stepping all failed, and
  ngspice was still running after ten minutes, against about 110 s for the three separate ramps. The separate
  ramps are kept.
- A 100 mV step in the whole lane's start-up ramp (instead of 50 mV) made the corner's operating point at typ
  slower, 296 CPU seconds against 215, with the same figures. The 50 mV step is kept.
## Tree at slow_cold_high

- The tree bench at slow_cold_high (schematic) read 10 of 256 bits wrong, each a 1 read as 0 in slot 1, 3 or 5 of
  its line, and the second buf_1 on the data inputs did not change that. A rerun of the same deck that saved the
  clocks and lines 5, 10, 11 and 15 traced every wrong bit to the late latch of the line's first tree_demux. Its
  input rose 159 ps before k1 fell, and the latch fed its old 0 back onto x while its input gate was still on, so
  x hung near 0.6 V and the output resolved late or not at all. k1 and k1b were driven by equal buf_4 from c1 and
  c1b. c1b is the divider slave's inner node and leads c1 by the latch's output inverter, so k1b rose 51 to 59 ps
  before k1 fell, and between those edges both NMOS gates of the latch conduct. The 0 wins that contest through an NMOS
  gate, which is why only ones were lost. Fix: both 1 GHz phases come from c1, k1 through a buf_1 and k1b through
  an inv_1, each into its own buf_4. k1b now rises 13 to 17 ps before k1 falls (a rerun of the deck at
  slow_cold_high), and the tree bench read 0 of 256 wrong at slow_cold_high and at the four sign-off corners. The 500 MHz and 250 MHz phases keep the same kind of lead (about 135 ps at slow_cold_high),
  which their windows of 1 ns and more absorb.

## Front-end stop at fast_slow_passives

- With the driver on the quiet reference, the front-end bench at fast_slow_passives still stopped at 8.1375 ns
  ("Timestep too small" at `xbias.eref`, last step 1.25e-24 s), exactly at the start of a falling edge of the
  driver's data source. The bias cell's nodes and the devices' temperature nodes were smooth up to the stop, and
  moving every breakpoint of the data source 0.12 ps later moved the stop with it. The cause is not found. A
  largest step of 0.5 ps instead of 1 ps runs through at the four crossings and the four sign-off corners, and
  moves the eye at typ by 0.2 mV, so the bench now uses it as a workaround.
  sign-off run) runs, locks the RTL on the model at
  code 57 and reads 136 bits, with one wrong: the fourth bit of a run of four ones, read cleanly low by the first
  flip-flop of line 10. The eye at the sampler input is 144 mVppd and 0.908 UI there. A rerun of the same deck to
  9.3 ns that saved line 10 shows k2 falling at 7.674 ns and the line's converter output rising 49 ps later, and
  the flip-flop takes the new bit. k2 comes about 590 ps after the 2 GHz clock's falling crossing (clock converter
  and the tree's k2 drivers), while a data converter's output changes about 350 ps after its input, so at slow_cold
  the capture edge sits at the end of the data's window. The tree bench did not show it, because it prints no
  setup or hold margin of the first stage against its data. Not mended yet.

## Start-up of the lane with coupled latch clocks

- The coupled lane's `uic` start failed on its first step, not on its start state. Every trial here used the
  deck, ramp and netlist of the earlier typ trials at code 22 (schematic), run by hand with a
  `stop when time > 300p` line. With `reltol=0.01` the same start ran past 300 ps in 17 CPU-s, while `abstol=1e-9`,
  `vntol=1e-4` or `reltol=2e-3` alone still stopped at 1e-14 s. With the print step raised from 1 ps to 10 ps and
  every tolerance at its default, it also ran past 300 ps. ngspice's first step is a hundredth of the print step,
  so the lane now starts from 100 fs in place of 10 fs. The step limit stays at 2 ps, so nothing else changes.
  The model-inputs bench, whose decks hold the coupled quad and retimer, takes the same print step.
- With the clock nets' 4 kohm bias resistors replaced by ideal resistors, as a check on the rppd's internal
  nodes, the start still stopped at 1e-14 s, now in the bias cell. The resistors were not the cause.
- A power-up inside the transient was tried before the print step was found. The coupling networks settle with
  4 kohm times 0.4 to 1.35 pF plus the clock pairs, 1.7 to 6 ns. With AVDD25, DVDD12, the reference current,
  the clock level and the controls all rising from zero over 2 ns, the transient ran (5 CPU minutes for 8 ns at
  typ). The bond wire and the 3 nF decoupling rang, though: AVDD25 reached 3.48 V at 6 ns and was still at 2.96 V
  at 8 ns, and the divider, which no `.ic` sets at zero supply, showed no c4 swing at 8 ns. A power-up would need a
  rise of a resonance period or more (about 11 ns) and a way to set the divider, so it was not pursued. Two
  power-ups with fewer sources rising stopped at their first time point: with only AVDD25 rising (reference
  current at 100 uA) in the bias cell, and with AVDD25 and the reference current rising but DVDD12 and the
  controls held, in an interpolator device.
- With the 10 ps print step and the coupled cells, the typ lane with code 52 given read 0 of 144 bits wrong
  (`LEYTRA_CORNER=typ python3 benches/lane.py --code 52`, schematic, 874 CPU-s). The same bench choosing its code
  from the model stopped before the lane, in the model's sampler pulse: the CTLE response with the coupled quad
  as its load held 1.3% of its peak ahead of the pulse, over the 1% check. The CTLE bench parks the quad's clock
  inputs, but with coupled clocks every latch clock pair sits balanced at DC and the latches rest at their
  balanced point, an unstable load whose linearised response leads in time (6.6 degrees more phase at 10 GHz than
  with the uncoupled quad). Steering every quad latch to one side with `.nodeset` makes the response pass the
  check at typ (8.15 dB of boost at 8 GHz against 8.61 dB from the balanced point).
- At slow_cold the same start runs (`LEYTRA_CORNER=slow_cold python3 benches/lane.py`, schematic, 3076 CPU-s for
  the whole bench). The model locked at code 55, and the lane read 11 of 136 bits wrong, with an eye at the sampler
  of 154.1 mV and 0.904 UI and D0 1.37 ps from its centre. Nine of the eleven fall in the first four words after
  the 4 ns settling time (words 0, 1 and 3), on lines 0, 1, 3, 8, 9 and 10. Ten of the eleven equal the bit that
  the same slot carried one word earlier, so the tree's first stage mostly kept old data, which points at the
  same capture timing as the uncoupled slow_cold run's one error. Why the coupled cells make it worse is not found. A guess is the coupling networks
  settling from their DC state toward the running clocks' mean with 4 to 6 ns time constants, which moves the
  deserializer's output timing while the words are read. Not mended.
## Interpolator settle at slow_hot

- The settle miss at code 17 (slow_hot) does not come from the released polarity rail. A hand-run probe of the
  latched clock path (the pi bench's deck with the loads 15, 16 in quadrant 0, 16 in quadrant 1 and 17, schematic,
  slow_hot, about 100 CPU s, a script kept outside the project) shows that rail within 7 mV of its level by the time
  code 17 is loaded. Mixer A is empty for those two loads, and a pair with no current lets its emitter node float up
  to a leakage Vbe below the peak of its clock inputs: `ean` sat at 1.94 V, 0.33 V above its level with one unit.
  Unit 15, the first unit in, spent about 150 ps discharging that node before its current reached the output. The
  first units into the other empty mixers (33 and 49) arrive late the same way, and 17 is the worst because its
  measured edges come earliest after the word clock.
- The same slow_hot run has a second miss that its printout hides, because the bench prints only the worst load. The
  four-code step from 16 (quadrant 1) to 20 in the walk from 8 to 40 moved 0.18 ps between its last two edges
  (69.078 and 68.899 ps). It overshoots and then settles back. A probe of that step with the pair currents read
  across the emitter resistors (original cells) shows mixer A 1.7% high one period after the four units arrive,
  decaying over about two periods. The four units' tail collectors rise about 80 mV with their lines over that time,
  and we take the charging current, which comes on top of the tail current, as the cause (estimated with about 20 fF
  a collector, not measured). The chosen B rail also sags 46 mV as four more B lines are pulled, and mixer B stays
  up to 2% low for about a nanosecond.
- Tried and not kept: a 40 kohm rppd bleed (about 40 uA) on each pair emitter node, so that an empty pair stays on,
  with a 30 fF cap_cmim behind 3.3 kohm from each polarity rail to the opposite pair's emitter node of the same
  mixer. The bleeds alone let a polarity flip reach the output, because the flip moves the rails by 0.22 V and the
  16 steering devices of each polarity couple their lines into their own pair's emitter node. In the probe the phase
  then dipped 0.76 ps during the Gray load and still moved 0.095 ps between its last two edges (0.092 ps with 20 uA
  bleeds). The cross caps cancel that. Tied straight to the rails, 96 fF overshot (+1.7 ps) and 30 fF left a bump of
  0.28 ps and a dip of 0.24 ps, because the rails move before the lines do. Behind 3.3 kohm the Gray load stayed
  within 0.1 ps and code 17 moved 0.004 ps between its last two edges in the probe.
- The whole pi bench with that mend (`LEYTRA_CORNER=slow_hot python3 benches/pi.py` on those cells, schematic, 1144
  CPU s) still misses: settle drift 0.126 ps at code 20, the four-code step above, while code 17 moved 0.019 ps. It
  read monotonic 1, max_step_ps 3.041 (63 to 0), inl_ps 2.100, 76 steps within (largest excursion 0.121 ps, 20 to
  24), write_open_ps 146.4 and write_close_ps 569.1, and swing_mvppd 210.2 against 216 before. The pulse generator
  and latches were not changed, so 569.1 ps is the first natural close of the write pulse read at slow_hot, although
  from a run with the changed core. The cells were put back, and the other corners were not run.
- A probe with line resistors of 5 kohm and select resistors of 3 kohm on top of that mend (the same line drop at
  1.5 times the select current) brought the four units of the step from 16 to 20 in about 100 ps earlier, but the
  overshoot stayed: 0.111 ps between the edges that the bench would measure, against 0.139 ps with the mend alone.
  On the original cells, followers with 4 times the standing current (6.25 kohm) halved the rail sag but left that
  step at 0.159 ps, against 0.184 ps in the same probe without them.
- The whole pi bench with the bleeds, the cross caps and the faster lines (`LEYTRA_CORNER=slow_hot python3
  benches/pi.py` on those cells, schematic, 1294 CPU s) passes the settle check by a hair: 0.096 ps at code 20. It
  read monotonic 1, max_step_ps 3.048 (63 to 0), inl_ps 2.084, 76 steps within (largest excursion 0.247 ps, 20 to
  24, against 0.16 before) and swing_mvppd 210.3. It was not kept either. Its select current is 1.5 times the
  present one, which lowers the select emitters where stress_vce_max had 1.55 V, no blocks run checked that, and
  there was no time to run the pi bench at all four corners. At slow_cold the same cells (`LEYTRA_CORNER=slow_cold
  python3 benches/pi.py`, schematic, 1341 CPU s) read settle drift 0.039 ps (code 16, against 0.094 ps before),
  monotonic 1, max_step_ps 3.092, inl_ps 1.889, 76 steps within but a largest excursion of 0.335 ps (16 to 20,
  against 0.11 ps before), and swing_mvppd 306.4 against 314. At typ (1210 CPU s) they read settle drift 0.019 ps,
  max_step_ps 2.727 against 2.66, a largest excursion of 0.414 ps (20 to 24, against 0.27 ps, close to the 0.5 ps
  bound), swing_mvppd 321.2 against 329 and 50.9 mA from AVDD25 against 49.5. fast_cold was not run. The excursions
  and the lower swing are a second reason not to keep these cells as they are.
- The slow tail of the four-code step also shows on the bias. In a probe of the original cells at slow_hot, `vbias`
  dropped 2 mV when four units moved in each slice and took about a nanosecond to come back (we suspect the 0.3 V
  swing of the moving units' tail collectors, coupled in through the tails' base-collector capacitance, but did not
  check it). The clock_input cells share `vbias`, and their output swing fell from 285.6 to 279.6 mVpp and recovered
  over the same time, as did the last part of the phase's settle. Still open: the settle of a four-unit move into an
  empty mixer at slow_hot. Not tried: holding `vbias` of the clock inputs apart from the units, more decoupling on
  `vbias`, and faster lines at today's select current.

## Coupled latch clocks, second try

- The coupled cells of commit a620fe1 start in the lane when its print step is 10 ps instead of 1 ps. ngspice's
  first step is a hundredth of the print step, and at 10 fs the coupled lane did not converge at the default
  tolerances; at 100 fs it does, with the 2 ps step limit unchanged. A power-up inside the transient was also
  tried: the coupling networks settle in 1.7 to 6 ns, and with every source rising from zero over 2 ns AVDD25 rang
  on its bond wire and decoupling to 3.48 V, and the divider had no swing after 8 ns.
- The CTLE bench parks the quad's clock inputs, and with coupled clocks every latch rests at its balanced point,
  an unstable load whose response leads in time. The model's sampler pulse then held 1.3 % of its peak ahead of
  the pulse, over the 1 % check, and stopped the bench. Steering each quad latch to one side with `.nodeset`
  passes the check at typ, with 8.15 dB of boost at 8 GHz against 8.61 dB from the balanced point.
- With these two changes and the old tree clock drivers the slow_cold lane read 11 of 136 wrong at code 55, the
  first stage keeping old data, as in the uncoupled lane's one error. With the clock drivers of the tree notes
  the coupled lane read 0 of 136 or 144 at all four corners at fixed codes (typ 52, slow_hot 54, slow_cold 55,
  fast_cold 57; `benches/lane.py --code`, schematic), and the blocks bench's operating point at slow_cold gave a
  Vbc of 0.321 V and a tail Vce of 0.468 V.
- The full slow_cold bench with the coupled cells (code from the model) read a model eye 9.9 % below the lane's
  and a vote balance 0.484 from the lane's, against 0.5, and the full bench was not run at the other corners with
  the new CTLE load. The coupled cells are held back again until a full lane run at every corner shows where the
  model comparison lands, so vbc_max at slow_cold stays open.

## Lock detector and loop clamps

- The first fix of the loop's backlog fed the delivered code back into the accumulator with the request's
  fraction below it and nothing else. Every quadrant crossing then lost the whole move of its flip load. In
  `loop.run` at +200 ppm (1300 words, ideal curves, 0.01 UI rms random jitter, seed 1) the integrator settled at
  −237 to −276 against the 210 needed, the proportional path spread over 1792 to 2688 units a window against
  2048, and lock was never declared. Replaying the encoder in hold at the integrator's clamp delivered 2.28 of
  its 2.70 codes a word. The accumulator now keeps up to two loads of undelivered request on top of the
  delivered code (LeadClamp), which locks at word 703 again and delivers the clamp's rate in full.
- The previous RTL failed five of the new logic bench cases on a scratch copy (cocotb on Verilator, seed 1):
  jitter_after_lock lost lock and then timed out (flags 0b110), neither data_stops case raised a flag,
  hold_at_clamp moved 2.89 codes a word with its integrator asking 3.48, and fixed_and_back kept lock high in
  fixed phase. The spread test now judges acquisition only, transitions are counted in every state, the
  sequencer restarts on every mode change with lock low outside track, and the move is clamped at the
  encoder's 3.2 codes a word.

## Ground returns through bond wires

- With the bench sources moved onto their own ground and DVSS made a die node, the model inputs' code-sweep
  transient stopped at its first step ("out of memory" after a KLU warning on an initial condition) at typ. In
  that bench every DVDD12 block still stands on node 0, so `dvss` touches only the control sources and its bond
  wire, and KLU has no matrix entry for an initial condition there, as on the bench supply nodes. The start state
  now leaves `dvss` out like those nodes; it sits at 0 V at every operating point. The ramp and a 0.5 ns
  transient then ran at typ in 18 CPU seconds. The clock path's DVDD12 parts and the DVDD12 decap of that bench
  now stand on DVSS as in the lane, so `dvss` takes its initial condition again.
- The supply bench's operating point failed under KLU at fast_cold with the mismatch sample (gmin and source
  stepping both failed, then "Transient op failed, timestep too small"). Both runs now start from one supply
  ramp on the default solver, as the lane does, and run as `uic` transients; fast_cold then ran in 151 CPU
  seconds. The data node and the far-end driver's level node touch only sources, so they take no initial
  condition, or KLU stops as it did for DVSS.

## Tree bench run time

- A 40 ps step limit cut the tree bench's time points by a fifth (468 against 593 in a 7 ns run at typ), but it
  moved divider_edge_hold_ps from 224.7 to 211.4 ps, first_stage_setup_ps from 256.7 to 262.6 ps and k2_duty from
  0.4767 to 0.4802. The bench keeps its 20 ps limit and runs on KLU instead, which gives the same time points and
  figures (doc/tree.md).
- The bench's clock and data sources were written as B sources of time through the same corners, because ngspice
  cuts the step to a tenth at every corner of a pulse or pwl source and the six corners of each period took two
  fifths of the time points. At typ and slow_cold the run fell from 1262 to 753 time points, and at the four
  corners the bench fell from 109 to 157 CPU-s to 84 to 100, but the figures moved (the tree bench of commit
  a029527, schematic, one run a corner). first_stage_setup_ps at slow_hot went from
  278.6 to 275.3 ps and first_stage_hold_ps there from 215.2 to 217.8 ps, converter_duty_min at fast_cold from
  0.5192 to 0.5162 and at slow_cold from 0.4524 to 0.4510, and converter_delay_max at slow_cold from 362.8 to 364.1
  ps. converter_duty_max at fast_cold went from 0.5309 to 0.5284, under its row's 0.53 by the change of time grid
  alone. The bench keeps its pulse and pwl sources. Note that the fast_cold miss of that row, 0.0009 of duty, is
  smaller than the figure's change with the time grid.

## Interpolator bench budget

- A first version of the faster pi bench swept the I slice over codes 0 to 32 and the Q slice, 32 codes later, over
  32 to 63 and 0, to halve the sweep (`benches/pi.py --part sweep` of that version, 4-period loads, typ, schematic,
  119 CPU s). The Q slice read 0.828 ps off the I slice at the same code, the same at both codes that both
  measured (within 0.027 ps), and the I slice's own phases moved by up to 0.54 ps from the previous bench's. We take
  the load on the shared clock inputs, which depends on both slices' codes, as the cause, but did not check it. The
  bench now keeps the Q slice 16 codes after the I slice, as in the lane, and sweeps all 64 codes.
- The closing step of a one-pass sweep carries the slices' thermal lag. The previous bench read 2.57 ps for 63 to 0
  at typ, against 2.07 to 2.09 ps at the other quadrant crossings. With the run starting at 62 and 4-period loads
  (`benches/pi.py --part sweep --hold 4 --max-step 4`, typ, 203 CPU s) the closing steps read 2.78 ps (I) and 2.87 ps
  (Q, 15 to 16). Starting at 51 and jumping to 63 in the first load brought it to 2.49 ps (I) against 2.04 ps at 15
  to 16 (`benches/pi.py`, typ). The rest is printed as `seam_i_ps` and `seam_q_ps` (-0.433 and -0.164 ps at typ,
  -0.392 and -0.208 at slow_hot, -0.469 and -0.181 at slow_cold) and is left in `max_step_ps`. The closing step was
  not the largest step in these runs.
- Three-period loads missed the settle check near the quadrant ends. At slow_hot (`benches/pi.py`, 293 CPU s) code
  50 moved 0.283 ps between its last two edges, the second load after a Gray flip, with only the flip and the load
  after it held longer. With three loads after the flip held five periods, code 63 moved 0.101 ps there (336 CPU s),
  and at slow_cold the flip loads moved 0.119 ps (Q, 32) and code 36, the fourth after a flip, 0.108 ps (351 CPU s).
  The bench now holds the last code of each quadrant and the four loads after a flip five periods and the flip six,
  and settles at typ, slow_hot and slow_cold (0.063, 0.062 and 0.079 ps).
- A largest time step of 4 ps instead of 2 ps showed jumps of 0.144 to 0.167 ps between the last two edges of Q
  slice loads that had otherwise settled, every 16 codes (typ, same run as above). The bench keeps 2 ps.
- The new bench moved its figures (`benches/pi.py` before, from the clean-clone CI run and doc/clock_path.md, and
  after, schematic). Largest step 2.66 to 2.710 ps at typ (Q slice; the I slice 2.705 ps), 3.03 (32 to 33) to
  3.072 ps (16 to 17) at slow_hot, 3.14 (63 to 0) to 3.045 ps (16 to 17) at slow_cold and 3.30 to 3.308 ps (54 to
  55) at fast_cold. Largest step excursion 0.27 to 0.312 ps at typ, 0.16 to 0.299 ps at slow_hot, 0.11 to 0.412 ps
  at slow_cold and 0.24 to 0.243 ps at fast_cold. At slow_cold the largest is now the Q slice's 13 to 16 while the
  I slice moves four codes a load. Its cause was not looked into, and it is inside the 0.5 ps bound. Swing 329 to
  330.3, 216 to 217.2, 314 to 314.7 and 409 to 411.3 mVppd. The settle miss of the step run at slow_hot (0.21 ps at
  code 17 with 6-period loads) is gone with 8-period loads (0.054 ps).

## Headroom at the clock and data states

- The full states were first taken by continuing the corner's ramp past the supply, with the bench clocks and
  the far-end data following B sources, as the stress ramp moves DVDD12. At typ, with two ramp steps a half
  swing, the first clock move from the balanced point failed in dynamic gmin stepping, true gmin stepping and
  source stepping, and ngspice was still in its transient operating point after five minutes. Holding the data at
  zero and moving only the clocks failed in the same way. Each state now takes a ramp of its own.
- A transient from the ramp's operating point, moving the states over 100 ps a half swing, failed for three
  reasons. In a DC sweep ngspice gives a B source's `time` the sweep's value, so a `pwl(time, ...)` source moved
  the clocks during the ramp and the ramp failed; the DC deck must hold constants. Started with `uic`, every
  npn13G2 thermal node started at zero although `.ic` gave it the ramp's value (12.8 K on a CTLE device at typ),
  and rose by about 2 K/ns, so no state was settled after a 300 ps hold. Without `uic`, the transient's own
  operating point from `.nodeset` values of the ramp was still in gmin stepping after ten minutes.
- A B-source `pwl()` carries its last slope on past its last pair, so every such source needs a last pair that
  holds the final value.
- The balanced point first held the far-end data at half its swing, so that the data pairs sat at their crossing
  too. That ramp converged at typ and slow_cold, with the same largest Vce and Vbc and smallest tail Vce as with
  the data at zero, but at fast_cold it fell back to ngspice's transient operating point and was still running
  after six minutes. The balanced point holds the data at zero again.

## Model inputs within their budget

- The code sweep on the clock path with no data path, with five periods a code and seven at the quadrant
  boundaries, ran at typ and at slow_cold and gave the curves of the six-period sweep within 0.12 ps. At slow_hot
  it stopped at 24 ns, at the control change to code 33, with "Timestep too small" in an interpolator device
  (`xclk.xpi_q.xqsbn9` with 50 ps control edges, `xclk.xpi_i.xqan2` with 100 ps edges; sweep only, ramp and
  transient from `benches/model_inputs.py`, schematic). The same deck with six periods a code ran to the end at
  slow_hot (288 CPU s, largest drift over the last period 0.102 ps), so the sweep keeps six periods. We did not
  find why the shorter hold stops there. Code 33 is the first unit into an empty mixer, whose emitter node floats
  up at slow_hot (Interpolator settle at slow_hot, above).
- The aperture now comes from one PRBS7 run at code 56 instead of three at codes 0, 21 and 42, which moves the
  aperture that the model uses at the lane's codes. At typ, taken between the earlier codes, it was -7.23 ps (D)
  and -6.37 ps (E) at code 56 (earlier figures in doc/model.md), and the new run gives -5.93 ps and -7.74 ps
  (`LEYTRA_CORNER=typ python3 benches/model_inputs.py`, schematic). D moved 1.3 ps later and E 1.4 ps earlier, a
  little more than the scatter of one run (about 1 ps), and the E aperture now sits 1.8 ps before D at typ.
- The lane transient now stops at 12.4 ns instead of 13 ns, which compares 128 bits (16 words) instead of 136 at
  typ. The typ lane bench with the new inputs (`LEYTRA_CORNER=typ python3 benches/lane.py`, schematic) locked at
  code 54 as the sign-off run did. Against that run it read 0 of 128 errors (0 of 136 before), an eye of 154.0
  mVppd and 0.918 UI (the same), a model eye 4.0% below the lane's (4.0%), a lane vote balance of +1.000 (+1.00)
  and 13.41 pJ/bit (the same). The model's vote balance moved from +0.92 to +1.000 with the new aperture, so the
  difference of the two balances went from 0.08 to 0. lane_cpu_s was 991 against 2647 in the sign-off run.

## Vote balance at the mean lock code

- The clean-clone sign-off run that first applied the mean code over the lock windows (56, 53, 57 and 57 at
  typ, slow_hot, slow_cold and fast_cold, schematic lane against the model, 128 PRBS7 bits each) read vote
  balances of -0.714, +0.281, -0.906 and -1.000 on the lane against -0.194, -0.254, -0.403 and -0.403 in the
  model, a difference of 0.503 to 0.597 against the 0.5 row. The code of the lock word used to leave both
  balances near +1 or -1, where they agree whatever the timing. At the mean code the edge samples sit on the
  crossings, where a noiseless balance moves by about 0.5 for every picosecond of edge timing, and the E0
  aperture now comes from one PRBS7 run whose scatter is about 1 ps. The same runs put the D0 offsets from the
  eye centre within 0.13 to 0.79 ps of each other, inside the 4 ps agreement row. The balance row is listed as
  missed until the E0 aperture is measured more tightly.

## Bench budget, third pass

- The whole lane's AVDD25 ramp under KLU with 20 mV steps (in place of Sparse 1.3 and 50 mV) stopped at its first
  point (0 V, "Timestep too small" in the bias cell's npn13G2, after gmin and source stepping failed) in 25 of the
  40 ramps of the decks of the clean-clone CI run of 6e2ea54 (the blocks bench's six, the lane's, the model inputs' two and the
  supply jitter's, at all four corners; run from those decks with only the solver, the step and the stop changed,
  eight at once). Where it ran it could leave CMOS nodes in the other state, 1.2 V from the CI run's. With Sparse
  1.3 and 20 mV steps every ramp but one ran, but many took longer than in the CI run (the blocks stress ramps
  128 to 298 CPU s against 83 to 200 s of wall time a ramp in the CI run's file times at typ, the lane's at
  slow_cold 429 CPU s against 114), and the model inputs' ramp at slow_cold ran into ngspice's transient
  operating point (625 CPU s). A 31.25 mV step under KLU stopped as well.
  Raising the DC iteration limit (itl2 150 and 400) added iterations at typ and slow_cold. The step stays at 50 mV
  with Sparse 1.3.
- Why a ramp costs what it does: at typ the blocks bench's balanced ramp spends about 660 of its 3679 Newton
  iterations on its first point at 0 V, with DVDD12 already up, and about 2800 on the two points from 1.65 to
  1.75 V, where ngspice falls back on gmin and source stepping; the other 48 points take about 5 each. The lane's
  ramp at typ and the fast_cold stress ramp show the same shape (1400 to 1700 iterations at the first point,
  and 2700 to 2900 between 1.5 and 1.75 V). Those fallbacks, not the count of points, set the ramp's cost. In the CI
  run's typ ramp, 1134 node voltages move by more than 0.1 V from 1.65 to 1.70 V, where the CML comes up, and
  from 1.70 to 1.75 V the tree's first flip-flops, on DVDD12 from the start, switch state (q_b moves by 1.2 V).
  A flip-flop that switches is a fold of the DC path, which a continuation can't follow without gmin or source
  stepping, and the first point has to pick the flip-flops' states on its own. We found no way round either.
- Three periods a code in the model inputs' code sweep (with three more at a flip and two more on the four codes
  after it and on a quadrant's last code) failed the settle check at every corner (doc/timing.md, Hold and step
  limit). The sweep now holds four periods, with two more at a flip and one more on the three codes after it and
  on a quadrant's last code, and its curves stay within 0.11 ps of the six-period sweep.
- The clean-clone CI run of commit e5cfbdd, with the stress decks at fast_cold alone, the energy's tree transient
  at typ alone and the tailored code-sweep holds, took 219 CPU minutes (13125 CPU s for all of .ci/run, 44 minutes
  of wall time on 8 cores) against about 226 for the run of 6e2ea54, though the cuts took out work that cost about 37
  CPU minutes there. The runs that did not change took more CPU than before: the lane transient 496, 469, 597 and
  622 CPU s at typ, slow_hot, slow_cold and fast_cold against 343, 350, 414 and 435, pi 377 to 475 against 329 to
  399, tree 166 to 190 against 145 to 162. The code sweep took 243 CPU s at typ in blocks run with one other bench
  and 381 in the CI run. Eight ngspice runs at once on this machine's eight cores cost about 30 to 45% more CPU a
  run than two to four at once (a 8 ns cut of the sweep deck took 82 to 88 CPU s with eight at once, where the
  whole sweep took 7.1 CPU s a simulated ns with four at once). With the curves moved by up to 0.11 ps, the lane's
  figures (errors, codes, eyes, vote balances) and the blocks' device figures were those of the run of 19be799, the
  D0 offset differences read 0.406, 0.813, 0.436 and 0.124 ps (0.403, 0.792, 0.435 and 0.126 before), and the
  model's figures in blocks moved: jtol_1mhz 0.72, 0.71, 0.71 and 0.70 UIpp
  (0.71, 0.71, 0.66 and 0.70), jtol_20mhz 0.46, 0.54, 0.41 and 0.54 UIpp (0.46, 0.52, 0.41 and 0.55) and the
  dither 6.7, 6.9, 6.4 and 6.6 codes (6.4, 7.0, 6.5 and 6.6).
- A second clean-clone run, of commit 04fed1c (the same benches but for one docstring), gave the same figures in
  178 CPU minutes (10678 CPU s) and 36 minutes of wall time: lane 1003, 856, 1083 and 1170 CPU s, blocks 797, 686,
  921 and 1233, the lane transient 377, 329, 453 and 490. The whole run's CPU minutes thus moved by a fifth between
  two runs of the same benches on this machine, so the budget is met in one and missed in the other.
- Saving only the read nodes in the code sweep's deck (ngspice `.save`) gave the same waves bit for bit and took
  2 to 3% less CPU in an 8 ns cut of the deck run eight at once, and was not taken.

## Sampler quad skew

- The quad skew bench on the schematic, in the run `signoff run signoff/sampler_quad.toml --only spec` of commit
  1e30633, put E0 29.11 ps after D0 and E1 29.11 ps after D1 at slow_hot, against 29.25 to 33.25 ps. The other
  corners met the rows (30.03 and 29.80 ps at typ, 29.79 and 29.79 at slow_cold, 30.77 and 30.54 at fast_cold).
  The I-to-Q spacing at the quad pins was 31.25 to 31.26 ps, so the skew is the quad's own.
- Cause: the Q buffer's dummy follower (X4) drives only its two wire-load capacitors, while the I buffer's tap
  (X2) drives the retimer's clock pairs, so the Q latch clocks run ahead of the I latch clocks. In the bracket
  runs, E0's output changed 3.3 ps sooner after its source edge than D0's at slow_hot, and 2.8 ps sooner at typ.
- Trials in a scratch deck, with the cell unchanged: an ideal capacitor on each dummy output of 20 fF gave 29.58
  ps on both rows at slow_hot, and one of 90 fF gave 31.22 and 31.22 ps at typ, 31.48 and 31.24 at slow_hot,
  31.46 and 31.23 at slow_cold and 31.49 and 31.24 at fast_cold. A second retimer hung on the dummy outputs with its data held static gave 31.96 ps on both rows at
  slow_hot, and moved D0 by 1.1 ps as well, because its tails draw base current from the bench's bias. The fix
  belongs in the cell (about 90 fF a side on the dummy outputs, or a dummy load of latch clock pairs) and is not
  made here.
- The bench first read each stream 98 ps after its source edge. At slow_hot the last halving left D1's output
  within 1 mV of its crossing there and the run stopped. It now reads at 120 ps, late in the slave's hold phase,
  and a latch still balanced there ends its search at that step.

## Sampler quad layout

- The first latch cell failed the kit's DRC deck only on its 5 nm grid rule (gatpoly, cont, metal, psd and via
  layers off grid): PCells and via cuts were placed at coordinates that were not multiples of 5 nm. Every
  coordinate is now snapped to the grid, and the cuts of an array are placed from one snapped corner.
- The first follower cell failed M1.b: a drop resistor's Metal1 stub came 0.02 um from the sink's collector stub.
  The drop resistors now sit over the emitter resistors, clear of the sinks.
- The first whole quad passed DRC and LVS, but its extraction gave inp 79 fF (41 fF of it to inn), each latch
  clock 68 to 72 fF (33 fF to its pair) and each master output 50 fF (24 fF to its pair), against 2 um and 1.5 um
  MIM estimates in the schematic. Differential tracks ran at the 0.35 um minimum spacing across the latch cell's
  whole width, and the H tree's and the trunks' pairs were 0.35 and 0.8 um apart. Tracks are now 1 um apart and
  trimmed to the devices they serve, the trunks 2 um apart and the H tree's lines 2 um apart: inp 27.6 fF, the
  clocks 32.7 to 33.9 fF and a master output 25.6 fF.
- With the schematic's skew fault in mind (Sampler quad skew), the dummy follower first got two 7.4 um MIM
  capacitors (about 85 fF). On the extracted layout the skews were then 32.20 and 32.19 ps at typ, 32.19 at
  slow_hot, 32.21 at slow_cold and 31.96 at fast_cold, 0.7 to 1.0 ps past a quarter period. At 5.8 um (about
  53 fF) they are 31.50 to 31.74 ps at every corner.
- The layout's extraction without any dummy capacitor put E0 30.07 ps after D0 at typ in the quad bench
  (`benches/quad.py`), against 29.3 ps on the schematic.
- The first clean-clone CI run with the drawn quad (commit 230b7bc) failed at fast_cold twice. The lane's
  transient stopped 0.99 ps after its start with a timestep too small at the bias cell, and the blocks bench's
  balanced ramp failed gmin and source stepping and ran past its 12 minutes in ngspice's transient operating
  point. The other three corners passed both. Both decks, rerun alone, failed the same way. With the dummy's
  two MIM capacitors taken out of the quad's netlist the lane's start passed (a run of the blocks ramp without
  them was stopped unfinished and shows nothing), so the capacitors tipped a start that was already close to
  failing.
  - Lane: a 0.5 ps or a 2 ps print step (which sets the first time step) passed the start at all four corners,
    and a 1 ps largest step failed it again. The lane now runs with a 0.5 ps print step.
  - Blocks ramp: with ngspice's rshunt at 1 Tohm the fast_cold ramp converged in 118 CPU s, while half the ramp
    step and itl2 at 200 each ended in the transient operating point again. The extraction leaves the body of
    each 2 um wide rppd as a node that only capacitors touch (20 such nodes), which rshunt gives a DC path.
- The next clean-clone CI run (commit 5083ebe), with rshunt at 1 Tohm on every DC ramp, passed the lane at every
  corner and the blocks bench at fast_cold, but the blocks bench's balanced ramp at slow_hot now failed the same
  way, at its first point. Rerun alone, that deck converged with no rshunt, with rshunt at 1 Gohm and with the
  dummy's capacitors taken out, and failed with 1 Tohm. Whether a ramp of the whole lane converges is decided by
  small changes of the matrix, not by one setting. A DC ramp now stops as soon as ngspice starts its transient
  operating point and tries the next of three settings (1 Tohm, none, 1 Gohm); each setting's result is
  deterministic, so a corner always ends on the same one.
- In the clean-clone CI run of commit 0ac27db the quad's configuration failed its two skew rows although both
  were met (31.50 to 31.74 ps): the skew bench listed the retimer, cml_latch and clock_follower as its cells, and
  a row of a kind-analog configuration is judged as extracted only when every cell its bench lists is drawn. The
  bench now lists the quad alone and includes its loads' schematics itself (commit 672ac0a).

## Hold on the integrator's mean

- Hold started from the integrator's mean over the last 128 words, cut to a whole unit of 1/256 code a word,
  and that mean kept running in hold and fixed phase. On a copy of that RTL ten of the 21 new hold cases of the
  logic bench (cocotb on Verilator, seed 1) failed. Seven of the sixteen holds entered 128 to 512 words after
  lock at ±200 ppm reached 0.201 to 0.403 UI within 2000 words, the second hold of track, hold, track for 100
  words and hold reached 0.425 UI at +200 ppm, and a hold entered from fixed phase slipped (0.5 UI) at both
  signs. Hold now runs on a mean over 512 words with its fraction carried into the move, latched in track only.
- The first 512-word mean counted its own 128-word windows from reset and from each mode change. On the loop
  model (`loop.WordLoop` around `loop.PhaseModel`, ideal curves, 0.01 UI rms random jitter, seeds 1 and 2) a
  hold entered at lock reached 0.30 UI at +200 ppm and 0.50 UI at −200 ppm, because the mean latched before lock
  (words 128 to 639) still held the integrator's approach to its final value (at −200 ppm its 64-word means were
  195 at words 128 to 191 and 206 at words 192 to 255, against 209.7). The sums now follow the lock detector's
  windows, so at lock the mean is the mean over the four lock windows. A hold entered at lock at −200 ppm still
  reached 0.23 and 0.25 UI on the model, because the first lock window holds the last of that approach, so hold
  is to be entered one lock window or more after lock (doc/logic.md, Hold).
- Hold entered at lock still started at once on the mean over the four lock windows. With the hold cases
  counted from the request to 2000 words of hold, a copy of that RTL (logic bench, cocotb on Verilator, seed 1)
  reached 0.209 and 0.263 UI at −200 ppm with seed 2, entered at lock and 64 words after, and its holds took
  effect in words 705 and 769 where hold_request_timing asks for 831. On the loop model (seeds 1 to 8 at
  ±200 ppm, 0.01 UI rms random jitter, a scratch script not kept) three other ways were tried before building
  one. Hold at once on the mean of the last three lock windows scaled by 4/3 reached 0.176 UI, on the last two
  scaled by 2 0.208 UI, and waiting for a mean whose four windows all lie after lock (up to 512 words) 0.171 UI.
  A hold requested in the first lock window now waits one window for the mean latched at its end, which reached
  0.147 UI on the model and on the RTL (the logic document, Hold).
- Icarus rejected the reset value `'{default: '0}` of an unpacked array of window sums. The sums are now a packed
  array, reset with `'0`.

## Quad skew bench run time

- The skew bench of commit 672ac0a ran eleven transients of 1.7 ns, two bracket runs and nine halvings with one
  step a stream in each, and took 429 to 575 CPU s a corner in the README's run. On a machine 40 to 45% slower it
  took 990 CPU s at typ, past the configuration's 15-minute time-out, and CI failed. The bench now starts from a
  36 ps bracket instead of 120 ps, runs the first halving and both bracket ends in one transient, spaces its tests
  1.25 periods apart and starts its later runs from the first run's operating point (figures in the sampler quad
  document).
- A 2 ps print step in place of 0.5 ps, in an earlier form of the bench that spaced every round of its first two
  runs 1.75 periods apart, gave the same final brackets for all four streams at typ in 118 CPU s. The bench of
  commit 700fbed took 207 CPU s with 0.5 ps. The 2 ps step was run at typ only, and the lane's start once failed at
  fast_cold with a 1 ps largest step (Sampler quad layout), so the bench keeps 0.5 ps.
- A scratch run at typ repeated the search's final bracket ends in four rounds, 3, 8, 13 and 18 periods after the
  clocks start. D0 and E0 took their late-end steps (8.34 and 8.91 ps after their edges) in the second and fourth
  rounds, although the search's own tests, all in the first round's place, had missed them. D1 and E1 gave the
  same bits in every round. A capture instant thus moves by up to about 0.3 ps with its place in the run, while D0
  and E0 moved together. The bench now decides every halving in a run's first round.

## Clock input at a full clock state

- With the bench clocks at a full state the clock_input tail read 1.644 V of Vce at fast_cold and 1.747 V at
  2.625 V, 100 degC (ff, bcs), over the card's 1.6 V. The inputs are terminated to AVDD25, so the conducting base
  sits at AVDD25 and the tail's collector one Vbe below it. A larger tail-unit resistor cannot help, because each
  unit's emitter drop is vbias less its Vbe, and a termination below AVDD25 moves the base by half its shift
  behind the bench's DC-coupled 50 ohm source, so neither was tried. A 135 ohm rppd (w=4u l=1.8u) between the
  pair's emitters and the tail, as in the clock buffer, brings the tail to 1.393 V at fast_cold and 1.512 V at the
  hot stress point, both at a full state. The smallest tail Vce and the largest Vbc at slow_cold stay 0.417 V and
  0.453 V (both on the divider), and the clock input's own tail keeps 0.879 V with the clocks balanced there
  (operating points of the whole lane from `benches/blocks.py`, schematic, quad extracted). The clock waveform
  moved little. The pi bench's largest step went from 2.710 to 2.702 ps at typ, 3.045 to 3.017 ps at slow_cold,
  3.072 to 3.038 ps at slow_hot and 3.308 to 3.350 ps at fast_cold, and its swing from 330.3 to 329.0, 314.7 to
  314.9, 217.2 to 216.6 and 411.3 to 406.4 mVppd (schematic). The supply bench read 0.039 ps against 0.023 ps at
  slow_hot and 0.018 ps against 0.016 ps at fast_cold, from the same bench on the netlists without the resistor
  (schematic, quad extracted, seed 1). Its E0 clock swing fell from 463 to 441 mVppd at slow_hot and from 533 to
  507 mVppd at fast_cold, and its D0 clock swing by 3 and 10 mVppd. We did not look further into why E0 moves
  more. The lane kept its code, 0 errors of 128 bits and its eye at slow_hot (code 52, 129.1 mVppd, 0.924 UI, the
  model's eye 3.8% below) and at typ (code 55, 144.3 mVppd, 0.928 UI, 0.2%), schematic with the quad extracted.
- The old clock_input figure hid the next devices at the hot stress point. At a full clock state the tails of the
  quad's local clock buffers (xqbi3, xqbq3) read 1.632 V, and the sinks of the clock followers in the quad, the
  divider input and the dummy load 1.597 V. Their inputs come from the interpolator outputs, whose high side sits at
  AVDD25 at a full state. At fast_cold the quad's buffer tails read 1.520 V, inside the limit. They were not
  mended with the clock input.

## Select pull at low DVDD12

- With the select pairs' other side on `vref`, 0.14 V below DVDD12 (3.3 kohm over 26 kohm), the off select HBT of
  pi_core read 1.612 V of Vce at 2.625 V, 100 degC, ff and bcs with DVDD12 at 1.14 V (QXBP0 of the Q slice at code
  16, the whole lane's hot stress ramp at fast_cold, schematic with the quad extracted), over the 1.6 V rule. It
  carries no current, so its emitter sits one Vbe below `vref` and its collector on an unpulled line one follower
  Vbe below AVDD25, and the chosen rail sits highest when none of its 16 lines is pulled. A DC operating point of
  the clock path alone gave the same 1.612 V at every code that puts all units in one mixer.
- First attempt, `vref` 80 mV below DVDD12 (RV1 1.9 kohm): the clock path's operating point gave 1.565 V at that
  point over all 64 codes, and the whole lane's stress ramps the same 1.565 V on pi_core at all three states. The pi
  bench kept its figures at slow_cold (monotonic, largest step 3.052 ps, 314.8 mVppd, 363 CPU s) and fast_cold
  (3.309 ps, 411.1 mVppd, largest step excursion 0.346 ps, 373 CPU s), but at slow_hot the sweep no longer settled:
  0.325 ps between the last two edges at code 53, the first three-period load after a Gray flip, against 0.1 ps (299
  CPU s). The same sweep on the old cells read 0.062 ps (212 CPU s). A unit that moves when `tb` rises only switches
  once `tb` is within a few Vt of `vref`, which is now near the top of the inverter's swing, so those moves took
  longer than three periods. Not kept.
- Second attempt: each select pair takes `tb` and its complement from a select driver (an inverter on `tb` in
  pi_slice; the static clock path takes the control itself), with no reference. The off HBT's emitter sits one Vbe
  below DVDD12 in either state. The whole lane's hot stress ramps at fast_cold give 1.491 V on pi_core at all three
  states with DVDD12 at 1.14 V (1.378 V at 1.26 V), and the clock path's operating point 1.4905 V over all 64 codes,
  with the pulled lines 0.37 V down in both states and 1.7 mV of leak on the chosen lines. At slow_cold the pulled
  lines drop 0.27 V in both states, where the reference's low state gave 0.17 V. With select drivers of the output
  inverter's size (1 um and 2 um) the pi bench at slow_hot read monotonic, largest step 3.074 ps, settle 0.068 ps
  (sweep) and 0.051 ps (steps), 217.0 mVppd and a largest step excursion of 0.393 ps (13 to 16, Q) against 0.299 ps
  on the old cells (367 CPU s). At slow_cold it read monotonic, largest step 3.047 ps, settle 0.066 and 0.071 ps and
  314.5 mVppd, but a largest step excursion of 0.502 ps (13 to 16, Q), against the bench's 0.5 ps bound and 0.412 ps
  on the old cells (440 CPU s). Step runs alone at slow_cold with a select resistor of 5.5 kohm instead of 4.5 kohm
  gave 0.500 ps and with select drivers of twice the width 0.511 ps (202 and 190 CPU s), which points at the speed
  of the driven pair's switch rather than the select current.
- Third attempt, not kept: select drivers of half the width (0.5 um and 1 um). The step run alone read a largest
  excursion of 0.477 ps at slow_cold (13 to 16, Q, 192 CPU s, settle 0.071 ps; 0.468 ps in a first run whose netlist
  kept the wider devices' junction areas) and 0.389 ps at slow_hot (177 CPU s, settle 0.051 ps). At fast_cold the
  whole pi bench (481 CPU s) read monotonic, largest step 3.309 ps, settle 0.057 and 0.021 ps and 411.3 mVppd, but a
  largest step excursion of 0.532 ps (4 to 8, I) against 0.243 ps (0 to 4) on the old cells, so steps_within is 0
  there. Select drivers three times as long (0.39 um) read 0.611 ps there (0 to 4, I, step run alone, 190 CPU s), so
  the overshoot does not fall steadily with a slower complement. The step run alone at fast_cold with the drivers
  of the output inverter's size read 0.480 ps (4 to 8, I, settle 0.021 ps, 226 CPU s), so those were put back: with
  them the pi bench's step check misses at slow_cold by 2 fs (0.502 ps) and holds at slow_hot (0.393 ps) and
  fast_cold (0.480 ps). Not mended.
- The whole lane's stress ramps show a second device over 1.6 V at both full clock states and both DVDD12 levels,
  on the old cells (a ramp of the high state) and on the new: the tail of the
  quad's local clock buffers (QBI3 and QBQ3, extracted) at 1.632 V, whose collector sits one Vbe below an
  interpolator output at AVDD25. It is not mended here.

## Sampler quad's local buffers at a full clock state

- At a full clock state the interpolator's high output sits at AVDD25, so the local buffer's pair emitters sit one
  Vbe below it. With 150 ohm (w=2u l=0.9u) between the pair and its tail, the tails of xqbi3 and xqbq3 read 1.632 V
  of Vce at 2.625 V, 100 degC (ff, bcs) and set both stress rows. The follower sinks in the quad read 1.597 V under
  their 0.28 V drops. We lengthened the common rppd to l=1.65u (about 250 ohm, 0.25 V at 1 mA) and the followers'
  drop rppds from l=4u to l=4.5u (about 0.31 V), the same in both halves. The layout only grew in height, from
  171.6 to 172.9 um, and stays clean in DRC and LVS. The planted crossed-clock patch still applies and is caught.
  At the hot stress point the buffer tails now read 1.547 V and the follower sinks 1.569 V. With DVDD12 at 1.26 V
  the lane's largest Vce is 1.597 V (the Q load of the clock path and the divider input, at a full state). With
  DVDD12 at 1.14 V it is 1.612 V, on the interpolator core's select pull-downs (QXBP of every unit) at all three
  states, so stress_vce_max_low_lv is still over 1.6 V. None of these
  devices is in the quad. At slow_cold the buffer tail keeps 0.965 V with the clocks balanced (1.075 V before) and
  its Vbc is -0.096 V. The lane's smallest tail Vce and largest Vbc stay 0.417 V and 0.453 V, both on the divider,
  as before. At fast_cold the buffer tails read 1.432 V at a full state (1.520 V before). All of these are
  operating points of the whole lane from `benches/blocks.py`'s ramps (schematic, quad extracted). The quad's
  skews kept their figures at all four corners, every capture instant within 0.01 ps (extracted).
  The lane at slow_hot kept code 52, 0 errors of 128 bits and its eye (129.1 mVppd, 0.924 UI, the model's eye
  3.8% below), schematic with the quad extracted.

## Bench budget, fourth pass

- The DC ramp first tried its three settings in a fixed order (1 Tohm, none, 1 Gohm), so a deck whose first
  setting stalls paid for the stall at every run. Every ramp deck was run at each corner where its bench runs
  it (the stress decks at fast_cold alone) on the cells of commit c49c338, with the settings in that order (one ngspice thread each, two at once, each deck built by the
  bench's own functions, the lane's at codes 55, 52, 56 and 57). Every deck converged with 1 Tohm except the blocks
  bench's low state at slow_cold (stalled after 213 CPU s, then converged with no options in 137) and at
  fast_cold (80 CPU s, then 100 with no options). On the cells before the clock input's and the interpolator's
  last changes the same slow_cold deck converged with 1 Tohm in 234 CPU s, so one cell change is enough to move
  a ramp from one setting to another. Each ramp now starts with the setting listed for its deck and corner, and
  a bench prints a note when a listed setting stalls.
- Where the first setting converged, no options was then tried on the costlier whole-lane decks, in runs two at
  once as before. It converged and took fewer CPU seconds on the blocks bench's balanced state at slow_cold (150
  against 302 and 508 with 1 Tohm), its high state at slow_hot (98 against 231) and at fast_cold (117 against
  133), and the lane's ramp at slow_cold (143 against 224 and 295) and at slow_hot (92 against 117), and these
  now start with no options. It took longer on the lane's ramp at typ (104 against 78) and on the blocks bench's
  high state at slow_cold (176 against 86 and 120), had not converged after 258 CPU s on the balanced stress deck
  (125 and 178 with 1 Tohm) when it was stopped, and stalled on the lane's ramp at fast_cold (after 205 CPU s).
  Those keep 1 Tohm. The other decks were not tried with a second setting.
- A ramp with DVDD12 rising with AVDD25 from zero, in place of DVDD12 at its level from the first point, was
  tried on the blocks bench's low state at slow_cold (the cells before the last changes), because most of a
  whole-lane ramp's Newton iterations go to gmin and source stepping at the first point and where the tree's
  first flip-flops switch. It stalled with 1 Tohm (106 CPU s) and with no options (53) and converged
  with 1 Gohm in 104 CPU s, against 234 for the bench's ramp, and gave the same figures (largest Vce 1.354 V,
  largest Vbc 0.429 V, sg13_lv 1.140 V, clock pairs' Vbc 0.163 V). It was not taken, because two of its three
  settings stall and its cost at the other corners and states is unknown.
- The CPU seconds of one deck are not a fixed cost on this machine. The blocks bench's balanced ramp at slow_cold,
  the same deck, header and cells of commit c49c338, took 302 CPU s in one run and 508 in another an hour later,
  and the two logs differ only in the run folder's paths, so ngspice did the same work. On the cells before the
  last changes the same ramp took 145 CPU s, which therefore says little about what the change cost. The machine is a virtual one with eight
  cores, and the other runs on it at the time were not the same. A bench's CPU seconds from one run therefore
  neither prove nor disprove a budget within about a factor of 1.7.

## Clean-clone run of the review repairs

- In the clean-clone CI run of commit 6da0ba5 the blocks operating point with the clocks low stalled at typ and
  at slow_hot on the 1 Tohm shunt that the ramp table listed (287 and 403 CPU s until ngspice's transient
  operating point), and converged with no options (73 and 54 CPU s). The table had been found on the cells of
  commit c49c338, before the quad's longer buffer resistors and pi_core's driven select pairs. Both now start
  with no options, the setting that run converged on, so their figures stay those of that run.
- The same run read the pi bench's largest step excursion beyond the two end phases at 0.718 ps at typ and
  0.516 ps at fast_cold, over the bench's own 0.5 ps bound, against 0.27 ps at typ before pi_core's select pairs
  were driven from both latch polarities. The named steps (63 to 0, 15 to 16, 12 to 16, 13 to 17, 16 to 20 and
  8 to 40) stay within 0.33 ps, so the largest comes from a move of the sweep or the walks. The two driver sizes
  tried for it are in the notes on pi_core's select pull above. It is listed (pi_step_excursion).
- The same run read the supply-tone jitter at 0.469, 0.067, 0.610 and 0.441 ps (typ, slow_hot, slow_cold,
  fast_cold) against 0.016 to 0.025 ps before. The clock input's common resistor alone gave 0.039 ps against
  0.023 ps at slow_hot on the same bench. The rest came in with the quad's longer buffer resistors and pi_core's
  driven select pairs, and the two have not been run apart. The row's limit is 3 ps.
- The whole run took 224.7 CPU minutes against the 200 aimed at. Without the two stalled ramps it would have
  taken about 213.
- The next clean-clone CI run, of commit ce1f11b, failed at typ in blocks: the ramp with the clocks balanced,
  which had converged on 1 Tohm in 591 CPU s in the run of 6da0ba5, ran past the ramps' 12-minute wall-time guard
  under the load of eight runs and was cut off, so blocks gave no figures at typ. That guard was written when a
  ramp that fails ran on for an hour in ngspice's transient operating point, which is now detected and stopped
  at once, so it only guards against a hang. It is now 45 minutes, three times that ramp on a machine 45% slower.

## Planted interpolator fault

- The planted unit-tail fault (tail resistor at w=4u l=0.2u) was first drawn on unit 5, which changes mixer on
  the steps from 5 to 6 and 37 to 38. On a patched copy the pi bench read a largest step of 6.678 ps at typ,
  5.547 ps at slow_cold and only 4.448 ps at slow_hot (37 to 38, Q slice), 0.45 ps past the 4 ps row, because
  the clean steps there are 1.9 ps at slow_hot against 2.3 ps one position earlier. The fault now sits on unit 4,
  which reads 5.203 ps at slow_hot (clock path notes).

## Vote balance agreement, attempts

- The lane's edge samples at the mean lock code were first studied offline, on the lane waves and model inputs
  of the clean-clone run of commit 6da0ba5 (schematic lane with the extracted quad). The model's data instants
  fall on the lane's own D instants (the I clock's crossings at the quad plus the D aperture) within 0.16 ps,
  but its crossings come 0.2 ps later (fast_cold) to 1.15 ps earlier (slow_hot) than the lane's, close to the
  figures of d0_offset_difference. Against its own crossings the lane's edge latches decided as if their
  instant moved by several picoseconds from one transition to the next. At slow_hot no single instant fits more
  than 33 of the 64 transitions, while the latch's own answer one period earlier predicts 62 of the 63 that
  have one.
  The E aperture's scatter was therefore not the main cause, and a tighter aperture alone could not meet the
  row.
- First attempt: the model counts the same transitions as the lane. The lane's first word after 4 ns holds bits
  sampled from 2.65 ns on (3.14 ns at typ and fast_cold), so the lane counted 63 or 64 transitions from there to
  about 10.5 ns, and the model 67 from 4.0 to 12.3 ns. With the model's votes taken on the lane's own
  transitions the difference read 0.064, 0.500, 0.562 and 0.381 (typ, slow_hot, slow_cold, fast_cold) against
  0.077, 0.640, 0.575 and 0.380, with no simulation (about 2 CPU s a corner). slow_cold stayed over the row, and
  this is not kept.
- Second attempt: one aperture for all four latches, which are one cell, taken from the D and E transitions of
  the aperture run together (about 100 instead of 50), for the D and the E instants alike. On the same data the
  difference read 0.346, 0.016, 0.440 and 0.560, again with no simulation (about 3 CPU s a corner). fast_cold
  went over the row, and this is not kept.
- Third attempt, kept: the model's edge latch repeats its own previous answer where the input crosses between
  two instants, the change and the repeat instant (Statistical eye and jitter tolerance model, Latch aperture).
  Both come from the aperture run that the model inputs already make, with the transitions of all four latches
  split by the latch's answer one period earlier, so no simulation is added and the reading takes well under a
  CPU second. Each half put no
  transition on the wrong side of its balance point at any corner. On the data of 6da0ba5 the difference read
  0.077, 0.016, 0.172 and 0.201 (typ, slow_hot, slow_cold, fast_cold), from about 3 CPU s for the four corners.
  The lane bench with it (`LEYTRA_CORNER=<corner> python3 benches/lane.py`, schematic lane with the extracted
  quad, 128 PRBS7 bits) applied the same codes as that run (55, 52, 56 and 57) with 0 errors, and read:

  | Corner | Lane balance | Model balance | Difference | Change, repeat after E0 (ps) | lane_cpu_s |
  |---|---|---|---|---|---|
  | typ | -0.206 | -0.284 | 0.077 | -2.040, 1.830 | 1051 |
  | slow_hot | -0.031 | -0.015 | 0.016 | -6.464, 2.840 | 993 |
  | slow_cold | -0.500 | -0.672 | 0.172 | 0.000, 4.928 | 1344 |
  | fast_cold | -0.873 | -0.672 | 0.201 | -0.237, 0.796 | 1382 |

  The row is met at all four corners, with the lane's figures unchanged. The model still counts its votes from
  4.0 ns and the lane from 2.65 or 3.14 ns, and on the lane's own transitions the kept model reads 0.096, 0.000,
  0.094 and 0.254 from the lane. The model's crossings stay up to 1.15 ps early against the lane's at slow_hot,
  which this does not touch.

## Bench budget, fifth pass

Every ramp below was run from the decks that the clean-clone CI run of commit 6da0ba5 wrote, with that run's header
and cells (the cells are unchanged since) and only the ramp's options changed, one ngspice thread each and at most
two at once beside other work on the machine. Figures were read with the bench's own functions from the ramp's last
point and compared with that run's log, and node voltages with the other setting's ramp. CPU seconds and Newton
iterations are ngspice's own (`rusage`). The same deck with the same setting gave that run's figures again, digit
for digit, and a deck run twice took the same iterations both times.

- The unused polarity's emitter node of each mixer in both slices (ean, eap, ebn or ebp, whichever pair no select
  device feeds at the code) carries no DC current, so its level at an operating point is set by the ramp's shunt and
  the off devices' leakage. At typ with the clocks balanced, xpi_i's ebn sat at 1.975 V with 1 Tohm,
  2.003 V with no options and 1.805 V with 1 Gohm. The pair devices above such a node are off, and vce_min reads
  them, so a change of a blocks ramp setting moved a vce_min figure in four of the five cases below, although no row
  uses vce_min (tail_vce_min and clock_pair_vce_min read the tails and clock pairs).
- Blocks, clocks balanced, typ: 1 Tohm (listed, 591 CPU s in the CI run) took 477 CPU s (5850 iterations, 293 s of
  it in matrix factoring), no options 71 and 76 s (4254) and 1 Gohm 52 and 58 s (3832). No options gave every blocks
  figure of the CI run but vce_min_balanced_v, 0.347 against 0.375 V, and moved no node by more than 1 mV but the
  unused emitter nodes and the nodes that hang on them (by up to 28 mV). 1 Gohm moved vce_min_balanced_v to 0.521 V,
  vce_max_pi_core_v from 1.305 to 1.304 V, and power_ctle_mw and power_demux_2g_mw by 0.01 mW. 1 Tohm with
  `pivrel=1e-6` took 597 CPU s (8713 iterations). None of these was taken.
- Most of the 1 Tohm ramp's time at typ went into factoring, 293 of 477 CPU s or 50 ms an iteration against 3.4 ms
  with 1 Gohm. We take it to be fill-in from the pivots that Sparse 1.3 picked, because a pivot threshold ten times
  the default (`pivrel=1e-2`) on the same 1 Tohm shunt took it away. With it the balanced ramp at typ took 87 CPU s
  (4353 iterations, 24 s factoring) and the high ramp at typ 61 s (2688) against 122 s (2850), and every node of
  both ramps' last points matched the 1 Tohm ramp's within 0.1 uV, so every figure was the CI run's. Both now start
  with that setting, which comes last in the order the ramps try. `signoff sim signoff/leytra.toml blocks --corner
  typ` then printed every figure of the CI run in 808 CPU s (1708 there with the stalled low ramp, 1377 in the later
  check on commit ce1f11b), the balanced ramp converging in 90 CPU s and the high ramp in 70. The same setting
  stalled on the lane's ramp at fast_cold (after 188 CPU s), and on the lane's ramp at typ it took 87 CPU s (4177
  iterations) against 170 s (4387) but left one of the tree's first flip-flops (f13) in the other state, so it is
  not listed for the lane. It stalled as well on the balanced blocks ramp at fast_cold (after 87 CPU s), so it is
  listed only for the two blocks ramps at typ. On the stress deck with the clocks low (49 CPU s against 90) and the
  balanced blocks deck at slow_hot (55 against 70, 2403 iterations against 2681) it gave every figure of the CI run
  but left some of the tree's first flip-flops in the other state, so those decks keep 1 Tohm.
- Blocks, clocks balanced, slow_cold: no options (the listed setting) took 209 CPU s (4432 iterations), 1 Gohm 91 s
  (4755). 1 Gohm moved power_ctle_mw from 12.37 to 12.36 and power_pi_core_mw from 26.45 to 26.46. Not taken.
- Blocks, clocks low, slow_cold: no options (listed) took 186 CPU s (4935 iterations), 1 Gohm 59 s (2737). 1 Gohm
  moved vce_min_low_v from 0.180 to 0.309 V. Not taken.
- Blocks, clocks high, typ: 1 Tohm (listed) took 122 CPU s (2850 iterations), no options 67 s (2680). No options
  left the retimer, demux, converter and first flip-flop latches in other states, which gave the same figures but
  vce_min_high_v, 0.105 against 0.132 V (an unused emitter node again). Not taken.
- Lane ramp, fast_cold, code 57: 1 Tohm (listed) took 210 CPU s (11049 iterations), 1 Gohm 62 s (3718). The 1 Gohm
  point leaves the tree's first flip-flops in the other state and the unused emitter nodes up to 28 mV apart. The
  lane run from it (`benches/lane.py --code 57`, 456 CPU s of transient, schematic with the quad extracted) read
  every lane figure of the CI run (0 of 128 errors, 152.6 mVppd and 0.930 UI, vote balance -0.873, 14.82 pJ/bit) but
  lane_dvdd_ma, 6.594 against 6.595 mA (6.59399 against 6.59476 mA over the same window). Not taken.
- Lane ramp, slow_cold, code 56: no options (listed, 152 CPU s in the CI run) took 167 CPU s (4752 iterations), 1
  Gohm 117 s (4045) and 129 s in the lane run. That run (518 CPU s of transient) read every lane figure of the CI
  run but lane_dvdd_ma, 4.505 against 4.504 mA. Not taken.
- Lane ramp, typ, code 55: 1 Tohm (listed) took 170 CPU s (4387 iterations) and 1 Gohm 133 s (3778) in a paired run,
  a cut inside one deck's scatter, so the lane run was not made and the setting stays.
- Stress decks at fast_cold (2.625 V, 100 degC, ff and bcs): with the clocks balanced, 1 Tohm (listed) took 248 CPU
  s, no options 101 s and 1 Gohm 212 s. With the clocks high, 1 Tohm took 138 s and no options 102 s. With the
  clocks low, both took 90 s. No options gave every stress figure of the CI run at both DVDD12 levels, cell by cell,
  and moved only the unused emitter nodes (the stress bench prints no vce_min). The balanced and high decks now
  start with no options, and the low deck keeps 1 Tohm. `signoff sim signoff/leytra.toml stress --corner fast_cold`
  then printed every figure of the CI run in 285 CPU s (392 there).
- The lane transient's deck with a `.save` card for the nodes and currents it writes, cut to 3 ns, gave the same
  waves bit for bit, the same iterations and time points, and 127 MB of memory against 299 MB. In paired runs it
  took 90.2 against 90.3 CPU s at typ and 134.3 against 138.3 at fast_cold (an unpaired run at typ had read 94
  against 111). It was not taken, as for the code sweep in the third pass.
- The lane's ramps at slow_cold and fast_cold and the balanced blocks ramp at slow_cold were then listed with
  1 Gohm after all. The only figures that moved are lane_dvdd_ma in its last digit (0.8 and 1 uA of DVDD12
  current, from the tree's first flip-flops starting in the other state) and two block powers by 0.01 mW, none
  of which a row reads, against about 300 CPU s saved a run. The low blocks ramp at slow_cold keeps no options,
  because 1 Gohm moved vce_min_low_v on an unused emitter node.
- With the new settings the clean-clone CI run of 6da0ba5 would have taken about 201 CPU minutes instead of 224.7:
  11.5 minutes less for the two stalled ramps, which the table already avoided, 10.2 for blocks at typ and 1.8 for
  stress, each taken from one run of the bench at that corner beside other work. That is an estimate from single
  runs on a machine whose CPU seconds for one deck vary by up to 1.7 times. The pi bench, the supply jitter run in
  blocks, the model inputs' aperture run, warm-up codes and sweep ramp, and the lane transient's start were not
  changed in this pass.

## Logic through the OpenROAD flow

- With the logic as it was, the first floorplan of the flow (slow Liberty, ideal clocks, no wires) put the word
  clock's worst path at -2.15 ns, from the vote counts through the filter's chain of adders and clamps to its
  phase register. The vote's comparison headed that chain. The filter now forms each vote's integrator and move
  side by side and the vote only selects, and the LeadClamp limit selects among sums formed beside its comparison.
- In the same run the tree builder skipped the word clock (CTS-0105): the port buffer that the flow puts on
  word_clk_o is a buf_1, which was in the builder's buffer list, so it took the net as already buffered and left
  725 clock pins on the divider's output, -18 ns after the tree. CTS_BUF_LIST now holds only sg13g2_buf_16, the
  one buffer it used.
- Second run, with those two changes: -1.94 ns after the tree (the sequencer's window judgement, headed again by
  the vote and the integrator's clamp), -3.12 ns after global routing, where repair made no progress in 1400
  iterations and the run was stopped. The clamps now compare beside their adders, the sequencer judges each
  vote's window figures side by side from the filter's three integrator choices, the encoder registers the
  delivered code, and the cells sit closer (55% utilization, density 0.70). Repair works on the worst fifth of
  the failing endpoints (TNS_END_PERCENT 20).
- Third run: -0.86 ns after the tree, but hold repair then found 328 endpoints failing by up to 0.99 ns, worst
  on reg_rdata_o, and put 286 hold buffers in, one chain of about 25 buf_1 on the sequencer's path to its state
  register, so setup fell to -1.64 ns after global routing and the run was stopped. The status outputs counted
  from word_clk_o, whose latency the two-corner OpenROAD run took at the slow corner against data timed at the fast
  one. They now count from the word clock's edge at the divider.
- Fourth run (commit 38feccb, status outputs from the divider's edge): the hold repair put in 11 buffers instead of
  286, and the slow corner timed alone after the tree read -1.15 ns (the register read path and the sequencer's
  lock-window judgement), the fast corner 0.42 ns, with hold at 0.10 and 0.05 ns. Repair after global routing
  then stayed at -1.59 ns for 1500 passes and the run was stopped. The flow now skips that repair
  (SKIP_INCREMENTAL_REPAIR). Neither miss is repaired yet: the read path gets what is left of the word clock
  after 2.4 ns on each side and the forwarded clock's latency, and the lock-window judgement still runs from the
  window registers through the spread and drift comparisons to the state register in one word clock.
- Fifth run (commit cf7d96a): global routing had no overflow (24.6% of the resource used at 64% utilization),
  but the detailed router left 7030 violations after its first pass and 4046 after its second, about 10 minutes
  each on two threads, and the run was stopped after 37.6 minutes. Whether the denser placement of the third run
  (55% utilization, density 0.70) or the 0.3 layer adjustment slows it has not been tried apart.

## Thermal start of the lane

- A `uic` transient starts every npn13G2 thermal node at ambient. ngspice's VBIC code sets the thermal rise to
  zero when it loads the `uic` start and keeps that charge on the thermal capacitance, whatever `.ic` gives the
  node (`t` inside the kit's npn13G2 subcircuit). On one npn13G2 (nx=2, 1 mA, 1.34 V of Vce, typ, with ideal
  bias sources) the operating point gave 8.16 K, and a `uic` transient with `.ic v(xq1.t)=8.16` read 0.003 K
  after 1 ps, 0.13 K after 100 ps and 2.3 K after 2 ns. The same deck without `uic` held 8.16 K throughout.
  A 0.4 ns cut of the lane's transient at typ from its ramp (code 55) showed the same: the CTLE's input devices
  started at 0.001 K against 8.52 and 15.35 K in the ramp and were at 1.84 and 1.63 K after 0.4 ns, and the clock
  buffers at 0.43 K against 7.01 K (17 CPU s for the transient, 146 for the ramp). Without `uic` every saved
  thermal node started on its ramp value, but the transient's own operating point took dynamic gmin stepping
  and the cut took 465 CPU s. The lane's transient now runs without `uic`. At fast_cold (code 57) the same cut
  found its operating point without gmin stepping, and the operating point and 0.4 ns took 30 CPU s. At
  slow_hot (code 52) it needed gmin stepping again and took 526 CPU s. Every saved thermal node started on its
  ramp value at both corners. slow_cold was not run.
- Giving the channel, the pads, the driver's output and the front end's input nodes their ramp values too, so
  that only the devices' internal nodes were free in that operating point, did not avoid gmin stepping and took
  559 CPU s for the same cut. The `data` node needs no condition there, since KLU refuses one on a node that
  only a source touches ("out of memory" on the first try).
- The same cut without `uic` on ngspice's default solver instead of KLU was still in its operating point after
  570 CPU s and was stopped.

- Sixth run (45% utilization, density 0.60, the read port still combinational): the repair after the tree
  stayed at -1.06 ns on reg_rdata_o for over 1100 iterations, against about 640 in the fourth run, and was
  stopped. That path runs from the encoder's falling-edge registers to the port in half a word clock, less 2.4 ns
  for the receiver and the word clock tree's latency, which repair can't shorten. reg_rdata_o now comes from a
  register on the word clock, one edge after the address.
- Seventh run (registered read port, 35% utilization, density 0.50): before repair the slow corner's worst was
  -1.17 ns, all in the sequencer (windows_good_q, the lock time-out flag and mean_o), and repair reached -0.68 ns
  in about 400 iterations and gained nothing in the next 600, so it was stopped. Repair after the tree now runs
  from POST_CTS_TCL with a count. We first gave it -max_passes 300, which bounds the passes on each endpoint and
  not the run, and it went past 450 iterations, so the count is now -max_iterations 300.
- Eighth run (commit 61b1780, 35% utilization, density 0.50, router end iteration 1): the detailed router's
  first pass left 6972 violations (3140 Metal2 shorts, 1888 Metal2 spacing, 1180 Metal2 rechecks) against 7030
  at 55% and 0.70, in about ten minutes on two threads. Spreading the cells did not change the count, so the
  router's problem is not congestion (global routing used 18.3% of the resource). The cause on Metal2, such as
  pin access on the cells' Metal1 pins or the kit's Via1 enclosure rules that the router skips (DRT-0349), is
  not found yet, and the lower utilization only lengthens the wires.
  The end iteration of 1 runs passes 0 and 1, not one pass; the second pass was at 5469 violations at 60% when
  the run was stopped for lack of time.

## Time-outs on a slower host

- The clean-clone CI run of commit 53e76cd passed, but every bench used 1.6 to 1.8 times the CPU seconds of the
  run of 40f1792 on the same decks, with every figure the same, so the host was slower. The lane at typ ran
  2747 s of wall time and the quad skew bench at slow_hot 469 s. Three times those runs is 137.4 and 23.5 minutes,
  past the time-outs of 115 and 20 minutes. Cause: the time-outs were set from a faster host's runs. Fix: lane 140
  minutes and quad skew 25 minutes. Every other bench's time-out is more than three times its slowest run in that
  CI run (blocks 1707 s against 105 minutes, pi 911 s against 90).
