# loopan.tcl  Loop waveform analysis: phase error, spur, power
# ==============================================================================
# The phase error of cycle n is e(n) = tb8(n) - tb0(n+1), positive when the line is slow.

namespace eval loopan {}

# ---- edges ----
# Rising (direction 1) or falling (-1) crossings of one column at a level.
proc loopan::crossings {data column level direction} {
    set out {}
    set previous_t ""
    set previous_v ""
    foreach row $data {
        set t [lindex $row 0]
        set v [lindex $row $column]
        if {$previous_v ne ""} {
            set up [expr {$previous_v < $level && $v >= $level}]
            set down [expr {$previous_v > $level && $v <= $level}]
            if {($direction > 0 && $up) || ($direction < 0 && $down)} {
                lappend out [expr {$previous_t + ($level - $previous_v)*($t - $previous_t)/($v - $previous_v)}]
            }
        }
        set previous_t $t
        set previous_v $v
    }
    return $out
}

# ---- waveform file ----
# Reads a wrdata file with vector names (wr_vecnames, wr_singlescale). Returns a dict of the
# column index of each name (lower case) and the rows. Every row must hold numbers only.
proc loopan::read {path needed} {
    if {![file exists $path]} { error "$path is missing" }
    set f [open $path]
    gets $f header
    set data {}
    set width [llength [regexp -all -inline {\S+} $header]]
    while {[gets $f line] >= 0} {
        if {[string trim $line] eq ""} { continue }
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != $width} { close $f; error "$path: a row of [llength $row] fields, header has $width" }
        foreach x $row {
            if {![string is double -strict $x] || [regexp -nocase {nan|inf} $x]} {
                close $f
                error "$path: not a number: $x"
            }
        }
        lappend data $row
    }
    close $f
    set columns {}
    set i 0
    foreach name [regexp -all -inline {\S+} $header] {
        dict set columns [string tolower $name] $i
        incr i
    }
    foreach name $needed {
        if {![dict exists $columns $name]} { error "$path lacks $name" }
    }
    if {[llength $data] < 2} { error "$path holds no waveform" }
    return [dict create columns $columns data $data]
}

# ---- Fourier coefficient ----
# |c(f)| of a 0/1 wave given as pulses {a b ...} over a window of length W.
proc loopan::coefficient {pulses f W} {
    set w [expr {2*acos(-1)*$f}]
    set re 0.0
    set im 0.0
    foreach {a b} $pulses {
        set re [expr {$re + (sin($w*$b) - sin($w*$a))/$w}]
        set im [expr {$im + (cos($w*$b) - cos($w*$a))/$w}]
    }
    return [expr {hypot($re, $im)/$W}]
}

# ---- spur ----
# Largest sideband at (mult + m) fref, m = -3..3 but 0, against the carrier at mult fref, in dBc,
# from the rising and falling edges of the output inside the window w0..w1 (whole reference
# periods, so every sideband falls on a bin).
proc loopan::spur {rise fall w0 w1 cycles mult} {
    set pulses {}
    foreach r $rise {
        set end ""
        foreach x $fall { if {$x > $r} { set end $x; break } }
        if {$end eq ""} { continue }
        set a [expr {max($r, $w0)}]
        set b [expr {min($end, $w1)}]
        if {$b > $a} { lappend pulses $a $b }
    }
    set W [expr {$w1 - $w0}]
    set fref [expr {$cycles/$W}]
    set carrier [loopan::coefficient $pulses [expr {$mult*$fref}] $W]
    if {$carrier <= 0} { error "no carrier at $mult fref" }
    set worst -1e9
    foreach m {-3 -2 -1 1 2 3} {
        set s [loopan::coefficient $pulses [expr {($mult + $m)*$fref}] $W]
        set db [expr {$s > 0 ? 20*log10($s/$carrier) : -300}]
        if {$db > $worst} { set worst $db }
    }
    return $worst
}

# ---- settling ----
# Final value: mean of the last `window` errors. Settled from the cycle after the last one that
# lies more than `band` from it.
proc loopan::settling {errors window band} {
    if {[llength $errors] < $window} { error "only [llength $errors] cycles for a window of $window" }
    set final 0.0
    foreach x [lrange $errors end-[expr {$window - 1}] end] { set final [expr {$final + $x/$window}] }
    set settle 0
    set i 0
    foreach x $errors {
        incr i
        if {abs($x - $final) > $band} { set settle $i }
    }
    return [list $settle $final]
}

# Change of the errors across the last `window` cycles: the least-squares slope times the
# window. A slow tail passes the settling band around its own mean, so the run counts as
# settled only when this is small as well.
proc loopan::drift {errors window} {
    if {$window < 2 || [llength $errors] < $window} { error "only [llength $errors] cycles for a drift over $window" }
    set tail [lrange $errors end-[expr {$window - 1}] end]
    set xm [expr {($window - 1)/2.0}]
    set ym 0.0
    foreach y $tail { set ym [expr {$ym + $y/$window}] }
    set sxy 0.0
    set sxx 0.0
    set i 0
    foreach y $tail {
        set sxy [expr {$sxy + ($i - $xm)*($y - $ym)}]
        set sxx [expr {$sxx + ($i - $xm)*($i - $xm)}]
        incr i
    }
    return [expr {$sxy/$sxx*$window}]
}

# ---- model against transistors ----
# Worst |e_model(k) - e_tr(k)| over the reference edges first..last, in % of |e_tr(first)|.
# Each argument is a dict: reference edge index -> error. Returns {percent edge}.
proc loopan::model_error {model tr first last} {
    if {![dict exists $tr $first]} { error "model error: no transistor error at edge $first" }
    set e0 [dict get $tr $first]
    if {abs($e0) < 1e-12} { error "model error: the initial error is [expr {$e0*1e12}] ps" }
    if {$last < $first} { error "model error: edges $first..$last" }
    set worst -1.0
    set at ""
    for {set k $first} {$k <= $last} {incr k} {
        foreach d [list $model $tr] {
            if {![dict exists $d $k]} { error "model error: no error at edge $k in one of the runs" }
        }
        set x [expr {abs([dict get $model $k] - [dict get $tr $k])}]
        if {$x > $worst} { set worst $x; set at $k }
    }
    return [list [expr {100.0*$worst/abs($e0)}] $at]
}

# Errors keyed by reference edge: pairs {t e ...} of a tb8 edge and its error against the
# nearest reference-side edge (t - e), keyed by round((t - e - t0)/T).
proc loopan::by_edge {pairs t0 T} {
    set out {}
    foreach {t e} $pairs {
        set k [expr {int(round(($t - $e - $t0)/$T))}]
        if {[dict exists $out $k]} { error "two errors on reference edge $k" }
        dict set out $k $e
    }
    return $out
}

# column value at t, linear between samples
proc loopan::at {data column t} {
    set previous {}
    foreach row $data {
        if {[lindex $row 0] >= $t} {
            if {![llength $previous]} { return [lindex $row $column] }
            set t0 [lindex $previous 0]
            set t1 [lindex $row 0]
            set v0 [lindex $previous $column]
            set v1 [lindex $row $column]
            return [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0)*($t - $t0)/($t1 - $t0)}]
        }
        set previous $row
    }
    error "time $t lies past the waveform"
}

# ---- pump balance ----
# The static error as the phase error at which the pump's net charge in a cycle is zero: a
# least-squares line through (e(n), vc step of cycle n), its zero. The slope must be positive
# (a late line raises vc) and the errors must spread over at least 0.5 ps. Returns {e0 slope}.
proc loopan::balance {errors steps} {
    set n [expr {min([llength $errors], [llength $steps])}]
    if {$n < 4} { error "only $n cycles for the pump balance" }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    set lo 1e9; set hi -1e9
    foreach x [lrange $errors 0 [expr {$n - 1}]] y [lrange $steps 0 [expr {$n - 1}]] {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x*$x}]
        set sxy [expr {$sxy + $x*$y}]
        set lo [expr {min($lo, $x)}]
        set hi [expr {max($hi, $x)}]
    }
    if {$hi - $lo < 0.5e-12} { error "the phase errors spread over [expr {($hi - $lo)*1e12}] ps only" }
    set slope [expr {($n*$sxy - $sx*$sy)/($n*$sxx - $sx*$sx)}]
    set offset [expr {($sy - $slope*$sx)/$n}]
    if {$slope <= 0} { error "the pump corrects with the wrong sign (slope $slope V/s)" }
    return [list [expr {-$offset/$slope}] $slope]
}

# ---- edges against an ideal grid ----
# Peak-to-peak deviation of edges from a grid of the given period, its offset fitted (the
# deviation's range does not depend on it). Each edge must take the next slot of the grid:
# a missing or extra edge is an error.
proc loopan::grid_pp {edges period} {
    if {$period <= 0} { error "grid period $period" }
    if {[llength $edges] < 2} { error "only [llength $edges] edges for a grid" }
    set t0 [lindex $edges 0]
    set lo 1e9
    set hi -1e9
    set i 0
    foreach t $edges {
        set slot [expr {round(($t - $t0)/$period)}]
        if {$slot != $i} { error "edge $i at [expr {($t - $t0)*1e12}] ps lies in grid slot $slot" }
        set r [expr {$t - $t0 - $i*$period}]
        set lo [expr {min($lo, $r)}]
        set hi [expr {max($hi, $r)}]
        incr i
    }
    return [expr {$hi - $lo}]
}

# ---- one run ----
# Analyses a loop run's wrdata file. window: reference cycles at the end for the final value,
# spur, power, lock-detect samples and spacing. Returns a dict: errors, settle, static, drift
# (change across the window), ref_errors ({t e ...} against tb0r), spur,
# power (mW), inwin, samples, spacing (s), edges (clk_out rising edges per reference cycle),
# vc_first, vc_last, vc_steps (vc step across each PFD pulse), cycles.
proc loopan::analyse {path T vdd window {mult 4}} {
    set needed {v(xdll.tb0r) v(xdll.tb0) v(xdll.tb8) v(clk_out) i(vdd) v(vc) v(early) v(late)}
    for {set k 1} {$k < 8} {incr k} { lappend needed v(xdll.tb$k) }
    set w [loopan::read $path $needed]
    set data [dict get $w data]
    set column [dict get $w columns]
    set level [expr {$vdd/2}]
    for {set k 0} {$k <= 8} {incr k} {
        set tb($k) [loopan::crossings $data [dict get $column v(xdll.tb$k)] $level 1]
    }
    set tbr [loopan::crossings $data [dict get $column v(xdll.tb0r)] $level 1]

    # phase error, tb8(n) against tb0(n+1)
    set n [expr {min([llength $tb(8)], [llength $tb(0)] - 1)}]
    if {$n < $window + 1} { error "$path: only $n cycles of tb8 and tb0 for a window of $window" }
    set errors {}
    for {set i 0} {$i < $n} {incr i} {
        lappend errors [expr {[lindex $tb(8) $i] - [lindex $tb(0) [expr {$i + 1}]]}]
    }
    lassign [loopan::settling $errors $window 2e-12] settle final
    set drift [loopan::drift $errors $window]

    # the same errors against tb0r (the phase detector's reference input), each with its tb8 edge
    if {![llength $tbr]} { error "$path: no tb0r edge" }
    set ref_errors {}
    set j 0
    foreach t [lrange $tb(8) 0 [expr {$n - 1}]] {
        while {$j + 1 < [llength $tbr] && abs([lindex $tbr $j+1] - $t) <= abs([lindex $tbr $j] - $t)} { incr j }
        lappend ref_errors $t [expr {$t - [lindex $tbr $j]}]
    }

    # window of the last reference cycles, on tb0's edges
    set w1 [lindex $tb(0) end]
    set w0 [lindex $tb(0) end-$window]
    set rise [loopan::crossings $data [dict get $column v(clk_out)] $level 1]
    set fall [loopan::crossings $data [dict get $column v(clk_out)] $level -1]
    set spur [loopan::spur $rise $fall $w0 $w1 $window $mult]
    set edges 0
    foreach r $rise { if {$r >= $w0 && $r < $w1} { incr edges } }

    # power over the window
    set ci [dict get $column i(vdd)]
    set charge 0.0
    set pt ""
    foreach row $data {
        set t [lindex $row 0]
        if {$t < $w0 || $t > $w1} { set pt ""; continue }
        set iv [lindex $row $ci]
        if {$pt ne ""} { set charge [expr {$charge + 0.5*($iv + $pi)*($t - $pt)}] }
        set pt $t
        set pi $iv
    }
    set power [expr {-$vdd*$charge/($w1 - $w0)*1e3}]

    # lock detect, early and late half a period after each tb0r edge
    set inwin 0
    set samples 0
    set ce [dict get $column v(early)]
    set cl [dict get $column v(late)]
    set j 0
    foreach t $tbr {
        if {$t < $w0 || $t > $w1 - $T} { continue }
        set ts [expr {$t + $T/2}]
        while {$j < [llength $data] - 1 && [lindex $data $j 0] < $ts} { incr j }
        incr samples
        if {[lindex $data $j $ce] < $level && [lindex $data $j $cl] < $level} { incr inwin }
    }

    # systematic spacing, each gap's mean over the window against T/8
    set spacing 0.0
    for {set k 0} {$k < 8} {incr k} {
        set sum 0.0
        set count 0
        foreach a $tb($k) b $tb([expr {$k + 1}]) {
            if {$a eq "" || $b eq ""} { break }
            if {$a >= $w0 && $a < $w1} { set sum [expr {$sum + $b - $a}]; incr count }
        }
        if {$count == 0} { error "$path: no gap $k in the window" }
        set spacing [expr {max($spacing, abs($sum/$count - $T/8))}]
    }

    # vc at the first and last sample, and its step across each PFD pulse: from half a period
    # before tb0(n+1), which the pulse of e(n) straddles, to half a period after
    set cv [dict get $column v(vc)]
    set vc_first [lindex $data 0 $cv]
    set vc_last [lindex $data end $cv]
    set steps {}
    for {set i 0} {$i < $n} {incr i} {
        set t [lindex $tb(0) [expr {$i + 1}]]
        if {$t + $T/2 > [lindex $data end 0]} { break }
        lappend steps [expr {[loopan::at $data $cv [expr {$t + $T/2}]] - [loopan::at $data $cv [expr {$t - $T/2}]]}]
    }
    return [dict create errors $errors settle $settle static $final drift $drift ref_errors $ref_errors \
        spur $spur power $power \
        inwin $inwin samples $samples spacing $spacing edges [expr {double($edges)/$window}] \
        vc_first $vc_first vc_last $vc_last vc_steps $steps cycles $n]
}
