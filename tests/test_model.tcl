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

# ---- the model bench's reference grid (nbm::model_grid, as scripts/model.tcl builds it) ----
# Both ends of the range lie on it, exactly, in the band the search picks there; every window
# end 2 % inside its window (held to the range) is there too, and no point is there twice.
proc old_grid {fit} {
    set tau [dict get $fit twe]
    set tmin [expr {1/1200e6}]
    set tmax [expr {1/600e6}]
    set grid {}
    for {set k 1} {$k < 16} {incr k} {
        set low [expr {[dict get $fit dk$k] + $tau}]
        set high [expr {[dict get $fit dk[expr {$k - 1}]] + $tau}]
        if {$high < $tmin || $low > $tmax} { continue }
        foreach T [list [expr {min($tmax, max($tmin, $low*1.02))}] [expr {min($tmax, max($tmin, $high*0.98))}]] {
            if {[lsearch -exact $grid [list $k $T]] < 0} { lappend grid [list $k $T] }
        }
    }
    return $grid
}
foreach name {default tt ss_hot ss_cold ff_hot ff_cold} {
    set gfit [nbm::model_fitvalues [file join $here .. model fit_$name.spice]]
    set grid [nbm::model_grid $gfit]
    foreach mhz {600 1200} {
        set T [expr {1.0/($mhz*1e6)}]
        set k [nbm::model_band $gfit $T]
        check grid_${name}_holds_$mhz [expr {$k ne "" && [lsearch -exact $grid [list $k $T]] >= 0}] $grid
    }
    check grid_${name}_no_duplicate [expr {[llength [lsort -unique $grid]] == [llength $grid]}] $grid
    set old [old_grid $gfit]
    set kept [expr {[lrange $grid 0 [llength $old]-1] eq $old}]
    check grid_${name}_window_ends_kept [expr {$kept && [llength $grid] <= [llength $old] + 2}] $grid
    set inside 1
    foreach point $grid {
        lassign $point k T
        if {$T < 1/1200e6 || $T > 1/600e6 || !([dict get $gfit dk$k] < $T - [dict get $gfit twe])} { set inside 0 }
    }
    check grid_${name}_in_range_and_band $inside $grid
}
# ss_hot's window ends stop at 611.92 MHz: 600 MHz is the one point added, in band 7
set gfit [nbm::model_fitvalues [file join $here .. model fit_ss_hot.spice]]
set grid [nbm::model_grid $gfit]
check grid_ss_hot_adds_600 [expr {[llength $grid] == [llength [old_grid $gfit]] + 1
    && [lindex $grid end] eq [list 7 [expr {1/600e6}]]}] $grid
# ss_hot's 600 MHz lies 0.05 % of the period inside band 7's window, next to band 6's: a pair
check pair_ss_hot_600 [expr {[nbm::model_pair $gfit 7 [expr {1/600e6}]] == 6}]
check pair_ss_hot_1200_none [expr {[nbm::model_pair $gfit 11 [expr {1/1200e6}]] eq ""}]
set T [expr {1.005*([dict get $gfit dk9] + [dict get $gfit twe])}]
check pair_below_boundary [expr {[nbm::model_pair $gfit 9 $T] == 10 && [nbm::model_pair $gfit 9 $T 0.004] eq ""}]
check grid_other_range [expr {[lsearch -exact [nbm::model_grid $gfit 700e6 1100e6] [list 10 [expr {1/1100e6}]]] >= 0}]
set none $gfit
for {set k 0} {$k < 16} {incr k} { dict set none dk$k [expr {[dict get $gfit dk$k] + 0.5e-9}] }
check grid_end_unserved [fails {nbm::model_grid $none}]
check grid_empty_range [fails {nbm::model_grid $gfit 1200e6 600e6}]

set pwl [nbm::model_refpwl {1e-9 2e-9 3e-9} 0.4]
set points [regexp -all -inline {\S+} [string range $pwl 4 end-1]]
set fall [expr {([lindex $points 6] + [lindex $points 8])/2}]
check refpwl_high_time [expr {[near $fall 1.4e-9 1e-15] && [lindex $points 9] == 0}] $pwl
check refpwl_too_close [fails {nbm::model_refpwl {1e-9 1.01e-9 2e-9} 0.5}]
set table [nbm::model_trim_table]
check trim_table [expr {[llength $table] == 16 && [tcl::mathfunc::max {*}$table] <= 7}] $table

# ---- output clock: rises a period, half periods ----
# x4 for periods 0-9, x2 for 10-19, x4 for 20-29 at T = 1 ns: rises at dout + i T/4 (or i T/2),
# high for half the spacing. Bounds sit half an x4 spacing after each period's first rise.
proc output_clock {modes {T 1e-9} {dout 70e-12}} {
    set out {0 0}
    set n 0
    foreach mode $modes {
        set spacing [expr {$mode == 4 ? $T/4 : $T/2}]
        for {set i 0} {$i < $mode} {incr i} {
            set t [expr {$n*$T + $dout + $i*$spacing}]
            lappend out $t 1 [expr {$t + $spacing/2}] 0
        }
        incr n
    }
    return $out
}
set T 1e-9
set bounds {}
for {set n 0} {$n <= 30} {incr n} { lappend bounds [expr {$n*$T + 70e-12 + $T/8}] }
set spans [list [list 0 [expr {10*$T}] 4] [list [expr {10*$T}] [expr {20*$T}] 2] [list [expr {20*$T}] [expr {31*$T}] 4]]
set halfspan [list [list [expr {0.5*$T}] [expr {31*$T}]]]
set limit [expr {0.45*$T/4}]
set modes [concat [lrepeat 10 4] [lrepeat 10 2] [lrepeat 11 4]]

check rise_counts [expr {[nbm::model_rise_counts {0.1e-9 0.35e-9 0.6e-9 0.85e-9 1.1e-9 1.6e-9} {0 1e-9 2e-9}] eq {4 2}}]
check rise_counts_on_bound [expr {[nbm::model_rise_counts {1e-9} {0 1e-9 2e-9}] eq {0 1}}]
check rise_counts_one_bound [fails {nbm::model_rise_counts {0.1e-9} {0}}]
check rise_counts_unordered [fails {nbm::model_rise_counts {0.1e-9} {0 2e-9 1e-9}}]
check rise_counts_garbled [fails {nbm::model_rise_counts {0.1e-9 x} {0 1e-9}}]

set halves [nbm::model_half_times {0 0 1e-9 1 1.125e-9 0 1.25e-9 1 1.25e-9 1 1.3e-9 0 2e-9 1} 0.5e-9 2e-9]
check half_times_count [expr {[llength $halves] == 12}] $halves
check half_times_levels [expr {[lmap {t v d} $halves {set v}] eq {1 0 1 0}}] $halves
check half_times_short [near [lindex $halves 8] 50e-12 1e-16] $halves
check half_times_low [near [lindex $halves 11] 700e-12 1e-16] $halves
check half_times_garbled [fails {nbm::model_half_times {0 0 1e-9 x} 0 2e-9}]

set good [nbm::model_output_check [output_clock $modes] $bounds $spans $halfspan $limit]
check output_windows [expr {[dict get $good windows] == 28}] $good
check output_no_miss [expr {[dict get $good count_misses] == 0 && [dict get $good short_halves] == 0}] $good
check output_min_half [near [dict get $good min_half] 125e-12 1e-16] $good

# a combiner held at x4, and one held at x2
set held [nbm::model_output_check [output_clock [lrepeat 31 4]] $bounds $spans $halfspan $limit]
check output_held_x4 [expr {[dict get $held count_misses] == 9 && [dict get $held short_halves] == 0}] $held
set held [nbm::model_output_check [output_clock [lrepeat 31 2]] $bounds $spans $halfspan $limit]
check output_held_x2 [expr {[dict get $held count_misses] == 19}] $held

# a 20 ps runt 50 ps after the first x2 pulse (one rise too many, a 50 ps low and the runt
# itself short), and an output that stops
set runt [output_clock $modes]
set t [expr {10*$T + 70e-12 + $T/4 + 50e-12}]
set runt [concat [lrange $runt 0 165] [list $t 1 [expr {$t + 20e-12}] 0] [lrange $runt 166 end]]
set result [nbm::model_output_check $runt $bounds $spans $halfspan $limit]
check output_runt [expr {[dict get $result count_misses] == 1 && [dict get $result short_halves] == 2
    && [near [dict get $result min_half] 20e-12 1e-16]}] $result
set stopped [nbm::model_output_check {0 0 1e-9 1 1.1e-9 0} $bounds $spans [list [list 5e-9 30e-9]] $limit]
check output_stopped [expr {[dict get $stopped count_misses] == 28 && [dict get $stopped short_halves] == 1}] $stopped

check output_garbled [fails {nbm::model_output_check {0 0 1e-9 z} $bounds $spans $halfspan $limit}]
check output_no_window [fails {nbm::model_output_check [output_clock $modes] $bounds {{0 1e-10 4}} $halfspan $limit}]
check output_no_count [fails {nbm::model_output_check [output_clock $modes] $bounds {{0 10e-9 four}} $halfspan $limit}]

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

# ---- mode switch on clk_out, the product model and a copy held at x4 ----
# Fixed logic from the lock point of band 8 at 1.0 GHz: x2 at 20 ns, x4 again at 40 ns. The
# copy's mode flop takes a high input in place of m4, so its combiner never leaves x4.
source [file join $here .. scripts fit.tcl]
nbm::spiceinit
set fit [nbm::model_fitvalues $fitfile]
set vc [format %.5f [expr {[dict get $fit vst] + [nbm::fit_vlock [dict get $fit dk8] [dict get $fit kap1] [dict get $fit kap2] 1e-9]}]]
set held_model [file join $scratch dll_model_held_x4.sp]
set text [nbm::slurp [file join $here .. model dll_model.sp]]
check held_copy_written [expr {[regsub {\namode(\s+)m4d } $text "\namode\\1one " text] == 1}]
nbm::write $held_model $text
set spans [list {8e-9 18e-9 4} {24e-9 38e-9 2} {44e-9 60e-9 4}]
foreach {tag model} [list product {} held_x4 $held_model] {
    set options [list -code 8 -trim [lindex [nbm::model_trim_table] 8] -preset 0 -rqfall 3n -ic $vc -en 1 \
        -m4 {0 1 20n 0 40n 1} -tstep 2p -tstop 60n]
    if {$model ne ""} { lappend options -model $model }
    set deck [nbm::model_output_deck $scratch modesw_$tag $hdr $fitfile {*}$options]
    set events [dict get [nbm::model_run $deck] events]
    set bounds [lmap t [nbm::model_edges [dict get $events xdll.tb0r]] {expr {$t + [dict get $fit dout] + 1e-9/8}}]
    set modesw($tag) [nbm::model_output_check [dict get $events clk_out_d] $bounds $spans {{8e-9 60e-9}} 112.5e-12]
}
check modesw_product [expr {[dict get $modesw(product) count_misses] == 0 && [dict get $modesw(product) short_halves] == 0
    && [dict get $modesw(product) windows] >= 35}] $modesw(product)
check modesw_held_x4 [expr {[dict get $modesw(held_x4) count_misses] >= 12}] $modesw(held_x4)
set text [nbm::slurp [file join $scratch modesw_held_x4.sp]]
check output_deck_probe [expr {[regexp {\neprvcd [^\n]* clk_out_d > modesw_held_x4\.vcd\n} $text]
    && [string first ".include [file normalize $held_model]\n" $text] >= 0 && [string first dll_model.sp\n $text] < 0}]
check output_deck_missing_model [fails {nbm::model_output_deck $scratch bad $hdr $fitfile -model [file join $cases model_absent.sp]}]

# ---- clk_out's two edge delays at 1.2 GHz ----
# Fit copies whose dout_fall is dout (matched) and dout - 12.4 ps, the set-to-reset gap of the
# combiner before its edges were matched. At 1.2 GHz the 45 % limit lies 10.4 ps from 50 %.
set T12 [expr {1.0/1.2e9}]
set k12 [nbm::model_band $fit $T12]
set vc12 [format %.5f [expr {[dict get $fit vst] + [nbm::fit_vlock [dict get $fit dk$k12] [dict get $fit kap1] [dict get $fit kap2] $T12]}]]
set base [nbm::slurp $fitfile]
foreach {tag gap} {matched 0 apart 12.4e-12} {
    set copy [file join $scratch fit_$tag.spice]
    set text $base
    check edges_${tag}_written [regsub {dout_fall\s*=\s*\S+} $text "dout_fall = [expr {[dict get $fit dout] - $gap}]" text]
    nbm::write $copy $text
    set deck [nbm::model_output_deck $scratch edges_$tag $hdr $copy -code $k12 -trim [lindex [nbm::model_trim_table] $k12] \
        -preset 0 -period $T12 -rqfall 3n -ic $vc12 -en 1 -m4 {0 1 20n 0 40n 1} -tstep 2p -tstop 60n]
    set events [dict get [nbm::model_run $deck] events]
    set bounds [lmap t [nbm::model_edges [dict get $events xdll.tb0r]] {expr {$t + [dict get $fit dout] + $T12/8}}]
    set edges($tag) [nbm::model_output_check [dict get $events clk_out_d] $bounds $spans {{8e-9 60e-9}} [expr {0.45*$T12/4}]]
}
check edges_matched_halves [expr {[dict get $edges(matched) short_halves] == 0}] $edges(matched)
check edges_apart_short_halves [expr {[dict get $edges(apart) short_halves] > 0}] $edges(apart)

finish model
