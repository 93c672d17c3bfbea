# test_linean.tcl  Known-answer tests of the line bench's figures
# ==============================================================================
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts linean.tcl]
set cases [file join $here cases]

source [file join $here testlib.tcl]
proc table {name} { global cases; return [linean::read_table [file join $cases line_$name.txt]] }

# ---- window margin ----
# Geometric 1.2 steps: two neighbours share a reference at x = 1.67/2.2 of a period, margin
# 0.0891; the 5 MHz grid's worst point is 845 MHz at 0.0905.
set geometric [table geometric]
lassign [linean::window_margin $geometric] margin worst
check geometric_margin [near $margin 0.0905 1e-6] $margin
check geometric_worst_ref [expr {$worst == 845}] $worst

# 1.0 ns below code 8, 0.5 ns from code 8: the two levels share 1113.3 MHz; the grid's worst is
# 1115 MHz, where the 0.5 ns codes miss the window by 0.1125 periods.
lassign [linean::window_margin [table twolevel]] margin worst
check twolevel_margin [near $margin -0.1125 1e-9] $margin
check twolevel_worst_ref [expr {$worst == 1115}] $worst

# only code 5 (0.9 ns) lies in the window at 1000 MHz: margin min(0.23, 0.10)
lassign [linean::window_margin [table onecover] 1000 1000] margin worst
check onecover_margin [near $margin 0.10 1e-9] $margin

# D(8) wrong by a factor of 2 either way leaves a 1.44 gap: margin 0.0162 at 915 MHz
foreach factor {2.0 0.5} {
    set wrong [lreplace $geometric 8 8 [expr {[lindex $geometric 8]*$factor}]]
    lassign [linean::window_margin $wrong] margin worst
    check d8_times_${factor}_margin [near $margin 0.01625 1e-6] $margin
    check d8_times_${factor}_worst [expr {$worst == 915}] $worst
}

# the worst reference at the low end (D(6) up 10 %: 0.0498 at 666.5 MHz), then at the high end
# (D(9) down 10 %: 0.0457 at 1060 MHz)
lassign [linean::window_margin [lreplace $geometric 6 6 [expr {[lindex $geometric 6]*1.1}]]] margin worst
check worst_low_end [expr {[near $margin 0.0498 3e-3] && abs($worst - 666.5) <= 5}] "$margin at $worst"
lassign [linean::window_margin [lreplace $geometric 9 9 [expr {[lindex $geometric 9]*0.9}]]] margin worst
check worst_high_end [expr {[near $margin 0.0457 2e-3] && abs($worst - 1060) <= 5}] "$margin at $worst"

# ---- step ratios ----
check geometric_step [near [linean::step_ratio_max $geometric] 1.2 1e-9]
set uneven {}
for {set k 0} {$k < 16} {incr k} { lappend uneven [expr {1e-9*pow(1.2, 8 - $k)}] }
set first [lreplace $uneven 2 2 [expr {[lindex $uneven 2]*1.25/1.2}]]
set second [lreplace $uneven 13 13 [expr {[lindex $uneven 13]*1.2/1.25}]]
check step_low_code [near [linean::step_ratio_max $first] 1.25 1e-9]
check step_high_code [near [linean::step_ratio_max $second] 1.25 1e-9]

# ---- band steps over the bands in use ----
# A slip of the band DAC that shrinks one step reads on the smaller ratio; a step outside the
# bands in use (code 13) does not count.
lassign [linean::band_steps $uneven 35e-12] lo hi first last
check band_steps_geometric [expr {[near $lo 1.2 1e-9] && [near $hi 1.2 1e-9]}] "$lo $hi"
check band_steps_codes [expr {$first <= 7 && $last >= 9}] "$first-$last"
lassign [linean::band_steps [lreplace $uneven 8 8 [expr {[lindex $uneven 8]*1.1}]] 35e-12] lo hi
check band_steps_short [expr {[near $lo [expr {1.2/1.1}] 1e-9] && [near $hi 1.32 1e-9]}] "$lo $hi"
lassign [linean::band_steps $second 35e-12] lo hi
check band_steps_unused_code [expr {[near $lo 1.2 1e-9] && [near $hi 1.2 1e-9]}] "$lo $hi"
check band_steps_one_band [fails { linean::band_steps $uneven 35e-12 1000 1001 }]

# ---- bands ----
# geometric, tau 35 ps: bands 5..9 serve 600-1200 MHz; band 9 from 1200 MHz to D(8) + tau
set bands [linean::bands $geometric 35e-12]
check bands_codes [expr {[join [dict keys $bands]] eq "5 6 7 8 9"}] [dict keys $bands]
lassign [dict get $bands 9] tlo thi
check band9_window [expr {[near $tlo [expr {1e-6/1200}] 1e-15] && [near $thi 935e-12 1e-15]}] "$tlo $thi"
check bands_uncovered [fails { linean::bands [lrepeat 16 1.0e-9] 35e-12 }]

# ---- headroom ----
# ln D linear in vc, kappa 3 /V around 0.33 V; compliance 0.20 .. 0.46 V. Up room is least at
# band 5's fast end (628.9 MHz): T/D(vchi) - 1 = 0.5102; down room least at band 9's slow end
# (1069.5 MHz): D(vclo)/T - 1 = 0.1847, where vc at lock is 0.2565 V.
proc curves {delays order} {
    set out {}
    set k 0
    foreach d $delays {
        set pts {}
        foreach vc $order { lappend pts $vc [expr {$d*exp(-3.0*($vc - 0.33))}] }
        dict set out $k $pts
        incr k
    }
    return $out
}
set h [linean::headroom $geometric [curves $geometric {0.20 0.33 0.46}] 35e-12 0.20 0.46]
check up_room [near [dict get $h up] 0.5102 1e-4] [dict get $h up]
check up_band [expr {[dict get $h up_band] == 5 && [near [dict get $h up_mhz] 628.85 0.01]}]
check down_room [near [dict get $h down] 0.1847 1e-4] [dict get $h down]
check down_band [expr {[dict get $h down_band] == 9 && [near [dict get $h down_mhz] 1069.52 0.01]}]
check vc_edge [expr {[near [dict get $h vc_edge] 0.2565 1e-4] && [dict get $h vc_edge_band] == 9}]

# points given in any order give the same figures
set h2 [linean::headroom $geometric [curves $geometric {0.46 0.20 0.33}] 35e-12 0.20 0.46]
check order_free [expr {[dict get $h2 up] == [dict get $h up] && [dict get $h2 down] == [dict get $h down]}]

# the worst band moves with the data: band 7 made slow at vclo, then band 6
foreach band {7 6} {
    set c [curves $geometric {0.20 0.33 0.46}]
    set pts [dict get $c $band]
    dict set c $band [lreplace $pts 1 1 [expr {[lindex $pts 1]*0.8}]]
    set hb [linean::headroom $geometric $c 35e-12 0.20 0.46]
    check worst_down_band_$band [expr {[dict get $hb down_band] == $band}] [dict get $hb down_band]
}

# D rising with vc (a sign error) leaves no up room
set flipped {}
dict for {k pts} [curves $geometric {0.20 0.33 0.46}] {
    dict set flipped $k [list 0.20 [lindex $pts 5] 0.33 [lindex $pts 3] 0.46 [lindex $pts 1]]
}
set hf [linean::headroom $geometric $flipped 35e-12 0.20 0.46]
check sign_error_shows [expr {[dict get $hf up] < 0 && [dict get $hf down] < 0}]

# ---- inputs that must fail ----
check missing_entry [fails { table missing }]
check garbled_entry [fails { table garbled }]
check short_list [fails { linean::window_margin [lrange $geometric 0 14] }]
check text_in_list [fails { linean::step_ratio_max [lreplace $geometric 4 4 abc] }]
check no_vchi_point [fails { linean::headroom $geometric [curves $geometric {0.20 0.33 0.45}] 35e-12 0.20 0.46 }]
check limits_swapped [fails { linean::headroom $geometric [curves $geometric {0.20 0.33 0.46}] 35e-12 0.46 0.20 }]
check no_curve [fails { linean::headroom $geometric [dict remove [curves $geometric {0.20 0.33 0.46}] 7] 35e-12 0.20 0.46 }]
check vc_at_one_point [fails { linean::vc_at {0.3 1e-9} 1e-9 }]

finish linean
