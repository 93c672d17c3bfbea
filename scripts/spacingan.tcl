# spacingan.tcl  Spacing of clk_out's edges and the line's lock point
# ==============================================================================
# The grid is anchored on the clk_out rise set by tb0. Edge k (k = 1..7, falling on odd k) and
# the next cycle's tb0 edge (k = 8) are held to anchor + k T/8, so a line delay off T by e puts
# about 7e/8 on edge 7 and the static error shows in the figure.

namespace eval spacingan {}

# ---- edge lists ----
proc spacingan::check_edges {edges what} {
    if {![llength $edges]} { error "$what: no edges" }
    set previous -Inf
    foreach t $edges {
        if {![string is double -strict $t] || [regexp -nocase {nan|inf} $t]} { error "$what: not a time: '$t'" }
        if {$t <= $previous} { error "$what: edges out of order at $t" }
        set previous $t
    }
    return $edges
}

# The first edge after t (strictly), within `window` of it; raises if there is none.
proc spacingan::first_after {edges t window what} {
    foreach x $edges {
        if {$x > $t} {
            if {$x - $t > $window} { error [format "%s: no edge within %.1f ps after %.1f ps" $what [expr {$window*1e12}] [expr {$t*1e12}]] }
            return $x
        }
    }
    error [format "%s: no edge after %.1f ps" $what [expr {$t*1e12}]]
}

# ---- clk_out edges of one cycle ----
# The anchor is the first rising clk_out edge after tap0 (tb0's rising edge of the measured
# cycle), within T/8. It must be followed by exactly alternating falling and rising edges:
# returns the nine times anchor, fall, rise, ..., fall, rise (next cycle's tb0 edge).
proc spacingan::cycle_edges {rise fall tap0 T} {
    spacingan::check_edges $rise "clk_out rising"
    spacingan::check_edges $fall "clk_out falling"
    set anchor [spacingan::first_after $rise $tap0 [expr {$T/8}] "clk_out rising after tb0"]
    set out [list $anchor]
    set t $anchor
    for {set k 1} {$k <= 8} {incr k} {
        set list [expr {$k % 2 ? $fall : $rise}]
        set other [expr {$k % 2 ? $rise : $fall}]
        set next [spacingan::first_after $list $t [expr {$T/4}] "clk_out edge $k"]
        foreach x $other {
            if {$x > $t && $x < $next} { error [format "clk_out edge %d: two %s edges in a row at %.1f ps" $k [expr {$k % 2 ? "rising" : "falling"}] [expr {$x*1e12}]] }
        }
        lappend out $next
        set t $next
    }
    return $out
}

# Phase errors of the nine edges against anchor + k T/8 (the first is zero by definition).
proc spacingan::phase_errors {edges T} {
    if {[llength $edges] != 9} { error "phase errors: [llength $edges] edges, not 9" }
    if {!($T > 0)} { error "phase errors: period $T" }
    set anchor [lindex $edges 0]
    set out {}
    set k 0
    foreach t $edges {
        lappend out [expr {$t - $anchor - $k*$T/8.0}]
        incr k
    }
    return $out
}

# The largest |error| of edges 1..8 with its signed value and edge index: {abs signed k}.
proc spacingan::worst_phase {errors} {
    if {[llength $errors] != 9} { error "worst phase: [llength $errors] errors, not 9" }
    set best {-1 0 0}
    for {set k 1} {$k <= 8} {incr k} {
        set e [lindex $errors $k]
        if {![string is double -strict $e]} { error "worst phase: '$e' is not a number" }
        if {abs($e) > [lindex $best 0]} { set best [list [expr {abs($e)}] $e $k] }
    }
    return $best
}

# The worst entry of a dict key -> value by |value|: {key value}. Ties keep the first key.
proc spacingan::worst {values} {
    if {![dict size $values]} { error "worst: no values" }
    set key {}
    set worst -1
    dict for {k v} $values {
        if {![string is double -strict $v] || [regexp -nocase {nan|inf} $v]} { error "worst: $k is not a number: '$v'" }
        if {abs($v) > $worst} { set worst [expr {abs($v)}]; set key $k }
    }
    return [list $key [dict get $values $key]]
}

# ---- line taps and lock point ----
# Tap errors tb_k - tb0 - k T/8, k = 0..8, from the tap edge lists (tb0..tb8) of the cycle
# whose tb0 edge is tap0: each tap's edge is the first after the one before it, within T/4.
proc spacingan::tap_errors {taps tap0 T} {
    if {[llength $taps] != 9} { error "tap errors: [llength $taps] taps, not 9" }
    set out [list 0.0]
    set t $tap0
    for {set k 1} {$k <= 8} {incr k} {
        set t [spacingan::first_after [spacingan::check_edges [lindex $taps $k] "tb$k"] $t [expr {$T/4}] "tb$k"]
        lappend out [expr {$t - $tap0 - $k*$T/8.0}]
    }
    return $out
}

# Lock residual of a cycle: tb8's edge, launched with tb0's edge tap0, less the next tb0r
# edge (the phase detector's inputs). Positive when the line is slow.
proc spacingan::residual {tb8 tb0r tap0 T} {
    spacingan::check_edges $tb8 "tb8"
    spacingan::check_edges $tb0r "tb0r"
    set feedback [spacingan::first_after $tb8 [expr {$tap0 + $T/2}] $T "tb8 of the cycle"]
    set reference [spacingan::first_after $tb0r [expr {$tap0 + $T/2}] $T "next tb0r"]
    return [expr {$feedback - $reference}]
}

# The errors of a cycle at the exact lock point: the residual r of a line forced near lock
# spreads over the taps as k r/8, so that share is taken back from entries 1..last (clk_out's
# edges 1-7, or taps 1-8). The next cycle's tb0 edge (clk_out edge 8) follows the reference
# and keeps its error.
proc spacingan::take_back {errors residual last} {
    if {[llength $errors] != 9} { error "take back: [llength $errors] errors, not 9" }
    if {![string is double -strict $residual] || [regexp -nocase {nan|inf} $residual]} { error "take back: residual '$residual'" }
    if {![string is integer -strict $last] || $last < 1 || $last > 8} { error "take back: last entry '$last'" }
    set out {}
    set k 0
    foreach e $errors {
        if {![string is double -strict $e] || [regexp -nocase {nan|inf} $e]} { error "take back: error '$e' is not a number" }
        lappend out [expr {$k <= $last ? $e - $k*$residual/8.0 : $e}]
        incr k
    }
    return $out
}

# D(code 0)/D(code 1).
proc spacingan::low_step {d0 d1} {
    foreach d [list $d0 $d1] {
        if {![string is double -strict $d] || !($d > 0)} { error "low step: delay '$d' is not positive" }
    }
    return [expr {double($d0)/$d1}]
}

# move from x1 to x2, percent of |x1|
proc spacingan::move_pct {x1 x2} {
    foreach x [list $x1 $x2] {
        if {![string is double -strict $x] || [regexp -nocase {nan|inf} $x]} { error "move: '$x' is not a number" }
    }
    if {$x1 == 0} { error "move: the first figure is zero" }
    return [expr {100.0*abs($x2 - $x1)/abs($x1)}]
}

# ---- waveform file ----
# Edge lists of a wrdata file (scripts/loopan.tcl's reader) at vdd/2: clk_out rising and
# falling, and tb0r, tb0..tb8 rising. Needs loopan.tcl.
proc spacingan::read_run {path vdd} {
    set names {v(xdll.tb0r) v(xdll.tb0) v(xdll.tb1) v(xdll.tb2) v(xdll.tb3) v(xdll.tb4) v(xdll.tb5)
               v(xdll.tb6) v(xdll.tb7) v(xdll.tb8) v(clk_out)}
    set wave [loopan::read $path $names]
    set data [dict get $wave data]
    set columns [dict get $wave columns]
    set half [expr {$vdd/2.0}]
    set out {}
    foreach name [lrange $names 0 end-1] {
        regexp {xdll\.(\w+)} $name -> tap
        dict set out $tap [loopan::crossings $data [dict get $columns $name] $half 1]
    }
    dict set out clk_rise [loopan::crossings $data [dict get $columns v(clk_out)] $half 1]
    dict set out clk_fall [loopan::crossings $data [dict get $columns v(clk_out)] $half -1]
    return $out
}

# Every figure of one cycle of a run: the first tb0 edge after t0 (a reference edge) starts it.
# Returns a dict: tap0, phase (nine errors), worst {abs signed k}, taps (nine tap errors),
# residual.
proc spacingan::cycle {edges t0 T} {
    set tap0 [spacingan::first_after [spacingan::check_edges [dict get $edges tb0] tb0] $t0 [expr {$T/2}] "tb0 of the cycle"]
    set phase [spacingan::phase_errors [spacingan::cycle_edges [dict get $edges clk_rise] [dict get $edges clk_fall] $tap0 $T] $T]
    set taps {}
    foreach k {0 1 2 3 4 5 6 7 8} { lappend taps [dict get $edges tb$k] }
    return [dict create tap0 $tap0 phase $phase worst [spacingan::worst_phase $phase] \
        taps [spacingan::tap_errors $taps $tap0 $T] \
        residual [spacingan::residual [dict get $edges tb8] [dict get $edges tb0r] $tap0 $T]]
}

# ---- band near the window's edge ----
# Half the step of lockdet's window sweep, read from the sweep deck's .param line (needs
# lib.tcl). Each window edge is the midpoint of a flip, so the detector's decision is not
# checked within half a step of it.
proc spacingan::half_step {text} {
    if {![regexp -line {^\.param\s.*\mstep=(\S+)} $text -> step]} { error "lockdet sweep: no .param step" }
    if {[catch {nbm::num $step} s] || !($s > 0)} { error "lockdet sweep: step '$step' is not a positive time" }
    return [expr {$s/2.0}]
}

# The bands the search can settle on. figures holds L = tb8 - tb0r at the preset for the
# searched code and the code below it (code -> L). Where the code's L lies within half under the
# threshold, the detector may read it late and the search moves up a code; where the code
# below lies within half over it, the search may stop there. Returns a dict: bands (ascending),
# margin and margin_below (L - threshold of the code and the code below).
proc spacingan::zone_bands {code figures threshold half} {
    if {![string is integer -strict $code]} { error "band zone: code '$code' is not an integer" }
    foreach {what v} [list threshold $threshold half $half] {
        if {![string is double -strict $v] || [regexp -nocase {nan|inf} $v]} { error "band zone: $what '$v' is not a number" }
    }
    if {$half < 0} { error "band zone: negative half step $half" }
    set below [expr {$code - 1}]
    foreach k [list $code $below] {
        if {![dict exists $figures $k]} { error "band zone: no figure for code $k" }
        set v [dict get $figures $k]
        if {![string is double -strict $v] || [regexp -nocase {nan|inf} $v]} { error "band zone: code $k's figure '$v' is not a number" }
    }
    set margin [expr {[dict get $figures $code] - $threshold}]
    set margin_below [expr {[dict get $figures $below] - $threshold}]
    if {!($margin < 0)} { error "band zone: code $code is not under the threshold" }
    if {$margin_below < 0} { error "band zone: code $below is under the threshold too" }
    set bands [list $code]
    if {-$margin <= $half} { lappend bands [expr {$code + 1}] }
    if {$margin_below <= $half} { set bands [linsert $bands 0 $below] }
    return [dict create bands $bands margin $margin margin_below $margin_below]
}

# One line on a band decision, for a bench's log
proc spacingan::zone_note {label zone kept} {
    set margin [format %.2f [expr {[dict get $zone margin]*1e12}]]
    set below [format %.2f [expr {[dict get $zone margin_below]*1e12}]]
    set bands [dict get $zone bands]
    if {[llength $bands] == 1} {
        return "# $label: band $kept, L - (T - tau) $margin ps, code below $below ps, both clear of the unchecked zone"
    }
    return "# $label: L - (T - tau) $margin ps, code below $below ps, within the unchecked zone: bands [join $bands { and }] measured, $kept kept (the worse)"
}
