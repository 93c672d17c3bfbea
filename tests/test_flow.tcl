# test_flow.tcl  Tests of the flow report readers
# ==============================================================================
set here [file dirname [file normalize [info script]]]
source [file join $here testlib.tcl]
source [file join $here .. flow flowlib.tcl]
set cases [file join $here cases]

proc case {name} { return [flow::slurp [file join $::cases $name]] }
proc text {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# ---- corner report ----
set slacks [flow::corner_slacks [case flow_corners_slow_setup.rpt] {slow fast}]
check corners_slow_setup_value   [near [dict get $slacks slow setup] 1964.54 0.001]
check corners_slow_hold_value    [near [dict get $slacks slow hold] 51.87 0.001]
check corners_fast_setup_value   [near [dict get $slacks fast setup] 2165.90 0.001]
check corners_fast_hold_value    [near [dict get $slacks fast hold] 23.47 0.001]
check corners_worst_setup_slow   [expr {[flow::worst $slacks setup] eq {1964.54 slow}}] [flow::worst $slacks setup]
check corners_worst_hold_fast    [expr {[flow::worst $slacks hold] eq {23.47 fast}}] [flow::worst $slacks hold]

# Sections in the other order, the other corner worst, and a violated setup
set slacks [flow::corner_slacks [case flow_corners_fast_setup.rpt] {slow fast}]
check corners_worst_setup_fast   [expr {[flow::worst $slacks setup] eq {-12.30 fast}}] [flow::worst $slacks setup]
check corners_worst_hold_slow    [expr {[flow::worst $slacks hold] eq {5.25 slow}}] [flow::worst $slacks hold]
check corners_negative_kept      [expr {[dict get $slacks fast setup] < 0}]

check corners_one_corner_fails   [fails { flow::corner_slacks [case flow_corners_one_corner.rpt] {slow fast} }]
check corners_garbled_fails      [fails { flow::corner_slacks [case flow_corners_garbled.rpt] {slow fast} }]
check corners_wrong_corner_fails [fails { flow::corner_slacks [case flow_corners_wrong_corner.rpt] {slow fast} }]
check corners_sign_fails         [fails { flow::corner_slacks [case flow_corners_sign.rpt] {slow fast} }]
check corners_cut_fails          [fails { flow::corner_slacks [case flow_corners_cut.rpt] {slow fast} }]
check corners_empty_fails        [fails { case flow_empty.rpt }]
check corners_missing_fails      [fails { case flow_no_such_report.rpt }]
check corners_none_fails         [fails { flow::worst {} setup }]

# ---- metrics ----
set metrics [case flow_metrics.json]
check metric_hold      [near [flow::metric $metrics finish__timing__hold__ws] 23.4673 1e-6]
check metric_area      [near [flow::metric $metrics finish__design__instance__area__stdcell] 84.5203 1e-6]
check metric_cells     [expr {[flow::metric $metrics finish__design__instance__count__stdcell] == 789}]
check metric_class_key [near [flow::metric $metrics finish__design__instance__area__class:fill_cell] 73.0895 1e-6]
check metric_missing_fails [fails { flow::metric [case flow_metrics_missing.json] finish__timing__hold__ws }]
check metric_garbled_fails [fails { flow::metric [case flow_metrics_garbled.json] finish__timing__hold__ws }]

# ---- router DRC ----
check router_drc_count  [expr {[flow::router_drc [case flow_route.json] [case flow_route_drc.rpt]] == 3}]
check router_drc_clean  [expr {[flow::router_drc [case flow_route_clean.json] [text flow_empty.rpt]] == 0}]
check router_drc_metric_higher_fails  [fails { flow::router_drc [case flow_route.json] [text flow_empty.rpt] }]
check router_drc_report_higher_fails  [fails { flow::router_drc [case flow_route_clean.json] [case flow_route_drc.rpt] }]
check router_drc_garbled_fails [fails { flow::router_drc [case flow_route.json] [case flow_route_drc_garbled.rpt] }]
check router_drc_no_metric_fails [fails { flow::router_drc [case flow_metrics.json] [text flow_empty.rpt] }]

# ---- KLayout DRC ----
set markers [flow::klayout_drc [case flow_klayout.lyrdb] dll_ctrl]
check klayout_total    [expr {[dict get $markers total] == 3}] $markers
check klayout_top      [expr {[dict get $markers top] == 1 && [dict get $markers in_cells] == 2}] $markers
check klayout_rules    [expr {[dict get $markers rules] eq {V0_S_1 1 M1_S_6 1 V4_M5_AUX_2 1}}] [dict get $markers rules]

# Rules and cells interleaved, a blank rule name, a doubled one and a hyphen
set markers [flow::klayout_drc [case flow_klayout_rules.lyrdb] dll_ctrl]
check klayout_rules_top      [expr {[dict get $markers top] == 3}] $markers
check klayout_rules_in_cells [expr {[dict get $markers in_cells] == 4}] $markers
check klayout_rules_unnamed  [expr {[dict get $markers rules unnamed] == 2}] [dict get $markers rules]
check klayout_rules_doubled  [expr {[dict get $markers rules LIG_LISD_S_7] == 2}] [dict get $markers rules]
check klayout_rules_spacing  [expr {[dict get $markers rules V1_S_4] == 2}] [dict get $markers rules]
check klayout_rules_hyphen   [expr {[dict get $markers rules LIG_S_4_5] == 1}] [dict get $markers rules]
check klayout_rules_sum      [expr {[tcl::mathop::+ {*}[dict values [dict get $markers rules]]] == 7}]
set masters [flow::by_master [dict get $markers cells]]
check klayout_by_master      [expr {$masters eq {TIEHIx1_ASAP7_75t_R 2 DFFASRHQNx1_ASAP7_75t_R 2}}] $masters
check drc_violations_sum     [expr {[flow::drc_violations 3 $markers] == 10}]
check drc_violations_bad_router_fails [fails { flow::drc_violations -1 $markers }]

set markers [flow::klayout_drc [case flow_klayout_clean.lyrdb] dll_ctrl]
check klayout_clean [expr {[dict get $markers total] == 0 && [flow::drc_violations 0 $markers] == 0}] $markers

check klayout_cut_fails          [fails { flow::klayout_drc [case flow_klayout_cut.lyrdb] dll_ctrl }]
check klayout_other_format_fails [fails { flow::klayout_drc [case flow_route_drc.rpt] dll_ctrl }]
check klayout_no_rule_fails      [fails { flow::klayout_drc [case flow_klayout_norule.lyrdb] dll_ctrl }]
check klayout_bad_rule_fails     [fails { flow::klayout_drc [case flow_klayout_badrule.lyrdb] dll_ctrl }]
check klayout_missing_fails      [fails { case flow_no_such_report.lyrdb }]

# ---- timing checks ----
set checks [flow::check_setup [case flow_check_setup_old_sdc.rpt]]
check check_setup_counts [expr {$checks eq {unclocked 4 unconstrained 5 other 0}}] $checks
set checks [flow::check_setup [case flow_check_setup_order.rpt]]
check check_setup_order  [expr {$checks eq {unclocked 1 unconstrained 2 other 3}}] $checks
set checks [flow::check_setup [case flow_check_setup_clean.rpt]]
check check_setup_clean  [expr {$checks eq {unclocked 0 unconstrained 0 other 0}}] $checks
check check_setup_short_fails   [fails { flow::check_setup [case flow_check_setup_short.rpt] }]
check check_setup_garbled_fails [fails { flow::check_setup [case flow_check_setup_garbled.rpt] }]
check check_setup_other_fails   [fails { flow::check_setup [case flow_route_drc.rpt] }]

# ---- floorplan and constraints ----
lassign [flow::floorplan [case flow_floorplan.log]] die_width die_height core_width core_height
check floorplan_die    [expr {[near $die_width 16.788 1e-6] && [near $die_height 16.788 1e-6]}]
check floorplan_core   [expr {[near $core_width 12.690 1e-6] && [near $core_height 12.420 1e-6]}]
check floorplan_nocore_fails [fails { flow::floorplan [case flow_floorplan_nocore.log] }]
lassign [flow::constraints [case flow_final.sdc]] period ref_lost_period
check constraints_period          [near $period 3333.0 1e-6]
check constraints_ref_lost_period [near $ref_lost_period 3000.0 1e-6]
check constraints_noderate_fails  [fails { flow::constraints [case flow_final_noderate.sdc] }]
check constraints_nogroups_fails  [fails { flow::constraints [case flow_final_nogroups.sdc] }]
check constraints_noref_fails     [fails { flow::constraints [case flow_final_noref.sdc] }]

# ---- units ----
check ns_of_ps          [near [flow::ns 23.47] 0.02347 1e-9]
check ns_of_negative_ps [near [flow::ns -12.30] -0.0123 1e-9]
check fmax_met          [near [flow::fmax_mhz 3333.0 1964.54] 730.75 0.01]
check fmax_violated     [near [flow::fmax_mhz 3333.0 -12.30] 298.93 0.01]
check fmax_no_period_fails [fails { flow::fmax_mhz 3333.0 3333.0 }]

finish test_flow
