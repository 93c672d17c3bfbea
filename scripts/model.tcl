# model.tcl  Model bench: fit, cold starts, bandwidth, mode switch
# ==============================================================================
# tclsh scripts/model.tcl [CORNER] [-fit FILE]
# Under signoff the fit is always measured; -fit runs the model on a stored fit file.

source [file join [file dirname [info script]] modellib.tcl]

set started [clock seconds]
set options [dict merge {-fit {}} [lrange $argv 1 end]]
lassign [nbm::bench $argv model/%c] corner name vdd dir hdr cells
set failures {}
set missing {}

proc figure {key value {format %.4g}} { puts "$key = [format $format $value]" }

# ---- fit ----
source [file join $nbm::root scripts fit.tcl]
if {[dict get $options -fit] ne "" && ![info exists ::env(SIGNOFF_DIR)]} {
    set fitfile [file normalize [dict get $options -fit]]
    puts stderr "model: the run uses the stored fit $fitfile"
} else {
    nbm::fit $dir $hdr $cells $name
    set fitfile [file join $dir fit.spice]
}
set fit [nbm::model_fitvalues $fitfile]
set tau [dict get $fit twe]
set cloop [expr {[nbm::num [dict get [nbm::dllparams] cloop]]*[dict get $corner cfac]}]
foreach k {kap1 kap2} { figure model_$k [dict get $fit $k] }
figure model_qcp_fc [expr {[dict get $fit qcp]*1e15}]
figure model_tv2i_ps [expr {[dict get $fit tv2i]*1e12}]
figure model_pole_1g_ps [expr {[nbm::model_pole $fit 1e-9]*1e12}]
figure model_twe_ps [expr {$tau*1e12}]

# ---- grid: both window ends of every band that serves 600-1200 MHz ----
# Band k takes T with D(k) < T - tau <= D(k-1); each end is taken 2 % inside its window. Both
# ends of the range, 600 and 1200 MHz exactly, follow in the band the search picks there, where
# they are not already points (nbm::model_grid).
set tmin [expr {1/1200e6}]
set tmax [expr {1/600e6}]
set grid [nbm::model_grid $fit 600e6 1200e6]
foreach k [lsort -integer -unique [lmap point $grid {lindex $point 0}]] {
    figure model_dk${k}_ps [expr {[dict get $fit dk$k]*1e12}] %.1f
}
set i 0
foreach point $grid {
    lassign $point k T
    figure ref${i}_mhz [expr {1e-6/$T}] %.2f
    figure ref${i}_band $k %d
    incr i
}

# ---- band edges: 0.4 % past the boundary D(k-1) + tau of every adjacent pair ----
# Both bands serve a reference near the boundary, so the search may pick either. The model's own
# decision lies 0.3-0.5 % of the period past the fitted boundary (tt), so the point is taken there.
set edge_points {}
for {set k 1} {$k < 16} {incr k} {
    set boundary [expr {[dict get $fit dk[expr {$k - 1}]] + $tau}]
    if {$boundary < $tmin || $boundary > $tmax} { continue }
    foreach {label factor} {long 1.004} {
        lappend edge_points [list edge${k}_$label $k [expr {$boundary*$factor}]]
    }
}
if {[llength $edge_points] == 0} { error "model: no band boundary in 600-1200 MHz" }
foreach point $edge_points {
    lassign $point tag k T
    figure ${tag}_mhz [expr {1e-6/$T}] %.2f
}

# ---- runs, two at a time ----
# An 8 ps step for the runs with the sequencer: they count cycles and check codes, and each step
# is a hand-off to Icarus. The bandwidth runs below keep 1 ps.
set vvp [nbm::model_compile $dir]
set rtl [list -logic rtl -vvp $vvp -rst_release 2n -tstep 8p]
set release 2e-9

proc run_all {dir hdr fit jobs} {
    set results {}
    while {[llength $jobs]} {
        set batch [lrange $jobs 0 1]
        set jobs [lrange $jobs 2 end]
        set handles {}
        foreach job $batch {
            lassign $job tag options writer
            if {$writer eq ""} { set writer nbm::model_deck }
            set deck [$writer $dir $tag $hdr $fit {*}$options]
            lappend handles $tag [nbm::model_start $deck]
        }
        foreach {tag handle} $handles {
            dict set results $tag [nbm::model_finish $handle]
        }
    }
    return $results
}

# Cold start at every grid point in x4; then the checks of the cold-start list. The mode reaches
# only the combiner, so x2 cold starts repeat these to the cycle (every grid point at the five
# corners in the clean-clone CI run of 6ce1d30); the mode-switch run covers x2 on clk_out.
set modes {1}
set jobs {}
set i 0
foreach point $grid {
    lassign $point k T
    foreach mode $modes {
        lappend jobs [list cold${i}_m$mode [concat $rtl [list -period $T -mode $mode -stop_on {locked failed} \
            -tstop [expr {$release + 320*$T}]]]]
    }
    incr i
}
set tmid 1e-9
lappend jobs [list duty40 [concat $rtl [list -period $tmid -duty 0.4 -stop_on {locked failed} -tstop [expr {$release + 320*$tmid}]]]]
lappend jobs [list duty60 [concat $rtl [list -period $tmid -duty 0.6 -stop_on {locked failed} -tstop [expr {$release + 320*$tmid}]]]]
set tbelow [expr {1.1*([dict get $fit dk0] + $tau)}]
set tabove [expr {0.9*([dict get $fit dk15] + $tau)}]
lappend jobs [list below [concat $rtl [list -period $tbelow -stop_on {locked failed} -tstop [expr {$release + 320*$tbelow}]]]]
lappend jobs [list above [concat $rtl [list -period $tabove -stop_on {locked failed} -tstop [expr {$release + 320*$tabove}]]]]

# loss of lock: after 300 cycles the period steps 10 % beyond the line that the band of
# 1.0 GHz reaches at a compliance edge of the pump. The fine range can span all of 600-1200 MHz,
# so the step may leave it: the slow edge is taken while the reference monitor still sees the
# reference, else the fast one.
set kmid [nbm::model_band $fit $tmid]
proc line_at {fit k vc} {
    set dv [expr {$vc - [dict get $fit vst]}]
    return [expr {[dict get $fit dk$k]*exp(-[dict get $fit kap1]*$dv - [dict get $fit kap2]*$dv*$dv)}]
}
set tnew [expr {1.1*[line_at $fit $kmid [dict get $fit vclo]]}]
if {$tnew > 0.9*[dict get $fit tlost]} { set tnew [expr {0.9*[line_at $fit $kmid [dict get $fit vchi]]}] }
if {$tnew > 0.9*[dict get $fit tlost] || $tnew < 0.4e-9} { error "model: no loss-of-lock step between 2.5 GHz and the monitor's time-out" }
figure lol_jump_mhz [expr {1e-6/$tnew}] %.1f
set tjump [expr {$release + 300*$tmid}]
set edges [concat [nbm::model_clock 0.3e-9 $tmid 300] [nbm::model_clock [expr {0.3e-9 + 300*$tmid}] $tnew 610]]
lappend jobs [list lol [concat $rtl [list -edges $edges -tstop [expr {$tjump + 600*$tnew}]]]]

# reference stop: 20 ns without edges after 300 cycles, then 1.0 GHz again
set tstop_ref [expr {0.3e-9 + 300*$tmid}]
set tresume [expr {$tstop_ref + 20e-9}]
set edges [concat [nbm::model_clock 0.3e-9 $tmid 300] [nbm::model_clock $tresume $tmid 330]]
lappend jobs [list refstop [concat $rtl [list -edges $edges -tstop [expr {$tresume + 320*$tmid}]]]]

# mode switch while locked: x4, x2 at 320 cycles, x4 at 420 cycles, with clk_out probed
# At 1.2 GHz, the top reference, clk_out's halves are shortest, so the two edge delays
# (dout, dout_fall) weigh most against the 45 % limit. The run takes a 2 ps step, because at
# 8 ps the line's taps alone move the halves by up to 9 ps against the 10.4 ps between 50 %
# and 45 %.
set tmode [expr {1.0/1.2e9}]
set tx2 [expr {$release + 320*$tmode}]
set tx4 [expr {$release + 420*$tmode}]
lappend jobs [list modesw [concat $rtl [list -tstep 2p -period $tmode -mode [list 0 1 $tx2 0 $tx4 1] \
    -tstop [expr {$release + 520*$tmode}]]] nbm::model_output_deck]

set runs [run_all $dir $hdr $fitfile $jobs]

# band edges in x4, timed on their own
# A 2 ps step resolves a point 0.4 % past a boundary, 4-6 ps of line delay. The mode
# reaches only the combiner, so x2 would repeat these runs to the cycle.
set jobs {}
foreach point $edge_points {
    lassign $point tag k T
    lappend jobs [list ${tag}_m1 [concat $rtl [list -tstep 2p -period $T -stop_on {locked failed} \
        -tstop [expr {$release + 320*$T}]]]]
}
set edge_started [clock seconds]
set runs [dict merge $runs [run_all $dir $hdr $fitfile $jobs]]
figure edge_runtime_s [expr {[clock seconds] - $edge_started}] %d

# ---- cold-start checks ----
set table [nbm::model_trim_table]
set codes {q_code0 q_code1 q_code2 q_code3}
set trims {q_trim0 q_trim1 q_trim2}

# One cold start: lock cycles (or ""), code, trim and D/T at lock.
proc cold {run T} {
    set events [dict get $run events]
    set cycles [nbm::model_cycles_to [dict get $events q_locked] 2e-9 $T]
    if {$cycles eq ""} { return [list "" "" "" ""] }
    set t [expr {2e-9 + $cycles*$T}]
    return [list $cycles [nbm::model_bus $events $::codes $t] [nbm::model_bus $events $::trims $t] \
        [expr {[dict get $run d_end]/$T}]]
}

proc check {ok name} {
    if {!$ok} {
        lappend ::failures $name
    }
}

set lock_cycles {}
set locked_at {}
set i 0
foreach point $grid {
    lassign $point k T
    foreach mode $modes {
        set tag cold${i}_m$mode
        lassign [cold [dict get $runs $tag] $T] cycles code trim ratio
        if {$cycles eq ""} {
            check 0 ${tag}_no_lock
            lappend missing $tag
            continue
        }
        figure ${tag}_lock_cycles $cycles %.1f
        figure ${tag}_code $code %d
        figure ${tag}_trim $trim %d
        figure ${tag}_d_over_t $ratio %.4f
        check [expr {$cycles <= 300}] ${tag}_lock_over_300
        # a range end within 1 % of the period of a band boundary is checked as a band edge:
        # either band of the pair, provided that its fine range holds T
        set pair [expr {$T == $tmin || $T == $tmax ? [nbm::model_pair $fit $k $T] : ""}]
        if {$pair ne "" && $code == $pair} {
            check [expr {[line_at $fit $code [dict get $fit vchi]] < $T && $T < [line_at $fit $code [dict get $fit vclo]]}] \
                ${tag}_wrong_code
        } else {
            check [expr {$code == $k}] ${tag}_wrong_code
        }
        check [expr {$trim == [lindex $table $code]}] ${tag}_wrong_trim
        check [expr {abs($ratio - 1) < 0.06}] ${tag}_harmonic
        dict set lock_cycles $tag $cycles
        if {$mode == 1} { dict set locked_at $i [list $code $trim] }
    }
    incr i
}

# band edges: lock in either band of the pair, provided that its fine range holds T
foreach point $edge_points {
    lassign $point tag k T
    set tag ${tag}_m1
    lassign [cold [dict get $runs $tag] $T] cycles code trim ratio
    if {$cycles eq ""} {
        check 0 ${tag}_no_lock
        continue
    }
    figure ${tag}_lock_cycles $cycles %.1f
    figure ${tag}_code $code %d
    figure ${tag}_d_over_t $ratio %.4f
    set serves [expr {$code in [list [expr {$k - 1}] $k]
        && [line_at $fit $code [dict get $fit vchi]] < $T && $T < [line_at $fit $code [dict get $fit vclo]]}]
    check [expr {$cycles <= 300}] ${tag}_lock_over_300
    check $serves ${tag}_wrong_code
    check [expr {$trim == [lindex $table $code]}] ${tag}_wrong_trim
    check [expr {abs($ratio - 1) < 0.06}] ${tag}_harmonic
    dict set lock_cycles $tag $cycles
}

foreach tag {duty40 duty60} {
    lassign [cold [dict get $runs $tag] $tmid] cycles code trim ratio
    if {$cycles eq ""} { check 0 ${tag}_no_lock; continue }
    figure ${tag}_lock_cycles $cycles %.1f
    check [expr {$cycles <= 300}] ${tag}_lock_over_300
    check [expr {$code == [nbm::model_band $fit $tmid]}] ${tag}_wrong_code
    check [expr {abs($ratio - 1) < 0.06}] ${tag}_harmonic
}

foreach tag {below above} {
    set events [dict get $runs $tag events]
    set failed [nbm::model_edges [dict get $events q_search_failed]]
    set locks [nbm::model_edges [dict get $events q_locked]]
    figure ${tag}_search_failed [expr {[llength $failed] > 0}] %d
    check [expr {[llength $failed] > 0}] ${tag}_no_search_failed
    check [expr {[llength $locks] == 0}] ${tag}_claims_lock
}
figure below_mhz [expr {1e-6/$tbelow}] %.1f
figure above_mhz [expr {1e-6/$tabove}] %.1f

# loss of lock: a count, and a new lock in the new band within 300 cycles of the loss
set events [dict get $runs lol events]
set loss ""
foreach t [nbm::model_edges [dict get $events q_locked] -1] { if {$t > $tjump && $loss eq ""} { set loss $t } }
set relock [expr {$loss eq "" ? "" : [nbm::model_cycles_to [dict get $events q_locked] $loss $tnew]}]
set lol_end [nbm::model_bus $events {q_lol0 q_lol1 q_lol2 q_lol3 q_lol4 q_lol5 q_lol6 q_lol7} [dict get $runs lol t_end]]
set first [nbm::model_cycles_to [dict get $events q_locked] 2e-9 $tmid]
check [expr {$first ne "" && 2e-9 + $first*$tmid < $tjump}] lol_no_first_lock
check [expr {$lol_end >= 1}] lol_not_counted
check [expr {$loss ne ""}] lol_lock_held
check [expr {$relock ne "" && $relock <= 300}] lol_no_relock
if {$relock ne ""} {
    figure lol_detect_cycles [expr {($loss - $tjump)/$tnew}] %.1f
    figure lol_relock_cycles $relock %.1f
    set code [nbm::model_bus $events $codes [expr {$loss + $relock*$tnew}]]
    check [expr {$code == [nbm::model_band $fit $tnew]}] lol_wrong_code
}

# reference stop: ref_lost raised, lock dropped, lock again after the return
set events [dict get $runs refstop events]
set lost [nbm::model_edges [dict get $events xdll.lostd]]
set lost_in_gap 0
foreach t $lost { if {$t > $tstop_ref && $t < $tresume} { set lost_in_gap 1 } }
set dropped 0
foreach t [nbm::model_edges [dict get $events q_locked] -1] { if {$t > $tstop_ref} { set dropped 1 } }
set relock [nbm::model_cycles_to [dict get $events q_locked] $tresume $tmid]
check $lost_in_gap refstop_no_ref_lost
check $dropped refstop_lock_held
check [expr {$relock ne "" && $relock <= 300}] refstop_no_relock
if {$relock ne ""} { figure refstop_relock_cycles $relock %.1f }

# mode switch: losses of lock after the first lock, then clk_out in each mode
# Rises are counted a reference period at a time, between bounds half an x4 spacing after
# each expected rise (tb0r + dout). The mode reaches clk_out through two flops at clk_lgc
# and the retime flop on tb0, so 16 periods after each switch are not counted.
set events [dict get $runs modesw events]
set lock_edges [nbm::model_edges [dict get $events q_locked]]
if {[llength $lock_edges] && [lindex $lock_edges 0] < $tx2} {
    set unlocks [llength [nbm::model_edges [dict get $events q_locked] -1]]
    set t_end [dict get $runs modesw t_end]
    set lol_end [nbm::model_bus $events {q_lol0 q_lol1 q_lol2 q_lol3 q_lol4 q_lol5 q_lol6 q_lol7} $t_end]
    set tlock [expr {[lindex $lock_edges 0] + 4*$tmode}]
    set settle [expr {16*$tmode}]
    set bounds [lmap t [nbm::model_edges [dict get $events xdll.tb0r]] {expr {$t + [dict get $fit dout] + $tmode/8}}]
    set spans [list [list $tlock [expr {$tx2 - 2*$tmode}] 4] [list [expr {$tx2 + $settle}] [expr {$tx4 - 2*$tmode}] 2] \
        [list [expr {$tx4 + $settle}] $t_end 4]]
    set output [nbm::model_output_check [dict get $events clk_out_d] $bounds $spans [list [list $tlock $t_end]] \
        [expr {0.45*$tmode/4}]]
    set drops [expr {max($unlocks, $lol_end)}]
    figure mode_switch_lock_drops $drops %d
    figure mode_switch_windows [dict get $output windows] %d
    figure mode_switch_count_misses [dict get $output count_misses] %d
    figure mode_switch_short_halves [dict get $output short_halves] %d
    if {[dict get $output min_half] ne ""} {
        figure mode_switch_min_half_pct [expr {100*[dict get $output min_half]/($tmode/4)}] %.1f
    }
    figure mode_switch_unlocks [expr {$drops + [dict get $output count_misses] + [dict get $output short_halves]}] %d
} else {
    lappend missing modesw
    puts stderr "model: the mode-switch run did not lock before the switch"
}

# ---- bandwidth after trim: a phase step of 15 % of T at every grid point ----
set jobs {}
set steps {}
set i 0
foreach point $grid {
    lassign $point k T
    if {![dict exists $locked_at $i]} { incr i; continue }
    lassign [dict get $locked_at $i] code trim
    # start at the fitted lock point of the band that the sequencer chose
    set vc [format %.5f [expr {[dict get $fit vst] + [nbm::fit_vlock [dict get $fit dk$code] \
        [dict get $fit kap1] [dict get $fit kap2] [expr {$T + [dict get $fit tofs]}]]}]]
    set delta [expr {0.15*$T}]
    set tstep_ref [expr {0.3e-9 + 40*$T}]
    set edges [concat [nbm::model_clock 0.3e-9 $T 40] [nbm::model_clock [expr {$tstep_ref + $delta}] $T 72]]
    lappend jobs [list bw$i [list -edges $edges -code $code -trim $trim -preset 0 -rqfall [expr {3*$T}] \
        -ic $vc -en 1 -tstep 1p -tstop [expr {$tstep_ref + 70*$T}]]]
    dict set steps bw$i [list $T $tstep_ref $delta $trim]
    incr i
}
set runs [run_all $dir $hdr $fitfile $jobs]
set bandwidths {}
dict for {tag step} $steps {
    lassign $step T tstep_ref delta trim
    set events [dict get $runs $tag events]
    set errors [nbm::model_phase_errors [nbm::model_edges [dict get $events xdll.tb8]] \
        [nbm::model_edges [dict get $events xdll.tb0r]]]
    # tb8 edges launched before the step and compared with the first moved tb0r edge
    set bw [nbm::model_bandwidth $errors [expr {$tstep_ref - $T/2}] $delta [expr {1/$T}] 40]
    set beta [expr {[dict get $fit kap1]*[dict get $fit qcp]*[dict get $fit rt$trim]/$cloop}]
    figure ${tag}_mhz [expr {$bw*1e-6}] %.2f
    figure ${tag}_first_order_mhz [expr {$beta/(2*acos(-1))/$T*1e-6}] %.2f
    dict set bandwidths $tag $bw
}
if {[dict size $bandwidths] == [llength $grid]} {
    lassign [nbm::model_worst $bandwidths min] tag bw
    figure bw_min_mhz [expr {$bw*1e-6}] %.2f
    lassign [nbm::model_worst $bandwidths max] tag bw
    figure bw_max_mhz [expr {$bw*1e-6}] %.2f
} else {
    lappend missing bandwidth
}

# ---- jitter budget ----
set jitter_script [file join $nbm::root scripts jitter.tcl]
if {[file exists $jitter_script]} {
    source $jitter_script
    set kmid [nbm::model_band $fit $tmid]
    set beta [expr {[dict get $fit kap1]*[dict get $fit qcp]*[dict get $fit rt[lindex $table $kmid]]/$cloop}]
    set jdir [file join $dir jitter]
    file mkdir $jdir
    set budget [nbm::jitter $jdir $hdr $cells $name $beta 1e9 [nbm::model_pole $fit 1e-9]]
    figure rj_ps [dict get $budget rj_ps] %.3f
} else {
    puts stderr "model: scripts/jitter.tcl is missing; rj_ps is not printed"
    lappend missing rj_ps
}

# ---- area ----
set area [nbm::model_area]
figure area_devices [dict get $area devices] %d
figure area_fin_units [dict get $area fin_units] %.0f
figure area_resistance_kohm [expr {[dict get $area ohms]*1e-3}] %.1f
figure area_capacitance_ff [expr {[dict get $area farads]*1e15}] %.1f
figure area_est_um2 [dict get $area um2] %.1f

# ---- verdict ----
foreach name $failures { puts "coldstart_failure: $name" }
figure coldstart_failures [llength $failures] %d
if {[llength $missing] == 0} {
    lassign [nbm::model_worst $lock_cycles max] tag cycles
    figure lock_cycles $cycles %.1f
}
figure runtime_s [expr {[clock seconds] - $started}] %d
if {[llength $missing]} {
    puts stderr "model: no figure for [join $missing {, }]"
    exit 1
}
