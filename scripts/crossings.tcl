# crossings.tcl  Each block's shortest bench at the range crossings
# ==============================================================================
# Usage: tclsh scripts/crossings.tcl [CORNER ...] (default: every crossing in scripts/lib.tcl)
source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] fit.tcl]
set started [clock seconds]
set root $nbm::root
set corners [expr {[llength $argv] ? $argv : [dict keys $nbm::crossings]}]

# ---- limits ----
# blocks rows of the configuration, figure -> {min max}, and the block table's budgets
proc limits {} {
    set text [nbm::slurp [file join $::root signoff newbandmultiplier.toml]]
    set out {}
    foreach block [lrange [split [string map {"\[\[spec\]\]" \x01} $text] \x01] 1 end] {
        set block [lindex [split [string map {"\[\[" \x01} $block] \x01] 0]
        if {![regexp {figure\s*=\s*"blocks\.(\w+)"} $block -> figure]} { continue }
        set lo ""
        set hi ""
        regexp {\nmin\s*=\s*(-?[0-9.]+)} $block -> lo
        regexp {\nmax\s*=\s*(-?[0-9.]+)} $block -> hi
        dict set out $figure [list $lo $hi]
    }
    if {![dict size $out]} { error "no blocks row in the configuration" }
    return $out
}
set limits [dict merge [limits] {
    lockdet_early_ps {25 50} lockdet_late_ps {25 50} pfd_reset_ps {25 50} pump_mismatch_pct {"" 4}
}]

proc judge {figure value} {
    if {![dict exists $::limits $figure]} { return "" }
    lassign [dict get $::limits $figure] lo hi
    if {![string is double -strict $value]} { return "no value" }
    if {$lo ne "" && $value < $lo} { return "MISS (min $lo)" }
    if {$hi ne "" && $value > $hi} { return "MISS (max $hi)" }
    return "ok"
}

# ---- one crossing ----
# The blocks bench, then the fit decks that it leaves out (lockdet, pump, pfd). A bench that
# stops is recorded with its error, and the run goes on.
proc crossing {corner} {
    set dir [nbm::rundir crossings/$corner]
    set vals {}

    # blocks bench, in its own process (two ngspice runs at a time)
    set log [file join $dir blocks.log]
    if {[catch {exec tclsh [file join $::root scripts blocks.tcl] $corner > $log 2>@1} err]} {
        # the error message is the line ahead of Tcl's trace
        set lines [split [nbm::slurp $log] \n]
        set i [lsearch -regexp $lines {^\s+while executing}]
        dict set vals blocks_error [expr {$i > 0 ? [lindex $lines [expr {$i - 1}]] : $err}]
    }
    foreach line [split [nbm::slurp $log] \n] {
        if {[regexp {^(\w+) = (-?[0-9.eE+]+)$} $line -> k v]} { dict set vals $k $v }
    }

    # fit decks at the 1.2 GHz band and its lock point
    set c [nbm::corner $corner]
    set vdd [dict get $c vdd]
    set vh [expr {$vdd/2.0}]
    lassign [nbm::setup $dir $corner] hdr cells
    if {[catch {
        lassign [nbm::fit_lockwindow $dir $hdr $cells $vh] early late
        dict set vals lockdet_early_ps [format %.1f [expr {$early*1e12}]]
        dict set vals lockdet_late_ps [format %.1f [expr {$late*1e12}]]
    } err]} { dict set vals lockdet_error $err }
    if {[dict exists $vals search_code_1200] && [dict exists $vals deck_line_duty60_vc]} {
        set code [dict get $vals search_code_1200]
        set vlock [dict get $vals deck_line_duty60_vc]
        if {[catch {
            nbm::pump_tables $dir $hdr $cells $code
            set up [nbm::fit_table [file join $dir pump_t4_up.dat]]
            set dn [nbm::fit_table [file join $dir pump_t4_dn.dat]]
            set vcs [nbm::fit_column $up v-sweep]
            set iu [nbm::fit_column $up i(vvc)]
            set id [lmap x [nbm::fit_column $dn i(vvc)] {expr {-$x}}]
            set mm [lindex [nbm::fit_compliance $vcs $iu $id $vlock 1e9] 2]
            dict set vals pump_mismatch_pct [format %.2f [expr {abs([nbm::fit_interp $vcs $mm $vlock])}]]
            lassign [nbm::fit_compliance $vcs $iu $id $vlock 4.0] vclo vchi
            dict set vals pump_span_lo_v [format %.3f $vclo]
            dict set vals pump_span_hi_v [format %.3f $vchi]
            dict set vals pump_vlock_v [format %.4f $vlock]
        } err]} { dict set vals pump_error $err }
        if {[catch {
            set pf [nbm::fit_finish [nbm::fit_start [nbm::fit_deck $dir pfd $hdr $cells \
                [dict create code $code vlock [format %.5f $vlock]]]] {wup_0 wdn_0 pfd_done}]
            dict set vals pfd_reset_ps [format %.1f [expr {0.5e12*([dict get $pf wup_0] + [dict get $pf wdn_0])}]]
        } err]} { dict set vals pfd_error $err }
    } else {
        dict set vals pump_error "no band or lock point from the blocks bench"
        dict set vals pfd_error "no band or lock point from the blocks bench"
    }
    return $vals
}

# ---- run and table ----
set shown {comb_period_err_pct comb_duty_min_pct comb_duty_max_pct comb_pulse_min_ps comb_pulse_max_ps
    clk_min_half_pct duty_spacing_ps div4_ok refmon_fire_ns refmon_false refmon_250_lost refmon_cover_ok
    bias_start_ns bias_ua bias_ok search_code_1200 lockdet_early_ps lockdet_late_ps pump_vlock_v
    pump_mismatch_pct pump_span_lo_v pump_span_hi_v pfd_reset_ps runtime_s}
set results {}
foreach corner $corners {
    puts "== $corner: [dict get [nbm::corner $corner] process], [dict get [nbm::corner $corner] vdd] V, [dict get [nbm::corner $corner] temp] C, rfac [dict get [nbm::corner $corner] rfac]"
    set vals [crossing $corner]
    dict set results $corner $vals
    foreach k $shown {
        set v [expr {[dict exists $vals $k] ? [dict get $vals $k] : ""}]
        puts [format "  %-20s %-12s %s" $k $v [judge $k $v]]
    }
    dict for {k v} $vals { if {[string match *_error $k]} { puts "  $k: $v" } }
}

# one row a figure, one column a crossing
puts "\n| figure | [join $corners { | }] |"
puts "|---|[string repeat ---| [llength $corners]]"
foreach k $shown {
    set row "| $k |"
    foreach corner $corners {
        set vals [dict get $results $corner]
        set v [expr {[dict exists $vals $k] ? [dict get $vals $k] : "-"}]
        set j [judge $k $v]
        append row " $v[expr {[string match MISS* $j] ? " (miss)" : ""}] |"
    }
    puts $row
}
puts "crossings_runtime_s = [expr {[clock seconds] - $started}]"
