# Logic flow

The logic (`rtl/`, top leytra_logic) goes through the kit's stock OpenROAD flow (OpenROAD-flow-scripts,
platform ihp-sg13g2) by one script, `flow/run.py`, which `make flow` and the flow bench call. The script
runs the flow from synthesis to the final report in `build/flow/`, then times the routed design once at
the slow and once at the fast Liberty corner, each in its own OpenROAD run with one Liberty file and
the parasitics that OpenRCX extracted in the flow. It prints the routing violations left by the detailed
router, the worst setup and hold slack at both corners and the derate, which it reads back from the
timing run through `write_sdc`. A figure that can't be read stops the bench with a nonzero exit.

Synthesis reads the SystemVerilog through Yosys's slang front end (`SYNTH_HDL_FRONTEND = slang`). The flow
takes `FLOW_HOME` from the environment and falls back to `/opt/orfs/flow`, and it stops with a plain line
when OpenROAD-flow-scripts, `openroad` or `yosys` is missing. Nothing of OpenROAD-flow-scripts is kept in
the repository.

## Constraints

`flow/leytra.sdc` has two clocks. clk_half is the tree's 250 MHz clock on clk_half_i, and word_clk is the
divider's output, a generated clock of 8 ns that rises on the falling edges of clk_half_i
(`-edges {2 4 6}`). Every delay is derated by 5%, early and late, on cells and nets, so that every repair
and report in the flow sees it.

The hand-offs take their numbers from the clean-clone CI run of commit 6da0ba5 (schematic, tree and pi
benches at their four corners):

| Hand-off | typ | slow_hot | slow_cold | fast_cold | In the constraints |
|---|---|---|---|---|---|
| Tree output change after ck250 rises, earliest | 2275 ps | 2410 ps | 2397 ps | 2193 ps | input delay -min 2.193 ns on tree_i |
| Tree output change after ck250 rises, latest | 3586 ps | 3420 ps | 3433 ps | 3688 ps | input delay -max 3.688 ns on tree_i |
| Slices' write pulse opens after wclk rises | 101.8 ps | 146.1 ps | 138.7 ps | 75.2 ps | output delay -max -0.0752 ns on the controls |
| Slices' write pulse closes after wclk rises | 396.2 ps | 569.1 ps | 528.2 ps | 285.6 ps | output delay -min -0.5691 ns on the controls |

The tree's outputs are taken on the rising edge of clk_half, and their delays count from ck250, which is
the clock the logic receives on clk_half_i. The interpolator controls (therm_i_o, gray_i_o, therm_q_o,
gray_q_o) leave on the falling edge of the word clock, and their output delays count from word_clk_o,
which the slices take as wclk (`-reference_pin`). A setup check then asks that the controls settle before
the pulse opens after the next rising edge, and a hold check that they stay until it has closed after the
rising edge before.

We take the worst of the four corners in both Liberty corners rather than pairing the slow Liberty with the
slow corners' window and the fast with fast_cold's. A port delay has no corner of its own in OpenSTA, and
the flow repairs both Liberty corners in one OpenROAD run with one SDC. The worst of four covers either pairing,
and it costs nothing here because the controls change about 4 ns away from the pulse.

The register port is synchronous to the word clock. Its inputs count from word_clk_o, as a master clocked
by it would launch them, with up to 2.4 ns (30% of the period) of delay. The status outputs (reg_rdata_o,
data_o, locked_o, flags_o) count from the word clock's edge at the divider with the same 2.4 ns for the
receiver. We first counted them from word_clk_o too, and the flow then repaired a 0.9 ns hold miss on the
read path from reg_addr_i to reg_rdata_o that came from the forwarded clock's latency taken at the slow
corner inside the two-corner OpenROAD run (doc/failures.md). rst_ni is released 1 ns after a rising edge of
clk_half_i, as doc/logic.md asks. Inputs are driven by a buf_1 (clk_half_i by a buf_4) and every output
carries 20 fF.

## Flow settings

| Setting | Value | Why |
|---|---|---|
| CORNERS | slow fast | repair sees both Liberty corners (1.08 V 125 degC and 1.32 V -40 degC) |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.05 ns | a little room for the sign-off run's own parasitics |
| TNS_END_PERCENT | 20 | bounds the run time of timing repair on a design that does not close |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, `flow/post_cts.tcl` | repair after the tree runs from the hook with a count of iterations |
| LEYTRA_REPAIR_ITERATIONS | 300 | that count (`-max_iterations`), which bounds setup and hold repair alike |
| CORE_UTILIZATION, PLACE_DENSITY | 35%, 0.50 | at 55% and 0.70 the detailed router left thousands of Metal2 shorts |
| DETAILED_ROUTE_END_ITERATION | 1 | the router stops after its passes 0 and 1, and what it leaves is counted |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 holds on clock nets too |
| CTS_BUF_LIST | sg13g2_buf_16 | the tree builder skips a clock net that carries a buffer of its list, and the port buffer on word_clk_o is a buf_1 |
| MAKE_TRACKS, FASTROUTE_TCL | `flow/make_tracks.tcl`, `flow/fastroute.tcl` | tracks on the cells' grid (0.48 um by 0.42 um on Metal1 to Metal5) and a layer adjustment of 0.3 |
| FILL_CELLS | sg13g2_fill_1 sg13g2_fill_2 | the kit's decap cells break rule M1.b |
| OR_SEED | 17 | the flow's only seed |

The script runs OpenROAD on two threads whatever `nproc` gives, because placement and routing can come out
differently with another thread count and the figures below would then not be reproduced.

## Logic changes for timing

At the slow corner the loop's arithmetic did not fit the word clock. We reworked three places, keeping every
result word for word: the filter forms each vote's integrator and move side by side and the vote only
selects among them, with the clamps compared beside the adders, and the LeadClamp limit selects among sums formed
beside its comparison; the sequencer judges each vote's window figures side by side in the same way, from
the filter's three integrator choices; the encoder registers the delivered code and its offset from 31 with
the step. The logic bench gives the same figures as before (0 failures, lock at 5.624 us, five words of
latency), and Yosys's equivalence check proved the reworked filter equal to the previous one with the
registers paired by name. The sequencer and encoder changes were not run through that proof.

The register read port was combinational from reg_addr_i, and the status word's code field came from the
encoder's falling-edge registers, so the read path had half a word clock less 2.4 ns at the receiver and the
word clock tree's latency. reg_rdata_o now comes from a register on the word clock and gives the addressed
register one edge after the address. The harness reads it 1 ns after that edge, and the logic bench gives the
same figures as before (0 failures, lock at 5.624 us, five words of latency).

## Results

No complete run of the script exists yet, so the flow bench is held out of the sign-off configuration
(signoff/leytra.toml) and its six rows fail there as having no bench, each listed in signoff/pending with the
figures below. It goes back in once the detailed router converges and a run ends in a known time. The run of commit 61b1780 (the settings above, two threads, RTL with
the registered read port) synthesized to 15,755 cells (197,661 um2). It was made in two parts: `flow/run.py`
from synthesis up to the detailed router on a copy of the commit, which then still let the router run ten
passes, and the flow's own make from the detailed router on with the end iteration at 1. Its stages took 54 s (synthesis),
14 s (floorplan), 139 s (placement), 246 s (clock tree and repair) and 199 s (global routing) of wall time,
about 1,250 CPU s together, on a machine whose other cores were busy with other benches. Global routing used
18.3% of the routing resource with no overflow. The detailed router's first pass took 2.3 minutes of pin access
and 9.9 minutes of routing and left 6972 violations, nearly all on Metal2 (3140 shorts, 1888 spacing, 1180
rechecks), about as many as the 7030 at 55% utilization. The end iteration of 1 turned out to run a second pass
(5469 violations at 60% of it after 5.7 minutes), and the run was stopped there for lack of time, so the
router's final count, the extraction and the bench's timing runs are not in.

After the repair that follows the tree, the flow's own two-corner OpenROAD run (placement parasitics, an estimate)
gave -0.69 ns setup, on the sequencer's lock time-out flag, window count and mean (mean_o), and -0.15 ns hold
after 300 iterations of hold repair, on the demultiplexer's word registers (u_demux.data_o), which take their
half-words from clk_half_i across the word clock's tree.

The placed design after the clock tree of the run of commit 38feccb (the same settings up to the clock tree,
stopped in the repair after global routing, which cf7d96a no longer runs), timed one Liberty corner at a time with placement
parasitics (an estimate, not the extraction that the bench reads), gave:

| Corner | Worst setup slack | Worst hold slack | Worst setup endpoints |
|---|---|---|---|
| slow (1.08 V, 125 degC) | -1.15 ns | 0.10 ns | reg_rdata_o (read path), the sequencer's state and window count, flags |
| fast (1.32 V, -40 degC) | 0.42 ns | 0.05 ns | |

Its misses were the register read path from reg_addr_i to reg_rdata_o, since registered, and the sequencer's
judgement of a lock window, which still runs from the filter's integrator choices through the spread and drift
comparisons to the state register in one word clock.
