# loopan.tcl: the loop bench's analysis of a run's waveforms (edge times by linear
# interpolation at vdd/2): phase error per cycle, settling, static error, reference spur,
# power, lock-detect samples and systematic tap spacing. Sourced by scripts/loop.tcl.

# rising (dir 1) or falling (-1) crossings of column col at level lv
proc crossings {data col lv dirn} {
    set out {}
    set pt ""; set pv ""
    foreach row $data {
        set t [lindex $row 0]; set v [lindex $row $col]
        if {$pv ne ""} {
            if {($dirn > 0 && $pv < $lv && $v >= $lv) || ($dirn < 0 && $pv > $lv && $v <= $lv)} {
                lappend out [expr {$pt + ($lv - $pv)*($t - $pt)/($v - $pv)}]
            }
        }
        set pt $t; set pv $v
    }
    return $out
}

# |c(f)| of a 0/1 square wave given as pulses {a b ...} over a window of length W
proc coef {pulses f W} {
    set re 0.0; set im 0.0
    foreach {a b} $pulses {
        # integral of exp(-j 2 pi f t) from a to b
        set w [expr {2*acos(-1)*$f}]
        set re [expr {$re + (sin($w*$b) - sin($w*$a))/$w}]
        set im [expr {$im + (cos($w*$b) - cos($w*$a))/$w}]
    }
    return [expr {hypot($re, $im)/$W}]
}

proc analyse {dat ncyc} {
    global T vdd
    set f [open $dat]
    gets $f header
    set data {}
    while {[gets $f line] >= 0} { lappend data [regexp -all -inline {\S+} $line] }
    close $f
    set names [regexp -all -inline {\S+} $header]
    set col {}
    set i 0
    foreach n $names { dict set col [string tolower $n] $i; incr i }
    foreach need {v(xdll.tb0r) v(xdll.tb0) v(xdll.tb8) v(clk_out) i(vdd)} {
        if {![dict exists $col $need]} { error "$dat lacks $need" }
    }
    set lv [expr {$vdd/2}]
    for {set k 0} {$k <= 8} {incr k} { set tb($k) [crossings $data [dict get $col v(xdll.tb$k)] $lv 1] }
    set tbr [crossings $data [dict get $col v(xdll.tb0r)] $lv 1]
    # phase error e(n) = tb8(n) - tb0(n+1)
    set n [expr {min([llength $tb(8)], [llength $tb(0)] - 1)}]
    if {$n < 60} { error "$dat: only $n cycles of tb8 and tb0" }
    set e {}
    for {set i 0} {$i < $n} {incr i} { lappend e [expr {[lindex $tb(8) $i] - [lindex $tb(0) [expr {$i+1}]]}] }
    set last [lrange $e end-31 end]
    set fin 0.0
    foreach x $last { set fin [expr {$fin + $x/32.0}] }
    set settle 0
    for {set i 0} {$i < $n} {incr i} {
        if {abs([lindex $e $i] - $fin) > 2e-12} { set settle [expr {$i + 1}] }
    }
    # window of the last 32 reference cycles, on tb0's edges
    set w1 [lindex $tb(0) end]
    set w0 [lindex $tb(0) end-32]
    # spur: Fourier coefficients of the ideal square wave with clk_out's edges
    set rise [crossings $data [dict get $col v(clk_out)] $lv 1]
    set fall [crossings $data [dict get $col v(clk_out)] $lv -1]
    set pulses {}
    foreach r $rise {
        set fl ""
        foreach x $fall { if {$x > $r} { set fl $x; break } }
        if {$fl eq ""} { continue }
        set a [expr {max($r, $w0)}]; set b [expr {min($fl, $w1)}]
        if {$b > $a} { lappend pulses $a $b }
    }
    set W [expr {$w1 - $w0}]
    set fref [expr {32.0/$W}]
    set car [coef $pulses [expr {4*$fref}] $W]
    if {$car <= 0} { error "$dat: no carrier at 4 fref" }
    set worst -1e9
    foreach m {-3 -2 -1 1 2 3} {
        set s [coef $pulses [expr {(4 + $m)*$fref}] $W]
        set db [expr {$s > 0 ? 20*log10($s/$car) : -300}]
        if {$db > $worst} { set worst $db }
    }
    # power over the window
    set ci [dict get $col i(vdd)]
    set acc 0.0; set pt ""; set pi ""
    foreach row $data {
        set t [lindex $row 0]
        if {$t < $w0 || $t > $w1} { set pt ""; continue }
        set iv [lindex $row $ci]
        if {$pt ne ""} { set acc [expr {$acc + 0.5*($iv + $pi)*($t - $pt)}] }
        set pt $t; set pi $iv
    }
    set pw [expr {-$vdd*$acc/$W*1e3}]
    # lock detect: early and late half a period after each tb0r edge in the window
    set inwin 0; set samples 0
    set ce [dict get $col v(early)]; set cl [dict get $col v(late)]
    set j 0
    foreach t $tbr {
        if {$t < $w0 || $t > $w1 - $T} { continue }
        set ts [expr {$t + $T/2}]
        while {$j < [llength $data] - 1 && [lindex $data $j 0] < $ts} { incr j }
        incr samples
        if {[lindex $data $j $ce] < $lv && [lindex $data $j $cl] < $lv} { incr inwin }
    }
    # systematic spacing: mean of each gap tb(k+1) - tb(k) over the window, against T/8
    set sp 0.0
    for {set k 0} {$k < 8} {incr k} {
        set acc 0.0; set cnt 0
        set k1 [expr {$k + 1}]
        foreach a $tb($k) b $tb($k1) {
            if {$a eq "" || $b eq ""} { break }
            if {$a >= $w0 && $a < $w1} { set acc [expr {$acc + $b - $a}]; incr cnt }
        }
        if {$cnt == 0} { error "$dat: no gap $k in the window" }
        set sp [expr {max($sp, abs($acc/$cnt - $T/8))}]
    }
    return [dict create settle $settle static $fin spur $worst power $pw inwin $inwin samples $samples \
        spacing $sp cycles $n]
}

