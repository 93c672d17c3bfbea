# test_blocks.tcl  Known-answer tests of the block bench measurements
# ==============================================================================
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts lib.tcl]
source [file join $here .. scripts blocksan.tcl]
source [file join $here testlib.tcl]
set cases [file join $here cases]
set scratch [file join $here .. run tests blocks]
file delete -force $scratch
file mkdir $scratch

# ---- clock ----
# x4 at 1.2 GHz: period 208.333 ps, high 40 % of it
set T [expr {1e-6/1200}]
set p [expr {$T/4}]
set rise {}
set fall {}
for {set i 0} {$i < 6} {incr i} {
    lappend rise [expr {1e-9 + $i*$p}]
    lappend fall [expr {1e-9 + $i*$p + 0.4*$p}]
}
set c [blocksan::clock $rise $fall 0 1]
check "period 208.333 ps" [near [dict get $c period] $p 0.01e-12] [dict get $c period]
check "duty 40 %" [near [dict get $c duty] 40.0 0.01] [dict get $c duty]
check "five periods" [expr {[dict get $c periods] == 5}] [dict get $c periods]
check "shortest high 83.3 ps" [near [dict get $c high] [expr {0.4*$p}] 0.01e-12] [dict get $c high]
check "shortest low 125 ps" [near [dict get $c low] [expr {0.6*$p}] 0.01e-12] [dict get $c low]
set c [blocksan::clock $fall $rise 0 1]
check "rise and fall swapped: duty 60 %" [near [dict get $c duty] 60.0 0.01] [dict get $c duty]
set c [blocksan::clock $rise $fall [lindex $rise 1] [lindex $rise 3]]
check "window of two periods" [expr {[dict get $c periods] == 2}] [dict get $c periods]
# one period 4 ps long among the others: the mean moves by 4/5 ps, the shortest low by 4 ps
set uneven [lreplace $rise 3 3 [expr {[lindex $rise 3] - 4e-12}]]
set c [blocksan::clock $uneven $fall 0 1]
check "uneven periods: mean unchanged" [near [dict get $c period] $p 0.01e-12] [dict get $c period]
check "uneven periods: shortest high" [near [dict get $c high] [expr {0.4*$p}] 0.01e-12] [dict get $c high]
check "uneven periods: shortest low" [near [dict get $c low] [expr {0.6*$p - 4e-12}] 0.01e-12] [dict get $c low]
check "a missing fall fails" [fails {blocksan::clock $rise [lreplace $fall 2 2] 0 1}]
check "two falls in a period fail" [fails {blocksan::clock $rise [lsort -real [concat $fall [expr {[lindex $fall 2] + 10e-12}]]] 0 1}]
check "one rise fails" [fails {blocksan::clock $rise $fall 0 1.01e-9}]

# ---- pulse widths ----
set pr {1e-9 2e-9 3e-9}
set pf {1.036e-9 2.030e-9 3.041e-9}
set w [blocksan::widths $pr $pf 0 4e-9]
check "widths 36, 30, 41 ps" [expr {[near [lindex $w 0] 36e-12 0.01e-12] && [near [lindex $w 1] 30e-12 0.01e-12] && [near [lindex $w 2] 41e-12 0.01e-12]}] $w
check "width window" [expr {[llength [blocksan::widths $pr $pf 1.5e-9 2.5e-9]] == 1}]
check "a pulse that never falls fails" [fails {blocksan::widths $pr [lrange $pf 0 1] 0 4e-9}]
check "no pulse in the window fails" [fails {blocksan::widths $pr $pf 5e-9 6e-9}]

# ---- phases ----
set grid {}
for {set k 0} {$k < 8} {incr k} { lappend grid [expr {2e-9 + 70e-12 + $k*$T/8}] }
lassign [blocksan::phase_error $grid $T] worst dev
check "ideal grid: no error" [expr {$worst < 1e-16}] $worst
# edge 3 late by 1 ps: the anchor moves 1/8 ps, so edge 3 is 0.875 ps off and the rest -0.125
set late [lreplace $grid 3 3 [expr {[lindex $grid 3] + 1e-12}]]
lassign [blocksan::phase_error $late $T] worst dev
check "one edge 1 ps late: 0.875 ps" [near $worst 0.875e-12 0.001e-12] $worst
check "late edge: positive deviation" [near [lindex $dev 3] 0.875e-12 0.001e-12] [lindex $dev 3]
check "late edge: others -0.125 ps" [near [lindex $dev 0] -0.125e-12 0.001e-12] [lindex $dev 0]
set early [lreplace $grid 3 3 [expr {[lindex $grid 3] - 2e-12}]]
lassign [blocksan::phase_error $early $T] worst dev
check "one edge 2 ps early: 1.75 ps" [near $worst 1.75e-12 0.001e-12] $worst
check "early edge: negative deviation" [near [lindex $dev 3] -1.75e-12 0.001e-12] [lindex $dev 3]
# a line slow by r spreads the edges as k (T + r)/8; the residual takes that back
set r 8e-12
set slow [lmap e $grid k {0 1 2 3 4 5 6 7} {expr {$e + $k*$r/8}}]
lassign [blocksan::phase_error $slow $T] worst dev
check "slow line, no residual: 3.5 r/8" [near $worst [expr {3.5*$r/8}] 0.001e-12] $worst
lassign [blocksan::phase_error $slow $T $r] worst dev
check "slow line, residual removed" [expr {$worst < 1e-16}] $worst
lassign [blocksan::phase_error $slow $T [expr {-$r}]] worst dev
check "residual of the wrong sign doubles it" [near $worst [expr {7.0*$r/8}] 0.001e-12] $worst
check "two edges swapped fail" [fails {blocksan::phase_error [lreplace $grid 2 3 [lindex $grid 3] [lindex $grid 2]] $T}]
check "seven edges fail" [fails {blocksan::phase_error [lrange $grid 0 6] $T}]
check "a garbled edge fails" [fails {blocksan::phase_error [lreplace $grid 4 4 nan] $T}]
check "a residual over 5 % fails" [fails {blocksan::phase_error $grid $T 50e-12}]
check "a gap of 0.3 periods fails" [fails {blocksan::phase_error [lreplace $grid 7 7 [expr {[lindex $grid 6] + 0.3*$T}]] $T}]

# ---- worst ----
check "worst of 1, -3, 2" [near [blocksan::worst {1e-12 -3e-12 2e-12}] 3e-12 1e-18]
check "worst, larger first" [near [blocksan::worst {2e-12 1e-12}] 2e-12 1e-18]
check "worst, larger last" [near [blocksan::worst {1e-12 2e-12}] 2e-12 1e-18]
check "worst of nothing fails" [fails {blocksan::worst {}}]
check "worst of a word fails" [fails {blocksan::worst {1e-12 x}}]

# ---- band search and the unchecked zone ----
# Line delays on a geometric ladder, D(k) = scale 790 ps 1.19^(9 - k), with tb0 19 ps after
# tb0r as the retimed pattern puts it: L = D + 19 ps. T - tau = 794.93 ps at 1.2 GHz, tt.
set threshold [expr {$T - 38.4e-12}]
proc ladder {scale k} {
    incr ::measured
    set d [expr {$scale*790e-12*pow(1.19, 9 - $k)}]
    return [list $d [expr {$d + 19e-12}]]
}
proc brute {scale} {
    for {set k 0} {$k < 16} {incr k} { if {[lindex [ladder $scale $k] 1] < $::threshold} { return $k } }
    return 16
}
foreach {scale first} {1.0 10  1.0 8  1.0 14  1.7 10  0.6 10  2.5 3} {
    set expect [brute $scale]
    set measured 0
    if {[catch {blocksan::search $threshold $first [list ladder $scale]} got]} { set got [list error $got] }
    lassign $got code figures
    check "search, scale $scale, from $first: code $expect" [expr {$code == $expect}] $got
    check "search, scale $scale, from $first: the code below measured" \
        [expr {[string is integer -strict $code] && [dict exists $figures [expr {$code - 1}]]}] $got
    check "search, scale $scale, from $first: each code once" [expr {$measured == [dict size $figures]}] $measured
}
lassign [blocksan::search $threshold 9 [list ladder 1.0]] code figures
check "search decides on L: band 10 where D alone gives 9" [expr {$code == 10}] $code
check "search of a code that gives a word fails" [fails {blocksan::search $threshold 10 [list apply {{k} { return {x 1e-9} }}]}]
check "search of a code that gives one figure fails" [fails {blocksan::search $threshold 10 [list apply {{k} { return 1e-9 }}]}]
check "search of a line slow at every code fails" [fails {blocksan::search $threshold 10 [list ladder 100.0]}]
check "search of a line fast at every code fails" [fails {blocksan::search $threshold 10 [list ladder 0.01]}]

set zone [blocksan::zone 10 [dict create 9 {790e-12 809e-12} 10 {660e-12 679e-12}] $threshold 2e-12]
check "zone: band 10 clear of the edge" [expr {[dict get $zone bands] eq {10}}] $zone
set zone [blocksan::zone 10 [dict create 9 {881e-12 900e-12} 10 [list 775e-12 [expr {$threshold - 1.2e-12}]]] $threshold 2e-12]
check "zone: band 10 1.2 ps under the edge runs 10 and 11" [expr {[dict get $zone bands] eq {10 11}}] $zone
check "zone: its margin -1.2 ps" [near [dict get $zone margin] -1.2e-12 1e-18] $zone
set zone [blocksan::zone 10 [dict create 9 [list 778e-12 [expr {$threshold + 0.8e-12}]] 10 {660e-12 679e-12}] $threshold 2e-12]
check "zone: code 9 0.8 ps over the edge runs 9 and 10" [expr {[dict get $zone bands] eq {9 10}}] $zone
check "zone: the code below's margin 0.8 ps" [near [dict get $zone margin_below] 0.8e-12 1e-18] $zone
check "zone: D is not what it reads" [expr {[dict get [blocksan::zone 10 [dict create 9 [list [expr {$threshold + 0.8e-12}] 900e-12] 10 {660e-12 679e-12}] $threshold 2e-12] bands] eq {10}}]
check "zone: a garbled figure fails" [fails {blocksan::zone 10 [dict create 9 {790e-12 x} 10 {660e-12 679e-12}] $threshold 2e-12}]
check "zone: a figure without L fails" [fails {blocksan::zone 10 [dict create 9 {809e-12} 10 {660e-12 679e-12}] $threshold 2e-12}]
check "zone: no code below fails" [fails {blocksan::zone 10 [dict create 10 {660e-12 679e-12}] $threshold 2e-12}]
# the worse band's spacing is kept, whichever comes first
check "worse band kept, larger last" [expr {[spacingan::worst {10 0.77e-12 11 0.91e-12}] eq {11 0.91e-12}}]
check "worse band kept, larger first" [expr {[spacingan::worst {9 0.91e-12 10 0.77e-12}] eq {9 0.91e-12}}]
check "worse band of a garbled spacing fails" [fails {spacingan::worst {10 nan 11 0.91e-12}}]

# ---- divider ----
set ck 1.6667e-9
set q {}
foreach i {2 6 10} { lappend q [expr {0.1e-9 + $i*$ck + 40e-12}] }
set ratios [blocksan::ratios $q $ck 0 2]
check "divide by 4" [expr {[near [lindex $ratios 0] 4.0 1e-9] && [near [lindex $ratios 1] 4.0 1e-9]}] $ratios
check "divides" [expr {[blocksan::divides $ratios {50.0 50.0}] == 1}]
set q3 {}
foreach i {2 5 8} { lappend q3 [expr {0.1e-9 + $i*$ck}] }
check "divide by 3 caught" [expr {[blocksan::divides [blocksan::ratios $q3 $ck 0 2] {50.0}] == 0}]
set q8 {}
foreach i {2 10 18} { lappend q8 [expr {0.1e-9 + $i*$ck}] }
check "divide by 8 caught" [expr {[blocksan::divides [blocksan::ratios $q8 $ck 0 2] {50.0}] == 0}]
check "duty of 30 % caught" [expr {[blocksan::divides $ratios {50.0 30.0}] == 0}]
check "duty of 70 % caught, other order" [expr {[blocksan::divides $ratios {70.0 50.0}] == 0}]
check "a missing q rise fails" [fails {blocksan::ratios [lrange $q 0 1] $ck 0 2}]
check "no ratio fails" [fails {blocksan::divides {} {50.0}}]

# ---- monitor ----
set ckr {}
for {set i 0} {$i < 8} {incr i} { lappend ckr [expr {0.1e-9 + $i*$ck}] }
set stop [lindex $ckr end]
set lost [list [expr {0.05e-9}] [expr {$stop + 3.9e-9}]]
check "fires 3.9 ns after the last edge" [near [blocksan::fire_time $ckr $lost [expr {$stop + 1e-9}]] 3.9e-9 1e-15]
check "fires: a rise before the last edge is not taken" [near [blocksan::fire_time $ckr [list [expr {$stop - 0.5e-9}] [expr {$stop + 4.2e-9}]] 20e-9] 4.2e-9 1e-15]
check "never fires fails" [fails {blocksan::fire_time $ckr [list 0.05e-9] 20e-9}]
check "no clock edge fails" [fails {blocksan::fire_time $ckr $lost 0}]

# ---- waveforms: settling, peak, edges ----
# i = 5 uA (1 - exp(-(t - 6 ns)/2 ns)) from 6 ns: within 5 % from 2 ns ln 20 = 5.99 ns on
set path [file join $scratch settle.txt]
set f [open $path w]
puts $f "time i(vm1) v(lost)"
for {set i 0} {$i <= 4000} {incr i} {
    set t [expr {$i*10e-12}]
    set x [expr {$t < 6e-9 ? 0.0 : 5e-6*(1 - exp(-($t - 6e-9)/2e-9))}]
    set v [expr {$t > 20e-9 && $t < 21e-9 ? 0.7 : 0.0}]
    puts $f "$t $x $v"
}
close $f
set w [loopan::read $path {i(vm1) v(lost)}]
check "settles in 2 ns ln 20" [near [blocksan::settle_time $w i(vm1) 5e-6 0.05 6e-9] [expr {2e-9*log(20)}] 0.02e-9] \
    [blocksan::settle_time $w i(vm1) 5e-6 0.05 6e-9]
check "settled from the start: 0" [expr {[blocksan::settle_time $w i(vm1) 5e-6 0.05 30e-9] == 0.0}]
check "a final value never reached fails" [fails {blocksan::settle_time $w i(vm1) 9e-6 0.05 6e-9}]
check "a zero final value fails" [fails {blocksan::settle_time $w i(vm1) 0.0 0.05 6e-9}]
check "a start past the waveform fails" [fails {blocksan::settle_time $w i(vm1) 5e-6 0.05 1e-6}]
check "peak 0.7 V in its window" [near [blocksan::peak $w v(lost) 15e-9 25e-9] 0.7 1e-12]
check "peak 0 V outside it" [near [blocksan::peak $w v(lost) 25e-9 35e-9] 0.0 1e-12]
check "peak of a missing column fails" [fails {blocksan::peak $w v(nothing) 0 1e-9}]
check "one pulse on v(lost)" [expr {[llength [blocksan::edges $w v(lost) 0.35 1]] == 1}]
check "edges of a missing column fail" [fails {blocksan::edges $w v(nothing) 0.35 1}]
foreach name {blocks_short_row.txt blocks_nan.txt blocks_missing_column.txt no_such_file.txt} {
    check "$name fails" [fails {loopan::read [file join $cases $name] {v(clk_out) v(q0)}}]
}

# ---- deck read-back ----
cd $cases
set r [blocksan::readback blocks_line.sp]
check "read-back: process SS" [expr {[dict get $r process] eq "SS"}] [dict get $r process]
check "read-back: -40 C, 0.665 V, rfac 1.2" [expr {[dict get $r temp] == -40 && [dict get $r vdd] == 0.665 && [dict get $r rfac] == 1.2}]
check "read-back: 1200 MHz" [near [dict get $r freq_mhz] 1200.0 0.05] [dict get $r freq_mhz]
check "read-back: 40 % duty" [near [dict get $r duty_pct] 40.0 0.05] [dict get $r duty_pct]
check "read-back: code 9" [expr {[dict get $r code] == 9}] [dict get $r code]
check "read-back: vc 0.36714 V" [near [dict get $r vc] 0.36714 1e-9] [dict get $r vc]
set r [blocksan::readback blocks_pwl.sp]
check "read-back of a pwl clock: 600 MHz" [near [dict get $r freq_mhz] 600.0 0.5] [dict get $r freq_mhz]
check "read-back of a pwl clock: 60 % duty" [near [dict get $r duty_pct] 60.0 0.1] [dict get $r duty_pct]
check "read-back: mode switched" [expr {[dict get $r mode] eq "switched"}] [dict get $r mode]
set r [blocksan::readback blocks_edge.sp]
check "read-back of one edge: 115 ps" [near [dict get $r edge_ps] 115.0 0.05] [dict get $r edge_ps]
check "read-back of one edge: no frequency" [expr {![dict exists $r freq_mhz]}]
check "read-back: code 8, x4" [expr {[dict get $r code] == 8 && [dict get $r mode] == 1}]
set text [string map [list "blocks_header.spice" [file join $cases blocks_header.spice]] [nbm::slurp blocks_edge.sp]]
nbm::write [file join $scratch edge_pattern.sp] "$text\nvrun run 0 0\n"
nbm::write [file join $scratch edge_reference.sp] "$text\nvrun run 0 {vdd}\n"
nbm::write [file join $scratch edge_run_garbled.sp] "$text\nvrun run 0 0.3\n"
check "read-back: line fed from the pattern" [expr {[dict get [blocksan::readback [file join $scratch edge_pattern.sp]] feed] eq "pattern"}]
check "read-back: line fed from the reference" [expr {[dict get [blocksan::readback [file join $scratch edge_reference.sp]] feed] eq "reference"}]
check "read-back of a run level between the rails fails" [fails {blocksan::readback [file join $scratch edge_run_garbled.sp]}]
foreach name {blocks_badcode.sp blocks_noheader.sp blocks_halfclock.sp no_such_deck.sp} {
    check "read-back of $name fails" [fails {blocksan::readback $name}]
}

finish blocks
