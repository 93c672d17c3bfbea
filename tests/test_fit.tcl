# test_fit.tcl  Tests of the fit's measurements and fitting code
# ==============================================================================
# tclsh tests/test_fit.tcl

source [file join [file dirname [info script]] .. scripts fit.tcl]
set cases [file join [file dirname [info script]] cases]
set passed 0
set failed 0

proc check {name ok} {
    global passed failed
    if {$ok} { incr passed } else { incr failed; puts "FAIL $name" }
}

proc check_close {name got want tol} {
    check "$name (got $got, want $want)" [expr {abs($got - $want) <= $tol}]
}

proc check_error {name script} {
    check "$name (no error)" [catch {uplevel 1 $script}]
}

# ---- tables and edges ----
set w [nbm::fit_table [file join $cases fit_edges.txt]]
set t [nbm::fit_column $w time]
set rise [nbm::fit_edges $t [nbm::fit_column $w v(a)] 0.35 1]
set fall [nbm::fit_edges $t [nbm::fit_column $w v(a)] 0.35 -1]
set rise_b [nbm::fit_edges $t [nbm::fit_column $w v(b)] 0.35 1]
check "one rise of a" [expr {[llength $rise] == 1}]
check_close "rise of a" [lindex $rise 0] 1.0e-9 1e-15
check_close "fall of a" [lindex $fall 0] 1.5e-9 1e-15
check_close "rise of b" [lindex $rise_b 0] 1.2e-9 1e-15
check "no fall of b" [expr {[llength [nbm::fit_edges $t [nbm::fit_column $w v(b)] 0.35 -1]] == 0}]
check_error "missing table" { nbm::fit_table [file join $cases fit_none.txt] }
check_error "garbled table" { nbm::fit_table [file join $cases fit_garbled.txt] }
check_error "short row" { nbm::fit_table [file join $cases fit_short.txt] }
check_error "missing column" { nbm::fit_column $w v(c) }

# ---- phase errors ----
set e [nbm::fit_phase_errors {1e-9 2e-9 3e-9} {1.95e-9 2.97e-9}]
check "two phase errors" [expr {[llength $e] == 2}]
check_close "early feedback" [lindex $e 0] -0.05e-9 1e-16
check_close "second error" [lindex $e 1] -0.03e-9 1e-16
set e [nbm::fit_phase_errors {1e-9 2e-9 3e-9} {2.04e-9 3.01e-9}]
check_close "late feedback" [lindex $e 0] 0.04e-9 1e-16
check_error "swapped edge lists" { nbm::fit_phase_errors {1.95e-9 2.97e-9} {1e-9 2e-9 3e-9} }
check_error "no edges" { nbm::fit_phase_errors {} {} }

# ---- worst difference, both orders ----
check "worst in the middle" [expr {[nbm::fit_worst_diff {1 5 2} {1 1 1}] eq {4 1}}]
check "worst, lists swapped" [expr {[nbm::fit_worst_diff {1 1 1} {1 5 2}] eq {4 1}}]
check "worst first" [expr {[nbm::fit_worst_diff {-3 1 0} {0 0 0}] eq {3 0}}]
check "worst last" [expr {[nbm::fit_worst_diff {0 1 0} {0 0 -3}] eq {3 2}}]
check_error "lists of two lengths" { nbm::fit_worst_diff {1 2} {1} }

# ---- D(vc) ----
set xs {-0.15 -0.10 -0.05 0.06}
set ys {}
foreach x $xs { lappend ys [expr {-(3.1*$x - 0.8*$x*$x)}] }
lassign [nbm::fit_kappa $xs $ys] k1 k2
check_close "kap1" $k1 3.1 1e-9
check_close "kap2" $k2 -0.8 1e-9
check_close "delay at -0.1 V" [nbm::fit_delay 1e-9 3.1 -0.8 -0.1] [expr {1e-9*exp(0.31 + 0.008)}] 1e-18
check_error "one point" { nbm::fit_kappa {0.1} {-0.3} }
check_error "flat points" { nbm::fit_kappa {0 0} {0 0} }

# lock point: a longer delay needs a lower vc
check_close "vlock, linear" [nbm::fit_vlock 0.9e-9 3.0 0.0 1e-9] [expr {-log(1/0.9)/3.0}] 1e-12
set x [nbm::fit_vlock 0.9e-9 3.0 -0.8 1e-9]
check_close "vlock, quadratic" [nbm::fit_delay 0.9e-9 3.0 -0.8 $x] 1e-9 1e-18
check "vlock below vst" [expr {$x < 0}]
check_error "no lock point" { nbm::fit_vlock 0.9e-9 0.0 0.0 1e-9 }

# ---- band ----
set dks {}
for {set k 0} {$k < 16} {incr k} { lappend dks [expr {0.93e-9*pow(1.2, 8 - $k)}] }
check "band at 1.0 GHz" [expr {[nbm::fit_band $dks 1e-9 35e-12] == 8}]
check "band at 600 MHz" [expr {[nbm::fit_band $dks [expr {1/600e6}] 35e-12] == 5}]
check_error "no band" { nbm::fit_band $dks 0.2e-9 35e-12 }

# ---- pole ----
# Delays made by integrating the edge's progress through the line, 8/D(vf(t)) stages a second
# in 0.5 ps steps, not by the fit's own midpoint rule: the fit must still find tau within 10 %.
proc stage_delays {tau ts launches} {
    set out {}
    foreach tl $launches {
        set t $tl
        set progress 0.0
        while {$progress < 8.0} {
            set vf [expr {$t <= $ts ? 0.4 : 0.3 + 0.1*exp(-($t - $ts)/$tau)}]
            set progress [expr {$progress + 0.5e-12*8.0/(1e-9*exp(-3.0*($vf - 0.4)))}]
            set t [expr {$t + 0.5e-12}]
        }
        lappend out [expr {$t - $tl}]
    }
    return $out
}
set dfun [list apply {{vf} { expr {1e-9*exp(-3.0*($vf - 0.4))} }}]
set launches {0.5e-9 1.5e-9 2.55e-9 3.6e-9 4.7e-9}
foreach tau {0.5e-9 2.4e-9} {
    set delays [stage_delays $tau 1.9e-9 $launches]
    set got [nbm::fit_pole 1.9e-9 0.4 0.3 $launches $delays $dfun]
    check_close "pole $tau" $got $tau [expr {0.1*$tau}]
}
check_error "no step in the delays" { nbm::fit_pole 1.9e-9 0.4 0.3 $launches {1e-9 1e-9 1e-9 1e-9 1e-9} $dfun }
check_error "too few edges" { nbm::fit_pole 1.9e-9 0.4 0.3 {0.5e-9 1.5e-9} {1e-9 1e-9} $dfun }

# ---- lock window ----
set samples {}
for {set d -72} {$d <= 72} {incr d 4} {
    lappend samples [list [expr {$d*1e-12}] [expr {$d < -34}] [expr {$d > 38}]]
}
lassign [nbm::fit_window $samples] twe twl
check_close "early edge" $twe 34e-12 1e-15
check_close "late edge" $twl 38e-12 1e-15
lassign [nbm::fit_window [lreverse $samples]] twe2 twl2
check "window, samples reversed" [expr {$twe2 == $twe && $twl2 == $twl}]
set swapped {}
foreach s $samples { lappend swapped [list [lindex $s 0] [lindex $s 2] [lindex $s 1]] }
check_error "early and late swapped" { nbm::fit_window $swapped }
set twice $samples
lset twice 2 1 0
check_error "early flips twice" { nbm::fit_window $twice }
check_error "too few samples" { nbm::fit_window [lrange $samples 0 2] }

# ---- pump compliance ----
# up droops above 0.45 V, down below 0.20 V; |mismatch| reaches 4 % where the drooping
# current is 4 % / (1 + 2 %) below the other, 96.08 % of it
set vcs {}
set iu {}
set id {}
for {set i 0} {$i <= 60} {incr i} {
    set v [expr {0.05 + 0.01*$i}]
    lappend vcs $v
    lappend iu [expr {$v > 0.45 ? 50e-6*(1 - 1.0*($v - 0.45)) : 50e-6}]
    lappend id [expr {$v < 0.20 ? 50e-6*(1 - 1.0*(0.20 - $v)) : 50e-6}]
}
lassign [nbm::fit_compliance $vcs $iu $id 0.35 4.0] lo hi
set r [expr {(1 - 0.02)/(1 + 0.02)}]
check_close "compliance, high end" $hi [expr {0.45 + (1 - $r)}] 2e-3
check_close "compliance, low end" $lo [expr {0.20 - (1 - $r)}] 2e-3
lassign [nbm::fit_compliance $vcs $id $iu 0.35 4.0] lo2 hi2
check "compliance, up and down swapped" [expr {abs($lo2 - $lo) < 1e-12 && abs($hi2 - $hi) < 1e-12}]
check_error "seed outside the range" { nbm::fit_compliance $vcs $iu $id 0.62 4.0 }
check_error "seed outside the sweep" { nbm::fit_compliance $vcs $iu $id 0.9 4.0 }
set neg $iu
lset neg 5 -1e-6
check_error "negative current" { nbm::fit_compliance $vcs $neg $id 0.35 4.0 }
check_close "interpolation" [nbm::fit_interp {0 1 2} {0 10 30} 1.5] 20.0 1e-12
check_error "interpolation outside" { nbm::fit_interp {0 1 2} {0 10 30} 2.5 }

# ---- band search ----
# D(k) = 2 ns / 1.2^k, T = 1 ns, tau = 50 ps: code 4 is the largest slow one (0.965 ns)
proc geometric {k} { return [expr {2e-9*pow(1.2, -$k)}] }
lassign [nbm::band_search 1e-9 50e-12 geometric] band trials
check "search band 5" [expr {$band == 5}]
check "search trials MSB first" [expr {[dict keys $trials] eq {8 4 6 5}}]
lassign [nbm::band_search 1e-9 50e-12 [list apply {{k} { return [expr {0.5e-9*pow(1.2, -$k)}] }}]] band
check "search with every code fast gives band 1" [expr {$band == 1}]
lassign [nbm::band_search 1e-9 50e-12 [list apply {{k} { return 5e-9 }}]] band
check "search with every code slow gives band 16" [expr {$band == 16}]
check_error "search on a missing delay" { nbm::band_search 1e-9 50e-12 [list apply {{k} { return "" }}] }
check_error "search on a negative delay" { nbm::band_search 1e-9 50e-12 [list apply {{k} { return -1e-9 }}] }

# ---- decks ----
set op [nbm::readback [file join $cases fit_deck_ok.sp]]
check "read back code" [expr {[dict get $op code] == 5}]
check "read back trim" [expr {[dict get $op trim] == 6}]
check_close "read back vc" [dict get $op vc_start] 0.36512 1e-12
check "read back corner" [expr {[dict get $op process] eq "TT" && [dict get $op vdd] == 0.7 && [dict get $op temp] == 25}]
check_error "trim source missing" { nbm::readback [file join $cases fit_deck_notrim.sp] }
check_error "code bit at mid-supply" { nbm::readback [file join $cases fit_deck_midlevel.sp] }
check_error "deck missing" { nbm::readback [file join $cases fit_deck_none.sp] }
set tmp [file join [pwd] run tests fit]
file mkdir $tmp
set swept [file join $tmp swept.sp]
nbm::write $swept [string map [list "vc2 c2 0 {vdd}" "vc2 c2 0 pwl(0 0 1n {vdd})"] [nbm::slurp [file join $cases fit_deck_ok.sp]]]
check "a swept code reads -1" [expr {[dict get [nbm::readback $swept] code] == -1}]
set bare [file join $tmp bare.sp]
nbm::write $bare [string map [list ".include tests/cases/readback_header.spice\n" ""] [nbm::slurp [file join $cases fit_deck_ok.sp]]]
check_error "no header include" { nbm::readback $bare }
set deck [nbm::fit_deck $tmp pump header.spice cells.spice {code 5 trim 3}]
check "deck params set" [regexp -line {^\.param code=5 trim=3 upon=1$} [nbm::slurp $deck]]
check_error "deck without the param" { nbm::fit_deck $tmp pump header.spice cells.spice {nosuch 1} }

# ---- codes filled from the search's trials ----
# D = 4 ns x 0.8^k measured at 8, 12, 10, 9 (geometric: every fill exact, below and above too)
set measured {}
foreach k {8 12 10 9} { dict set measured $k [expr {4e-9*pow(0.8, $k)}] }
set filled [nbm::fit_fill_codes $measured]
check "fill: sixteen codes" [expr {[llength $filled] == 16}]
foreach k {0 5 11 15} { check_close "fill: code $k" [lindex $filled $k] [expr {4e-9*pow(0.8, $k)}] 1e-20 }
# unequal steps, given out of order: code 11 between 10 (1.0 ns) and 12 (0.64 ns) is 0.8 ns
set filled [nbm::fit_fill_codes {12 0.64e-9 8 2.0e-9 10 1.0e-9 9 1.5e-9}]
check_close "fill: between unequal neighbours" [lindex $filled 11] 0.8e-9 1e-18
check_close "fill: measured kept" [lindex $filled 9] 1.5e-9 1e-21
check_close "fill: below from the two lowest" [lindex $filled 7] [expr {2.0e-9*2.0e-9/1.5e-9}] 1e-18
check_error "fill: one code" { nbm::fit_fill_codes {8 1e-9} }

puts "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
