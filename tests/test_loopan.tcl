# test_loopan.tcl  Known-answer tests of the loop analysis
# ==============================================================================
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts loopan.tcl]
set scratch [file join $here .. run tests loopan]
file delete -force $scratch
file mkdir $scratch

source [file join $here testlib.tcl]

# ---- synthetic loop run ----
# tb0(n) rises at 0.5 ns + n T; tap k at tb0(n) + k (T + e(n))/8 (+ shift(k)); clk_out sets on
# even taps and resets on odd ones, its first set edge late by lag; ramps of 10 ps, 2 ps grid.
# vc ramps 20 mV over the run, or with vcstep {c size} holds 0.30 V and steps by size over
# 20 ps at tb0(c + 1), where the pump pulse of e(c) lies.
proc wave {path T errors args} {
    set o [dict merge {lag 0 shift {} early {} vdd 0.7 current -1e-3 vcstep {}} $args]
    set vdd [dict get $o vdd]
    set n [llength $errors]
    for {set k 0} {$k <= 8} {incr k} { set rise($k) {} }
    for {set i 0} {$i <= $n} {incr i} {
        set e [expr {$i < $n ? [lindex $errors $i] : [lindex $errors end]}]
        set t0 [expr {0.5e-9 + $i*$T}]
        for {set k 0} {$k <= 8} {incr k} {
            set s [expr {[dict exists [dict get $o shift] $k] ? [dict get [dict get $o shift] $k] : 0}]
            lappend rise($k) [expr {$t0 + $k*($T + $e)/8 + $s}]
        }
    }
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        foreach k {0 2 4 6} {
            set r [lindex $rise($k) $i]
            if {$k == 0} { set r [expr {$r + [dict get $o lag]}] }
            lappend out $r [lindex $rise([expr {$k + 1}]) $i]
        }
    }
    set tend [expr {0.5e-9 + ($n + 1.6)*$T}]
    set f [open $path w]
    puts $f "time v(xdll.tb0r) v(xdll.tb0) v(xdll.tb1) v(xdll.tb2) v(xdll.tb3) v(xdll.tb4) v(xdll.tb5) v(xdll.tb6) v(xdll.tb7) v(xdll.tb8) v(clk_out) v(early) v(late) v(vc) i(vdd)"
    set ramp 10e-12
    set index 0
    set earlyset [dict get $o early]
    for {set t 0.0} {$t < $tend} {set t [expr {$t + 2e-12}]} {
        set row [list $t]
        # taps: high from each rise for T/2
        set taps {}
        for {set k 0} {$k <= 8} {incr k} {
            set v 0.0
            foreach r $rise($k) {
                if {$t > $r - $ramp && $t < $r + $T/2 + $ramp} {
                    set up [expr {min(1.0, max(0.0, ($t - $r)/$ramp + 0.5))}]
                    set down [expr {min(1.0, max(0.0, ($r + $T/2 - $t)/$ramp + 0.5))}]
                    set v [expr {$vdd*min($up, $down)}]
                    break
                }
            }
            lappend taps $v
        }
        lappend row [lindex $taps 0] {*}$taps
        set v 0.0
        foreach {a b} $out {
            if {$t > $a - $ramp && $t < $b + $ramp} {
                set v [expr {$vdd*min(1.0, max(0.0, ($t - $a)/$ramp + 0.5), ($b - $t)/$ramp + 0.5)}]
                break
            }
        }
        lappend row $v
        set cycle [expr {int(floor(($t - 0.5e-9)/$T))}]
        lappend row [expr {[lsearch -exact $earlyset $cycle] >= 0 ? $vdd : 0.0}] 0.0
        if {[llength [dict get $o vcstep]]} {
            lassign [dict get $o vcstep] c size
            set at [expr {0.5e-9 + ($c + 1)*$T}]
            lappend row [expr {0.30 + $size*min(1.0, max(0.0, ($t - $at)/20e-12 + 0.5))}] [dict get $o current]
        } else {
            lappend row [expr {0.30 + 0.02*$t/$tend}] [dict get $o current]
        }
        puts $f [join $row " "]
    }
    close $f
    return $path
}

set T 1e-9

# ---- static error and its sign ----
set errors [lrepeat 12 3e-12]
set r [loopan::analyse [wave [file join $scratch static.txt] $T $errors] $T 0.7 8]
check "static error 3 ps" [near [dict get $r static] 3e-12 0.02e-12] [dict get $r static]
check "settled at once" [expr {[dict get $r settle] == 0}] [dict get $r settle]
check "power 0.7 mW" [near [dict get $r power] 0.7 0.001] [dict get $r power]
check "four edges a cycle" [near [dict get $r edges] 4.0 1e-9] [dict get $r edges]
check "vc read" [expr {[dict get $r vc_last] > [dict get $r vc_first]}]
set r [loopan::analyse [wave [file join $scratch lead.txt] $T [lrepeat 12 -3e-12]] $T 0.7 8]
check "static error -3 ps (sign)" [near [dict get $r static] -3e-12 0.02e-12] [dict get $r static]

# ---- settling ----
set errors {}
for {set i 0} {$i < 60} {incr i} { lappend errors [expr {1e-12 + 40e-12*pow(0.8, $i)}] }
lassign [loopan::settling $errors 32 2e-12] settle final
check "settling of 40 ps at 0.8 a cycle" [expr {$settle == 14}] $settle
set expect 1e-12
foreach x [lrange $errors end-31 end] { set expect [expr {$expect + ($x - 1e-12)/32}] }
check "final value of the last 32" [near $final $expect 1e-16] "$final against $expect"
# one excursion early, then one late: the later one decides
set early_first [lreplace [lrepeat 60 0.0] 5 5 5e-12]
set late_first [lreplace [lrepeat 60 0.0] 20 20 5e-12]
check "excursion at cycle 6" [expr {[lindex [loopan::settling $early_first 32 2e-12] 0] == 6}]
check "excursion at cycle 21" [expr {[lindex [loopan::settling $late_first 32 2e-12] 0] == 21}]
check "window longer than the run fails" [catch {loopan::settling [lrepeat 10 0.0] 32 2e-12}]
set errors {}
for {set i 0} {$i < 24} {incr i} { lappend errors [expr {1e-12 + 40e-12*pow(0.6, $i)}] }
set r [loopan::analyse [wave [file join $scratch settle.txt] $T $errors] $T 0.7 8]
check "settling from a waveform, 0.6 a cycle" [expr {[dict get $r settle] == 6}] [dict get $r settle]

# ---- pump balance ----
set errors {-1.4e-12 0.0 1.2e-12 2.0e-12 2.7e-12 3.1e-12}
set steps {}
foreach e $errors { lappend steps [expr {6.5e7*($e - 1.3e-12)}] }
lassign [loopan::balance $errors $steps] zero slope
check "balance at 1.3 ps" [near $zero 1.3e-12 0.001e-12] $zero
check "balance slope" [near $slope 6.5e7 1e3] $slope
set reversed [lreverse $errors]
set steps {}
foreach e $reversed { lappend steps [expr {6.5e7*($e + 0.7e-12)}] }
check "balance at -0.7 ps, other order" [near [lindex [loopan::balance $reversed $steps] 0] -0.7e-12 0.001e-12]
set steps {}
foreach e $errors { lappend steps [expr {-6.5e7*($e - 1.3e-12)}] }
check "wrong correction sign fails" [catch {loopan::balance $errors $steps}]
check "no spread fails" [catch {loopan::balance {1e-12 1.1e-12 1.2e-12 1.0e-12} {1 2 3 4}}]
check "too few cycles fails" [catch {loopan::balance {1e-12 2e-12} {1 2}}]
set r [loopan::analyse [file join $scratch static.txt] $T 0.7 8]
check "vc steps from a waveform" [near [lindex [dict get $r vc_steps] 3] [expr {0.02*1e-9/(0.5e-9 + 13.6e-9)}] 1e-7] \
    [lindex [dict get $r vc_steps] 3]

# one vc step at a known cycle: the step of cycle 5 answers e(5) alone, so a pairing of each
# error with the next cycle's step reads the wrong sign
set errors [lreplace [lrepeat 12 1.3e-12] 5 5 3.3e-12]
set r [loopan::analyse [wave [file join $scratch vcstep.txt] $T $errors vcstep {5 0.004}] $T 0.7 4]
set steps [dict get $r vc_steps]
check "one vc step, at cycle 5" [expr {abs([lindex $steps 5] - 0.004) < 1e-5 && abs([lindex $steps 4]) < 1e-6 && abs([lindex $steps 6]) < 1e-6}] $steps
lassign [loopan::balance $errors $steps] zero slope
check "one vc step: balance at 1.3 ps" [near $zero 1.3e-12 0.01e-12] $zero
check "one vc step: slope 2 mV/ps" [near $slope 2e9 2e6] $slope
check "one vc step paired with the next cycle's error fails" [catch {loopan::balance [lrange $errors 1 end] [lrange $steps 0 end-1]}]
check "one vc step paired with the previous cycle's error fails" [catch {loopan::balance [lrange $errors 0 end-1] [lrange $steps 1 end]}]

# ---- drift across the final window ----
# A slow tail, 20 ps decaying over 25 cycles, run for 44: it stays within the 2 ps band of its
# own last 12 cycles' mean from cycle 29, but moves 2.2 ps across them (the loop bench's limit 1 ps).
set tail {}
for {set i 0} {$i < 44} {incr i} { lappend tail [expr {-1.25e-12 - 20e-12*exp(-$i/25.0)}] }
lassign [loopan::settling $tail 12 2e-12] settle final
check "slow tail passes the settling band" [expr {$settle + 12 <= 44}] $settle
set drift [loopan::drift $tail 12]
set expect 0.0
set k 0
foreach x [lrange $tail end-11 end] { set expect [expr {$expect + ($k - 5.5)*$x}]; incr k }
set expect [expr {$expect/143.0*12}]
check "slow tail drifts [format %.2f [expr {$expect*1e12}]] ps over 12" [near $drift $expect 1e-16] $drift
check "slow tail is over the 1 ps drift limit" [expr {abs($drift) > 1.0e-12}] $drift
check "drift of a line, -0.1 ps a cycle" [near [loopan::drift [lmap i {0 1 2 3 4 5 6 7} {expr {-0.1e-12*$i}}] 8] -0.8e-12 1e-16]
check "drift of a flat run" [near [loopan::drift [lrepeat 16 2e-12] 16] 0.0 1e-18]
check "drift with too few cycles fails" [catch {loopan::drift {1 2 3} 16}]
set r [loopan::analyse [wave [file join $scratch tail.txt] $T $tail] $T 0.7 12]
check "drift from a waveform" [near [dict get $r drift] $drift 0.02e-12] [dict get $r drift]

# ---- model against transistors ----
# first-order loops e(n) = e0 (1 - beta)^n from e0 = 250 ps, beta = 0.25 nominal
proc response {beta {n 40} {e0 250e-12}} {
    set out {}
    for {set k 0} {$k < $n} {incr k} { dict set out [expr {$k + 2}] [expr {$e0*pow(1.0 - $beta, $k)}] }
    return $out
}
set nominal [response 0.25]
lassign [loopan::model_error $nominal $nominal 2 30] pct at
check "model error of the same run is 0" [near $pct 0.0 1e-12] $pct
set shifted {}
dict for {k e} $nominal { dict set shifted $k [expr {$k == 9 ? $e + 25e-12 : $e}] }
lassign [loopan::model_error $shifted $nominal 2 30] pct at
check "one edge 25 ps off: 10 % at edge 9" [expr {[near $pct 10.0 1e-9] && $at == 9}] "$pct at $at"
lassign [loopan::model_error $nominal $shifted 2 30] pct at
check "the same, runs swapped" [expr {[near $pct 10.0 1e-9] && $at == 9}] "$pct at $at"
foreach {label beta} {"no loop" 0.0 "halved gain" 0.125 "doubled gain" 0.5} {
    lassign [loopan::model_error [response $beta] $nominal 2 30] pct
    check "$label scores over 20 %" [expr {$pct > 20.0}] $pct
}
# with a v2i pole: vc reaches the line through a one-pole lag of a = exp(-T/tv2i), tv2i = 2 ns
proc response_pole {beta a {n 40} {e0 250e-12}} {
    set out {}
    set e $e0
    set u 0.0
    for {set k 0} {$k < $n} {incr k} {
        dict set out [expr {$k + 2}] $e
        set u [expr {$a*$u + (1.0 - $a)*$beta*$e}]
        set e [expr {$e - $u}]
    }
    return $out
}
set a [expr {exp(-0.5)}]
set nominal [response_pole 0.25 $a]
foreach {label beta} {"no loop, with the pole" 0.0 "halved gain, with the pole" 0.125 "doubled gain, with the pole" 0.5} {
    lassign [loopan::model_error [response_pole $beta $a] $nominal 2 30] pct
    check "$label scores over 20 %" [expr {$pct > 20.0}] $pct
}
check "a missing edge fails" [catch {loopan::model_error [dict remove $nominal 7] $nominal 2 30}]
check "no initial error fails" [catch {loopan::model_error $nominal [dict replace $nominal 2 0.0] 2 30}]
check "edges in the wrong order fail" [catch {loopan::model_error $nominal $nominal 30 2}]
set keyed [loopan::by_edge {2.55e-9 0.25e-9 3.15e-9 -0.2e-9} 0.3e-9 1e-9]
check "by edge: keyed on the reference" [expr {[dict keys $keyed] eq {2 3} && [dict get $keyed 3] == -0.2e-9}] $keyed
check "by edge: two errors on one edge fail" [catch {loopan::by_edge {2.55e-9 0.25e-9 2.56e-9 0.26e-9} 0.3e-9 1e-9}]
set r [loopan::analyse [file join $scratch static.txt] $T 0.7 8]
set pairs [dict get $r ref_errors]
check "errors against tb0r" [expr {[llength $pairs] == 24 && [near [lindex $pairs 1] 3e-12 0.02e-12]}] [lrange $pairs 0 3]

# ---- spur ----
# one set edge of four late by lag: sidebands of pi lag / T against the carrier
foreach lag {10e-12 20e-12} {
    set r [loopan::analyse [wave [file join $scratch spur.txt] $T [lrepeat 10 0.0] lag $lag] $T 0.7 8]
    set expect [expr {20*log10(acos(-1)*$lag/$T)}]
    check "spur for a $lag s lag" [near [dict get $r spur] $expect 0.2] "[dict get $r spur] against $expect"
}
set r [loopan::analyse [wave [file join $scratch clean.txt] $T [lrepeat 10 0.0]] $T 0.7 8]
check "no spur on even edges" [expr {[dict get $r spur] < -80}] [dict get $r spur]

# ---- spacing and lock detect ----
set r [loopan::analyse [wave [file join $scratch spacing.txt] $T [lrepeat 10 0.0] shift {3 1.5e-12}] $T 0.7 8]
check "systematic spacing 1.5 ps" [near [dict get $r spacing] 1.5e-12 0.02e-12] [dict get $r spacing]
set r [loopan::analyse [wave [file join $scratch early.txt] $T [lrepeat 12 0.0] early {5 6 7}] $T 0.7 8]
check "three early samples" [expr {[dict get $r samples] - [dict get $r inwin] == 3}] \
    "[dict get $r inwin] of [dict get $r samples]"

# ---- edges against a grid ----
# 4.0 GHz edges with one edge 1.5 ps late and another 0.5 ps early: 2.0 ps peak to peak
set P 250e-12
set edges {}
for {set i 0} {$i < 40} {incr i} {
    set t [expr {1e-9 + $i*$P}]
    if {$i == 7} { set t [expr {$t + 1.5e-12}] }
    if {$i == 31} { set t [expr {$t - 0.5e-12}] }
    lappend edges $t
}
check "grid pp 2.0 ps" [near [loopan::grid_pp $edges $P] 2.0e-12 1e-15] [loopan::grid_pp $edges $P]
set swapped [lreplace $edges 7 7 [expr {[lindex $edges 7] - 3.0e-12}]]
set swapped [lreplace $swapped 31 31 [expr {[lindex $swapped 31] + 1.0e-12}]]
check "grid pp with the two deviations swapped in sign" [near [loopan::grid_pp $swapped $P] 2.0e-12 1e-15] [loopan::grid_pp $swapped $P]
check "grid pp of the first edge moved" [near [loopan::grid_pp [lreplace $edges 0 0 [expr {1e-9 - 1e-12}]] $P] 2.5e-12 1e-15]
check "grid pp at half the period fails" [catch {loopan::grid_pp $edges [expr {$P/2}]}]
check "grid pp at twice the period fails" [catch {loopan::grid_pp $edges [expr {2*$P}]}]
check "grid pp with a missing edge fails" [catch {loopan::grid_pp [lreplace $edges 12 12] $P}]
check "grid pp of one edge fails" [catch {loopan::grid_pp [lrange $edges 0 0] $P}]

# ---- inputs that must fail ----
set cases [file join $here cases]
foreach f {loop_missing_column.txt loop_nan.txt loop_short_row.txt no_such_file.txt} {
    check "$f fails" [catch {loopan::analyse [file join $cases $f] $T 0.7 32}]
}
check "too few cycles fails" [catch {loopan::analyse [wave [file join $scratch short.txt] $T [lrepeat 6 0.0]] $T 0.7 8}]

finish loopan
