# test_spacing.tcl  Known-answer tests of the spacing measure and mismatch draws
# ==============================================================================
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts loopan.tcl]
source [file join $here .. scripts spacingan.tcl]
source [file join $here .. scripts mismatch.tcl]
source [file join $here .. scripts lib.tcl]
source [file join $here .. scripts spacinglib.tcl]
source [file join $here testlib.tcl]
set cases [file join $here cases]
set scratch [file join $here .. run tests spacing]
file delete -force $scratch
file mkdir $scratch

set T [expr {1.0/1.2e9}]
set ps 1e-12

# ---- synthetic cycle ----
# Anchor at 1.0 ns; edge k at anchor + k T/8 + error(k), rising on even k; a cycle before it
# and tb0's edge 60 ps ahead of the anchor.
proc synthetic {errors {falllate 0.0}} {
    global T
    set anchor 1.0e-9
    set rise {}
    set fall {}
    foreach base [list [expr {$anchor - $T}] $anchor] first [list 1 0] {
        for {set k 0} {$k <= 8} {incr k} {
            if {!$first && $k == 8} { continue }
            set e [expr {$first ? 0.0 : [lindex $errors $k]}]
            set t [expr {$base + $k*$T/8.0 + $e}]
            if {$k % 2} { lappend fall [expr {$t + $falllate}] } elseif {$first || $k < 8} { lappend rise $t }
        }
    }
    lappend rise [expr {$anchor + $T + [lindex $errors 8]}]
    set rise [lsort -real -unique $rise]
    set fall [lsort -real -unique $fall]
    return [list $rise $fall [expr {$anchor - 60e-12}]]
}

set errors [lmap e {0 1.5 -2.0 0.5 3.0 -1.0 2.5 -4.0 0.2} {expr {$e*1e-12}}]
lassign [synthetic $errors] rise fall tap0
if {[catch {spacingan::phase_errors [spacingan::cycle_edges $rise $fall $tap0 $T] $T} got]} { set got [lrepeat 9 1.0] }
set ok 1
foreach a $got b $errors { if {abs($a - $b) > 0.001e-12} { set ok 0 } }
check "phase errors of a known cycle" $ok [lmap e $got {format %.3f [expr {$e/$ps}]}]
lassign [spacingan::worst_phase $got] worst signed edge
check "worst edge is 7" [expr {$edge == 7}] $edge
check "worst 4.0 ps" [near $worst 4.0e-12 0.001e-12] $worst
check "worst keeps its sign" [near $signed -4.0e-12 0.001e-12] $signed

# falling edges 2 ps late: the odd edges carry it, the even ones do not
lassign [synthetic [lrepeat 9 0.0] 2e-12] rise fall tap0
if {[catch {spacingan::phase_errors [spacingan::cycle_edges $rise $fall $tap0 $T] $T} got]} { set got [lrepeat 9 1.0] }
set ok 1
for {set k 1} {$k <= 8} {incr k} {
    set expect [expr {$k % 2 ? 2e-12 : 0.0}]
    if {abs([lindex $got $k] - $expect) > 0.001e-12} { set ok 0 }
}
check "late falling edges on odd edges only" $ok [lmap e $got {format %.3f [expr {$e/$ps}]}]
check "rising and falling lists swapped fail" [fails {spacingan::cycle_edges $fall $rise $tap0 $T}]

lassign [synthetic [lrepeat 9 0.0]] rise fall tap0
check "a missing falling edge fails" [fails {spacingan::cycle_edges $rise [lreplace $fall 5 5] $tap0 $T}]
check "a missing rising edge fails" [fails {spacingan::cycle_edges [lreplace $rise 6 6] $fall $tap0 $T}]
check "no edge after tb0 fails" [fails {spacingan::cycle_edges $rise $fall 5e-9 $T}]
check "edges out of order fail" [fails {spacingan::cycle_edges [lreverse $rise] $fall $tap0 $T}]
check "a garbled edge fails" [fails {spacingan::cycle_edges [lreplace $rise 3 3 x] $fall $tap0 $T}]
check "eight errors fail" [fails {spacingan::worst_phase [lrange $errors 0 7]}]

# ---- worst of several, both orders ----
check "worst phase, large error late" [expr {[lindex [spacingan::worst_phase {0 1e-12 -2e-12 0 0 0 3e-12 0 0}] 2] == 6}]
check "worst phase, large error early" [expr {[lindex [spacingan::worst_phase {0 1e-12 -3e-12 0 0 0 2e-12 0 0}] 2] == 2}]
check "worst seed, negative last" [expr {[spacingan::worst {1 3.0e-12 2 -4.5e-12}] eq {2 -4.5e-12}}]
check "worst seed, negative first" [expr {[spacingan::worst {2 -4.5e-12 1 3.0e-12}] eq {2 -4.5e-12}}]
check "worst seed, positive" [expr {[lindex [spacingan::worst {4 -1e-12 9 2e-12 3 0.5e-12}] 0] == 9}]
check "worst of nothing fails" [fails {spacingan::worst {}}]
check "worst of a garbled value fails" [fails {spacingan::worst {1 nan}}]

# ---- taps and lock residual ----
set taps {}
set shifts {0 0.4 -0.6 1.0 0.2 -1.2 0.8 0.0 2.5}
for {set k 0} {$k <= 8} {incr k} {
    set t [expr {1.0e-9 + $k*$T/8.0 + [lindex $shifts $k]*1e-12}]
    lappend taps [list [expr {$t - $T}] $t [expr {$t + $T}]]
}
set got [spacingan::tap_errors $taps 1.0e-9 $T]
set ok 1
foreach a $got b $shifts { if {abs($a - $b*1e-12) > 0.001e-12} { set ok 0 } }
check "tap errors" $ok [lmap e $got {format %.3f [expr {$e/$ps}]}]
set tb8 [list [expr {1.0e-9 + 2.5e-12}] [expr {1.0e-9 + $T + 2.5e-12}]]
set tb0r [list [expr {1.0e-9 + 3.0e-12}] [expr {1.0e-9 + $T + 3.0e-12}] [expr {1.0e-9 + 2*$T + 3.0e-12}]]
set r [spacingan::residual $tb8 $tb0r [expr {1.0e-9 - 10e-12}] $T]
check "residual -0.5 ps (line fast)" [near $r -0.5e-12 0.001e-12] $r
set tb8 [list [expr {1.0e-9 + $T + 4.0e-12}]]
set r [spacingan::residual $tb8 $tb0r [expr {1.0e-9 - 10e-12}] $T]
check "residual +1 ps (line slow)" [near $r 1.0e-12 0.001e-12] $r
check "no tb8 edge in the cycle fails" [fails {spacingan::residual {0.2e-9} $tb0r 1.0e-9 $T}]

# ---- low step ----
check "low step 1.2" [near [spacingan::low_step 4.2e-9 3.5e-9] 1.2 1e-12]
check "low step of a zero delay fails" [fails {spacingan::low_step 4.2e-9 0}]
check "low step of a garbled delay fails" [fails {spacingan::low_step x 3.5e-9}]

# ---- waveform file ----
# Taps every T/8 with tap 3 late by 1.5 ps and clk_out's edges 30 ps after their taps, falls
# 2 ps later still; tb8 lands 0.8 ps after the next tb0r. 10 ps ramps on a 1 ps grid.
proc ramp {t edges T vdd} {
    set v 0.0
    foreach r $edges {
        if {$t > $r - 5e-12 && $t < $r + $T/2 + 5e-12} {
            set up [expr {min(1.0, max(0.0, ($t - $r)/10e-12 + 0.5))}]
            set down [expr {min(1.0, max(0.0, ($r + $T/2 - $t)/10e-12 + 0.5))}]
            return [expr {$vdd*min($up, $down)}]
        }
    }
    return $v
}
set vdd 0.7
set start 0.2e-9
set rises {}
for {set k 0} {$k <= 8} {incr k} {
    set list {}
    for {set n 0} {$n < 4} {incr n} {
        set t [expr {$start + $n*$T + $k*$T/8.0 + ($k == 3 ? 1.5e-12 : 0.0) + ($k == 8 ? 0.8e-12 : 0.0)}]
        lappend list $t
    }
    dict set rises $k $list
}
set refs [lmap t [dict get $rises 0] {expr {$t - 0.0}}]
set f [open [file join $scratch run.dat] w]
puts $f "time v(xdll.tb0r) v(xdll.tb0) v(xdll.tb1) v(xdll.tb2) v(xdll.tb3) v(xdll.tb4) v(xdll.tb5) v(xdll.tb6) v(xdll.tb7) v(xdll.tb8) v(clk_out)"
set clkrise {}
set clkfall {}
for {set n 0} {$n < 4} {incr n} {
    foreach k {0 2 4 6} {
        lappend clkrise [expr {[lindex [dict get $rises $k] $n] + 30e-12}]
        lappend clkfall [expr {[lindex [dict get $rises [expr {$k + 1}]] $n] + 32e-12}]
    }
}
for {set i 0} {$i < 3600} {incr i} {
    set t [expr {$i*1e-12}]
    set row [list $t [ramp $t $refs $T $vdd]]
    for {set k 0} {$k <= 8} {incr k} { lappend row [ramp $t [dict get $rises $k] $T $vdd] }
    set v 0.0
    foreach a $clkrise b $clkfall {
        if {$t > $a - 5e-12 && $t < $b + 5e-12} {
            set v [expr {$vdd*min(1.0, max(0.0, ($t - $a)/10e-12 + 0.5), ($b - $t)/10e-12 + 0.5)}]
        }
    }
    lappend row $v
    puts $f [join $row " "]
}
close $f
if {[catch {spacingan::cycle [spacingan::read_run [file join $scratch run.dat] $vdd] [expr {$start + 2*$T - 10e-12}] $T} fig]} {
    set fig [dict create phase [lrepeat 9 1.0] residual 1.0 taps [lrepeat 9 1.0] worst {1.0 1.0 0}]
}
set expect {0 2 0 3.5 0 2 0 2 0}
set ok 1
foreach a [dict get $fig phase] b $expect { if {abs($a - $b*1e-12) > 0.02e-12} { set ok 0 } }
check "phase errors from a waveform" $ok [lmap e [dict get $fig phase] {format %.3f [expr {$e/$ps}]}]
check "residual from a waveform" [near [dict get $fig residual] 0.8e-12 0.02e-12] [dict get $fig residual]
check "tap 3 from a waveform" [near [lindex [dict get $fig taps] 3] 1.5e-12 0.02e-12] [dict get $fig taps]
check "worst from a waveform is edge 3" [expr {[lindex [dict get $fig worst] 2] == 3}] [dict get $fig worst]
foreach file {spacing_no_clk.txt spacing_nan.txt no_such_file.txt} {
    check "$file fails" [fails {spacingan::read_run [file join $cases $file] 0.7}]
}

# ---- residual taken back ----
# A line slow by r = 1.6 ps puts k r/8 on edge k; the next cycle's tb0 edge (8) carries none.
set r 1.6e-12
set slow [list 0.0 0.2e-12 0.4e-12 0.6e-12 0.8e-12 1.0e-12 1.2e-12 1.4e-12 0.3e-12]
set got [spacingan::take_back $slow $r 7]
set ok 1
foreach a $got b {0 0 0 0 0 0 0 0 0.3e-12} { if {abs($a - $b) > 1e-18} { set ok 0 } }
check "take back: a slow line's share removed, edge 8 kept" $ok [lmap e $got {format %.3f [expr {$e/$ps}]}]
set got [spacingan::take_back $slow [expr {-$r}] 7]
check "take back of the wrong sign doubles edge 7" [near [lindex $got 7] 2.8e-12 1e-18] [lindex $got 7]
set got [spacingan::take_back [lrepeat 9 0.0] $r 8]
check "take back to tap 8: -r on tap 8" [near [lindex $got 8] [expr {-$r}] 1e-18] $got
check "take back of eight errors fails" [fails {spacingan::take_back [lrange $slow 0 7] $r 7}]
check "take back of a garbled error fails" [fails {spacingan::take_back [lreplace $slow 3 3 nan] $r 7}]
check "take back of a garbled residual fails" [fails {spacingan::take_back $slow x 7}]
check "take back past tap 8 fails" [fails {spacingan::take_back $slow $r 9}]
# the waveform above through the bench's reader: residual 0.8 ps, so edge k loses 0.1 k ps
set spacing::dir $scratch
set spacing::vdd $vdd
set saved_delay $spacing::delay
set spacing::delay [expr {$start - 10e-12}]
if {[catch {spacing::run_figures run} fig]} { set fig [dict create phase [lrepeat 9 1.0] taps [lrepeat 9 1.0] worst {1.0 1.0 0} phase_raw {}] }
set spacing::delay $saved_delay
set expect {0 1.9 -0.2 3.2 -0.4 1.5 -0.6 1.3 0}
set ok 1
foreach a [dict get $fig phase] b $expect { if {abs($a - $b*1e-12) > 0.02e-12} { set ok 0 } }
check "run figures: the residual's share taken back" $ok [lmap e [dict get $fig phase] {format %.3f [expr {$e/$ps}]}]
check "run figures: the raw errors kept" [expr {[llength [dict get $fig phase_raw]] == 9 && abs([lindex [dict get $fig phase_raw] 3] - 3.5e-12) < 0.02e-12}] [dict get $fig phase_raw]
check "run figures: tap 3 at 1.2 ps" [near [lindex [dict get $fig taps] 3] 1.2e-12 0.02e-12] [dict get $fig taps]
check "run figures: worst is edge 3, 3.2 ps" [expr {[lindex [dict get $fig worst] 2] == 3 && abs([lindex [dict get $fig worst] 0] - 3.2e-12) < 0.02e-12}] [dict get $fig worst]

# ---- generator ----
# FNV-1a and SplitMix64 against their published values
check "fnv1a64 of nothing" [expr {[mismatch::fnv1a64 ""] == 0xcbf29ce484222325}]
check "fnv1a64 of a" [expr {[mismatch::fnv1a64 a] == 0xaf63dc4c8601ec8c}]
check "fnv1a64 of foobar" [expr {[mismatch::fnv1a64 foobar] == 0x85944171f73967e8}]
check "splitmix64 of 0" [expr {[mismatch::splitmix64 0] == 0xe220a8397b1dcdaf}]
# draws of an independent implementation of the same definition
check "draw of seed 1, xdll.xcore.xline.xs3.npo" [near [mismatch::normal 1 xdll.xcore.xline.xs3.npo 0] -1.1650863075135889 1e-12]
check "draw of seed 7, x1.xi1.nn, index 2" [near [mismatch::normal 7 x1.xi1.nn 2] 0.3402875346562114 1e-12]
check "offset of an m=4 device" [near [mismatch::offset 3 x1.xi1.nn 4 0.01] 0.0002766268272380945 1e-15]
check "same seed, same draw" [expr {[mismatch::normal 4 a.b 0] == [mismatch::normal 4 a.b 0]}]
check "name case does not matter" [expr {[mismatch::normal 4 A.B 0] == [mismatch::normal 4 a.b 0]}]
check "another seed, another draw" [expr {[mismatch::normal 4 a.b 0] != [mismatch::normal 5 a.b 0]}]
check "another name, another draw" [expr {[mismatch::normal 4 a.b 0] != [mismatch::normal 4 a.c 0]}]
check "bad seed fails" [fails {mismatch::normal x a.b 0}]
check "name with a blank fails" [fails {mismatch::normal 1 "a b" 0}]
check "m=0 fails" [fails {mismatch::offset 1 a.b 0 0.01}]
set n 20000
set sum 0.0
set sumsq 0.0
for {set i 0} {$i < $n} {incr i} {
    set z [mismatch::normal 1 d$i 0]
    set sum [expr {$sum + $z}]
    set sumsq [expr {$sumsq + $z*$z}]
}
set mean [expr {$sum/$n}]
set sd [expr {sqrt($sumsq/$n - $mean*$mean)}]
check "mean of $n draws within 0.03" [expr {abs($mean) < 0.03}] $mean
check "sigma of $n draws within 2 %" [expr {abs($sd - 1.0) < 0.02}] $sd
set n 3000
set sumsq 0.0
for {set i 0} {$i < $n} {incr i} {
    set x [mismatch::offset 2 m$i 16 0.01]
    set sumsq [expr {$sumsq + $x*$x}]
}
set sd [expr {sqrt($sumsq/$n)}]
check "m=16 devices: sigma/4 within 6 %" [expr {abs($sd/0.0025 - 1.0) < 0.06}] $sd

# ---- flattening ----
set deck [file join $cases spacing_netlist.sp]
lassign [mismatch::flatten $deck 3 0.01] text table
set names [lsort [dict keys $table]]
check "five devices by full name" [expr {$names eq [lsort {x1.xi1.nn x1.xi1.np x1.xi2.nn x1.xi2.np n9}]}] $names
check "m read across a continuation line" [expr {[lindex [dict get $table x1.xi1.np] 0] == 2}] [dict get $table x1.xi1.np]
check "m=4 kept" [expr {[lindex [dict get $table x1.xi2.nn] 0] == 4}]
check "offset is the mean of the m draws" [near [lindex [dict get $table x1.xi1.nn] 1] 0.0002766268272380945 1e-15]
check "device line, nodes named by path" [regexp -line {^n\.x1\.xi1\.nn x1\.mid a 0 0 nmos_rvt nfin=2 l=42n m=4 delvtrand=2\.766268e-04$} $text]
check "inner instance, ports mapped" [regexp -line {^n\.x1\.xi2\.np b x1\.mid vdd vdd pmos_rvt nfin=2 l=42n m=2 delvtrand=\S+$} $text]
check "passive at its path" [regexp -line {^r\.x1\.r1 x1\.mid 0 1k$} $text]
check "wire load expression kept" [regexp -line {^c\.x1\.xi1\.cw x1\.mid 0 \{0\.15f\*wfac\}$} $text]
check "control block kept as written" [regexp -line {^echo \$&x ; n this line starts with n inside a control block$} $text]
check "no subcircuit left" [expr {![regexp -nocase {\.subckt|^x} $text]}]
# a device added elsewhere does not move the others
set f [open [file join $scratch added.sp] w]
puts -nonewline $f [string map [list ".include spacing_cells.sp" ".include [file join $cases spacing_cells.sp]\nn0 c d 0 0 nmos_rvt nfin=2 l=21n"] [read [set g [open $deck]]]]
close $g
close $f
lassign [mismatch::flatten [file join $scratch added.sp] 3 0.01] - added
set same 1
dict for {k v} $table { if {[dict get $added $k] ne $v} { set same 0 } }
check "an added device leaves the other draws alone" [expr {$same && [dict exists $added n0]}]
lassign [mismatch::flatten $deck 3 0.01 {x1.xi1.*}] text table
check "partial draw: others at zero" [expr {[lindex [dict get $table x1.xi2.nn] 1] == 0.0 && [lindex [dict get $table x1.xi1.nn] 1] != 0.0}]
lassign [mismatch::flatten $deck "" 0.01] text table
check "no seed: no delvtrand" [expr {![regexp {delvtrand} $text]}]
foreach file {spacing_badports.sp spacing_unknown.sp no_such_deck.sp} {
    check "$file fails" [fails {mismatch::flatten [file join $cases $file] 1 0.01}]
}

# ---- readback ----
mismatch::write $deck [file join $scratch flat.sp] 5 0.01
set back [mismatch::readback [file join $scratch flat.sp]]
check "readback: seed" [expr {[dict get $back seed] == 5}] $back
check "readback: five devices, all drawn" [expr {[dict get $back devices] == 5 && [dict get $back drawn] == 5}] $back
mismatch::write $deck [file join $scratch part.sp] 5 0.01 {x1.xi1.*}
set back [mismatch::readback [file join $scratch part.sp]]
check "readback: partial draw" [expr {[dict get $back drawn] == 2 && [dict get $back only] eq "x1.xi1.*"}] $back
set f [open [file join $scratch flat.sp]]
set text [read $f]
close $f
set f [open [file join $scratch bare.sp] w]
puts -nonewline $f [regsub { delvtrand=\S+} $text ""]
close $f
check "readback: a device without an offset fails" [fails {mismatch::readback [file join $scratch bare.sp]}]

# ---- band search of the bench ----
# Line delays on a geometric ladder stand in for the one-edge decks: D(k) = scale D9 r^(9 - k),
# with tb0 19 ps after tb0r as the retimed pattern puts it, so L = D + 19 ps. The answer is the
# smallest code with L(k) < T - tau, found here by brute force. tau is the early edge at tt.
set spacing::tau 38.4e-12
set spacing::half 2e-12
set target [expr {$spacing::T - $spacing::tau}]
check "bounds, slow and fast" [expr {[spacing::bounds {8 {881e-12 900e-12} 9 {771e-12 790e-12}} $target] eq {8 9}}]
check "bounds, fast listed first" [expr {[spacing::bounds {9 {771e-12 790e-12} 8 {881e-12 900e-12}} $target] eq {8 9}}]
check "bounds, nothing fast" [expr {[spacing::bounds {3 {2e-9 2e-9} 2 {3e-9 3e-9}} $target] eq {3 16}}]
check "bounds read L, not D" [expr {[spacing::bounds {9 {790e-12 809e-12} 10 {660e-12 679e-12}} $target] eq {9 10}}]
check "bounds, a slow code above a fast one fails" [fails {spacing::bounds {9 {700e-12 700e-12} 10 {850e-12 850e-12}} $target}]
check "bounds, the same in the other order fails" [fails {spacing::bounds {10 {850e-12 850e-12} 9 {700e-12 700e-12}} $target}]
check "aim up from a slow code" [expr {[spacing::aim {9 {1245e-12 1264e-12}} 9 16 $target] == 12}]
check "aim down from a fast code" [expr {[spacing::aim {8 {381e-12 400e-12}} -1 8 $target] == 5}]
check "aim up at the measured step" [expr {[spacing::aim {8 {2219e-12 2238e-12} 9 {1664e-12 1683e-12}} 9 16 $target] == 12}]
check "aim down at the measured step" [expr {[spacing::aim {9 {481e-12 500e-12} 8 {681e-12 700e-12}} -1 8 $target] == 8}]
check "aim kept below the fast bound" [expr {[spacing::aim {9 {5e-9 5e-9} 11 {681e-12 700e-12}} 9 11 $target] == 11}]

rename spacing::edge_deck real_edge_deck
rename spacing::start_flat real_start_flat
rename spacing::finish_flat real_finish_flat
set ladder {790e-12 1.19 1.0}
set started_decks 0
proc spacing::edge_deck {name seed code vc tstop {step 4p}} { return $code }
proc spacing::start_flat {code keys} { incr ::started_decks; return $code }
proc spacing::finish_flat {code} {
    lassign $::ladder d9 ratio scale
    set d [expr {$scale*$d9*pow($ratio, 9 - $code)}]
    return [dict create t_tb0 100e-12 t_tb0r 81e-12 t_tb8 [expr {100e-12 + $d}] vc_v 0.39]
}
proc brute {} {
    lassign $::ladder d9 ratio scale
    for {set k 0} {$k < 16} {incr k} {
        if {$scale*$d9*pow($ratio, 9 - $k) + 19e-12 < $::target} { return $k }
    }
    return 16
}
foreach {scale ratio start} {1.0 1.19 10  1.6 1.19 9  0.55 1.19 9  1.0 1.19 2  1.0 1.19 14  1.3 1.32 9  0.8 1.1 9} {
    set ladder [list 790e-12 $ratio $scale]
    set started_decks 0
    if {[catch {spacing::search test 1 $start} got]} { set got [list error $got] }
    set expect [brute]
    lassign $got code measured
    check "search, scale $scale, ratio $ratio, from $start: code $expect" [expr {$code == $expect}] $got
    check "search, scale $scale, ratio $ratio, from $start: measured its code and the one below" \
        [expr {[string is integer -strict $code] && [dict exists $measured $code] && [dict exists $measured [expr {$code - 1}]]}]
    check "search, scale $scale, ratio $ratio, from $start: each deck run once" [expr {$started_decks == [dict size $measured]}] $started_decks
}
# D(9) = 790 ps lies under T - tau = 794.9 ps, but L(9) = 809 ps does not: band 10, as lockdet reads it
set ladder {790e-12 1.19 1.0}
lassign [spacing::search test 1 9] code measured
check "search decides on L: band 10 where D alone gives 9" [expr {$code == 10}] $code
set started_decks 0
spacing::search test 1 10
check "search from the nominal code runs two decks" [expr {$started_decks == 2}] $started_decks
set ladder {790e-12 1.19 1.6}
set started_decks 0
spacing::search test 1 9
check "search of a slow line runs three decks" [expr {$started_decks == 3}] $started_decks
set ladder {1683e-12 1.33 1.0}
set started_decks 0
spacing::search test 1 9
check "search of a line with a steep step runs four decks" [expr {$started_decks == 4}] $started_decks
set ladder {790e-12 1.19 100.0}
check "search of a line slow at every code fails" [fails {spacing::search test 1 9}]
set ladder {790e-12 1.19 0.01}
check "search that ends in code 0 fails" [fails {spacing::search test 1 9}]
set spacing::tau {}
check "search without a lock window fails" [fails {spacing::search test 1 9}]
set spacing::tau 38.4e-12
rename spacing::edge_deck {}
rename spacing::start_flat {}
rename spacing::finish_flat {}
rename real_edge_deck spacing::edge_deck
rename real_start_flat spacing::start_flat
rename real_finish_flat spacing::finish_flat

# ---- band near the window's edge ----
# T - tau = 794.93 ps at tt, half step 2 ps. Code 10 is the searched band, code 9 the one below.
set threshold [expr {$spacing::T - $spacing::tau}]
set zone [spacingan::zone_bands 10 [dict create 9 809e-12 10 679e-12] $threshold 2e-12]
check "zone: a band clear of the edge stands alone" [expr {[dict get $zone bands] eq {10}}] $zone
check "zone: margin of the band" [near [dict get $zone margin] [expr {679e-12 - $threshold}] 1e-18] $zone
check "zone: margin of the code below" [near [dict get $zone margin_below] [expr {809e-12 - $threshold}] 1e-18] $zone
set zone [spacingan::zone_bands 10 [dict create 9 900e-12 10 [expr {$threshold - 1.5e-12}]] $threshold 2e-12]
check "zone: the band 1.5 ps under the edge adds the band above" [expr {[dict get $zone bands] eq {10 11}}] $zone
set zone [spacingan::zone_bands 10 [dict create 9 [expr {$threshold + 1.5e-12}] 10 679e-12] $threshold 2e-12]
check "zone: the code below 1.5 ps over the edge adds it" [expr {[dict get $zone bands] eq {9 10}}] $zone
set zone [spacingan::zone_bands 10 [dict create 9 [expr {$threshold + 2.5e-12}] 10 [expr {$threshold - 2.5e-12}]] $threshold 2e-12]
check "zone: 2.5 ps either side is clear" [expr {[dict get $zone bands] eq {10}}] $zone
set zone [spacingan::zone_bands 10 [dict create 9 [expr {$threshold + 2.5e-12}] 10 [expr {$threshold - 2.5e-12}]] $threshold 4e-12]
check "zone: twice the half step takes both" [expr {[dict get $zone bands] eq {9 10 11}}] $zone
check "zone: no figure for the code below fails" [fails {spacingan::zone_bands 10 [dict create 10 679e-12] $threshold 2e-12}]
check "zone: a garbled figure fails" [fails {spacingan::zone_bands 10 [dict create 9 809e-12 10 nan] $threshold 2e-12}]
check "zone: a band over the threshold fails" [fails {spacingan::zone_bands 10 [dict create 9 909e-12 10 809e-12] $threshold 2e-12}]
check "zone: a code below under the threshold fails" [fails {spacingan::zone_bands 10 [dict create 9 700e-12 10 679e-12] $threshold 2e-12}]
check "zone: a garbled threshold fails" [fails {spacingan::zone_bands 10 [dict create 9 809e-12 10 679e-12] x 2e-12}]
check "zone: a negative half step fails" [fails {spacingan::zone_bands 10 [dict create 9 809e-12 10 679e-12] $threshold -2e-12}]
check "half step of the lockdet sweep: 2 ps" [near [spacingan::half_step [nbm::slurp [file join $here .. bench fit lockdet.sp]]] 2e-12 1e-18]
check "half step of a deck without a step fails" [fails {spacingan::half_step ".param per=0.5n t0=0.2n\n"}]
check "half step of a garbled step fails" [fails {spacingan::half_step ".param per=0.5n step=4x\n"}]
check "half step of a zero step fails" [fails {spacingan::half_step ".param step=0\n"}]

# The seed's procedure on stand-ins: the search settles on code 10, the figures put it or the
# code below within the zone, and each band's lock returns a known signed spacing.
rename spacing::search real_search
rename spacing::edge_run real_edge_run
rename spacing::lock_band real_lock_band
set figures {}
set signed {}
set ran {}
proc spacing::search {label seed start} { return [list 10 [dict filter $::figures key 9 10]] }
proc spacing::edge_run {name seed code vc} { lappend ::ran $code; return [dict get $::figures $code] }
proc spacing::lock_band {label seed code figures nominal} {
    set fig [dict create worst [list [expr {abs([dict get $::signed $code])}] [dict get $::signed $code] 3] \
        phase [lrepeat 9 0.0] taps [lrepeat 9 0.0]]
    return [dict create code $code vc 0.3 residual 0.0 fig $fig signed [dict get $::signed $code] runs 1 kappa 3.0 \
        deck x facts [dict create seed $seed vc 0.3]]
}
proc seed_case {l9 l10 l11 s9 s10 s11} {
    set ::figures [dict create 9 [list 0 $l9 0.39] 10 [list 0 $l10 0.39] 11 [list 0 $l11 0.39]]
    set ::signed [dict create 9 $s9 10 $s10 11 $s11]
    set ::ran {}
    # the seed's lines are not wanted here
    rename puts real_puts
    proc puts {args} {}
    set failed [catch {spacing::seed "" 1 {code 10}} got]
    rename puts {}
    rename real_puts puts
    if {$failed} { return [list error $got] }
    return $got
}
set got [seed_case 809e-12 679e-12 570e-12 -9e-12 4e-12 7e-12]
check "seed: band clear of the zone measures one band" [expr {[dict get $got bands] eq {10} && [dict get $got code] == 10}] $got
check "seed: no deck beyond the search for a clear band" [expr {$ran eq {}}] $ran
set got [seed_case 900e-12 [expr {$threshold - 1e-12}] 660e-12 0 4e-12 -7e-12]
check "seed: band inside under the edge measures 10 and 11" [expr {[dict get $got bands] eq {10 11}}] $got
check "seed: band 11's figures measured" [expr {$ran eq {11}}] $ran
check "seed: the worse band (11, -7 ps) kept" [expr {[dict get $got code] == 11 && [dict get $got signed] == -7e-12}] $got
set got [seed_case 900e-12 [expr {$threshold - 1e-12}] 660e-12 0 -7e-12 4e-12]
check "seed: the worse band (10, -7 ps) kept, other order" [expr {[dict get $got code] == 10}] $got
set got [seed_case [expr {$threshold + 1e-12}] 679e-12 570e-12 5e-12 3e-12 0]
check "seed: code below inside over the edge measures 9 and 10" [expr {[dict get $got bands] eq {9 10}}] $got
check "seed: the worse band (9) kept" [expr {[dict get $got code] == 9}] $got
set got [seed_case [expr {$threshold + 1e-12}] 679e-12 570e-12 3e-12 5e-12 0]
check "seed: the worse band (10) kept, other order" [expr {[dict get $got code] == 10}] $got
set got [seed_case 809e-12 nan 570e-12 0 0 0]
check "seed: a garbled figure fails" [expr {[lindex $got 0] eq "error"}] $got
proc spacing::search {label seed start} { return [list 14 [dict create 13 {0 900e-12 0.39} 14 [list 0 [expr {$::threshold - 1e-12}] 0.39]]] }
set figures [dict create 15 {0 600e-12 0.39}]
set got [seed_case 0 0 0 0 0 0]
check "seed: a guard band within the zone fails" [expr {[lindex $got 0] eq "error"}] $got
rename spacing::search {}
rename spacing::edge_run {}
rename spacing::lock_band {}
rename real_search spacing::search
rename real_edge_run spacing::edge_run
rename real_lock_band spacing::lock_band

# ---- edge figures, secant, run time ----
lassign [spacing::edge_figures {t_tb0 1.0e-10 t_tb0r 0.9e-10 t_tb8 9.0e-10 vc_v 0.35}] d l v
check "edge figures: D = tb8 - tb0" [near $d 800e-12 1e-18] $d
check "edge figures: L = tb8 - tb0r" [near $l 810e-12 1e-18] $l
check "edge figures: vc" [near $v 0.35 1e-12] $v
check "edge figures without tb8 fail" [fails {spacing::edge_figures {t_tb0 1.0e-10 t_tb0r 0.9e-10 vc_v 0.35}}]
check "secant of two points" [near [spacing::secant {0.37 2e-12 0.38 -0.5e-12} -1] -2.5e-10 1e-18]
check "secant of one point keeps its slope" [expr {[spacing::secant {0.37 2e-12} -7] == -7}]
check "secant of a repeated vc keeps its slope" [expr {[spacing::secant {0.37 2e-12 0.37 1e-12} -7] == -7}]
check "run time read from ngspice" [near [spacing::elapsed "x\nTotal analysis time (seconds) = 41.25\n"] 41.25 1e-9]
check "run time missing fails" [fails {spacing::elapsed "Total elapsed time (seconds) = 4"}]
check "run time garbled fails" [fails {spacing::elapsed "Total analysis time (seconds) = nan"}]

# ---- what a flat deck holds ----
set text [string map [list CASES $cases] [nbm::slurp [file join $cases spacing_deck.sp]]]
nbm::write [file join $scratch deck.sp] $text
mismatch::write [file join $scratch deck.sp] [file join $scratch deck_flat.sp] 4 0.01
if {[catch {spacing::deck_facts [file join $scratch deck_flat.sp]} facts]} { set facts {} }
foreach {key value} {wfac 2.0 code 9 vc 0.371234 seed 4 process TT vdd 0.7 devices 4} {
    check "deck facts: $key $value" [expr {[dict exists $facts $key] && [dict get $facts $key] == $value}] $facts
}
nbm::write [file join $scratch deck_novc.sp] [regsub -line {^\.param vcx=.*$} [nbm::slurp [file join $scratch deck_flat.sp]] ""]
check "deck facts without vc fail" [fails {spacing::deck_facts [file join $scratch deck_novc.sp]}]
nbm::write [file join $scratch deck_badvc.sp] [regsub -line {^\.param vcx=.*$} [nbm::slurp [file join $scratch deck_flat.sp]] ".param vcx=abc"]
check "deck facts with a garbled vc fail" [fails {spacing::deck_facts [file join $scratch deck_badvc.sp]}]
nbm::write [file join $scratch deck_nohdr.sp] [regsub -line {^\.include \S*header\S*$} [nbm::slurp [file join $scratch deck_flat.sp]] ""]
check "deck facts without a header fail" [fails {spacing::deck_facts [file join $scratch deck_nohdr.sp]}]
nbm::write [file join $scratch deck_noseed.sp] [regsub -line {^\* mismatch: .*$} [nbm::slurp [file join $scratch deck_flat.sp]] ""]
check "deck facts without a seed note fail" [fails {spacing::deck_facts [file join $scratch deck_noseed.sp]}]

# ---- operating point as .nodeset ----
set ic "* Intermediate Transient Solution\n.ic v(vdd) = 0.7\n.ic v(xdll.xcore.t3) = 1.5e-09\n.ic v(xdll.n1#int) = 0.2\n"
set lines [spacing::nodeset_lines $ic]
check "nodeset: two node voltages" [expr {[llength [split [string trim $lines] \n]] == 2}] $lines
check "nodeset: hierarchical node kept" [regexp -line {^\.nodeset v\(xdll\.xcore\.t3\)=1\.5e-09$} $lines] $lines
check "nodeset: device-internal node left out" [expr {![regexp {#} $lines]}] $lines
check "nodeset of a garbled value fails" [fails {spacing::nodeset_lines ".ic v(a) = x1\n"}]
check "nodeset of no node fails" [fails {spacing::nodeset_lines "* nothing\n"}]

finish spacing
