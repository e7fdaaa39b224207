# Trim logic flow

The trim logic, rtl/lo6g_trim.sv, goes through the stock OpenROAD flow scripts on ihp-sg13g2 from synthesis to a routed GDS. `python3 -m lo6g.flow --dir DIR` (with PYTHONPATH=python and FLOW_HOME set) runs the flow in DIR with NUM_CORES from nproc, at most 4. It then times 6_final.odb with 6_final.sdc and 6_final.spef in one OpenROAD session for each library corner (flow/corner_timing.tcl), runs the platform's minimal KLayout deck on 6_final.gds and prints three figures.

| Figure | Meaning |
|---|---|
| setup_slack_ns | worst of report_worst_slack -max at the slow and the fast corner |
| hold_slack_ns | worst of report_worst_slack -min at the slow and the fast corner |
| violations | the detailed router's last "Number of violations", the nets of its last antenna check and the KLayout DRC errors |

The script exits with 1 when the flow fails, when a log, report or result that it reads is missing, when a number can't be read, or when 6_final.sdc lacks either derate. It writes summary.txt in DIR with the figures of each corner, the cell count and the area.

## Constraints

| Item | Constraint |
|---|---|
| clk | 20 ns, the 50 MHz reference |
| div_clk | 2.0 ns, the prescaler's output of up to 430 MHz |
| clk to div_clk and div_clk to clk | set_max_delay 2.0 -ignore_clock_latency, set_false_path -hold |
| rst_n | asynchronous, bounded by set_max_delay 2.0 -ignore_clock_latency with set_false_path -hold |
| start, code, done, busy, error | 4 ns of input or output delay against clk |
| derate | 0.95 early and 1.05 late on cell and net delays |

The crossings keep a bound on their data path, so the count and the handshake arrive within one div_clk period. Clock groups would remove it. The SDC sets propagated clocks once ::clock_tree_built is set.

## Settings

| Setting | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | reads the SystemVerilog as written |
| ABC_CLOCK_PERIOD_IN_PS | 2000 | otherwise the flow takes the first period of the SDC, the 20 ns reference |
| CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES | slow 1.08 V 125 C, fast 1.32 V -40 C | the stock flow repairs one corner unless given both |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.05 ns | repair leaves some slack for the routed parasitics |
| CORE_UTILIZATION, PLACE_DENSITY | 35 %, 0.65 | a small die that still routes |
| CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, _DETAIL_PLACEMENT | 1 | room for pin access on Metal2, which cut the detailed router's CPU time by about a fifth |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | the Liberty fanout limit of 8 binds the clock tree too |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | timing is repaired after the tree with the SDC read again, from TRIM_SDC_FILE since SDC_FILE is unset by then |
| MAKE_TRACKS | flow/make_tracks.tcl | tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5, the cells' grid, which the platform's tracks miss |
| FASTROUTE_TCL | flow/fastroute.tcl | a layer adjustment of 0.3, with 0.6 on Metal2 and 0.5 on Metal3 so that global routing uses Metal4 and Metal5, which halved the detailed router's CPU time again |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | fill cells without the decap cells |

Synthesis maps with the typical Liberty only.

## Results

The figures are those of `python3 -m lo6g.flow --dir build/flow/fix1` on this RTL, on 4 cores, timed by /usr/bin/time -v. The sign-off run's own figures are in the README.

| Corner | Setup slack | Hold slack |
|---|---|---|
| slow, 1.08 V 125 C | 0.612 ns | 0.278 ns |
| fast, 1.32 V -40 C | 1.431 ns | 0.117 ns |

| Result | Value |
|---|---|
| routing violations | 0 |
| antenna nets | 0 |
| KLayout DRC errors, minimal deck without density rules | 0 |
| cells, fillers left out | 1,053 |
| cell area | 14,334 um² |
| core area | 38,032 um² |
| wall time | 98 s |
| CPU time, user and system | 152 s |

An earlier edge counter, one 13-bit incrementer with the reload of 1 at the window's first edge, missed setup by 0.125 ns at the slow corner. The flow's timing repair sizes, buffers and clones gates but does not restructure logic, so the counter now has three sections with registered carries (doc/failures/edge_counter_setup.md).

## Not checked

| Item | Why |
|---|---|
| global density and fill coverage (AFil.g to AFil.g3, GFil.g, M1.j to M5.j, M1Fil.h to M5Fil.h, TM1.c, TM2.c) | rules for the whole chip, which fail over a die this small, so the deck runs with densityRules=false and no fill is inserted |
| the platform's maximal KLayout deck | 132 s of CPU, too long for the bench; without its density rules it found no error on the run above |
| LVS | the platform names no LVS deck, so the flow's lvs target writes "LVS not supported on this platform" |
| RC corners | both library corners read the one SPEF that the flow extracts with the platform's RCX rules, which has no RC corner of its own |
| the typical corner, port drive and load, clock uncertainty | not in the constraints |
