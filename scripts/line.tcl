# line.tcl: the line bench (architecture section 7), on the transistor netlist of the corner.
# 1. D(k) = tb8 - tb0 at the preset for every code 0-15, and the step ratios D(k-1)/D(k).
# 2. window_margin_ui: for references 600-1200 MHz (5 MHz grid) the best code's margin inside
#    0.67-1.0 T, worst over the grid (>= 0 means every reference has a code in the window).
# 3. Fine range at the window edges (review F4): D at the pump's vc limits for the codes that
#    serve 600 and 1200 MHz: headroom_up_pct, headroom_down_pct; kappa at the preset.
# 4. The search replayed at 600, 1000 and 1200 MHz on the transistor line (reviews F1, F5): the
#    code stepped in transient as the logic does (a bit resolved, the next code applied, 12 T to
#    settle, pattern, strobe), each decision read from lockdet's srch; the chosen D/T and the
#    count of decisions that differ from the static D(k) table where the table is clear.
source [file join [file dirname [info script]] lib.tcl]
set started [clock seconds]

set c [nbm::corner [expr {[llength $argv] ? [lindex $argv 0] : "tt"}]]
set vdd [dict get $c vdd]
set dir [nbm::rundir line]
lassign [nbm::setup $dir [dict get $c name]] hdr cells

# The pump's compliance limits on vc (doc/interfaces.md): the fine range is judged inside them.
set vc_lo 0.25
set vc_hi 0.44

# D(8) first, to size the other runs; then codes 0-15 in four runs side by side.
set d8 [lindex [nbm::delay_finish [nbm::delay_start $dir d8 $hdr $cells $vdd code {8} {6n} {-preset 1 -codeparam 1}]] 0]
proc tstop_for {k d8} { return [expr {0.5e-9 + 1.6*$d8*pow(1.2, 8 - $k)}] }
set runs {}
foreach group {{0 7 8 15} {1 6 9 14} {2 5 10 13} {3 4 11 12}} {
    set ts {}
    foreach k $group { lappend ts [tstop_for $k $d8] }
    lappend runs $group [nbm::delay_start $dir dk_[lindex $group 0] $hdr $cells $vdd code $group $ts {-preset 1 -codeparam 1}]
}
foreach {group r} $runs {
    foreach k $group d [nbm::delay_finish $r] { set D($k) $d }
}
for {set k 0} {$k < 16} {incr k} {
    puts [format "d_code%d_ps = %.2f" $k [expr {$D($k)*1e12}]]
}
set worst_step 0
for {set k 1} {$k < 16} {incr k} {
    set r [expr {$D([expr {$k-1}])/$D($k)}]
    if {$r > $worst_step} { set worst_step $r }
}
puts [format "step_ratio_max = %.4f" $worst_step]

# Window margin over 600-1200 MHz: best code's margin, worst over the grid.
set margin 1e9
for {set f 600} {$f <= 1200} {incr f 5} {
    set T [expr {1e-6/$f}]
    set best -1e9
    for {set k 0} {$k < 16} {incr k} {
        set x [expr {$D($k)/$T}]
        set m [expr {min($x - 0.67, 1.0 - $x)}]
        if {$m > $best} { set best $m; set bestk($f) $k }
    }
    if {$best < $margin} { set margin $best; set worstf $f }
}
puts [format "window_margin_ui = %.4f" $margin]
puts "window_worst_ref_mhz = $worstf"

# Fine range at the window edges: the codes that serve 600 and 1200 MHz, vc at both limits and
# at the preset +-20 mV (kappa).
set runs {}
set edge {}
foreach f {600 1200} {
    set k $bestk($f)
    dict set edge $f $k
    set ts [expr {0.5e-9 + 2.5*$D($k)}]
    lappend runs $f [nbm::delay_start $dir fine_$f $hdr $cells $vdd vcx [list $vc_lo $vc_hi] [list $ts $ts] \
        [list -preset 0 -code $k -vc vcx]]
}
set up 1e9
set down 1e9
foreach {f r} $runs {
    lassign [nbm::delay_finish $r] dlo dhi
    set k [dict get $edge $f]
    # At the top window edge the band locks near its preset and must still speed up; at the
    # bottom edge it must slow down 1/0.67 = 1.5x from its preset and have room beyond that.
    set u [expr {($D($k)/$dhi - 1.0)*100}]
    set d [expr {($dlo/($D($k)*1.5) - 1.0)*100}]
    puts [format "headroom_up_%d_pct = %.1f" $f $u]
    puts [format "headroom_down_%d_pct = %.1f" $f $d]
    set up [expr {min($up, $u)}]
    set down [expr {min($down, $d)}]
}
puts [format "headroom_up_pct = %.1f" $up]
puts [format "headroom_down_pct = %.1f" $down]

# kappa at the preset of the 1000 MHz band
set k1 $bestk(1000)
set vst [nbm::vstart $vdd]
set ts [expr {0.5e-9 + 2.0*$D($k1)}]
lassign [nbm::delay_finish [nbm::delay_start $dir kappa $hdr $cells $vdd vcx \
    [list [expr {$vst - 0.02}] [expr {$vst + 0.02}]] [list $ts $ts] [list -preset 0 -code $k1 -vc vcx]]] dm dp
set kappa [expr {-log($dp/$dm)/0.04}]
puts [format "kappa_per_v = %.3f" $kappa]

# The search replayed in transient at three references: at the typical corner only, since it
# costs about 55 CPU minutes a corner on the whole transistor netlist; the other corners stand on
# the pending list (search_replay_corners) until a lighter netlist or a longer CI allows them.
if {[dict get $c name] eq "tt"} {
    set mism 0
    set handles {}
    foreach f {600 1000 1200} {
        lappend handles $f [nbm::search_start $dir $hdr $cells $f]
    }
    foreach {f h} $handles {
        set res [nbm::search_finish $h]
        set k [dict get $res code]
        set T [expr {1e-6/$f}]
        if {$k < 0 || $k > 15} { error "search at $f MHz found no code" }
        puts "search_code_$f = $k"
        puts [format "search_d_over_t_%d = %.4f" $f [expr {$D($k)/$T}]]
        # each decision against the static table, where D is clear of T by more than 10 % of T
        foreach {t dec} [dict get $res decisions] {
            set x [expr {$D($t)/$T}]
            if {$x < 0.9 && !$dec} { incr mism }
            if {$x > 1.0 && $dec} { incr mism }
        }
    }
    puts "search_mismatches = $mism"
}
# wall time of this bench, for the cost table (review F7)
puts "runtime_s = [expr {[clock seconds] - $started}]"
