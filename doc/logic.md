# Logic

The logic takes the tree's 128 outputs at 250 Mb/s, forms 128-bit data and edge words on the 125 MHz word
clock, counts early and late votes, and runs a second-order bang-bang loop whose code goes to the two
interpolator slices. Around the loop sit a bring-up sequencer with a lock detector and two time-outs, a
PRBS7/PRBS31 checker and a small register block. Everything is SystemVerilog in `rtl/`, one module a file, and
every number the loop uses is a localparam of `rtl/leytra_pkg.sv`. The Python loop model (`leytra/loop.py`)
and the bit map (`leytra/bitmap.py`) read that package through `leytra/rtl.py`, so there is one copy of each
number.

| Module | Function |
|---|---|
| leytra_logic | top level and word clock divider |
| leytra_demux | last 1:2 and bit map |
| leytra_votes | early, late, slip and transition counts of a word |
| leytra_loop_filter | gains, integrator, clamps, phase accumulator, modes |
| leytra_encoder | thermometer and Gray words of both slices, launched on the falling edge |
| leytra_sequencer | activity detection, acquisition, lock detector, time-outs |
| leytra_prbs_checker | self-synchronising PRBS7/PRBS31 checker |
| leytra_registers | register block |
| leytra_popcount | balanced adder tree used by the votes and the checker |

## Ports

| Port | Width | Direction | Notes |
|---|---|---|---|
| clk_half_i | 1 | in | tree's 250 MHz clock (ck250), the only clock input |
| rst_ni | 1 | in | asynchronous, active low, holds the word clock low |
| tree_i | 128 | in | tree outputs, output 8j + p is 2 GHz cycle p of line j |
| reg_addr_i, reg_wdata_i, reg_write_i | 3, 32, 1 | in | register writes are taken on the rising edge of word_clk_o |
| reg_rdata_o | 32 | out | register read, registered on the word clock one edge after reg_addr_i |
| word_clk_o | 1 | out | 125 MHz word clock, for the slices' wclk and the register port |
| data_o | 128 | out | recovered data word, bit 0 first in time |
| therm_i_o, gray_i_o | 16, 2 | out | I slice controls |
| therm_q_o, gray_q_o | 16, 2 | out | Q slice controls (code + 16) |
| locked_o | 1 | out | lock declared |
| flags_o | 3 | out | sticky flags, as in RegFlags |

## Word clock

The logic divides clk_half_i by two with one flip-flop (`word_clk` in leytra_logic) that toggles on the falling
edge of clk_half_i. The word clock therefore rises on every other falling edge, 2 ns after leytra_demux has
registered a half-word and 2 ns before it registers the next. We chose the falling edge because a divider on
the rising edge makes the word clock rise together with the half-word registers. In RTL simulation the word
register would then take the half-words just written, and after clock-tree synthesis the divider's
clock-to-output delay would leave the 1:2 a hold check with no margin of its own. On the falling edge the path
from the half-word registers to the word register, which holds nothing but the bit map, has 2 ns for setup and
2 ns for hold.

| Time after a rising edge of the word clock | Event |
|---|---|
| 0 | word register, votes, filter, sequencer, checker and registers update |
| 2 ns | clk_half_i rises, the older half of the next word is registered |
| 4 ns | the word clock and clk_half_i fall, the interpolator controls are launched |
| 6 ns | clk_half_i rises, the newer half of the next word is registered |
| 8 ns | next rising edge, the slices register the controls |

The slices must take word_clk_o as their wclk. The controls then change half a word clock before the slices
register them, so the write pulse sees bits that have been settled for 4 ns. The filter's code, updated on the
rising edge, also has half a word clock to reach the encoder. The register port is synchronous to word_clk_o.
A master should change reg_addr_i, reg_wdata_i and reg_write_i away from its rising edge (the harness changes
them on the rising edge of clk_half_i 2 ns before it). reg_rdata_o is a register on the word clock, so it
changes only on the rising edge and gives the register addressed in the word before that edge, as it stood in
that word. The harness sets the address 2 ns before an edge and reads 1 ns after it.

In reset the word clock stands low, so the flip-flops on it are reset through rst_ni alone and see no clock
edge. The first word edge is the first falling edge of clk_half_i after release, so rst_ni must be released
clear of the falling edges of clk_half_i. The harness releases it 1 ns after a rising edge. Note that
Verilator starts every input at 0, so the harness drives rst_ni high and then low to give the reset an edge.
Word alignment against the transmitted pattern stays arbitrary.

The word clock is a plain flip-flop output with no gating, so the flow can declare it on that flip-flop's
output as `create_generated_clock -source [get_ports clk_half_i] -edges {2 4 6}`, a clock of twice the period
of clk_half_i that rises on its falling edges.

## Words and votes

The tree hands over half a word (64 data bits and 64 edge samples) on each rising edge of clk_half_i. leytra_demux
keeps the last two halves and lays them out in time order with the bit map of the package (`LinePosition`,
`LineIsEdge`, `EdgeLagBits`). The edge lines carry the crossing two bits before their own position, because the
retimer passes the edge streams on one 8 GHz period late. Rather than wait for two more edge samples, we delay
the data word by two bits, so edge_o[k] is always the crossing between data_o[k] and the next bit. For example,
bit 2 of a 2 GHz cycle's group of eight comes from line 1 (D0 slot 1), and the crossing after it is read two
positions later, at position 4, from line 6 (E0 slot 2). Word alignment against the transmitted pattern is
arbitrary.

leytra_votes counts the 128 crossings that end in the current word. The first one is the previous word's last
edge sample, between its last bit and bit 0 of this word. Across a transition, an edge sample equal to the bit
before it is an early vote (the code goes up) and one equal to the bit after it is a late vote (the code goes
down). An edge sample that differs from two equal neighbours is a slip.

## Loop

Phase, gains and integrator are integers in 1/256 code (`FractionBits`). With v = sign(early − late) for each
word and c[n] the code that the encoder has delivered, the filter computes

```
I[n+1]    = clamp(I[n] + Ki v[n], ±IntegratorClamp)
move[n]   = clamp(Kp v[n] + I[n+1], ±MoveClamp)
lead[n]   = clamp(phi[n] − 256 c[n], ±LeadClamp)
phi[n+1]  = 256 c[n] + lead[n] + move[n]   (mod 64 codes)
target    = floor(phi / 256)
```

Kp is 128 (half a code a word) and Ki is 3, as chosen under Gain choice below. Note that at +200 ppm the
integrator settles near −210 and the code ramps down by 0.82 codes every word, wrapping through 0 about every 78
words.

The clamps follow the encoder. It moves at most four codes a load and needs an extra load to cross a quadrant,
so it sustains 16 codes in five loads, 3.2 codes a word or 781 ppm (a word is 128 UI and a UI is 32 codes).
MoveClamp is therefore 819, and IntegratorClamp is MoveClamp − Kp = 691 (2.70 codes a word, 659 ppm), so the
proportional step always fits on top of the integrator in both directions. The accumulator starts every word
from the delivered code, not from its own request, and carries at most LeadClamp (two loads, 2047) of request
that the encoder has not delivered yet. In normal tracking that undelivered part is the fraction plus what a quadrant
crossing held back, which the encoder catches up at four codes a load, so the codes are the same as with a
free-running accumulator. A request that the encoder cannot follow, for instance after a fixed-phase write,
now leaves at most two loads behind instead of a backlog that grows every word.

We first fed back the delivered code alone, with the fraction below it. Every quadrant crossing then lost the
whole move of its flip load, the loop model no longer locked at +200 ppm, and hold at the clamp delivered 2.28
of its 2.70 codes a word (doc/failures.md).

The encoder then moves the launched code towards floor(phi) by at most four codes a load. A move that would
cross a multiple of 16 stops on the boundary code with the old Gray quadrant, and the next load flips the Gray
quadrant alone. So 13 to 17 takes three loads (16 in quadrant 0, 16 in quadrant 1, 17) and the fixed-phase write
from 8 to 40 takes ten.

The delay from a sampled bit to the code it causes is listed in the package and adds up to five word clocks
(40 ns), counted from the first bit of a word. With the tree timing that the harness assumes (below), a word's
first bit is sampled 2 ns after the word edge that loaded its code, so the slices' write pulse has closed by
then, and the code that the word causes reaches the slices 38 ns after that bit.

| Step | Word clocks | Register |
|---|---|---|
| the word's own span | 1 | bits sampled over 128 UI |
| tree and 1:2 | 1 | leytra_demux data_q, edge_q |
| votes | 1 | leytra_votes early_q, late_q |
| filter | 1 | leytra_loop_filter phase_q |
| launch and slice | 1 | encoder outputs on the falling edge, slice register on the next rising edge |

## Modes

| Mode | RegControl[1:0] | Behaviour |
|---|---|---|
| track | 0 | the loop above |
| hold | 1 | votes ignored, the phase moves every word by the integrator's latched mean, fraction included; a request in the first lock window after lock waits for its end |
| fixed phase | 2 | the phase takes RegFixedCode, and the encoder walks there as in track |

Lock reads low in every mode but track, and it stays high while a hold request waits. Every change of mode restarts the sequencer's windows and counts, and
a lane that was locked returns to acquisition without a lock-lost flag, so going back to track acquires lock
again from fresh windows and a fresh lock time-out.

Mode 3 is not used and behaves as hold on the integrator as it stands, with no fraction.

### Hold

In hold nothing corrects the phase, so the filter has to keep moving it at the frequency offset that track
found. The integrator's value at any one word carries the limit cycle's swing of about ±18 units, so hold runs
on its mean instead. The sequencer sums the integrator over each of its 128-word lock windows, in track only,
and keeps the sums of the last three windows. Once four windows have been filled, every window end latches the
mean of the last 512 words (`AverageWindows` of `AverageWindowWords`). The whole part, floor(sum / 512), goes to
a register of IntegratorBits, and the fraction, the low nine bits of the sum (`AverageShift`), to a register of
its own. Both come from the sum's bits, so a negative mean (the integrator sits near −210 at +200 ppm) rounds
toward minus infinity and keeps a positive fraction. For example, a sum of −107525 latches −211 and 507/512.
The model does exactly the same with `>>` and `&`. A signed divide would round toward zero and split the RTL
from the model.

On entering hold, the integrator takes the latched whole part, and a nine-bit accumulator in the filter adds
the fraction every word. Its carry adds one unit to that word's move, so over 512 words hold moves the phase by
exactly the latched sum. Both parts matter. A unit of 1/256 code a word is about 1 ppm, and 2000 words at 1 ppm
move the sampling point by 0.24 UI. The means of 128 words scatter by about ±0.8 unit around the true offset,
which is why the mean spans four windows.

The sums restart whenever the sequencer's windows restart, except at a window's normal end. That happens on
every mode change, on the restart command, when acquisition begins and when data stops (the no-transition
time-out). The latched mean survives all of these and is cleared only by reset. A hold entered after a short
return to track (less than four windows) therefore runs on the mean of the last four full windows, and
neither fixed phase nor hold changes that mean. If no mean has been latched since reset, hold runs on the
integrator as it stands, with no fraction. With data from reset, that is the case until the end of the fourth
window after acquisition begins (word 575 at ±200 ppm).

The mean latched at the window end that declares lock spans the four lock windows, and the first of them can
still hold the end of the integrator's approach to its final value. At −200 ppm on the model that approach ends
about 250 words after reset (the integrator's 64-word means were 195 at words 128 to 191 and 206 at words 192 to
255, against 209.7). Holds that started at once on that mean reached 0.23 and 0.25 UI within 2000 words on the
model (seeds 1 and 2) and 0.263 UI on a copy of the RTL without the wait below (seed 2, requested 64 words after
lock), while holds entered one window or more after lock stayed within 0.164 UI.

So a hold requested in the first lock window after lock waits. The loop stays in track until that window ends,
and hold then starts on the mean latched at its end, which spans the last three lock windows and the first
window after lock. The sequencer keeps one bit that tells whether the latched mean was latched in lock. The
window end that declares lock clears it and every later window end in lock sets it. While lock is high and
the bit is clear, leytra_logic passes a hold request on to the filter and sequencer as track. Lock stays high
while the request waits and reads low from the word in which hold takes effect, and RegControl reads back hold
throughout. The same rule holds after every declaration of lock, including a lock found again after a return to
track.

For a hold written to RegControl in word w, with lock high since word L, hold takes effect in word
max(w + 1, L + 128). The delay from the write is therefore one word once lock has been high for a full window,
and up to 128 words (1.024 us) for a request right at lock. For example, with lock in word 703, holds written in
words 704 and 768 both took effect in word 831 and one written in word 1004 took effect in word 1005
(hold_request_timing, −200 ppm, seed 2). A hold requested while lock is low (acquisition, or a short return to
track after hold) takes effect in word w + 1 on the mean latched last.

We compared three ways of leaving out the approach on the model before building one, with a scratch script
that is not kept (`loop.WordLoop` around `loop.PhaseModel`, ideal curves, 0.01 UI rms random jitter, seeds 1 to
8 at ±200 ppm, 2000 words of hold requested at lock, 16 holds each). Hold at once on the mean over the four lock
windows reached 0.270 UI. Hold at once on the mean over the last three lock windows, scaled by 4/3, reached
0.176 UI, and on the mean over the last two 0.208 UI. Waiting for the first mean whose windows all lie after
lock (up to 512 words) reached 0.171 UI, and waiting one window, as built, 0.147 UI. The scaled means would also
need a divide by three or a wider fraction, so we kept the shift by nine and the wait.

With the integrator on its clamp, hold moves the code at the clamp's 2.70 codes a word, which the encoder
delivers in full, so hold builds no backlog.

The figures below come from two runs. The RTL figures are from the logic bench (`make logic`, this RTL, cases
below), which counts from the hold request to 2000 words after hold takes effect. The model figures are from
`make hold-drift` (`tools/hold_drift.py`, which calls `loop.hold_after_lock`: ideal curves, 0.01 UI rms random
jitter, seeds 1 to 3, hold requested 0 to 640 words after lock in steps of 64 words and held for 20000 words),
which counts from the first word that hold moves. Both count the worst sampling error of each word's 128 data
bits. The hold time is the number of words until that error first passes 0.25 UI. These are
estimates with random jitter alone, no sinusoidal or supply jitter, from a small number of holds.

| Figure | +200 ppm | −200 ppm | Source |
|---|---|---|---|
| Worst error in 2000 words of hold, requested 128 to 512 words after lock, 11 holds at each sign | 0.146 UI | 0.164 UI | logic bench (RTL) |
| Worst error from the request to 2000 words of hold, requested at lock or 64 words after, 6 holds | 0.137 UI | 0.147 UI | logic bench (RTL) |
| Worst error in the first 2000 words, requested 128 to 640 words after lock, 27 holds | 0.157 UI | 0.164 UI | hold-drift (model) |
| Shortest hold time to 0.25 UI, same holds | 8639 words (69.1 us) | 8444 words (67.6 us) | hold-drift (model) |
| Holds that stayed within 0.25 UI for all 20000 words, same holds | 25 of 27 | 14 of 27 | hold-drift (model) |
| Worst error in the first 2000 words, requested at lock or 64 words after, 6 holds | 0.128 UI | 0.147 UI | hold-drift (model) |
| Shortest hold time to 0.25 UI, same holds | none in 20000 words | 15480 words (123.8 us) | hold-drift (model) |

On the model a hold requested at lock or 64 words after it runs on the same mean as one requested 128 words
after lock, so those holds repeat the entry at 128 words of the same seed. Before the wait they reached 0.144 and
0.246 UI, and 2076 words (16.6 us) was their shortest hold time. For the mode timing, the 66 model holds kept the
sampling point within 0.25 UI for 8444 words (67.6 us) at the shortest at ±200 ppm, from any of the entries.

## Sequencer and lock detector

After reset the sequencer looks for activity. Activity windows of 64 words run in every state, and a window
is active when it holds at least 1024 transitions. The first active window starts acquisition. If no window
has been active for 256 words (2 us), the no-transition flag is set once. In acquisition or lock this also
sends the sequencer back to activity detection, with the lock-lost flag as well if it was locked. So data that
stops, whether after activity or after lock, always ends in the flagged no-transition time-out and never in
lock.

During acquisition the lock detector judges windows of 128 words, and lock is declared after four good windows
in a row. A window is good when

- the proportional path's moves, summed from the window's start, stay within 8 codes peak to peak,
- the integrator never sits on its clamp,
- the integrator ends the window within 64 units (a quarter code a word) of where it began,
- at most 4 slips were counted, and
- it held at least 2048 transitions.

We judge the proportional path rather than the code itself because at ±200 ppm the code ramps by about 105
codes a window while the loop is perfectly locked, and the code wraps at 64. With five words of delay the limit
cycle lasts about 20 to 26 words, so vote balance over a window says nothing about lock, and a slipping loop
balances its votes too. Without the transition count a dead input would pass every other test, because it
gives no votes at all.

The spread and drift tests judge acquisition only. Once locked, a window loses lock only when the integrator
touched its clamp, more than 4 slips were counted or fewer than 2048 transitions arrived. Sinusoidal jitter
that the proportional path follows moves it by much more than 8 codes (0.4 UIpp at 1 MHz alone is 12.8 codes),
and a locked lane must keep lock under it. A lost lock sets the lock-lost flag and returns to acquisition.

If lock is not declared within RegLockTimeout words of acquisition (2000 words, 16 us, by default), the lock
time-out flag is set and the sequencer stops in its timed-out state until a restart. The sequencer advances in
track mode only. Lock is declared at the end of a window, so lock times come in steps of 128 words (1.024 us).

## Pull-in range

The loop's delay, not its clamps, sets the range of frequency offset it can pull in. With five words from a
bit to its code, the loop's votes at a large offset arrive after the phase has moved on, and from about
400 ppm they drive the integrator to the wrong sign, where it settles well inside its clamp. The lock time-out
at a large offset comes from the spread, drift and slip tests failing in every window, not from the integrator
sitting on its clamp. We measured the range with `loop.run` (2120 words, ideal timing curves, 0.01 UI rms random
jitter, seeds 1 and 2, both signs):

| Offset (ppm) | Result | Integrator at the end |
|---|---|---|
| ±300 | lock at 7.67 to 8.70 us | ±315 to ±321 (±315 needed) |
| ±350 | lock at 9.72 to 10.74 us | ±348 to ±375 |
| ±375 | lock at 10.74 to 11.77 us | ±384 to ±408 |
| ±400 | lock time-out | −402 and −405 at +400 ppm, −246 and −69 at −400 ppm |
| ±425, ±450, ±500, ±600 | lock time-out | wrong sign, 459 to 549 in size |
| ±750, ±800, ±900 | lock time-out | wrong sign, 219 to 393 in size |

The pull-in range is therefore ±375 ppm, and the lock limit of 10 us holds to ±300 ppm. The same model with
six words of delay (`extra_delay_words=1`) still locks at ±200 ppm in 5.624 us. The RTL cases below agree at
±300, ±500, ±750, ±800, ±900, 1000, 2000 and 10000 ppm.

## Gain choice

A bang-bang loop moves its phase by the same step whatever the size of the error, so the proportional path can
follow a phase slope of at most Kp/256 code a word. Sinusoidal jitter of A UIpp at frequency f has a peak slope
of 32πAf × 8 ns codes a word. At 1 MHz that is 0.32 codes a word for the specification's 0.4 UIpp and 0.48 for
0.6 UIpp, while Kp = 64 gave only 0.25. The integrator adds slope too, but slowly, because following the
jitter's frequency swing at 1 MHz asks for about 6 units of integrator change a word and Ki is a few units. Most
of the slew must therefore come from Kp.

The price of a larger Kp is the limit cycle. With five words of delay the loop keeps voting one way for about
five words after the phase has passed the lock point, so the proportional path swings by roughly 2 × 5 + 1 steps
of Kp. We logged the lock detector's window figures from `loop.WordLoop` in `loop.run` (1300 words at +200 ppm,
typ inputs, 0.01 UI rms random jitter, seed 1). The proportional path spanned 11 to 14 steps at every Ki tried
(1 to 8), so the dither grows in proportion to Kp. The lock detector allows 8 codes (2048 units) of proportional
movement a window. At Kp = 128 a locked window uses 1408 to 1536 units, at Kp = 160 and Ki = 8 a window reached
2080 units and lock was lost (the detector then also judged the spread after lock), and at Kp = 192 every
window used 2112 units and the loop never locked. We keep that limit as it is, because it is what tells a
slipping loop from a locked one during acquisition, and stay at Kp = 128.

Ki sets the frequency acquisition. At +200 ppm the integrator must reach 210 units, which takes 105 words at
Ki = 2 and 70 at Ki = 3. Lock needs the activity window (64 words) and four good lock windows, so it cannot
come before 4.6 us. A larger Ki adds integrator swing and lowered the 1 MHz and 20 MHz figures a little.

We chose Kp = 128 and Ki = 3. Ki = 2 gave slightly more tolerance at 1 MHz, but its lock time moved between
5.6 and 6.6 us with the seed, while Ki = 3 locked at the end of the fifth window in every run.

Every figure in the table is a model figure from `jtol.model_figures` on `tests/cases/model_inputs_typ.json` (the
only valid corner inputs in the repository), with Kp and Ki of `loop.LoopParams.from_package()` replaced and
nothing else changed. That is +200 ppm for tolerance and dither, the later of ±200 ppm for lock, 0.01 UI rms
random jitter and seed 1. Tolerance is the estimated BER of 1e-12 over 512000 bits with that jitter, 1.8 ps
pp supply jitter and a 3.1 mV sampler offset.

| Kp | Ki | lock (us) | jtol 1 MHz (UIpp) | jtol 20 MHz (UIpp) | dither (codes pp) | eye height (mV) |
|---|---|---|---|---|---|---|
| 64 | 2 | 6.648 | 0.391 | 0.531 | 4.43 | 108.6 |
| 96 | 2 | 5.624 | 0.563 | 0.520 | 5.06 | 108.0 |
| 96 | 4 | 5.624 | 0.500 | 0.516 | 5.80 | 104.5 |
| 128 | 2 | 6.648 | 0.750 | 0.512 | 6.87 | 102.0 |
| 128 | 3 | 5.624 | 0.711 | 0.535 | 6.86 | 102.2 |
| 128 | 4 | 5.624 | 0.703 | 0.504 | 6.93 | 101.8 |
| 128 | 6 | 5.624 | 0.703 | 0.492 | 6.89 | 101.8 |
| 160 | 4 | 5.624 | 0.844 | 0.488 | 8.40 | 96.3 |
| 160 | 6 | 4.600 | 0.820 | 0.500 | 8.58 | 95.8 |

The same runs with seeds 2 and 3 gave, for Kp = 128 and Ki = 3, lock at 5.624 us, 0.719 UIpp at 1 MHz, 0.531 and
0.527 UIpp at 20 MHz and 7.04 and 6.84 codes of dither. For Ki = 2 they gave lock at 5.624 and 6.648 us,
0.750 UIpp at 1 MHz, 0.531 and 0.539 UIpp at 20 MHz and 6.93 and 6.85 codes.

A shorter sweep covered Kp = 96, 128, 160 and 192 with Ki = 2, 3, 4, 6 and 8 (`loop.run` on the same inputs,
1300 words at ±200 ppm with seeds 1 to 3, and 2100 words at 1000, 2000 and 10000 ppm with seed 1). Every
setting flagged the lock time-out and never locked at the three large offsets. Kp = 192 never locked at
±200 ppm, and Kp = 160 with Ki = 8 did not lock at −200 ppm with seed 3.

The gain sweeps ran with the earlier clamps (IntegratorClamp 891, MoveClamp 1024) and detector. We repeated
the Kp = 128, Ki = 3 row with the present ones and got the same five figures, because neither clamp nor the
lead limit acts at ±200 ppm, so the codes are unchanged.

The dither at lock now misses the stretch limit of 4 codes by more than before (6.86 against 4.43 codes pp).
No gain setting that meets the 1 MHz aim came near it, because the limit cycle's swing and the slew both
scale with Kp.

## PRBS checker

The checker predicts each bit of the data word from the 31 received bits before it (x^31 + x^28 + 1, or
x^7 + x^6 + 1 for PRBS7), so it needs no seed. One wrong bit counts three times, once for itself and once for
each later bit that uses it as a tap. Counting starts one word after the checker is enabled, cleared or
switched to the other pattern.

## Registers

| Address | Name | Access | Fields | Reset |
|---|---|---|---|---|
| 0 | RegControl | read, write | [1:0] mode, [2] PRBS31, [3] checker enable | 0x4 |
| 1 | RegFixedCode | read, write | [5:0] code for fixed phase | 0 |
| 2 | RegGains | read, write | [10:0] Kp, [26:16] Ki | Kp, Ki of the package |
| 3 | RegStatus | read | [2:0] sequencer state, [9:4] launched code, [31:16] integrator | |
| 4 | RegFlags | read, write ones to clear | [0] no-transition time-out, [1] lock time-out, [2] lock lost | 0 |
| 5 | RegErrors | read, write clears | PRBS error count, saturating | 0 |
| 6 | RegCommand | write | [0] restart the sequencer | |
| 7 | RegLockTimeout | read, write | [15:0] lock time-out in words | 2000 |

The sequencer states are activity (0), acquire (1), locked (2) and timed out (3). A flag that is set in the same
word as a clear stays set.

## Python model

`leytra.loop.WordLoop` updates the same registers as the RTL each word clock with the same integer arithmetic
(votes, filter, clamps, hold mean, the wait of a hold request, sequencer, encoder). `leytra.loop.PhaseModel` samples the transmitted pattern:
bit n spans [n, n + 1) in its own UI, the transmitter runs `ppm` faster than the receiver's reference, and
sinusoidal jitter moves its edges. Every data and edge instant is placed from the code's sampling-instant
curves (ideal by default, D0 at code × 125/64 ps and E0 31.25 ps later, D1 and E1 one UI after them), with
seeded Gaussian jitter added to each instant. A sample takes the bit whose interval holds its instant.
Because the word clock comes from the recovered clock, a wrap of the code from 63 to 0 is a continuous step
in time, and no bits are dropped.

Sinusoidal jitter can start from zero at a set instant (`sj_start_ps`), so a case can apply it to a locked
loop without a phase step.

`leytra.loop.run()` closes the loop with the same timing as the RTL, so the word sampled with the code taken
at word edge n reaches the word register at edge n + 2. `extra_delay_words` delays it further, to try the gains
against more delay than the RTL has. The logic bench runs the RTL in that same loop and checks that its codes
equal the model's word by word.

## Logic bench

`make logic` (or `python3 benches/logic.py`) builds the RTL with Verilator, runs the cocotb cases of
`benches/logic/test_logic.py` with seed 1, then runs the Icarus reset testbench. Every case checks each load
of the controls on its own: the Q slice must sit 16 codes after the I slice, no load may change a
thermometer word and its Gray quadrant together, and no load may move more than four codes.

| Case | Check |
|---|---|
| lock_from_reset, ±200 ppm, seeds 1 to 3 | lock within 10 us with 0.01 UI rms random jitter |
| codes_match_model | RTL codes equal loop.WordLoop's for 2000 words at +200 ppm through track (1000 words), hold (600), track (200) and hold (200), and lock on the same word |
| lock_within_range, ±300 ppm | lock within 10 us |
| jitter_after_lock | lock at +200 ppm, then 0.4 UIpp at 1 MHz for 2300 words: lock held throughout, no flag |
| data_stops, after activity and after lock | the input goes constant; each ends in the no-transition flag and activity detection, never locked again |
| hold_at_clamp | early votes drive the integrator onto its clamp, and 250 words of hold move the code at the clamp's 2.70 codes a word, within 1 % |
| fixed_and_back | lock at +200 ppm, fixed phase at the lock code + 32 for 100 words with lock low, back to track, lock again within 10 us, no flag |
| lock_at_wrap | lock at 0 ppm with the bit centre at code 0; the lock windows hold codes on both sides of the wrap, and their unwrapped mean lies within 2 codes of 0 |
| hold_keeps_data | hold requested 10 words after lock at +200 ppm, then 250 words (2 us) from when it takes effect with no PRBS31 errors and the code still ramping |
| hold_after_lock, ±200 ppm, seeds 1 and 2, entered 128, 256, 384 and 512 words after lock | 2000 words of hold with the worst sampling error within 0.2 UI |
| hold_at_lock, ±200 ppm, seeds 1 to 3, requested at lock and 64 words after | from the request to 2000 words after hold takes effect, the worst sampling error within 0.2 UI |
| hold_request_timing, −200 ppm, requested at lock, 64 and 300 words after | hold takes effect (lock reads low) in word max(w + 1, L + 128), and the codes equal loop.WordLoop's throughout |
| hold_track_hold, ±200 ppm | 128 words after lock, hold for 300 words, track for 100 (less than a window), hold for 2000; both holds within 0.2 UI |
| fixed_then_hold, ±200 ppm | 128 words after lock, fixed phase for 300 words at the code that puts the bit centre under the data sampler when hold begins, then 2000 words of hold within 0.2 UI |
| hold_without_mean | hold entered 300 words after reset at +200 ppm, before any mean is latched, moves the code at the held integrator's rate, within one code over 250 words |
| prbs_checker | 0 errors when locked, 3 for one flipped bit, many for PRBS31 data on the PRBS7 checker |
| prbs7_checked | PRBS7 data locked at −100 ppm and checked with no errors |
| fixed_phase_sequence | 8→40, 40→8, 15→16, 16→15, 13→17, 17→13, 63→0 and 0→63 load by load |
| register_access | reset values, read-back, sticky flags, write-one-to-clear, restart |
| no_transitions | a constant stream ends with the no-transition flag and no lock |
| out_of_range, ±500, ±750, ±800, ±900, 1000, 2000, 10000 ppm | each ends with the lock time-out flag and never locks |
| lock_lost | a step from 0 to 3000 ppm after lock sets the lock-lost flag and returns to acquisition |
| latency | one word of early votes moves the code five word clocks after the word began |
| word_clock_and_bit_order | the word clock rises every 8 ns, always on a falling edge of clk_half_i, and 11 random words reach data_o two word edges later in bit-map order, two bits late |

The Icarus testbench (`benches/logic/reset_tb.sv`) asserts reset from time zero, releases it, drives random
tree words and reads every register address, and counts the output bits that are ever unknown.

Results of one run of `python3 benches/logic.py` on this RTL (simulation, no corner applies). The model rows
come from `loop.run` in the same command, with ideal curves, 0.01 UI rms random jitter and seed 1.

| Figure | Value |
|---|---|
| failures | 0 of 78 cases |
| timeouts_flagged | 14 (no_transitions, both data_stops cases and the 11 out_of_range offsets) |
| reset_unknown_outputs | 0 |
| latency_words | 5 |
| lock_time_plus200_us | 5.624 |
| lock_time_minus200_us | 5.624 |
| hold_error_plus200_ui | 0.146 (worst of hold_at_lock, hold_after_lock, hold_track_hold and fixed_then_hold) |
| hold_error_minus200_ui | 0.164 |
| model_six_word_delay_lock_plus200_us | 5.624 (model) |
| model_six_word_delay_lock_minus200_us | 5.624 (model) |
| logic_cpu_s | 47.9 (on a shared host, reusing the Verilator build of the run before, which took 66.8 with it) |

The same run recorded these case figures:

| Case | Figure |
|---|---|
| lock_within_range | 8.696 us at +300 ppm, 7.672 us at −300 ppm |
| jitter_after_lock | lock held for all 2300 words, no flag, worst sampling error 0.201 UI |
| data_stops | flags 0b001 after activity, 0b101 (no-transition and lock lost) after lock |
| hold_at_clamp | integrator 691, 2.699 codes a word against 2.699 |
| hold_after_lock | worst 0.082 to 0.146 UI at +200 ppm and 0.111 to 0.164 UI at −200 ppm, none past 0.25 UI, each in effect one word after its request |
| hold_at_lock | worst 0.122 to 0.137 UI at +200 ppm and 0.121 to 0.147 UI at −200 ppm, none past 0.25 UI, in effect 127 and 63 words after the request |
| hold_request_timing | lock in word 703, requests in words 704, 768 and 1004 in effect in words 831, 831 and 1005, codes equal to the model's |
| hold_keeps_data | no PRBS31 errors, the code moved −205 codes in 250 words of hold, worst sampling error 0.073 UI |
| hold_track_hold | 0.100 and 0.105 UI at +200 ppm, 0.117 and 0.082 UI at −200 ppm (first and second hold) |
| fixed_then_hold | codes 45 and 51, 0.083 and 0.041 UI at entry, worst 0.105 and 0.077 UI at +200 and −200 ppm |
| hold_without_mean | integrator −219, the code moved −213 codes against −213.01 |
| fixed_and_back | lock low for all 100 fixed-phase words, no flag, lock again 5.128 us after the return |
| lock_at_wrap | lock at 4.600 us, lock word code 62, mean over the lock windows 63.90 |
| out_of_range | lock time-out flag alone at all 11 offsets |

We ran the hold cases once on a copy of the previous RTL, whose hold started from a 128-word mean cut to a
whole unit and kept averaging in every mode. Ten of the 21 new cases failed there: seven of the sixteen
hold_after_lock cases (0.201 to 0.403 UI), the second hold of hold_track_hold at +200 ppm (0.425 UI) and both
fixed_then_hold cases (0.5 UI, a slip). hold_without_mean passed there as well.

We also ran the lock and mode cases once on a copy with the previous sequencer, filter and clamps (IntegratorClamp 891,
MoveClamp 1024, spread judged after lock, transitions counted only before acquisition). jitter_after_lock lost
lock and then timed out, neither data_stops case raised a flag, hold_at_clamp moved 2.89 codes a word against
its integrator's 3.48, and fixed_and_back kept lock high in fixed phase. lock_at_wrap, lock_within_range and
out_of_range passed on that copy as well.

`tests/test_rtl.py` also runs `tests/cases/word_clock_tb.sv` on Icarus. It sets one tree output at a time in
either half of a word (260 words) and compares every data word with the bit map written out in the test, and it
checks the word clock's period and edge. A copy of the RTL whose divider toggles on the rising edge must fail
both checks.

The planted fault `tests/faults/inverted_vote.patch` inverts one edge lane (E0 slot 1) in the last 1:2. On a
patched copy of this RTL the same command counted 51 failures: no lock at ±200 or ±300 ppm, the codes no longer
match the model, and the jitter, data-stop after lock, hold (all 36 that need lock), PRBS7, fixed-phase, wrap
and lock-lost cases, which need lock first.

The harness assumes that the tree presents a half-word one 250 MHz period after its last bit was sampled, which
the tree bench's output delays (2.3 to 3.4 ns at typ) allow.

The lane bench calls `leytra.logic_harness.code_at_lock()`, which runs the same harness from reset at 0 ppm and
returns the code of the lock word and the mean over the four lock windows before it. The lane applies the mean,
rounded, because the lock word's code is one point of a limit cycle several codes wide. The mean is taken on
the codes unwrapped across the wrap and then reduced modulo 64, because a plain mean of wrapped codes puts a lock
point near the wrap half a period away (codes 62, 63 and 0 to 5 have their centre at 1.5, and a plain mean of
17.5). The lane prints `code_at_lock`, `code_lock_mean` and the rounded `code_applied`.

## Open points

The flow's constraints for the interface to the tree and the slices are not written yet.

With sinusoidal jitter of 0.2 UIpp or more at 1 MHz present from reset, the model does not declare lock
(`loop.run`, 3000 words at +200 ppm, typ inputs, seed 1, measured with the earlier detector, whose acquisition
test is the present one). The proportional path follows the jitter itself (0.2 UIpp is 6.4 codes), and with
the limit cycle on top it moved by 2240 to 3072 units a window, more than the 2048 that acquisition allows. A
lane that has to acquire under such jitter waits until it eases. Once locked, the same jitter no longer loses
lock (jitter_after_lock). The tolerance figures do not depend on the detector, because they are measured from
the word at which the run without jitter locked.
