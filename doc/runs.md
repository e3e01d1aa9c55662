# Run history

Earlier clean-clone CI runs and what they showed, oldest last. The README gives the latest run; the datasheet
names the run its figures come from. Every figure here is from the run named beside it.

## Run of 53e76cd

The clean-clone CI run of commit 53e76cd (empty HOME, CI=true, 8 cores, with no copy of the shared lock beside the
clone, so sign-off compared no lock) passed: 1:39:15 of wall time and 26270 s user plus 161 s system CPU (about
440 CPU minutes) by `/usr/bin/time`, 1042 unit tests, the lane's configuration SIGNOFF OPEN with 33 of 43 spec
items passed and the failing ones all in signoff/pending, all three of its planted faults caught, and the quad's
configuration SIGNOFF PASS. Every figure was that of the run of 40f1792, and every bench took 1.6 to 1.8 times
its CPU seconds there, so the host was slower: lane 2758, 2554, 2229, 2090 CPU s a corner (typ, slow_hot,
slow_cold, fast_cold); blocks 1491, 1327, 1709, 1489; pi 777, 732, 869, 906; supply 262, 242, 346, 388; tree
267, 242, 234, 242; eye 19 to 39; stress 438 once; logic 131; quad skew 261, 449, 247, 237. The lane at typ
(2747 s of wall time) and the quad skew bench at slow_hot (469 s) were then over a third of their time-outs,
which were raised (Design failures, Time-outs on a slower host).

## Run of 40f1792

The clean-clone CI run of commit 40f1792 (empty HOME, CI=true, 8 cores), passed: 58.2 minutes of wall
time and 263.8 CPU minutes, 1042 unit tests, the lane's configuration SIGNOFF OPEN with 33 of 43 spec items
passed and the failing ones all in signoff/pending (the six flow rows, whose bench is held out, vbc_max and the
three converter rows), all three of its planted faults caught, and the quad's configuration SIGNOFF PASS. In that
run PRBS7 read 0 errors of 128 bits at every corner on codes 55, 52, 56 and 57, the eye 144.6 mVppd and
0.915 UI, 124.3 and 0.915, 143.4 and 0.899, 155.1 and 0.918 (typ, slow_hot, slow_cold, fast_cold, schematic
with the quad extracted), and the vote balance 0.299, 0.079, 0.453 and 0.211 from the model's. CPU seconds a
corner: lane 1642, 1533, 1417, 1356; blocks 808, 736, 987, 876; pi 505, 479, 509, 584; supply 167, 149, 221,
207; tree 137, 130, 137, 146; eye 11 to 17; stress 274 once; logic 83.

## Release run of the quad, 18b9fa7

`signoff run signoff/sampler_quad.toml --release` on commit 18b9fa7
ended in `SIGNOFF PASS sampler_quad: 6 passed; not applicable: lef, rebuilt, goals`; the lane's configuration
was not run with --release, which it cannot pass while rows stand open.

## Run of ce1f11b

A second clean-clone CI run, of commit ce1f11b (the blocks ramp table that the run of 6da0ba5 led to, and a refactor of the hold cases), failed:
the blocks bench at typ stopped after its first ramp (clocks balanced, 1 Tohm) ran past the ramps' own 12-minute
guard, a ramp that had converged in 591 CPU s in the run of 6da0ba5. Every other figure of that run matched the
run of 6da0ba5, and the quad's configuration passed again. It took 45.2 minutes of wall time and 223.0 CPU
minutes, with blocks at typ cut short. The guard is now 45 minutes (three times that ramp on a machine 45%
slower), and a ramp that reaches ngspice's transient operating point is still stopped at once. On that commit,
`signoff sim signoff/leytra.toml blocks --corner typ` (one other
bench running) gave every blocks figure of the run of 6da0ba5 again (energy 14.31 pJ/bit, lock 5.624 us, jtol
0.7344 and 0.5547 UIpp, vce_max 1.36 V) in 1377 CPU s, its balanced ramp converging in 569 CPU s, and the blocks
bench run alone at slow_hot converged every ramp on its listed setting (718 CPU s).

## Run of 6da0ba5

The clean-clone CI run of commit 6da0ba5 (empty HOME, CI=true, the system Python, `/usr/bin/time`, nothing else of
weight running) took 47.2 minutes of wall time on 8 cores (2830 s) and 224.7 CPU minutes (13479 CPU s for all of
.ci/run), against the 60 minutes and 200 CPU minutes aimed at. All 969 unit tests passed. The quad's
configuration ran beside the lane's on two cores and ended in SIGNOFF PASS (DRC, LVS, pex, both skew rows judged
as extracted, the layout fault caught by LVS) in about 7 minutes. The lane's ended in SIGNOFF OPEN: 32 of 43 spec
items passed, the 11 that failed are exactly the leytra:spec rows of signoff/pending, and its planted fault was
caught. In that run the blocks operating point with the clocks low stalled at typ and slow_hot with its listed
ramp setting (287 and 403 CPU s) and converged on the next; the ramp table now starts those two with that
setting.

CPU seconds a corner (typ, slow_hot, slow_cold, fast_cold), and each bench's time-out:

| Bench | CPU s a corner | Time-out (wall minutes) |
|---|---|---|
| lane | 957, 846, 1194, 1284 (model inputs 465, 430, 567, 560) | 115 |
| blocks | 1708, 1143, 1093, 909 (typ and slow_hot with the stalled ramp above) | 105 |
| stress | 392 once, at fast_cold | 60 |
| pi | 426, 421, 416, 459 | 90 |
| supply | 154, 136, 187, 194 | 40 |
| tree | 148, 134, 144, 140 | 30 |
| eye | 10, 23, 12, 15 | 10 |
| logic | 86 once, and once more for the planted fault | 20 |
| quad skew | 133, 241, 132, 124 | 20 |

Every time-out is at least three times the bench's slowest run in that CI run, counting its CPU seconds as wall
time, because each run is one ngspice or Verilator process.

The supply-tone jitter rose from 0.016 to 0.025 ps in the run of 0ac27db to 0.067 to 0.610 ps in the run of 6da0ba5. The
clock input's common resistor alone moved it from 0.023 to 0.039 ps at slow_hot; the rest came with the quad's
longer buffer resistors and pi_core's driven select pairs, and which of the two (or both) is not separated yet.
It stays far inside the specification's 3 ps.

The README's table of that run used a model without the edge latches' memory. Its vote balances
differed from the lane's by more than 0.5 at slow_hot and slow_cold. With the memory in the model (Statistical
eye and jitter tolerance model, Latch aperture), the lane bench at the same codes put them 0.077, 0.016, 0.172
and 0.201 apart (typ, slow_hot, slow_cold, fast_cold, schematic with the quad extracted, model), with the lane's
own figures unchanged. The D0 offsets from the eye centre agree within 1.2 ps at every corner.
