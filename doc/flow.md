# flow: the logic from RTL to a routed layout

The power ring, not the logic, sets the size of the block. The 566 cells of
robgear_logic take 9,105 um², which is 43 % of the 145 um square die, because the
platform's core ring needs a 17.5 um margin on every side and its stripes need a
core of about 100 um. We took a core of 110 um on a side, where the cells fill
79 % of the rows and the route is still clean. Nearly half of the cell area
(4,213 um²) is the 86 flip-flops with asynchronous reset.

The block goes through the stock ORFS flow for ihp-sg13g2 in $FLOW_HOME, with
its own settings in flow/config.mk and constraints in flow/constraint.sdc:

    make flow                                        # flow/run.sh, flow/figures.py, doc/logic_layout.png
    signoff sim signoff/robgear.toml flow --out DIR  # the same flow as the bench behind flow_setup, flow_hold and flow_violations

flow/run.sh empties build/flow/ and runs ORFS there from synthesis to the final
report, with its log in build/flow/flow.log. Yosys reads the SystemVerilog with
its built-in read_slang (SYNTH_HDL_FRONTEND = slang). flow/figures.py then reads
the flow's own reports and prints the figures as `name = value` lines. It stops
with an error when a report is missing or a line can't be read.

| figure | read from |
|---|---|
| setup_slow_ns, setup_fast_ns, hold_slow_ns, hold_fast_ns | 6_final_checks.rpt, the slack of every path group at each corner, which flow/final_checks.tcl writes at the end of the final report |
| setup_slack_ns, hold_slack_ns | the worse of the two corners, checked against the worst slack in 6_report.json |
| drc_violations | 5_route_drc.rpt of detailed routing |
| antenna_violations | the last check_antennas of the routing log (5_2_route.log) and its report drt_antennas.log |
| unrouted_nets | 6_final_checks.rpt, nets with two or more pins and no wire |
| violations | the sum of the three above |
| cell_count, area_um2, die_area_um2 | 6_report.json, without the fill cells |

## Clocks and constraints

Both corners use the kit's own sg13g2_stdcell Liberty. Its slow corner is 1.08 V
and 125 °C and its fast corner 1.32 V and -40 °C. That is wider than the
specification's 1.14 to 1.26 V, so the slack below is on the safe side.

| item | constraint | reason |
|---|---|---|
| clk_ref | 20 ns (50 MHz) | the reference |
| fb | 4.55 ns (220 MHz) | the fastest FB that the search sees, the top band at VHOLD at the fast corner with N = 10 |
| fb and clk_ref | asynchronous clock groups | the counter's flag crosses through a two-flop synchroniser, and its clear is released only while the dividers are stopped (logic: sequencer, band search and lock detector, "Band search") |
| acq, gear, lo, hi | false path | asynchronous to REF, each passes a two-flop synchroniser first |
| reg_addr, reg_wdata, reg_we, rst_n | input delay 8 ns (40 % of REF) | the register master and the reset source run on clk_ref |
| every output | output delay 8 ns (40 % of REF), 10 fF load | the analog blocks and the register master sample on clk_ref |
| reg_rdata | 4 ns left between the two budgets | the read multiplexer is combinational from reg_addr |
| derate | 0.95 early, 1.05 late | in both corners |

The block has no reset synchroniser of its own, so the constraint on rst_n
assumes that the reset source releases it on clk_ref.

The flow settings follow the kit's known traps. CTS_CLUSTER_SIZE is 8, because
the Liberty's fanout limit of 8 binds the clock tree too. CTS_BUF_DISTANCE is
50 um. At 100 um the tree builder placed no buffer between the root and the 16
leaf buffers of clk_ref, and the root broke the fanout limit. Routing tracks lie
on the cells' grid (0.48 um in x and 0.42 um in y on Metal1 to Metal5,
flow/make_tracks.tcl), global routing takes a layer adjustment of 0.3
(flow/fastroute.tcl), and the fill is fill cells alone, without decap cells.
Repair aims for 0.1 ns of setup and hold margin at both corners.

## Results

All figures come from make flow of 2026-12-22, on the routed layout with the
parasitics that OpenRCX extracted in the flow's final report. The bench run
`signoff sim signoff/robgear.toml flow -j 2` of the same day printed the same
figures and met flow_setup, flow_hold and flow_violations.

| figure | value |
|---|---|
| cells, without fill | 566 |
| cell area | 9,105 um² |
| die | 145 x 145 um (21,025 um²) |
| setup slack, slow | 2.239 ns (reg_addr[0] to reg_rdata[0]) |
| setup slack, fast | 3.318 ns |
| hold slack, slow | 0.271 ns |
| hold slack, fast | 0.114 ns (status_meta[1] to status_sync[1]) |
| routing DRC, antenna and unrouted-net violations | 0, 0 and 0 |
| run time of flow/run.sh | 157 s wall, 185 s CPU (178 s user and 7 s system) with NUM_CORES = 2 |

The worst setup path is the register read, which has only the 4 ns left by the
port budgets. The flip-flop paths on clk_ref have far more room, and the FB
counter keeps 3.318 ns of its 4.55 ns period at the slow corner. Detailed routing
took 95 s of the run, in four iterations, and the last one ended without a
violation.

![routed logic](logic_layout.png)

The picture shows the final GDS of that run (make flow draws it with
flow/layout_png.py, with KLayout and the kit's layer colours). The core ring and
the stripes are on TopMetal1 and TopMetal2, and the signal wiring stays on Metal2
to Metal4.

## LVS

The flow's `make lvs` does not work as installed. On ihp-sg13g2 it writes the CDL
netlist and then, in place of a result, the line "LVS not supported on this
platform", and it still exits with 0. The logic's LVS is therefore not run by
the flow, and nothing in this page or in the flow bench stands for it.
