# loop.tcl  Loop bench at 1.0 GHz, x4
# ==============================================================================
# At every corner the fit's binary search finds the band, then the whole transistor loop
# settles from a 90 degree lag; the behavioural loop fitted at the corner runs from the same
# start beside it.
# tclsh scripts/loop.tcl CORNER [-mhz F]: another reference, outside the sign-off; the band and
# the behavioural loop are then the stored fit's (model/fit_CORNER.spice).
source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] loopan.tcl]
source [file join [file dirname [info script]] modellib.tcl]
source [file join [file dirname [info script]] fit.tcl]
source [file join [file dirname [info script]] lockrun.tcl]
set started [clock seconds]

set mhz 1000
if {[llength $argv] == 3 && [lindex $argv 1] eq "-mhz"} {
    set mhz [lindex $argv 2]
    if {![string is double -strict $mhz] || $mhz < 600 || $mhz > 1200} { error "loop: -mhz '$mhz', not 600-1200" }
    if {[info exists ::env(SIGNOFF_HEADER)]} { error "loop: -mhz runs outside the sign-off only" }
} elseif {[llength $argv] > 1} {
    error "loop: arguments '$argv', not CORNER \[-mhz F\]"
}
lassign [nbm::bench [lrange $argv 0 0] [expr {$mhz == 1000 ? "loop/%c" : "loop/%c_$mhz"}]] corner name vdd dir hdr cells
set T [expr {1e-6/$mhz}]
set delay 0.3e-9
set release 2e-9

# final window, and the largest change across it that counts as settled: a quarter of the
# static error's 4 ps limit
set window 12
set drift_limit 1.0e-12

# ---- band search and fit ----
# The band of the fit's binary search (the smallest code with D(k) < T - tau, tau lockdet's
# measured early edge, on the search's four codes; the silicon's search reads tb8 - tb0r with
# the line fed from the pattern, which can pick the band above), and the line, pump and
# detector figures of the behavioural loop.
if {$mhz == 1000} {
    nbm::step "band search and fit at $name"
    set fit [nbm::fit $dir $hdr $cells $name search]
    set fitfile [file join $dir fit.spice]
    set code [dict get $fit kband]
} else {
    set fitfile [file join $nbm::root model fit_$name.spice]
    set fit [nbm::model_fitvalues $fitfile]
    set code [nbm::model_band $fit $T]
    if {$code eq ""} { error "loop: no band of $fitfile serves $mhz MHz" }
    puts "fit_file = $fitfile"
}
puts "reference_mhz = $mhz"
set trim [lindex [nbm::model_trim_table] $code]
puts "band_code = $code"
puts "band_trim = $trim"
puts [format "lock_window_early_ps = %.2f" [expr {[dict get $fit twe]*1e12}]]
set vc0 [format %.5f [nbm::fit_lock_vc $fit [dict get $fit dk$code] [expr {1.25*$T}]]]
puts "vc_start_lag = $vc0"

# ---- behavioural loop from the lag ----
# Same start as the transistors: band, trim, vc, reference timing, PFD released at 2 ns. A
# 0.5 ps step sets the model line's resolution: at 1 ps its lock dithers by up to 2.7 ps.
nbm::step "behavioural loop from a 90 degree lag, band $code"
set mcycles 80
set deck [nbm::model_deck $dir settle_model $hdr $fitfile -period $T -delay $delay -tstep 0.5p \
    -tstop [expr {0.5e-9 + $mcycles*$T}] -logic fixed -code $code -trim $trim -preset 0 -run 1 -rq 1 \
    -rqfall $release -en 1 -m4 1 -ic $vc0]
nbm::readback $deck
set events [dict get [nbm::model_run $deck] events]
set model_pairs [nbm::model_phase_errors [nbm::model_edges [dict get $events xdll.tb8]] \
    [nbm::model_edges [dict get $events xdll.tb0r]]]
set model_errors {}
foreach {t e} $model_pairs { lappend model_errors $e }
lassign [loopan::settling $model_errors $window 2e-12] model_settle model_final
if {$model_settle + $window > [llength $model_errors]} { error "settle_model: not settled in $mcycles cycles" }
puts "model_settle_cycles = $model_settle"
puts [format "model_final_error_ps = %.3f" [expr {$model_final*1e12}]]

# ---- whole transistor loop from the lag ----
# Sized from the model's settling with the final window and a margin to spare; run again,
# longer, until the transistors settle with the window to spare and the error no longer
# drifts across it.
set cycles [expr {min(300, max(36, $model_settle + $window + 5))}]
while 1 {
    nbm::step "whole transistor loop from a 90 degree lag, band $code, $cycles cycles"
    nbm::loop_run $dir $hdr $cells loop_lag $T $code $trim $vc0 $cycles
    set result [loopan::analyse [file join $dir loop_lag.dat] $T $vdd $window]
    set settle [dict get $result settle]
    set drift [dict get $result drift]
    if {$settle + $window <= [dict get $result cycles] && abs($drift) <= $drift_limit} { break }
    if {$cycles >= 300} {
        error [format "loop_lag: settled at cycle %d, drift %.3f ps over the last %d, in %d cycles" \
            $settle [expr {$drift*1e12}] $window $cycles]
    }
    set next [expr {min(300, max($settle + $window + 10, int(1.5*$cycles)))}]
    puts [format "loop_lag: settled at cycle %d, drift %.3f ps over the last %d cycles; rerun with %d cycles" \
        $settle [expr {$drift*1e12}] $window $next]
    set cycles $next
}
puts "settle_run: whole transistor loop, 90 degree lag, $cycles cycles"
puts "settle_cycles = $settle"
puts [format "final_drift_ps = %.3f" [expr {$drift*1e12}]]
puts [format "static_error_ps = %.3f" [expr {[dict get $result static]*1e12}]]
puts [format "spur_dbc = %.2f" [dict get $result spur]]
puts [format "edges_per_cycle = %.3f" [dict get $result edges]]
puts "lockdet_in_window = [dict get $result inwin]"
puts "lockdet_samples = [dict get $result samples]"
puts [format "spacing_systematic_ps = %.3f" [expr {[dict get $result spacing]*1e12}]]
puts [format "vc_last = %.4f" [dict get $result vc_last]]
puts [format "power_mw = %.4f" [dict get $result power]]

# ---- model against the transistors ----
# Both error sequences against tb0r, keyed by reference edge; from the first edge after the
# PFD's release to the transistors' settling, in % of the transistors' error at that edge.
set tr [loopan::by_edge [dict get $result ref_errors] $delay $T]
set model [loopan::by_edge $model_pairs $delay $T]
set first [expr {int(ceil(($release - $delay)/$T))}]
while {![dict exists $tr $first]} {
    incr first
    if {$first > 20} { error "model error: no transistor error after the release" }
}
set last [lindex [lsort -integer [dict keys $tr]] [expr {min($settle, [dict size $tr] - 1)}]]
lassign [loopan::model_error $model $tr $first $last] pct at
puts [format "initial_error_ps = %.2f" [expr {[dict get $tr $first]*1e12}]]
puts "model_error_edges = $first-$last"
puts "model_error_edge = $at"
puts [format "model_error_pct = %.2f" $pct]
puts "runtime_s = [expr {[clock seconds] - $started}]"
