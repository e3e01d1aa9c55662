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
- At slow_hot the pi bench's settle check still fails at code 17 (0.21 ps between the last two edges). Unit 15 is the
  first unit into mixer A after its polarity flipped, and it reaches the output about 570 ps after the edge. The
  released rail recovers slowly because the 18 kohm pull resistor charges the wide switch's drain. Not fixed yet.
