# flow.tcl  Sequencer through the OpenROAD flow, asap7
# ==============================================================================
set root    [file normalize [file join [file dirname [info script]] ..]]
set started [clock milliseconds]
source [file join $root flow flowlib.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# Runs one make target of the stock flow, its output in log
proc run_make {log args} {
    global root work
    set command [list make -C $::env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work NUM_CORES=1 {*}$args]
    if {[catch {exec {*}$command >& $log}]} {
        set channel [open $log]
        set lines [split [read $channel] \n]
        close $channel
        fail "make $args failed (see $log):\n[join [lrange $lines end-25 end] \n]"
    }
}

# ---- tools ----
if {![info exists ::env(FLOW_HOME)] || ![file exists [file join $::env(FLOW_HOME) Makefile]]} {
    fail "FLOW_HOME does not hold the OpenROAD flow"
}
foreach tool {make yosys openroad klayout} {
    if {[auto_execok $tool] eq ""} { fail "$tool not found" }
}

# ---- work folder ----
# The flow's make skips every step whose output is newer than its input, so the folder is
# emptied first. A stale report can then never stand in for this run's.
set work [file join $root build flow]
file delete -force $work
file mkdir $work
set base    [file join asap7 dll_ctrl base]
set logs    [file join $work logs $base]
set reports [file join $work reports $base]
set results [file join $work results $base]

# The final report saves its images through the GUI, which needs a display.
set ::env(QT_QPA_PLATFORM) offscreen

# ---- flow and DRC ----
run_make [file join $work make.log]
run_make [file join $work drc.log] drc

# ---- timing ----
if {[catch {
    lassign [flow::constraints [flow::slurp [file join $results 6_final.sdc]]] period ref_lost_period
    set slacks  [flow::corner_slacks [flow::slurp [file join $reports 6_corners.rpt]] {slow fast}]
    set metrics [flow::slurp [file join $logs 6_report.json]]
    set setup   [flow::worst $slacks setup]
    set hold    [flow::worst $slacks hold]

    # The corner report rounds to 0.01 ps.
    foreach {check key} {setup finish__timing__setup__ws hold finish__timing__hold__ws} {
        set overall [flow::metric $metrics $key]
        set ours    [lindex [set $check] 0]
        if {abs($overall - $ours) > 0.006} {
            error "worst $check slack $ours ps of the corner report, $overall ps of the flow's metrics"
        }
    }
} message]} { fail $message }

if {abs(1e6 / $period - 300.0) > 0.3} { fail "the logic clock is [expr {1e6 / $period}] MHz, not 300" }
if {abs($ref_lost_period - 3000.0) > 0.1} { fail "ref_lost is timed at $ref_lost_period ps, not 3000" }

# ---- layout ----
if {[catch {
    set route_path [file join $reports 5_route_drc.rpt]
    if {![file exists $route_path]} { error "missing report $route_path" }
    set channel [open $route_path]
    set route_report [read $channel]
    close $channel
    set drc [flow::router_drc [flow::slurp [file join $logs 5_2_route.json]] $route_report]

    set markers [flow::klayout_drc [flow::slurp [file join $reports 6_drc.lyrdb]] dll_ctrl]
    set checks  [flow::check_setup [flow::slurp [file join $reports 6_check_setup.rpt]]]

    set area  [flow::metric $metrics finish__design__instance__area__stdcell]
    set cells [flow::metric $metrics finish__design__instance__count__stdcell]
    lassign [flow::floorplan [flow::slurp [file join $logs 2_1_floorplan.log]]] \
        die_width die_height core_width core_height
} message]} { fail $message }

# ---- figures ----
foreach corner {slow fast} {
    foreach check {setup hold} {
        puts [format "%s_slack_%s_ns = %.4f" $check $corner [flow::ns [dict get $slacks $corner $check]]]
    }
}
puts [format "setup_slack_ns = %.4f" [flow::ns [lindex $setup 0]]]
puts [format "hold_slack_ns = %.4f" [flow::ns [lindex $hold 0]]]
puts [format "period_ns = %.4f" [flow::ns $period]]
puts [format "fmax_mhz = %.1f" [flow::fmax_mhz $period [lindex $setup 0]]]
puts "drc_router = $drc"
puts "drc_deck_top = [dict get $markers top]"
puts "drc_deck_in_cells = [dict get $markers in_cells]"
foreach rule [lsort [dict keys [dict get $markers rules]]] {
    puts "drc_rule_$rule = [dict get $markers rules $rule]"
}
puts "drc_violations = [flow::drc_violations $drc $markers]"
puts "unclocked_register_pins = [dict get $checks unclocked]"
puts "unconstrained_endpoints = [dict get $checks unconstrained]"
puts "other_timing_warnings = [dict get $checks other]"
puts [format "logic_area_um2 = %.2f" $area]
puts "cell_count = $cells"
puts [format "die_width_um = %.3f" $die_width]
puts [format "die_height_um = %.3f" $die_height]
puts [format "core_width_um = %.3f" $core_width]
puts [format "core_height_um = %.3f" $core_height]
puts [format "runtime_s = %.1f" [expr {([clock milliseconds] - $started) / 1000.0}]]
