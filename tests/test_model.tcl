# test_model.tcl  Known-answer tests of the model measurements
# ==============================================================================
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts modellib.tcl]
set cases [file join $here cases]

source [file join $here testlib.tcl]

# ---- events ----
set ev [nbm::model_vcd [file join $cases model_events_vcd.txt]]
set ref [nbm::model_edges [dict get $ev xdll.tb0r]]
set fb [nbm::model_edges [dict get $ev xdll.tb8]]
check vcd_edges_ref [expr {[llength $ref] == 4 && [near [lindex $ref 0] 1e-9 1e-15] && [near [lindex $ref 3] 4e-9 1e-15]}] $ref
check vcd_edges_fb [expr {[llength $fb] == 2 && [near [lindex $fb 1] 3.015e-9 1e-15]}] $fb
check vcd_edges_falling [near [lindex [nbm::model_edges [dict get $ev xdll.tb8] -1] 0] 2.49e-9 1e-15]
check vcd_missing [fails {nbm::model_vcd [file join $cases model_absent.vcd]}]
check vcd_garbled [fails {nbm::model_vcd [file join $cases model_garbled_vcd.txt]}]
check vcd_unknown_value [fails {nbm::model_vcd [file join $cases model_unknown_vcd.txt]}]
check vcd_no_timescale [fails {nbm::model_vcd [file join $cases model_notimescale_vcd.txt]}]
check edges_not_events [fails {nbm::model_edges {1e-9 1 2e-9 x}}]

# ---- phase error: tb8 early by 10 ps, then late by 15 ps ----
set e [nbm::model_phase_errors $fb $ref]
check phase_error_early [near [lindex $e 1] -10e-12 1e-16] $e
check phase_error_late [near [lindex $e 3] 15e-12 1e-16] $e
set swapped [nbm::model_phase_errors $ref $fb]
check phase_error_swapped_sign [near [lindex $swapped 3] 10e-12 1e-16] $swapped
check phase_error_few_edges [fails {nbm::model_phase_errors $fb {1e-9}}]

# ---- levels, buses, lock time ----
check bus_value [expr {[nbm::model_bus $ev {q_locked xdll.tb0r} 4.1e-9] == 3}]
check bus_missing_bit [fails {nbm::model_bus $ev {q_locked q_absent} 4.1e-9}]
check cycles_to_lock [near [nbm::model_cycles_to [dict get $ev q_locked] 2e-9 1e-9] 2.0 1e-9]
check cycles_to_none [expr {[nbm::model_cycles_to [dict get $ev q_locked] 4.5e-9 1e-9] eq ""}]

# ---- bandwidth of a first-order loop ----
# e(n) = e0 before the step, -delta at the step, then the line's answer beta (1-beta)^(n-1)
# delta. |H| = 1/sqrt(2) at cos w = 1 - beta^2/(2 (1 - beta)).
proc first_order {beta delta e0 fref} {
    set T [expr {1.0/$fref}]
    set out {}
    for {set n 0} {$n < 20} {incr n} { lappend out [expr {$n*$T}] $e0 }
    lappend out [expr {20*$T}] [expr {$e0 - $delta}]
    for {set n 1} {$n <= 80} {incr n} {
        lappend out [expr {(20 + $n)*$T}] [expr {$e0 + $beta*pow(1 - $beta, $n - 1)*$delta}]
    }
    return $out
}
proc exact {beta fref} {
    return [expr {acos(1 - $beta*$beta/(2*(1 - $beta)))*$fref/(2*acos(-1))}]
}
foreach {beta fref} {0.25 1e9 0.125 1e9 0.25 600e6} {
    set bw [nbm::model_bandwidth [first_order $beta 80e-12 2e-12 $fref] [expr {19.5/$fref}] 80e-12 $fref 64]
    check bw_first_order_${beta}_$fref [near $bw [exact $beta $fref] [expr {0.01*[exact $beta $fref]}]] "$bw [exact $beta $fref]"
}
set bw_negative [nbm::model_bandwidth [first_order 0.25 -80e-12 0 1e9] 19.5e-9 -80e-12 1e9]
check bw_negative_step [near $bw_negative [exact 0.25 1e9] [expr {0.01*[exact 0.25 1e9]}]] $bw_negative
check bw_wrong_sign [fails {nbm::model_bandwidth [first_order 0.25 80e-12 0 1e9] 19.5e-9 -80e-12 1e9}]
check bw_zero_step [fails {nbm::model_bandwidth [first_order 0.25 80e-12 0 1e9] 19.5e-9 0 1e9}]
check bw_short [fails {nbm::model_bandwidth [lrange [first_order 0.25 80e-12 0 1e9] 0 80] 19.5e-9 80e-12 1e9}]
check bw_no_settling [fails {nbm::model_bandwidth [first_order 1.9 80e-12 0 1e9] 19.5e-9 80e-12 1e9}]

# ---- worst of a set, both orders ----
check worst_max_ab [expr {[nbm::model_worst {a 40.0 b 55.0}] eq {b 55.0}}]
check worst_max_ba [expr {[nbm::model_worst {b 55.0 a 40.0}] eq {b 55.0}}]
check worst_min_ab [expr {[nbm::model_worst {a 40.0 b 55.0} min] eq {a 40.0}}]
check worst_min_ba [expr {[nbm::model_worst {b 55.0 a 40.0} min] eq {a 40.0}}]
check worst_missing [fails {nbm::model_worst {a 40.0 b {}}}]

# ---- fit file, band and reference ----
set fit [nbm::model_fitvalues [file join $here .. model fit_default.spice]]
check band_1000 [expr {[nbm::model_band $fit 1e-9] == 8}]
check band_1200 [expr {[nbm::model_band $fit [expr {1/1200e6}]] == 9}]
check band_600 [expr {[nbm::model_band $fit [expr {1/600e6}]] == 5}]
check band_none [expr {[nbm::model_band $fit 0.2e-9] eq ""}]
check fit_missing_kappa [fails {nbm::model_fitvalues [file join $cases model_fit_nokappa.spice]}]
check fit_missing_file [fails {nbm::model_fitvalues [file join $cases model_fit_absent.spice]}]
set pwl [nbm::model_refpwl {1e-9 2e-9 3e-9} 0.4]
set points [regexp -all -inline {\S+} [string range $pwl 4 end-1]]
set fall [expr {([lindex $points 6] + [lindex $points 8])/2}]
check refpwl_high_time [expr {[near $fall 1.4e-9 1e-15] && [lindex $points 9] == 0}] $pwl
check refpwl_too_close [fails {nbm::model_refpwl {1e-9 1.01e-9 2e-9} 0.5}]
set table [nbm::model_trim_table]
check trim_table [expr {[llength $table] == 16 && [tcl::mathfunc::max {*}$table] <= 7}] $table

# ---- deck writer ----
set scratch [file join $here .. run tests model]
file delete -force $scratch
file mkdir $scratch
set hdr [nbm::write [file join $scratch header.spice] ".param vdd=0.7 rfac=1 cfac=1 wfac=1\n"]
set fitfile [file join $here .. model fit_default.spice]
set deck [nbm::slurp [nbm::model_deck $scratch fixed $hdr $fitfile -code 11 -trim 6 -preset 0 -rqfall 3n]]
check deck_code_bits [expr {[string match "*vc0 c0 0 {vdd}*" $deck] && [string match "*vc2 c2 0 0\n*" $deck]
    && [string match "*vc3 c3 0 {vdd}*" $deck]}]
check deck_trim_bits [expr {[string match "*vtrim0 trim0 0 0\n*" $deck] && [string match "*vtrim2 trim2 0 {vdd}*" $deck]}]
set rq [regexp -inline {vrq rq 0 pwl\(0 \{vdd\} (\S+) \{vdd\} (\S+) 0\)} $deck]
check deck_rq_release [expr {[llength $rq] == 3 && [near [lindex $rq 2] 3e-9 1e-15] && [lindex $rq 1] < [lindex $rq 2]}] $rq
check deck_unknown_option [fails {nbm::model_deck $scratch bad $hdr $fitfile -cod 11}]
check deck_rtl_without_vvp [fails {nbm::model_deck $scratch bad $hdr $fitfile -logic rtl}]
check deck_missing_fit [fails {nbm::model_deck $scratch bad $hdr [file join $cases model_fit_absent.spice]}]
check deck_stop_fixed [fails {nbm::model_deck $scratch bad $hdr $fitfile -stop_on locked}]

finish model
