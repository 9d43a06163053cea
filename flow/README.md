# seq: the READY sequencer through the stock OpenROAD flow

| figure | value | row (bound) |
|---|---|---|
| drc_violations | 0 | seq_route_drc (= 0) |
| setup_slack_slow_ns | 14.165 ns | seq_setup_slow (>= 0 ns) |
| hold_slack_slow_ns | 0.637 ns | seq_hold_slow (>= 0 ns) |
| setup_slack_fast_ns | 15.380 ns | seq_setup_fast (>= 0 ns) |
| hold_slack_fast_ns | 0.203 ns | seq_hold_fast (>= 0 ns) |
| cells, cell_area_um2 | 28, 381.6 um2 | (information: logic cells, no taps or fillers) |

Run: `signoff sim signoff/texor.toml flow`
(bench `flow`, no analog corner, reported at tt_3v3_27), 2026-12-25, 67 s
on 3 cores. Rows: Texor specification, section 3.

## What it runs

`tclsh flow/flow.tcl` (from anywhere; the `flow` command bench):

1. `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<project>/flow/config.mk
   WORK_HOME=<work>/flow NUM_CORES=3`, from scratch, with a short TMPDIR of
   its own: rtl/seq.sv on sky130hd, 50 MHz clock, synthesis to final.
2. One openroad session a corner on 6_final.odb, with that corner's Liberty
   alone (slow: ss_100C_1v60, fast: ff_n40C_1v95), 6_final.sdc (5 % derate,
   clock propagated), OpenRCX extraction with the kit's max (slow) or min
   (fast) calibre rules; every net with a load must carry parasitics. Worst
   setup and hold slack: `sta::worst_slack_cmd max` and `min`.
3. Routing violations: `detailedroute__route__drc_errors` in the route
   stage's metrics JSON (5_2_route.json).

It prints `drc_violations`, `setup_slack_slow_ns`, `hold_slack_slow_ns`,
`setup_slack_fast_ns`, `hold_slack_fast_ns`, and for information
`flow_minutes`, `cells`, `cell_area_um2`. A failed make, a missing file, a
missing derate in the final SDC, an unannotated net or an unread slack
prints no figure for it and exits 1.

## Files

- config.mk: the flow's settings (PLATFORM sky130hd, slang front end,
  40 um core in a 60 um die, CORNERS = slow fast, HOLD_SLACK_MARGIN 0.1,
  SKIP_CTS_REPAIR_TIMING with POST_CTS_TCL), each with its reason.
- post_cts.tcl: after the clock tree, marks it built, reads seq.sdc again
  (clock propagated), repairs timing and legalises.
- seq.sdc: 20 ns clock on clk, 5 % derate early and late on cells and nets,
  pd and rst_n asynchronous (false paths, with the reason), READY's output
  delay of 4 ns and 10 fF load.
- flow.tcl: runs the flow and reads the figures.

## Output

Work folder: $SIGNOFF_DIR under signoff, else build/flow-run: the flow's
tree in `flow/` (results, logs, reports under sky130hd/seq/base), make.log,
and for each corner sta_CORNER.tcl, its log with the worst paths, and the
extracted SPEF. All of it is generated and stays under build/ (git-ignored).
