# blocksan.tcl  Block bench measurements: clocks, pulses, phases
# ==============================================================================
# Every procedure raises an error on an input it cannot measure, so that a failed measure is
# not read as a value.

source [file join [file dirname [info script]] loopan.tcl]
source [file join [file dirname [info script]] spacingan.tcl]

namespace eval blocksan {}

# ---- waveforms ----
# crossings of one named column
proc blocksan::edges {wave name level direction} {
    set columns [dict get $wave columns]
    if {![dict exists $columns $name]} { error "no column $name in the waveform" }
    return [loopan::crossings [dict get $wave data] [dict get $columns $name] $level $direction]
}

# largest value of a column in w0..w1
proc blocksan::peak {wave name w0 w1} {
    set columns [dict get $wave columns]
    if {![dict exists $columns $name]} { error "no column $name in the waveform" }
    set column [dict get $columns $name]
    set peak ""
    foreach row [dict get $wave data] {
        set t [lindex $row 0]
        if {$t < $w0 || $t > $w1} { continue }
        set v [lindex $row $column]
        if {$peak eq "" || $v > $peak} { set peak $v }
    }
    if {$peak eq ""} { error "no sample of $name between $w0 and $w1" }
    return $peak
}

# ---- clock ----
# Mean period and duty of a clock over the rises inside w0..w1: exactly one fall must lie
# between neighbouring rises. Returns a dict: period, duty (%), periods (their count), high
# and low (the shortest high and low times, s).
proc blocksan::clock {rise fall w0 w1} {
    set rises {}
    foreach r $rise { if {$r >= $w0 && $r <= $w1} { lappend rises $r } }
    if {[llength $rises] < 2} { error "[llength $rises] rising edges between $w0 and $w1" }
    set high 0.0
    set shortest_high Inf
    set shortest_low Inf
    foreach a [lrange $rises 0 end-1] b [lrange $rises 1 end] {
        set inside {}
        foreach f $fall { if {$f > $a && $f < $b} { lappend inside $f } }
        if {[llength $inside] != 1} { error "[llength $inside] falling edges between the rises at $a and $b" }
        set f [lindex $inside 0]
        set high [expr {$high + $f - $a}]
        set shortest_high [expr {min($shortest_high, $f - $a)}]
        set shortest_low [expr {min($shortest_low, $b - $f)}]
    }
    set span [expr {[lindex $rises end] - [lindex $rises 0]}]
    set n [expr {[llength $rises] - 1}]
    return [dict create period [expr {$span/$n}] duty [expr {100.0*$high/$span}] periods $n \
        high $shortest_high low $shortest_low]
}

# Widths of the high pulses that start inside w0..w1, each to the first fall after its rise.
proc blocksan::widths {rise fall w0 w1} {
    set out {}
    foreach r $rise {
        if {$r < $w0 || $r > $w1} { continue }
        set end ""
        foreach f $fall { if {$f > $r} { set end $f; break } }
        if {$end eq ""} { error "the pulse rising at $r never falls" }
        lappend out [expr {$end - $r}]
    }
    if {![llength $out]} { error "no pulse starts between $w0 and $w1" }
    return $out
}

# nth edge of a list, 0-based
proc blocksan::nth {edges n what} {
    if {$n < 0 || $n >= [llength $edges]} { error "$what: edge $n missing ([llength $edges] found)" }
    return [lindex $edges $n]
}

# ---- phases ----
# Worst |phase - ideal| of the eight output edges of one reference cycle, in order (rise, fall,
# rise, ...). The ideal grid is spaced period/8 and anchored on the mean of the edges, so a
# common delay drops out. residual is the lock error tb8(n) - tb0r(n+1) of the run: edge k is
# taken back by k residual/8, the share that a loop would remove by retuning the line. Returns
# {worst deviations}.
proc blocksan::phase_error {edges period {residual 0.0}} {
    if {[llength $edges] != 8} { error "[llength $edges] edges, not 8" }
    foreach e $edges {
        if {![string is double -strict $e]} { error "edge time '$e' is not a number" }
    }
    if {![string is double -strict $residual] || abs($residual) > 0.05*$period} {
        error "lock residual '$residual' is not a number or exceeds 5 % of the period"
    }
    set corrected {}
    set k 0
    foreach e $edges {
        lappend corrected [expr {$e - $k*$residual/8.0}]
        incr k
    }
    foreach a [lrange $corrected 0 end-1] b [lrange $corrected 1 end] {
        if {!($b - $a > 0.0 && $b - $a < $period/4.0)} {
            error [format "gap of %.2f ps between neighbouring edges (period %.2f ps)" [expr {($b - $a)*1e12}] [expr {$period*1e12}]]
        }
    }
    set anchor 0.0
    set k 0
    foreach e $corrected {
        set anchor [expr {$anchor + ($e - $k*$period/8.0)/8.0}]
        incr k
    }
    set deviations {}
    set worst 0.0
    set k 0
    foreach e $corrected {
        set d [expr {$e - $anchor - $k*$period/8.0}]
        lappend deviations $d
        set worst [expr {max($worst, abs($d))}]
        incr k
    }
    return [list $worst $deviations]
}

# largest magnitude
proc blocksan::worst {values} {
    if {![llength $values]} { error "no value to take the worst of" }
    set out 0.0
    foreach v $values {
        if {![string is double -strict $v]} { error "'$v' is not a number" }
        set out [expr {max($out, abs($v))}]
    }
    return $out
}

# ---- band search ----
# The search's band: the smallest code with L = tb8 - tb0r under threshold, L falling with the
# code. measure is a command prefix that takes a code and returns {D L}. From a first code, each
# next trial is the code that L's 1.2x steps point to, until the code and the one below it
# straddle the threshold. Returns {code figures}, figures code -> {D L}.
proc blocksan::search {threshold first measure} {
    set figures {}
    set k $first
    for {set trial 0} {$trial < 8} {incr trial} {
        if {$k < 0 || $k > 15} { error "search: code $k" }
        if {![dict exists $figures $k]} {
            set f [uplevel 1 [linsert $measure end $k]]
            if {[llength $f] != 2} { error "search: code $k gave '$f', not {D L}" }
            foreach v $f {
                if {![string is double -strict $v] || !($v > 0)} { error "search: code $k gave '$v', not a positive time" }
            }
            dict set figures $k $f
        }
        set l [lindex [dict get $figures $k] 1]
        if {$l < $threshold} {
            if {$k == 0} { error "search: code 0 is faster than T - tau" }
            set below [expr {$k - 1}]
            if {[dict exists $figures $below] && [lindex [dict get $figures $below] 1] >= $threshold} { return [list $k $figures] }
            set next [expr {int(floor($k - log($threshold/$l)/log(1.2))) + 1}]
            set k [expr {min($below, max(0, $next))}]
            if {[dict exists $figures $k]} { set k $below }
        } else {
            if {$k == 15} { error "search: no code is faster than T - tau" }
            set above [expr {$k + 1}]
            if {[dict exists $figures $above] && [lindex [dict get $figures $above] 1] < $threshold} { return [list $above $figures] }
            set next [expr {int(floor($k + log($l/$threshold)/log(1.2))) + 1}]
            set k [expr {max($above, min(15, $next))}]
            if {[dict exists $figures $k]} { set k $above }
        }
    }
    error "search: no decision after 8 trials ([dict keys $figures])"
}

# The bands to measure around the searched code (spacingan::zone_bands on L of figures).
proc blocksan::zone {code figures threshold half} {
    set l {}
    dict for {k f} $figures {
        if {[llength $f] != 2} { error "band zone: code $k holds '$f', not {D L}" }
        dict set l $k [lindex $f 1]
    }
    return [spacingan::zone_bands $code $l $threshold $half]
}

# ---- divider ----
# Periods of q in periods of its clock, between q's rises first..first+count (0-based).
proc blocksan::ratios {qrise period first count} {
    set out {}
    for {set i $first} {$i < $first + $count} {incr i} {
        set a [blocksan::nth $qrise $i "q"]
        set b [blocksan::nth $qrise [expr {$i + 1}] "q"]
        lappend out [expr {($b - $a)/$period}]
    }
    return $out
}

# 1 when every ratio is 4 within tol and every duty lies within 40-60 %, else 0.
proc blocksan::divides {ratios duties {tol 0.01}} {
    if {![llength $ratios] || ![llength $duties]} { error "no divider period to judge" }
    foreach r $ratios { if {abs($r - 4.0) > $tol} { return 0 } }
    foreach d $duties { if {$d < 40.0 || $d > 60.0} { return 0 } }
    return 1
}

# ---- monitor and start-up ----
# Delay from the last clock rise before tstop to the first rise of the flag after it.
proc blocksan::fire_time {ckrise flagrise tstop} {
    set last ""
    foreach r $ckrise { if {$r <= $tstop} { set last $r } }
    if {$last eq ""} { error "no clock edge before $tstop" }
    foreach f $flagrise { if {$f > $last} { return [expr {$f - $last}] } }
    error "the flag never rises after the last clock edge at $last"
}

# Time from tstart until a column stays within tol (relative) of final to the end of the
# waveform; 0 when it is already there at tstart.
proc blocksan::settle_time {wave name final tol tstart} {
    set columns [dict get $wave columns]
    if {![dict exists $columns $name]} { error "no column $name in the waveform" }
    if {![string is double -strict $final] || $final == 0.0} { error "final value '$final' cannot scale a band" }
    set column [dict get $columns $name]
    set last_out ""
    set seen 0
    foreach row [dict get $wave data] {
        set t [lindex $row 0]
        if {$t < $tstart} { continue }
        set seen 1
        if {abs([lindex $row $column] - $final) > $tol*abs($final)} { set last_out $t }
    }
    if {!$seen} { error "the waveform ends before $tstart" }
    if {$last_out eq ""} { return 0.0 }
    if {$last_out >= [lindex [dict get $wave data] end 0]} { error "$name is not within [expr {100*$tol}] % of $final at the end" }
    return [expr {$last_out - $tstart}]
}

# ---- deck read-back ----
# What a block deck holds, read from the deck and its header: process, temp, vdd, rfac, cfac,
# wfac; the reference frequency (MHz) and duty (%) of the clock source (pulse, or a pwl whose
# rises and falls are the segments from 0 to {vdd} and back; a one-edge pwl gives edge_ps), or
# the frequency of .param period; mode (m4: 1, 0, or "switched"); band code from c0..c3; forced
# vc; what feeds the line (run: reference or pattern). Keys whose source the deck lacks are absent.
proc blocksan::readback {deck {source vsrc}} {
    set text [nbm::slurp $deck]
    set out [nbm::deck_corner $deck $text]
    if {[regexp -line "^$source \\S+ \\S+ pulse\\((\[^)\]*)\\)" $text -> args]} {
        lassign $args v0 v1 delay rise fall width period
        set period [nbm::num $period]
        dict set out freq_mhz [format %.1f [expr {1e-6/$period}]]
        dict set out duty_pct [format %.1f [expr {100.0*([nbm::num $width] + ([nbm::num $rise] + [nbm::num $fall])/2.0)/$period}]]
    } elseif {[regexp -line "^$source \\S+ \\S+ pwl\\((\[^)\]*)\\)" $text -> args]} {
        set clock [blocksan::pwl_clock $args]
        if {[llength $clock] == 2} {
            lassign $clock period duty
            dict set out freq_mhz [format %.1f [expr {1e-6/$period}]]
            dict set out duty_pct [format %.1f $duty]
        } else {
            dict set out edge_ps [format %.1f [expr {$clock*1e12}]]
        }
    } elseif {[regexp -line {^\.param period=(\S+)$} $text -> period]} {
        dict set out freq_mhz [format %.1f [expr {1e-6/[nbm::num $period]}]]
    }
    if {[regexp -line {^vm4 m4 0 (.*)$} $text -> v]} {
        dict set out mode [expr {$v eq "{vdd}" ? 1 : ($v eq "0" ? 0 : "switched")}]
    }
    if {[regexp -line {^vc0 c0 0 } $text]} {
        set code 0
        for {set b 0} {$b < 4} {incr b} {
            if {![regexp -line "^vc$b c$b 0 (\\S+)$" $text -> v] || $v ni {0 {{vdd}}}} { error "readback: code bit $b of $deck is not 0 or {vdd}" }
            if {$v eq "{vdd}"} { incr code [expr {1 << $b}] }
        }
        dict set out code $code
    }
    if {[regexp -line {^vvc vc 0 (\S+)$} $text -> v]} { dict set out vc [nbm::num $v] }
    if {[regexp -line {^vrun run 0 (\S+)$} $text -> v]} {
        if {$v ni {0 {{vdd}}}} { error "readback: run of $deck is '$v', not 0 or {vdd}" }
        dict set out feed [expr {$v eq "0" ? "pattern" : "reference"}]
    }
    set name [file rootname [file tail $deck]]
    puts "deck $name: [join [lmap {k v} $out {list $k $v}] {, }]"
    foreach k {freq_mhz duty_pct code vc} {
        if {[dict exists $out $k]} { puts "deck_${name}_$k = [dict get $out $k]" }
    }
    return $out
}

# Period and duty (%) of a pwl clock: its first two rises (0 to {vdd}) and the fall between,
# each timed at its midpoint ({vdd} reads as vdd in a Tcl list). A source of one rise and no fall (a single edge) gives the time
# of that rise alone.
proc blocksan::pwl_clock {points} {
    set rises {}
    set falls {}
    set previous {}
    foreach {t v} $points {
        set t [nbm::num $t]
        if {[llength $previous]} {
            lassign $previous t0 v0
            if {$v0 eq "0" && $v eq "vdd"} { lappend rises [expr {($t0 + $t)/2.0}] }
            if {$v0 eq "vdd" && $v eq "0"} { lappend falls [expr {($t0 + $t)/2.0}] }
        }
        set previous [list $t $v]
    }
    if {[llength $rises] == 1 && ![llength $falls]} { return [lindex $rises 0] }
    if {[llength $rises] < 2 || ![llength $falls]} { error "readback: the pwl source holds no whole clock period" }
    lassign $rises a b
    set f ""
    foreach x $falls { if {$x > $a && $x < $b} { set f $x; break } }
    if {$f eq ""} { error "readback: no fall between the pwl's first two rises" }
    return [list [expr {$b - $a}] [expr {100.0*($f - $a)/($b - $a)}]]
}
