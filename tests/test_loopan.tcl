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
proc wave {path T errors args} {
    set o [dict merge {lag 0 shift {} early {} vdd 0.7 current -1e-3} $args]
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
        lappend row [expr {0.30 + 0.02*$t/$tend}] [dict get $o current]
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
