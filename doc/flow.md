# The sequencer's OpenROAD flow

The start-up sequencer rtl/fouref_seq.sv is taken from RTL to a routed, filled block by the kit's stock
OpenROAD-flow-scripts (platform ihp-sg13g2, under `$FLOW_HOME`). The project adds only its own settings
in flow/ and never copies the flow or the platform. You run it with `make flow` (or `bash
scripts/flow.sh`). Every output goes to build/flow, which the script empties first, so a report from an
earlier run can never stand in for a missing one. The script runs the stages synth, floorplan, place,
cts, route and finish on 2 threads (FLOW_THREADS), prints one line per stage, and exits non-zero when a
stage fails or a report is missing.

## Settings

| file | what it sets |
|---|---|
| flow/config.mk | the design, the slang front end, CORNERS = slow fast with the platform's sg13g2_stdcell_slow_1p08V_125C and sg13g2_stdcell_fast_1p32V_m40C Liberty, 20% core utilisation, CTS_CLUSTER_SIZE = 8, CTS_BUF_DISTANCE = 100, HOLD_SLACK_MARGIN = 0.1 ns, FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 (no decap cells), and the hooks below |
| flow/constraint.sdc | a 100 ns clock on clk (10 MHz, eight times the fastest 1.2 MHz clock), 0.2 ns setup and 0.05 ns hold uncertainty, 5% early and late derates on cells and nets, sg13g2_buf_4 drivers, 10 fF loads, a fanout limit of 8, and 20 ns output budgets |
| flow/make_tracks.tcl | MAKE_TRACKS: Metal1 to Metal5 at 0.48 um in x and 0.42 um in y, on the cells' grid |
| flow/fastroute.tcl | FASTROUTE_TCL: a layer adjustment of 0.3 on Metal2 to Metal5 |
| flow/post_cts.tcl | POST_CTS_TCL: the SDC is read again with the built tree (propagated clock), then timing repair and legalisation. SKIP_CTS_REPAIR_TIMING = 1 keeps the stock repair of that step from running first. |
| flow/pre_route.tcl | PRE_DETAIL_ROUTE_TCL: the fill cells are placed before detailed routing, so the router works around them |
| flow/corner_slack.tcl | POST_FINAL_REPORT_TCL: the worst path of every path group at each corner, setup and hold, in reports/.../6_corner_slack.rpt |

en clears the synchroniser at once and is released through it. Its path therefore has a one-period
bound (set_max_delay with -ignore_clock_latency) and no removal check. The path from the
synchroniser's last flop to the state register's resets is timed as usual.

## Figures

scripts/flow_figures.py reads the flow's own reports under build/flow and prints the three figures of
the bench flow. Its progress lines on stderr give the parts of each.

| figure | source | definition |
|---|---|---|
| `violations` | reports/5_route_drc.rpt, logs/5_2_route.json, reports/6_finish.rpt | routing DRC violations after detailed routing, plus nets that break the antenna rule (check_antennas after detailed routing), plus the max slew, max capacitance and max fanout violators of the final report |
| `setup_slack_ns` | reports/6_corner_slack.rpt | the least setup slack (setup, recovery and the bound on en) over the slow and fast corners |
| `hold_slack_ns` | reports/6_corner_slack.rpt | the least hold slack (hold and removal) over the slow and fast corners |

The router's list must hold exactly as many entries as the router's own count, and the worst slack over
both corners must agree within 1 ps with the flow's final metrics (finish__timing__setup__ws and
finish__timing__hold__ws). Otherwise the script fails and prints no figure. The KLayout rule deck of the
platform (`make drc` of the flow) is not counted, see below.

## Results

Run: `make flow` on commit 25cce75 (OpenROAD 26Q2, Yosys 0.69), 61 s of wall time on 2 threads. Timing
is from the routed block with its parasitics extracted by the flow (OpenRCX), at the slow corner
(1.08 V, 125 C) and the fast corner (1.32 V, -40 C), each with the 5% derate. The typical corner is not
timed. The signoff bench flow (`signoff sim signoff/fouref.toml flow --corner tt`) gave the same three
figures on the previous tree, and it runs this same script.

| row | limit | value | state |
|---|---|---|---|
| flow_drc: violations | <= 0 | 0 | met |
| flow_setup: setup_slack_ns | >= 0 | 78.85 ns (slow, clk to the output dis) | met |
| flow_hold: hold_slack_ns | >= 0 | 0.149 ns (fast, count[5] to count[4]) | met |

| corner | setup slack | hold slack |
|---|---|---|
| slow | 78.85 ns | 0.437 ns |
| fast | 79.42 ns | 0.149 ns |

The router reached 0 violations in its fourth iteration. The block holds 80 cells (13 flops, 4 clock
tree cells, 1 hold buffer) on a 112.26 um square die, with 22% of its core used.

## What is not run

- The platform's KLayout deck (`make drc` of the flow, not part of the script) was run once on the same
  commit's GDS. It reports 15 items, and every one is a density rule over the whole die (Metal1 to
  Metal5, TopMetal1 and TopMetal2, active and poly fill). The block has no fill of its own, because fill
  is added where the block is placed in the chip.
- LVS is not run, because the flow's `make lvs` fails as installed.
- signoff's own timing checks (kind block) do not apply, since the configuration is of kind models. The
  three rows above are judged on the figures of this script.

## Tests

tests/test_flow_figures.py runs the script on report excerpts in tests/cases/flow: a clean run with the
worst setup at slow and the worst hold at fast, the same sections with the fast corner first, and a
made-up run with violations of every kind counted, a violated setup path at fast and the worst hold at
slow. Each report removed in turn, and a set of garbled reports (a bad slack line, a path timed at the
other corner, a missing or repeated section, a section with no path, a count that differs from the
router's or the final metrics, a broken metrics file), must make it fail without a figure. The flow
script is also run on a stand-in flow whose stage fails and on one that leaves no report, and must fail
both times. The tests take about 2 s.
