# modelslips.tcl  Model comparison against slipped pump charges
# ==============================================================================
# tclsh scripts/modelslips.tcl [LOOPDIR]
# The loop bench's run folder (default run/loop/tt, as make sim leaves it) holds the transistor
# run from the lag and the fit of the same run. The fitted model is run again from that start
# with its pump charge scaled, and each slip must score over the row's 20 %.
source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] loopan.tcl]
source [file join [file dirname [info script]] modellib.tcl]
cd $nbm::root

set dir [file normalize [expr {[llength $argv] ? [lindex $argv 0] : "run/loop/tt"}]]
foreach f {loop_lag.sp loop_lag.dat fit.spice header.spice} {
    if {![file exists [file join $dir $f]]} { error "[file join $dir $f] is missing: run make sim first" }
}
set T 1e-9
set delay 0.3e-9
set release 2e-9
set limit 20.0

# ---- transistor run ----
set facts [nbm::readback [file join $dir loop_lag.sp]]
if {[dict get $facts period_ps] != 1000.0} { error "loop_lag.sp: period [dict get $facts period_ps] ps, not 1000" }
set result [loopan::analyse [file join $dir loop_lag.dat] $T [dict get $facts vdd] 16]
set tr [loopan::by_edge [dict get $result ref_errors] $delay $T]
set first [expr {int(ceil(($release - $delay)/$T))}]
set last [lindex [lsort -integer [dict keys $tr]] [dict get $result settle]]
puts "transistors: [dict get $facts process], [dict get $facts temp] C, band [dict get $facts code],\
    trim [dict get $facts trim], vc [dict get $facts vc_start] V, settled at cycle [dict get $result settle]"

# ---- fitted model, pump charge scaled ----
set out [nbm::rundir modelslips]
set fittext [nbm::slurp [file join $dir fit.spice]]
if {![regexp -line {^\.param qcp\s+=\s+(\S+)$} $fittext -> qcp]} { error "fit.spice: no qcp" }
set misses 0
foreach {label factor} {nominal 1.0 no_loop 0.0 halved 0.5 doubled 2.0} {
    set fit [file join $out fit_$label.spice]
    nbm::write $fit [regsub -line {^\.param qcp\s+=\s+\S+$} $fittext ".param qcp    = [expr {$qcp*$factor}]"]
    set deck [nbm::model_deck $out $label [file join $dir header.spice] $fit -period $T -delay $delay -tstep 0.5p \
        -tstop [expr {0.5e-9 + 60*$T}] -logic fixed -code [dict get $facts code] -trim [dict get $facts trim] \
        -preset 0 -run 1 -rq 1 -rqfall $release -en 1 -m4 1 -ic [dict get $facts vc_start]]
    set events [dict get [nbm::model_run $deck] events]
    set pairs [nbm::model_phase_errors [nbm::model_edges [dict get $events xdll.tb8]] \
        [nbm::model_edges [dict get $events xdll.tb0r]]]
    lassign [loopan::model_error [loopan::by_edge $pairs $delay $T] $tr $first $last] pct at
    puts [format "%-8s qcp x%.1f  model_error_pct = %6.2f  worst at edge %d of %d-%d" $label $factor $pct $at $first $last]
    if {$label ne "nominal" && $pct <= $limit} { incr misses }
}
if {$misses} { error "$misses slipped models score within $limit %" }
puts "every slip scores over $limit %"
