# Sequencer flow

`run.sh` takes the sequencer (`rtl/sequencer.sv`) through the stock OpenROAD-flow-scripts flow on sky130hd: synthesis in Yosys with its slang front end, floorplan, placement, clock tree, global and detailed routing, and the final report, which extracts the routed layout with OpenRCX and streams out `6_final.gds`. The flow repairs timing at the slow and fast corners together. The routed block is then timed again in OpenROAD's OpenSTA, one corner a session, on `6_final.odb` with its extracted parasitics and a 5% derate (0.95 early, 1.05 late). `metrics.py` reads those reports and the detailed router's violation report and prints the three figures that the sign-off rows judge:

```
setup_slack_ns = 3.7812
hold_slack_ns = 0.1382
violations = 0
```

Each slack is the worst over both corners. `violations` adds the detailed router's final violations to the signal nets that have more than one terminal and no wire. Any missing report, unreadable line, wrong corner, time unit other than ps, ns or us, or a `check_setup` warning (an unconstrained port or endpoint) makes it exit non-zero with no figure.

![routed sequencer](../doc/sequencer_layout.png)

The picture is written by `plot.py` from the routed GDS: placed logic cells in dark outline, fillers and taps in grey, poly red, li1 pink, metal 1 blue, metal 2 magenta, metal 3 cyan, metal 4 orange and metal 5 outlined.

## Use

```
flow/run.sh [WORK_HOME]
python3 flow/plot.py [GDS] [PNG]
```

`WORK_HOME` holds the flow's logs, objects, reports and results, and is emptied of them first. It defaults to `build/flow`, or to `$SIGNOFF_DIR/flow` when signoff runs the script as a command bench. `FLOW_HOME` defaults to `/opt/orfs/flow`, and `PDK_ROOT` must name the kit. The flow runs on two cores (`NUM_CORES`), the timing on one. Nothing is written into `FLOW_HOME` or the source tree.

The reports that `metrics.py` reads lie in `WORK_HOME/reports/sky130hd/sequencer/base/`: `timing_slow.rpt` and `timing_fast.rpt` (units, `check_setup`, worst slacks, unrouted nets and the worst paths) and `5_route_drc.rpt`. The make log of the whole flow is `WORK_HOME/flow.log`.

## Files

| File | Contents |
|---|---|
| `config.mk` | design, Liberty views of the two corners, floorplan, port buffers, the post-CTS hook, hold margin |
| `constraint.sdc` | clock, port budgets, loads and derates |
| `post_cts.tcl` | reads the SDC again once the tree is built, repairs timing and legalises |
| `timing.tcl` | the timing step at one corner |
| `run.sh` | the flow, the timing step at each corner and the figures |
| `metrics.py` | reads the reports and prints the figures, tested by `tests/test_flow_metrics.py` |
| `plot.py` | renders the routed GDS to `doc/sequencer_layout.png` |

## Corners and constraints

| Corner | Liberty view | Stands for |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_n40C_1v60 | ss, 1.62 V, -40 C |
| fast | sky130_fd_sc_hd__ff_100C_1v95 | ff, 1.98 V, 95 C |

The port budgets count from the mean clock arrival at the registers (`at_mean_arrival` of the sign-off command's `sdc.tcl`), so the SDC is read again after clock tree synthesis, with `::clock_tree_built` set, and the stock repair after CTS is replaced by the one in `post_cts.tcl`.

| Item | Constraint |
|---|---|
| clk | 500 ns (2 MHz), uncertainty 0.2 ns for setup and 0.05 ns for hold |
| rst_n, test_mode, trip | asynchronous, synchronised inside; 5 ns from the port to the first flop, no hold check |
| outputs | settled within 100 ns of the clock, 0 ns hold, 20 fF load |
| inputs | driven by sky130_fd_sc_hd__buf_4 |
| derate | 0.95 early and 1.05 late on cells and nets |

The derate is set in the SDC as well as in the timing step, so that the flow repairs hold against it. In a run of `run.sh` with the derate only in the timing step, the flow found no hold violation and left the removal check of the synchronised reset at 28 ps at the slow corner.

## Results

Routed layout with parasitics extracted by OpenRCX, from one `make flow` (`flow/run.sh` with the default `WORK_HOME`, then `plot.py`) on the sources of commit 44d15da, which adds the trip input and the over output.

| Corner | Worst setup slack (ns) | Worst hold slack (ns) |
|---|---|---|
| slow | 3.781 | 0.236 |
| fast | 4.624 | 0.138 |

The worst setup path is the 5 ns bound from an asynchronous input to its first synchroniser flop (trip at slow, test_mode at fast). The worst hold path is the removal check of the synchronised reset on the registers that it sets or clears (0.138 ns at fast). Register-to-register hold is 0.171 ns at fast.

| Figure | Value |
|---|---|
| standard cells (without 67 taps and 468 fillers) | 139, of which 39 flops |
| cell area, taps included | 1832 um², 39% of the core |
| die | 72.69 x 72.69 um |
| detailed router violations | 0 |
| unrouted nets | 0 |
| run time | 68 s wall, 87 s CPU for `make flow` (flow stages 39 s) |

## Tools

OpenROAD 26Q2 (with its OpenSTA), Yosys 0.69 with the built-in slang front end, OpenROAD-flow-scripts as installed in `/opt/orfs/flow`, KLayout 0.30.8 for the stream-out and the klayout Python module 0.30.12 (`$PYTHON_EXE`) for the picture. The flow's own `make lvs` fails as installed and is not used.
