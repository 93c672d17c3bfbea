# Sequencer layout on asap7

## 1 Flow

The sequencer dll_ctrl (rtl/dll_ctrl.sv) is synthesised, placed, given a clock tree and routed
by the stock OpenROAD-flow-scripts flow for the asap7 platform, as installed in `$FLOW_HOME`.
flow/flow.tcl runs the flow's make with flow/config.mk on one core, work and results under
build/flow/, then runs the flow's KLayout DRC target and reads the flow's own reports. The cells
are the kit's RVT library with its NLDM views. Synthesis maps to the slow library. Placement
repair, the clock tree, timing repair and the final timing see the slow and the fast library
together, at the conditions that the platform gives them (slow 0.63 V and 100 C, fast 0.77 V
and 25 C).

Table 1.1 lists the settings of flow/config.mk that differ from the platform's defaults.

| setting | value | function |
|---|---|---|
| CORNER | WC | synthesis at the slow library |
| CORNERS | slow fast | SLOW_LIB_FILES and FAST_LIB_FILES from the platform's WC and BC lists |
| SYNTH_HDL_FRONTEND | slang | SystemVerilog read by Yosys' built-in read_slang |
| CORE_UTILIZATION, CORE_ASPECT_RATIO | 40 %, 1 | square floorplan |
| CORE_MARGIN | 2 um | room for the pins and the supply ring |
| PLACE_DENSITY | 0.60 | platform default, written out |
| CTS_ARGS | stock arguments and `-clk_nets {clk ref_lost}` | trees on the two clock nets only |
| SKIP_CTS_REPAIR_TIMING | 1 | the repair after the clock tree runs in flow/post_cts.tcl |
| POST_CTS_TCL | flow/post_cts.tcl | constraints read again with the built tree, repair, detailed placement |
| HOLD_SLACK_MARGIN | 20 ps | hold repaired past zero against the routed parasitics |
| POST_FINAL_REPORT_TCL | flow/corner_report.tcl | worst setup and hold path of each corner (6_corners.rpt), check_setup (6_check_setup.rpt) |

The clock nets are named because ref_lost also reaches the sequence reset through the gate that
drives hold_n. Left to trace the nets itself, the clock tree step took hold_n for a clock net,
built it a tree and balanced it against the counter's with 34 delay buffers (1.4 ns).

## 2 Constraints

flow/constraint.sdc is in ps and fF. Table 2.1 gives its values.

| constraint | value |
|---|---|
| clk | 3333 ps (300 MHz, the 1200 MHz reference divided by 4) |
| ref_lost | 3000 ps, clock of the drop-out counter drop_count |
| clock groups | clk and ref_lost asynchronous |
| derate | 0.95 early, 1.05 late, on every cell and net |
| inputs | change 0 to 1000 ps (30 % of the period) after the clk edge, driven by BUFx2 |
| outputs | settle 1000 ps before the next clk edge, held 0 ps after it, 4 fF load |

ref_lost rises one time-out of refmon after the last reference edge, and the next reference
edge retriggers refmon and clears it, so two of its rises are at least one time-out apart. Its
period is the shortest time-out that the blocks bench's row blocks_refmon_fire allows (3 ns).
The count enters the clk domain through the two registers of drop_sync, and the clear
(drop_clear) leaves the clk domain on a clk edge that lies a time-out away from any rise of
ref_lost, so the two clocks are declared asynchronous. ref_lost also clears the sequence reset
through hold_n without a clock edge, and the two registers of sequence_sync retime its release.
That path is asynchronous to clk in the same way, so it is a false path from ref_lost to
sequence_sync. rst_n into the same registers stays timed. The flow's finish step writes
check_setup into 6_check_setup.rpt, and the bench prints its counts.

## 3 Results

Table 3.1 gives the figures of `signoff sim signoff/newbandmultiplier.toml flow --corner tt`
(flow/flow.tcl) on the working tree over commit 0237921 (rtl/dll_ctrl.sv as in 74d659d), 603 s
of wall time with a second flow running beside it. The run met logic_setup and logic_hold and
missed logic_drc.

| figure | slow | fast | bench figure |
|---|---|---|---|
| worst setup slack (ns) | 1.9648 | 2.1663 | setup_slack_ns = 1.9648 |
| worst hold slack (ns) | 0.0477 | 0.0220 | hold_slack_ns = 0.0220 |
| fmax from the worst setup slack (MHz) | | | fmax_mhz = 730.9 |
| router violations | | | drc_router = 0 |
| DRC deck markers, routed top cell and inside cells | | | drc_deck_top = 15, drc_deck_in_cells = 24 |
| locked DRC figure | | | drc_violations = 39 |
| unclocked register pins, unconstrained endpoints | | | 0, 0 |
| standard-cell area, fill cells excluded (um2) | | | logic_area_um2 = 84.29 |
| standard cells, fill cells excluded | | | cell_count = 786 |
| die (um) | | | 16.788 x 16.788 |
| core (um) | | | 12.690 x 12.420 |

The worst setup path is a recovery check from rst_n into drop_sync, and the worst hold path a
removal check from rst_n into system_sync at the fast library. Both inputs carry the 1000 ps
input budget of table 2.1. fmax is 1 / (3333 ps - 1964.8 ps), against the 300 MHz that the 1200
MHz reference needs. The repair after the clock tree put in 113 hold buffers. The kit's one
flip-flop with an asynchronous reset (DFFASRHQNx1) also has an asynchronous set, so 90 of the
91 tie cells hold the unused one of the two. check_setup on the final layout reports nothing,
where the first round's constraints left 4 unclocked register pins and 5 unconstrained
endpoints, all of them on drop_count and drop_sync[0].

Table 3.2 lists the cell classes of the routed layout (6_report.json of the same run).

| class | cells | area (um2) |
|---|---|---|
| sequential | 90 | 34.12 |
| combinational, multi-input | 222 | 24.87 |
| inverters | 109 | 4.94 |
| timing-repair buffers | 161 | 11.74 |
| clock buffers and inverters | 21 | 1.95 |
| tie cells | 91 | 3.98 |
| tap cells | 92 | 2.68 |
| fill cells (not counted above) | 735 | 73.32 |

The platform's fast SIMPLE library is a later release than its slow one, and OpenSTA warns
(STA-1111) that the fast XOR2 and XNOR2 arcs have no match in the slow library.

Figure doc/plots/logic_routed.png shows the routed logic without fill cells and supply nets,
drawn from build/flow/results/asap7/dll_ctrl/base/6_final.odb of the run of table 3.1 by
flow/plot.tcl (OpenROAD's save_image under an offscreen Qt):

    QT_QPA_PLATFORM=offscreen openroad -no_init -no_splash -exit flow/plot.tcl

## 4 DRC and LVS

The detailed router ends with no violation (120, 3, 8 and 0 violations after its four
iterations). The kit's KLayout deck (the flow's `make drc`, 98 s) places 39 markers on the same
layout, and the locked figure drc_violations counts both, read from the flow's own reports
(5_route_drc.rpt with the router's metric, and 6_drc.lyrdb). Table 4.1 gives the markers by
rule in the run of table 3.1. The deck gives one rule no name, and its description calls it
M1.S.2 (25 nm between two M1 edges when one is longer than 36 nm). Two rules carry their names
twice because their output calls lack a comma, and the bench prints them once.

| rule (bench figure drc_rule_NAME) | routed top cell | inside cells | cells |
|---|---|---|---|
| unnamed (M1.S.2) | 11 | 0 | |
| M1.S.6 | 2 | 0 | |
| M4.S.5 | 2 | 0 | |
| V1.S.4 | 0 | 4 | DFFASRHQNx1 |
| LIG.LISD.S.7 | 0 | 8 | TIEHIx1 |
| LIG.SDT.S.8 | 0 | 2 | DFFASRHQNx1 |
| V0.S.1 | 0 | 4 | TIEHIx1, DFFASRHQNx1 |
| GATE.ACTIVE.S.4 | 0 | 1 | AO211x2 |
| V2.M3.AUX.2 | 0 | 1 | via master VIA23 |
| V4.M5.AUX.2 | 0 | 2 | via master VIA45 |
| V5.M6.AUX.2 | 0 | 2 | supply grid via5_6 |
| all | 15 | 24 | |

The markers inside cells belong to the kit. flow/kit_drc.tcl runs the same deck on a layout of
every cell of the kit's RVT GDS (asap7sc7p5t_28_R_220121a.gds, 212 cells, each placed once
upright and once mirrored, 1 um apart) and every via master of the routed layout (9), with
nothing routed. The deck gives 145 markers on it, none between the cells, and every one of the
24 in-cell markers of table 4.1 is found in the same cell alone (`tclsh flow/kit_drc.tcl` after
the run of table 3.1, 45 s). Table 4.2 compares the two.

| cell | routed layout | cell alone, both ways up |
|---|---|---|
| TIEHIx1 | 10 | 10 |
| DFFASRHQNx1 | 8 | 8 |
| AO211x2 | 1 | 2 |
| VIA_VIA23_1_3_36_36 | 1 | 1 |
| VIA_VIA45_1_2_58_58 | 2 | 2 |
| VIA_via5_6_120_288_1_2_58_322 | 2 | 2 |

The 15 markers of the routed top cell are the router's, and three attempts to clear them are
described in section 5. The flow's `make lvs` fails as installed, so no LVS is run.

## 5 DRC attempts

The markers in the routed top cell sit where the router reaches the cells' M1 pins. The
unnamed rule (M1.S.2 in its description, 25 nm between M1 edges longer than 36 nm) and M1.S.6
mark a notch of 20 nm or less between a VIA12 landing pad and the pin it lands on, five of the
seven in the first round at the output of AND3x1. V1.S.4 marks two VIA12 on neighbouring pins of
one cell (OAI22x1, NAND2x1), corner to corner. The router's rules do not contain these checks,
so it reports no violation.

Three attempts changed one group of the stock flow's settings each, with the constraints and
the flow untouched. Each was one run of flow/flow.tcl on a copy of the working tree over
0237921 (one core, taskset, three runs side by side), with the ref_lost clock of section 2 but
before the clock nets were named, so every attempt carries the 34 delay buffers on ref_lost.
Table 5.1 gives the markers in the routed top cell by rule, beside the first round's run, in
which ref_lost was not a clock.

| run | setting | reason | unnamed | M1.S.6 | V1.S.4 | M4.S.3 | M4.S.4 | M4.S.5 | top cell | in cells |
|---|---|---|---|---|---|---|---|---|---|---|
| first round | as table 1.1 | | 7 | 2 | 3 | 0 | 0 | 2 | 14 | 24 |
| attempt 1 | VIA_IN_PIN_MIN_LAYER = VIA_IN_PIN_MAX_LAYER = M1 | vias to M1 pins placed inside the pin shape, against the pad notches | 0 | 3 | 0 | 3 | 1 | 12 | 19 | 25 |
| attempt 2 | CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1 | one free site each side of every cell, so neighbouring pins and vias lie further apart | 6 | 1 | 1 | 0 | 0 | 6 | 14 | 26 |
| attempt 3 | DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -min_access_points 4 | more access points a pin for the router to choose from | 10 | 2 | 0 | 0 | 0 | 8 | 20 | 24 |

Table 5.2 gives the timing and the cost of the same runs.

| run | setup slack (ns) | hold slack (ns) | router violations by iteration | cells | wall time |
|---|---|---|---|---|---|
| first round | 1.9645 | 0.0235 | 92, 3, 0 | 789 | 597 s |
| attempt 1 | 0.8372 | 0.0218 | 167, 4, 0 | 823 | 634 s |
| attempt 2 | 0.8240 | 0.0235 | 149, 5, 9, 0 | 823 | 598 s |
| attempt 3 | 0.8372 | 0.0220 | 140, 3, 0 | 823 | 641 s |

No attempt lowered the markers, so none is adopted. Via-in-pin on M1 removes every M1.S.2 and
V1.S.4 marker of the top cell, and the router then crowds M4, where M4.S.5 rises from 2 to 12.
The setup slack of 0.82-0.84 ns in the attempts is the recovery path from ref_lost into
sequence_sync through the 34 delay buffers (attempt 1's corner report), which the named clock
nets of table 1.1 remove. The in-cell markers are those of the kit's cells (section 4), with
one more on the supply grid's VIA56 in attempts 1 and 2 and a second on AO211x2 in attempt 2.

## 6 Layout fault

tests/faults/flow_hold_margin_sign.patch writes the hold margin as -20 instead of 20. The repair
then stops once every hold slack is above -20 ps. flow/flow.tcl on a patched copy of the same
tree gave hold_slack_ns = -0.0067 (fast) and -0.0034 at slow, so logic_hold fails, with
setup_slack_ns = 1.9633, drc_violations = 41 and cell_count = 738 (580 s of wall time, beside
the run of table 3.1).
