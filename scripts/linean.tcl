# linean.tcl  Figures of the line bench from measured delays
# ==============================================================================

namespace eval linean {
    # band window: line delay at the preset within 0.67-1.0 reference periods
    variable window_lo 0.67
    variable window_hi 1.0
}

# A D(k) table: 16 positive delays in seconds, index = band code. Raises on anything else.
proc linean::check_table {delays} {
    if {[llength $delays] != 16} { error "D(k) table has [llength $delays] entries, not 16" }
    set k 0
    foreach d $delays {
        if {![string is double -strict $d]} { error "D($k) is not a number: '$d'" }
        if {!($d > 0.0 && $d < 1e-6)} { error "D($k) out of range: $d s" }
        incr k
    }
    return $delays
}

# A D(k) table from a file of lines "code delay_ps" ('#' starts a comment), every code once.
proc linean::read_table {path} {
    set f [open $path]
    set text [read $f]
    close $f
    set table {}
    foreach line [split $text \n] {
        set line [string trim [lindex [split $line #] 0]]
        if {$line eq ""} { continue }
        if {[llength $line] != 2} { error "$path: not 'code delay_ps': '$line'" }
        lassign $line k d
        if {![string is integer -strict $k] || $k < 0 || $k > 15} { error "$path: bad code '$k'" }
        if {[dict exists $table $k]} { error "$path: code $k twice" }
        if {![string is double -strict $d]} { error "$path: D($k) is not a number: '$d'" }
        dict set table $k [expr {$d*1e-12}]
    }
    set delays {}
    for {set k 0} {$k < 16} {incr k} {
        if {![dict exists $table $k]} { error "$path: no D($k)" }
        lappend delays [dict get $table $k]
    }
    return [linean::check_table $delays]
}

# largest D(k-1)/D(k)
proc linean::step_ratio_max {delays} {
    linean::check_table $delays
    set worst 0.0
    for {set k 1} {$k < 16} {incr k} {
        set ratio [expr {[lindex $delays [expr {$k - 1}]]/[lindex $delays $k]}]
        if {$ratio > $worst} { set worst $ratio }
    }
    return $worst
}

# Worst reference of fmin..fmax (MHz, step fstep) for the best code's margin inside the band
# window, in reference periods. Returns {margin worst_mhz}; a negative margin means some
# reference has no code whose delay lies in the window.
proc linean::window_margin {delays {fmin 600} {fmax 1200} {fstep 5}} {
    variable window_lo
    variable window_hi
    linean::check_table $delays
    set margin Inf
    set worst_mhz {}
    for {set f $fmin} {$f <= $fmax} {incr f $fstep} {
        set period [expr {1e-6/$f}]
        set best -Inf
        foreach d $delays {
            set x [expr {$d/$period}]
            set m [expr {min($x - $window_lo, $window_hi - $x)}]
            if {$m > $best} { set best $m }
        }
        if {$best < $margin} {
            set margin $best
            set worst_mhz $f
        }
    }
    return [list $margin $worst_mhz]
}

# The bands that the search serves over fmin..fmax. The search takes the smallest k with
# D(k) < T - tau, so band k serves T in (D(k) + tau, min over j < k of D(j) + tau], clipped to
# the reference range. Returns a dict k -> {tmin tmax} in seconds; raises if a period in the
# range has no band (the search would fail there).
proc linean::bands {delays tau {fmin 600} {fmax 1200}} {
    linean::check_table $delays
    set tmin [expr {1e-6/$fmax}]
    set tmax [expr {1e-6/$fmin}]
    set out {}
    set above Inf
    set k 0
    foreach d $delays {
        set lo [expr {max($d + $tau, $tmin)}]
        set hi [expr {min($above + $tau, $tmax)}]
        if {$lo < $hi} { dict set out $k [list $lo $hi] }
        set above [expr {min($above, $d)}]
        incr k
    }
    set fastest [expr {$above + $tau}]
    if {$fastest > $tmin} {
        error [format "no band serves periods below %.1f ps (D(15) + tau)" [expr {$fastest*1e12}]]
    }
    return $out
}

# Smallest and largest ratio D(k-1)/D(k) over adjacent bands that both serve fmin..fmax.
# Returns {min max first last}, first and last the lowest and highest band in use.
proc linean::band_steps {delays tau {fmin 600} {fmax 1200}} {
    set used [lsort -integer [dict keys [linean::bands $delays $tau $fmin $fmax]]]
    set lo Inf
    set hi -Inf
    foreach k $used {
        if {[lsearch -exact -integer $used [expr {$k - 1}]] < 0} { continue }
        set ratio [expr {[lindex $delays [expr {$k - 1}]]/[lindex $delays $k]}]
        set lo [expr {min($lo, $ratio)}]
        set hi [expr {max($hi, $ratio)}]
    }
    if {$lo == Inf} { error "band steps: fewer than two adjacent bands in use ($used)" }
    return [list $lo $hi [lindex $used 0] [lindex $used end]]
}

# vc where D(vc) = target, from points {vc D ...}: ln D is interpolated piecewise linearly in vc
# between neighbouring points and extrapolated from the end segments.
proc linean::vc_at {points target} {
    if {[llength $points] < 4 || [llength $points] % 2} { error "vc_at needs at least two {vc D} points" }
    foreach {vc d} $points {
        if {![string is double -strict $vc] || ![string is double -strict $d] || !($d > 0)} {
            error "bad D(vc) point: vc '$vc', D '$d'"
        }
    }
    set sorted [lsort -real -stride 2 -index 0 $points]
    set y [expr {log($target)}]
    set n [expr {[llength $sorted]/2}]
    for {set i 0} {$i < $n - 1} {incr i} {
        lassign [lrange $sorted [expr {2*$i}] [expr {2*$i + 3}]] x0 d0 x1 d1
        set y0 [expr {log($d0)}]
        set y1 [expr {log($d1)}]
        if {$y0 == $y1} { error "D(vc) flat between $x0 and $x1 V" }
        set inside [expr {($y - $y0)*($y - $y1) <= 0}]
        set first [expr {$i == 0 && ($y - $y0)*($y1 - $y0) < 0}]
        set last [expr {$i == $n - 2 && ($y - $y1)*($y1 - $y0) > 0}]
        if {$inside || $first || $last} {
            return [expr {$x0 + ($y - $y0)*($x1 - $x0)/($y1 - $y0)}]
        }
    }
    error "D(vc) is not monotonic: no vc for [format %.4g $target] s"
}

# Fine range at both ends of every band's window. curves: dict k -> {vc D ...} holding at least
# the points at vclo and vchi; the band locks where D(k, vc) = T. Up room is D(vc_lock)/D(vchi)
# - 1, down room D(vclo)/D(vc_lock) - 1 (fractions). Returns a dict: up, up_band, up_mhz, down,
# down_band, down_mhz (the worst of each), vc_edge (the lock vc nearest to a compliance limit),
# vc_edge_band, vc_min, vc_max, and points (k f_mhz vc up down for every end).
proc linean::headroom {delays curves tau vclo vchi {fmin 600} {fmax 1200}} {
    if {!($vclo < $vchi)} { error "compliance limits out of order: $vclo .. $vchi V" }
    set r [dict create up Inf down Inf vc_min Inf vc_max -Inf points {}]
    set nearest Inf
    dict for {k window} [linean::bands $delays $tau $fmin $fmax] {
        if {![dict exists $curves $k]} { error "no D(vc) points for band $k" }
        set pts [dict get $curves $k]
        set dlo {}
        set dhi {}
        foreach {vc d} $pts {
            if {abs($vc - $vclo) < 1e-6} { set dlo $d }
            if {abs($vc - $vchi) < 1e-6} { set dhi $d }
        }
        if {$dlo eq "" || $dhi eq ""} { error "band $k has no D(vc) point at vclo $vclo or vchi $vchi V" }
        foreach period $window {
            set vc [linean::vc_at $pts $period]
            set up [expr {$period/$dhi - 1.0}]
            set down [expr {$dlo/$period - 1.0}]
            set mhz [expr {1e-6/$period}]
            dict lappend r points $k $mhz $vc $up $down
            if {$up < [dict get $r up]} { dict set r up $up; dict set r up_band $k; dict set r up_mhz $mhz }
            if {$down < [dict get $r down]} { dict set r down $down; dict set r down_band $k; dict set r down_mhz $mhz }
            dict set r vc_min [expr {min([dict get $r vc_min], $vc)}]
            dict set r vc_max [expr {max([dict get $r vc_max], $vc)}]
            set room [expr {min($vc - $vclo, $vchi - $vc)}]
            if {$room < $nearest} {
                set nearest $room
                dict set r vc_edge $vc
                dict set r vc_edge_band $k
            }
        }
    }
    return $r
}

# ---- delay decks ----
# The source holds breakpoints every 2 ps up to 0.3 ns and the maximum step is 4 ps after
# that, because the reference driver's input (1 kohm, 2 fF) stops longer steps just after the
# edge. A run that stops all the same is run again at a quarter of its step.
# Needs scripts/lib.tcl.
namespace eval linean { variable reruns 0 }

# The slow bands' edges last hundreds of picoseconds, so their decks take a longer maximum
# step.
proc linean::step {code} {
    if {$code < 4} { return 16p }
    if {$code < 8} { return 8p }
    return $nbm::edge_step
}

proc linean::delay_deck {setup name tstop options {vcvalue {}}} {
    lassign $setup dir hdr cells vdd
    set at [lsearch -exact $options -code]
    if {$at < 0 || ![string is integer -strict [lindex $options $at+1]]} { error "$name: no band code" }
    set step [linean::step [lindex $options $at+1]]
    set deck [nbm::dll_deck $dir $name $hdr $cells -top core -refsrc [nbm::edge_refsrc] {*}$options]
    set text [nbm::slurp $deck]
    if {$vcvalue ne ""} {
        if {![regsub {\.param vcx=0\.33\n} $text ".param vcx=$vcvalue\n" text]} { error "$name: no vcx parameter" }
    }
    set half [expr {$vdd/2}]
    set ctl ".control\nstop when v(xdll.tb8) > [expr {0.9*$vdd}]\ntran 1p $tstop 0 $step\n"
    append ctl "meas tran d trig v(xdll.tb0) val=$half rise=1 targ v(xdll.tb8) val=$half rise=1\n"
    append ctl "meas tran vc_v find v(vc) at=50p\n.endc\n"
    return [nbm::write $deck [string map [list "*CONTROL*" $ctl] $text]]
}

proc linean::finish_deck {handle deck} {
    variable reruns
    if {[catch {nbm::finish $handle {d vc_v}} vals]} {
        if {![regexp {Timestep too small} $vals]} { error $vals }
        incr reruns
        set text [nbm::slurp $deck]
        if {![regexp -line {^tran 1p (\S+) 0 (\d+)p$} $text -> tstop step]} { error "$deck: no tran line" }
        set step [expr {max(1, $step/4)}]
        regsub -line {^tran 1p \S+ 0 \d+p$} $text "tran 1p $tstop 0 ${step}p" text
        nbm::write $deck $text
        set vals [nbm::run $deck {d vc_v}]
    }
    return $vals
}

# decks two at a time, deck -> measures
proc linean::run_decks {decks} {
    set results {}
    set running {}
    foreach deck $decks {
        lappend running $deck [nbm::start $deck]
        if {[llength $running] == 4} {
            dict set results [lindex $running 0] [linean::finish_deck [lindex $running 1] [lindex $running 0]]
            set running [lrange $running 2 end]
        }
    }
    foreach {deck handle} $running { dict set results $deck [linean::finish_deck $handle $deck] }
    return $results
}

# ---- what a deck holds ----
# Read back from the written files: the band code (c0..c3 sources), preset, forced vc, the
# reference (period, or one edge), and the corner of the header.
proc linean::header_facts {path {depth 0}} {
    set facts {}
    foreach line [split [nbm::slurp $path] \n] {
        if {[regexp {^\*\s*corner\s+(\w+)} $line -> name]} { dict set facts corner $name }
        if {[regexp -nocase {7nm_(\w+)\.pm} $line -> process]} { dict set facts process $process }
        if {[regexp -nocase {^\.temp\s+(\S+)} $line -> temp]} { dict set facts temp $temp }
        if {[regexp -nocase {^\.param\s+vdd\s*=\s*(\S+)} $line -> v]} { dict set facts vdd $v }
        if {$depth < 2 && [regexp -nocase {^\.include\s+(\S+)} $line -> inc] && ![string match *.pm $inc]
                && [file exists $inc]} {
            set facts [dict merge $facts [linean::header_facts $inc [expr {$depth + 1}]]]
        }
    }
    return $facts
}

proc linean::deck_facts {deck} {
    set text [nbm::slurp $deck]
    set code 0
    for {set b 0} {$b < 4} {incr b} {
        if {![regexp -line "^vc$b c$b 0 (\\S+)\$" $text -> level]} { error "$deck: no source for c$b" }
        if {$level eq "{vdd}"} { incr code [expr {1 << $b}] } elseif {$level ne "0"} { error "$deck: c$b at '$level'" }
    }
    if {![regexp -line {^vpreset preset 0 (\S+)$} $text -> preset]} { error "$deck: no preset source" }
    set preset [expr {$preset eq "{vdd}"}]
    set vc {}
    if {[regexp -line {^vvc vc 0 \{vcx\}$} $text]} {
        if {![regexp -line {^\.param vcx=(\S+)$} $text -> vc]} { error "$deck: vc forced without a value" }
    } elseif {!$preset} {
        error "$deck: neither preset nor a forced vc"
    }
    if {[regexp -line {^vsrc refsrc 0 pulse\((.*)\)$} $text -> pulse]} {
        set reference "period [lindex $pulse 6]"
    } elseif {[regexp -line {^vsrc refsrc 0 pwl\((.*)\)$} $text -> points]} {
        set rise [lsearch -exact -index 1 [lmap {t v} $points { list $t $v }] vdd]
        if {$rise < 1} { error "$deck: the reference never rises" }
        set reference "one edge, [lindex $points [expr {2*$rise - 2}]] to [lindex $points [expr {2*$rise}]]"
    } else {
        error "$deck: no reference source"
    }
    if {![regexp -line {^\.include (\S*header\.spice)$} $text -> hdrfile]} { error "$deck: no header" }
    return [dict merge [dict create code $code preset $preset vc $vc reference $reference] [linean::header_facts $hdrfile]]
}

# Prints one line on what a deck held and what it measured; returns the deck's facts.
proc linean::show_deck {deck vals} {
    set f [linean::deck_facts $deck]
    set corner [expr {[dict exists $f corner] ? [dict get $f corner] : "(signoff header)"}]
    set process [expr {[dict exists $f process] ? [dict get $f process] : "?"}]
    set temp [expr {[dict exists $f temp] ? [dict get $f temp] : "?"}]
    if {[dict get $f preset]} {
        set point [format "preset, vc %.4f V" [dict get $vals vc_v]]
    } else {
        set point "vc [dict get $f vc] V"
    }
    puts [format "# deck %-10s code %2d, %s, reference %s, corner %s, process %s, %s C: D %.2f ps" \
        [file rootname [file tail $deck]] [dict get $f code] $point [dict get $f reference] $corner $process \
        $temp [expr {[dict get $vals d]*1e12}]]
    return $f
}
