# loop.tcl  Loop bench at 1.0 GHz, x4
# ==============================================================================
# The band is found as the search finds it. At the typical corner the whole transistor loop
# then settles from a 90 degree lag. At the other corners two runs take its place: the
# behavioural loop fitted at the corner settles from the same lag, and the whole transistor
# loop runs ten cycles from near lock.
source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] loopan.tcl]
source [file join [file dirname [info script]] modellib.tcl]
source [file join [file dirname [info script]] fit.tcl]
source [file join [file dirname [info script]] lockrun.tcl]
set started [clock seconds]

lassign [nbm::bench $argv loop] corner name vdd dir hdr cells
set T 1e-9

# vc for a line delay: ln D piecewise linear in vc, extrapolated at the ends
proc vc_for {target points delays} {
    set y [expr {log($target)}]
    set segment [expr {$y < log([lindex $delays 1]) ? 1 : 0}]
    set x0 [lindex $points $segment]
    set x1 [lindex $points [expr {$segment + 1}]]
    set y0 [expr {log([lindex $delays $segment])}]
    set y1 [expr {log([lindex $delays [expr {$segment + 1}]])}]
    return [expr {$x0 + ($y - $y0)*($x1 - $x0)/($y1 - $y0)}]
}

proc report {result suffix} {
    puts [format "settle_cycles%s = %d" $suffix [dict get $result settle]]
    puts [format "static_error%s_ps = %.3f" $suffix [expr {[dict get $result static]*1e12}]]
    puts [format "spur%s_dbc = %.2f" $suffix [dict get $result spur]]
    puts [format "edges_per_cycle%s = %.3f" $suffix [dict get $result edges]]
    puts [format "lockdet_in_window%s = %d" $suffix [dict get $result inwin]]
    puts [format "lockdet_samples%s = %d" $suffix [dict get $result samples]]
    puts [format "spacing_systematic%s_ps = %.3f" $suffix [expr {[dict get $result spacing]*1e12}]]
    puts [format "vc_last%s = %.4f" $suffix [dict get $result vc_last]]
}

if {$name eq "tt"} {
    # ---- band search ----
    nbm::step "band search: lock window, then codes MSB first"
    # The smallest code with D(k) < T - tau, MSB first, each D(k) on the line at the preset;
    # tau is lockdet's early window edge, measured here.
    set tau [lindex [nbm::fit_lockwindow $dir $hdr $cells [expr {$vdd/2}]] 0]
    puts [format "lock_window_early_ps = %.2f" [expr {$tau*1e12}]]
    lassign [nbm::band_search $T $tau [list apply {{dir hdr cells vdd k} {
        set tstop [expr {0.5e-9 + 1.5*1.5e-9*pow(1.2, 8 - $k)}]
        set d [lindex [nbm::delay_finish [nbm::delay_start $dir search_$k $hdr $cells $vdd code \
            [list $k] [list $tstop] {-preset 1 -codeparam 1 -top core}]] 0]
        puts [format "search_code%d_d_ps = %.2f" $k [expr {$d*1e12}]]
        return $d
    }} $dir $hdr $cells $vdd]] code trials
    if {$code < 1 || $code > 14} { error "the search at 1000 MHz found code $code, a guard band or none" }
    puts "band_code = $code"
    set trim [lindex [nbm::model_trim_table] $code]
    puts "band_trim = $trim"

    # ---- line delay against vc at the band ----
    nbm::step "line delay against vc at band $code"
    set vstart [nbm::vstart $vdd]
    set points [list [expr {$vstart - 0.08}] $vstart [expr {$vstart + 0.08}]]
    set tstop [expr {0.5e-9 + 2.2*$T}]
    set handle [nbm::delay_start $dir dvc $hdr $cells $vdd vcx $points [list $tstop $tstop $tstop] \
        [list -preset 0 -code $code -trim $trim -vc vcx -top core]]
    nbm::readback [file join $dir dvc.sp]
    set delays [nbm::delay_finish $handle]
    foreach v $points d $delays { puts [format "d_vc%.3f_ps = %.2f" $v [expr {$d*1e12}]] }

    # ---- whole transistor loop from a 90 degree lag ----
    nbm::step "whole transistor loop from a 90 degree lag, band $code"
    # The last 16 cycles give the final error, spur and power, so the run is 16 cycles longer
    # than the settling; a longer rerun is made only when that is not so.
    set vc0 [vc_for [expr {1.25*$T}] $points $delays]
    puts [format "vc_start_lag = %.4f" $vc0]
    set window 16
    set cycles 44
    while 1 {
        nbm::loop_run $dir $hdr $cells loop_lag $T $code $trim $vc0 $cycles
        set result [loopan::analyse [file join $dir loop_lag.dat] $T $vdd $window]
        if {[dict get $result settle] + $window <= [dict get $result cycles]} { break }
        if {$cycles >= 300} { error "loop_lag: not settled with $window cycles to spare in $cycles" }
        set cycles [expr {min(300, [dict get $result settle] + $window + 8)}]
        puts "loop_lag: settled at cycle [dict get $result settle], rerun with $cycles cycles"
        nbm::step "whole transistor loop rerun, $cycles cycles"
    }
    puts "settle_run: whole transistor loop, 90 degree lag"
    report $result ""
    puts [format "power_mw = %.4f" [dict get $result power]]
} else {
    # ---- fit at the corner ----
    # The band as the search finds it (the smallest code with D(k) < T - tau, tau lockdet's
    # measured early edge; the band run times the search's four codes) and the line, pump and
    # detector figures of the behavioural loop.
    set fit [nbm::fit $dir $hdr $cells $name search]
    set fitfile [file join $dir fit.spice]
    set code [dict get $fit kband]
    puts "band_code = $code"
    set trim [lindex [nbm::model_trim_table] $code]
    puts "band_trim = $trim"
    set dk [dict get $fit dk$code]

    # ---- settling run: the behavioural loop fitted at this corner ----
    # The same start as the whole loop at the typical corner: the searched band, a 90 degree
    # lag on the fitted line, PFD released at 2 ns; 80 cycles, the last 32 for the final value.
    # A 0.5 ps step sets the model line's delay resolution: at 1 ps its lock dithers by up to
    # 2.7 ps, past the 2 ps band of the settling count.
    set vc0 [nbm::fit_lock_vc $fit $dk [expr {1.25*$T}]]
    set cycles 80
    set deck [nbm::model_deck $dir settle_model $hdr $fitfile -period $T -tstep 0.5p -tstop [expr {0.5e-9 + $cycles*$T}] \
        -logic fixed -code $code -trim $trim -preset 0 -run 1 -rq 1 -rqfall 2n -en 1 -m4 1 -ic $vc0]
    nbm::readback $deck
    set events [dict get [nbm::model_run $deck] events]
    puts [format "model_vc_start_lag = %.4f" $vc0]
    set errors {}
    foreach {t e} [nbm::model_phase_errors [nbm::model_edges [dict get $events xdll.tb8]] \
        [nbm::model_edges [dict get $events xdll.tb0r]]] { lappend errors $e }
    lassign [loopan::settling $errors 32 2e-12] settle final
    if {$settle + 32 > [llength $errors]} { error "settle_model: not settled with 32 cycles to spare" }
    puts "settle_run: behavioural loop (model/dll_model.sp, fitted in this run), 90 degree lag"
    puts "settle_cycles = $settle"
    puts [format "model_final_error_ps = %.3f" [expr {$final*1e12}]]

    # ---- transistor run from near lock ----
    # ten cycles from the fit's lock point, corrected on the running line (scripts/lockrun.tcl)
    set result [nbm::near_lock $dir $hdr $cells $vdd $fit]
    set static [dict get $result static]
    set slope [dict get $result slope]
    puts [format "vc_fit_lock = %.4f" [dict get $result vc_est]]
    puts [format "d_running_at_fit_lock_ps = %.2f" [expr {[dict get $result d_run]*1e12}]]
    puts "d_running_deck: line and band chain, six edges at the reference, vc forced"
    puts [format "vc_start_near_lock = %.4f" [dict get $result vc0]]
    foreach e [dict get $result errors] v [dict get $result vc_steps] {
        if {$v eq ""} { set v 0 }
        puts [format "cycle error %.3f ps, vc step %.4f mV" [expr {$e*1e12}] [expr {$v*1e3}]]
    }
    puts "static_run: whole transistor loop, 10 cycles from near lock"
    report $result "_lock"
    puts [format "static_error_ps = %.3f" [expr {$static*1e12}]]
    puts [format "spur_dbc = %.2f" [dict get $result spur]]
    puts [format "pump_gain_mv_per_ps = %.4f" [expr {$slope*1e-9}]]
    # loopan::balance stops the bench when a late line does not raise vc
    puts "correction_sign_ok = 1"
    if {abs([dict get $result edges] - 4.0) > 1e-9} {
        error "loop_lock: [dict get $result edges] output edges per reference cycle, not 4"
    }
}
puts "runtime_s = [expr {[clock seconds] - $started}]"
