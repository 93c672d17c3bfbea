# fit.tcl  Block measurements and fits for the loop model
# ==============================================================================
# tclsh scripts/fit.tcl CORNER [OUTFILE]

if {[info commands nbm::setup] eq ""} { source [file join [file dirname [info script]] lib.tcl] }
if {[info commands loopan::crossings] eq ""} { source [file join [file dirname [info script]] loopan.tcl] }

# ---- measurement helpers ----

# ---- waveform and table files ----
# A wrdata file with wr_singlescale and wr_vecnames: one header row of names, then rows of
# numbers. Returns a dict name -> column (lower-case names).
proc nbm::fit_table {path} {
    if {![file exists $path]} { error "table $path is missing" }
    set lines [split [string trim [nbm::slurp $path]] \n]
    if {[llength $lines] < 3} { error "table $path has fewer than two rows" }
    set names [string tolower [regexp -all -inline {\S+} [lindex $lines 0]]]
    if {[llength $names] < 2} { error "table $path has no header" }
    foreach n $names { set col($n) {} }
    set row 1
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} { error "table $path: row $row has [llength $fields] fields, not [llength $names]" }
        foreach n $names x $fields {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $x]} { error "table $path: row $row holds '$x'" }
            lappend col($n) $x
        }
        incr row
    }
    set out {}
    foreach n $names { dict set out $n $col($n) }
    return $out
}

proc nbm::fit_column {table name} {
    if {![dict exists $table $name]} { error "column $name missing (have [dict keys $table])" }
    return [dict get $table $name]
}

# ---- edges ----
# Crossings of level by values (dir 1 rising, -1 falling), linearly interpolated in time
# (loopan::crossings on the two columns).
proc nbm::fit_edges {times values level dir} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} { error "edges: times and values differ in length" }
    return [loopan::crossings [lmap t $times v $values { list $t $v }] 1 $level $dir]
}

# Phase error e(n) = tb8(n) - tb0r(n+1), tb8(n) being the edge launched with tb0r(n).
proc nbm::fit_phase_errors {tb0r tb8} {
    if {[llength $tb0r] < 2 || [llength $tb8] < 1} { error "phase errors: too few edges" }
    if {[lindex $tb8 0] <= [lindex $tb0r 0]} { error "phase errors: tb8 rises before the first tb0r edge" }
    set e {}
    for {set n 0} {$n + 1 < [llength $tb0r] && $n < [llength $tb8]} {incr n} {
        if {[lindex $tb8 $n] <= [lindex $tb0r $n]} { error "phase errors: tb8 edge $n precedes its own tb0r edge" }
        lappend e [expr {[lindex $tb8 $n] - [lindex $tb0r [expr {$n + 1}]]}]
    }
    return $e
}

# largest |a(n) - b(n)| and its index
proc nbm::fit_worst_diff {a b} {
    if {[llength $a] != [llength $b] || [llength $a] == 0} { error "worst difference: lists differ in length or are empty" }
    set worst -1.0
    set at -1
    set n 0
    foreach x $a y $b {
        set d [expr {abs($x - $y)}]
        if {$d > $worst} { set worst $d; set at $n }
        incr n
    }
    return [list $worst $at]
}

# ---- line delay ----
proc nbm::fit_delay {dk kap1 kap2 dv} { return [expr {$dk*exp(-$kap1*$dv - $kap2*$dv*$dv)}] }

# Least squares of y = -kap1 x - kap2 x^2 (y = ln(D/dk), x = vc - vst), through the origin.
proc nbm::fit_kappa {xs ys} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} { error "kappa: need two or more points" }
    set s11 0.0; set s12 0.0; set s22 0.0; set b1 0.0; set b2 0.0
    foreach x $xs y $ys {
        set s11 [expr {$s11 + $x*$x}]
        set s12 [expr {$s12 + $x*$x*$x}]
        set s22 [expr {$s22 + $x*$x*$x*$x}]
        set b1 [expr {$b1 - $y*$x}]
        set b2 [expr {$b2 - $y*$x*$x}]
    }
    set det [expr {$s11*$s22 - $s12*$s12}]
    if {abs($det) < 1e-30} { error "kappa: points do not fix a quadratic" }
    set kap1 [expr {($b1*$s22 - $b2*$s12)/$det}]
    set kap2 [expr {($s11*$b2 - $s12*$b1)/$det}]
    return [list $kap1 $kap2]
}

# vc - vst at which D(k, vc) = target: the root of kap2 x^2 + kap1 x + ln(target/dk) = 0
# nearest vst.
proc nbm::fit_vlock {dk kap1 kap2 target} {
    set c [expr {log($target/$dk)}]
    if {abs($kap2) < 1e-9} {
        if {$kap1 == 0} { error "vlock: the delay does not depend on vc" }
        return [expr {-$c/$kap1}]
    }
    set disc [expr {$kap1*$kap1 - 4.0*$kap2*$c}]
    if {$disc < 0} { error "vlock: no vc gives a delay of $target s" }
    set r1 [expr {(-$kap1 + sqrt($disc))/(2.0*$kap2)}]
    set r2 [expr {(-$kap1 - sqrt($disc))/(2.0*$kap2)}]
    return [expr {abs($r1) < abs($r2) ? $r1 : $r2}]
}

# The band as the search finds it: the smallest code with D(k) < T - tau.
proc nbm::fit_band {dks T tau} {
    set k 0
    foreach d $dks {
        if {$d < $T - $tau} { return $k }
        incr k
    }
    error "band: no code has a delay below [expr {$T - $tau}] s"
}

# One pole between vc and the line: vc steps from v0 to v1 at ts and the filtered vf follows
# with tau. An edge launched at tl crosses stage j at about tl + (j + 1/2) D/8 and takes
# D(vf)/8 there. dfun is a command prefix giving D for vf. Returns the predicted delays.
proc nbm::fit_pole_predict {tau ts v0 v1 launches delays dfun} {
    set out {}
    foreach tl $launches d $delays {
        set sum 0.0
        for {set j 0} {$j < 8} {incr j} {
            set t [expr {$tl + ($j + 0.5)*$d/8.0}]
            set vf [expr {$t <= $ts ? $v0 : $v1 + ($v0 - $v1)*exp(-($t - $ts)/$tau)}]
            set sum [expr {$sum + [{*}$dfun $vf]/8.0}]
        }
        lappend out $sum
    }
    return $out
}

# tau from measured edge delays: least squares over log tau, 1 ps to 20 ns (grid, then golden
# section). A best tau at either end of the range is no fit.
proc nbm::fit_pole {ts v0 v1 launches delays dfun} {
    if {[llength $launches] != [llength $delays] || [llength $delays] < 3} { error "pole: need three or more edges" }
    set cost {{lt} {
        upvar 1 ts ts v0 v0 v1 v1 launches launches delays delays dfun dfun
        set p [nbm::fit_pole_predict [expr {exp($lt)}] $ts $v0 $v1 $launches $delays $dfun]
        set s 0.0
        foreach a $p b $delays { set s [expr {$s + ($a - $b)*($a - $b)}] }
        return $s
    }}
    set lo [expr {log(1e-12)}]
    set hi [expr {log(20e-9)}]
    set n 60
    set best 0
    set bestc Inf
    for {set i 0} {$i <= $n} {incr i} {
        set lt [expr {$lo + ($hi - $lo)*$i/$n}]
        set cv [apply $cost $lt]
        if {$cv < $bestc} { set bestc $cv; set best $i }
    }
    if {$best == 0 || $best == $n} { error "pole: no time constant between 1 ps and 20 ns fits the delays" }
    set a [expr {$lo + ($hi - $lo)*($best - 1)/$n}]
    set b [expr {$lo + ($hi - $lo)*($best + 1)/$n}]
    set g [expr {(sqrt(5.0) - 1.0)/2.0}]
    for {set i 0} {$i < 40} {incr i} {
        set c [expr {$b - $g*($b - $a)}]
        set d [expr {$a + $g*($b - $a)}]
        if {[apply $cost $c] < [apply $cost $d]} { set b $d } else { set a $c }
    }
    return [expr {exp(($a + $b)/2.0)}]
}

# ---- lock window ----
# samples: {delta early late} triples, delta = tb8 - tb0r. early must read 1 ... 1 0 ... 0 and
# late 0 ... 0 1 ... 1 against delta; the window edges are the midpoints of the flips.
proc nbm::fit_window {samples} {
    set samples [lsort -real -index 0 $samples]
    if {[llength $samples] < 4} { error "window: too few samples" }
    foreach {which want0 sign} {1 1 -1 2 0 1} {
        set flips {}
        set prev [lindex $samples 0 $which]
        set pd [lindex $samples 0 0]
        if {$prev != $want0} { error "window: [lindex {- early late} $which] reads $prev at the most negative delta" }
        foreach s [lrange $samples 1 end] {
            set v [lindex $s $which]
            if {$v != $prev} { lappend flips [expr {($pd + [lindex $s 0])/2.0}] }
            set prev $v
            set pd [lindex $s 0]
        }
        if {[llength $flips] != 1} { error "window: [lindex {- early late} $which] flips [llength $flips] times" }
        set edge($which) [expr {$sign*[lindex $flips 0]}]
    }
    return [list $edge(1) $edge(2)]
}

# ---- pump ----
# linear interpolation, xs ascending
proc nbm::fit_interp {xs ys x} {
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} { error "interpolation: $x outside [lindex $xs 0] .. [lindex $xs end]" }
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set x1 [lindex $xs $i]
        if {$x <= $x1} {
            set x0 [lindex $xs [expr {$i - 1}]]
            set y0 [lindex $ys [expr {$i - 1}]]
            set y1 [lindex $ys $i]
            return [expr {$y0 + ($y1 - $y0)*($x - $x0)/($x1 - $x0)}]
        }
    }
    return [lindex $ys end]
}

# The vc range around seed in which |up - down| stays within limit (percent of their mean).
proc nbm::fit_compliance {vcs iup idn seed limit} {
    set mm {}
    foreach u $iup d $idn {
        if {$u <= 0 || $d <= 0} { error "compliance: a pump current is not positive" }
        lappend mm [expr {200.0*($u - $d)/($u + $d)}]
    }
    set i0 -1
    for {set i 0} {$i < [llength $vcs]} {incr i} { if {[lindex $vcs $i] >= $seed} { set i0 $i; break } }
    if {$i0 < 0} { error "compliance: seed $seed outside the sweep" }
    if {abs([lindex $mm $i0]) > $limit} { error "compliance: mismatch [lindex $mm $i0] % at the seed" }
    set lo [lindex $vcs 0]
    for {set i $i0} {$i > 0} {incr i -1} {
        set a [lindex $mm [expr {$i - 1}]]
        if {abs($a) > $limit} {
            set b [lindex $mm $i]
            set lim [expr {$a > 0 ? $limit : -$limit}]
            set x0 [lindex $vcs [expr {$i - 1}]]
            set lo [expr {$x0 + ($lim - $a)*([lindex $vcs $i] - $x0)/($b - $a)}]
            break
        }
    }
    set hi [lindex $vcs end]
    for {set i $i0} {$i < [llength $vcs] - 1} {incr i} {
        set b [lindex $mm [expr {$i + 1}]]
        if {abs($b) > $limit} {
            set a [lindex $mm $i]
            set lim [expr {$b > 0 ? $limit : -$limit}]
            set x0 [lindex $vcs $i]
            set hi [expr {$x0 + ($lim - $a)*([lindex $vcs [expr {$i + 1}]] - $x0)/($b - $a)}]
            break
        }
    }
    return [list $lo $hi $mm]
}

# ---- decks ----

# A copy of bench/fit/NAME.sp in dir, its includes pointed at the run's files and its .param
# values set from params.
proc nbm::fit_deck {dir name hdr cells params {as {}}} {
    variable root
    set text [nbm::slurp [file join $root bench fit $name.sp]]
    set text [string map [list \
        ".include header.spice" ".include $hdr" \
        ".include cells.spice" ".include $cells" \
        ".include dll.sp" ".include [file join $nbm::spice dll.sp]" \
        ".include refdrv.sp" ".include [file join $root bench refdrv.sp]"] $text]
    dict for {k v} $params {
        if {![regsub -line "^(\\.param\[^\n\]*\\m$k=)\\S+" $text "\\1$v" text]} { error "deck $name has no .param $k" }
    }
    if {$as eq ""} { set as $name }
    return [nbm::write [file join $dir $as.sp] $text]
}

# The pump's up and down currents against vc at trims 0-7 (pump_tT_up.dat, pump_tT_dn.dat), one
# deck each: in one deck of sixteen sweeps some sweeps' first points failed at the cold corners.
proc nbm::pump_tables {dir hdr cells code} {
    set runs {}
    for {set t 0} {$t < 8} {incr t} {
        foreach way {up dn} upon {1 0} {
            set name pump_t${t}_$way
            set deck [nbm::fit_deck $dir pump $hdr $cells [dict create code $code trim $t upon $upon] $name]
            nbm::write $deck [string map [list pump.dat $name.dat] [nbm::slurp $deck]]
            lappend runs [nbm::fit_start $deck]
        }
    }
    foreach h $runs { nbm::fit_finish $h {pump_done} }
    return [file join $dir pump_t0_up.sp]
}

# background run, fit_finish waits for it
proc nbm::fit_start {deck} { return [list $deck [nbm::start $deck]] }

proc nbm::fit_finish {h {expect {}}} {
    lassign $h deck handle
    if {[catch {nbm::finish $handle $expect} vals]} {
        # a run stopped on "Timestep too small" is run once more at half its maximum step
        set text [nbm::slurp $deck]
        if {![string match "*Timestep too small*" $vals]
            || ![regexp {tran 1p \S+ 0 ([0-9]+)p} $text -> step] || $step < 2} { error $vals }
        regsub -all {(tran 1p \S+) 0 [0-9]+p} $text "\\1 0 [expr {$step/2}]p" text
        file rename -force [lindex $handle 1] [lindex $handle 1].first
        nbm::write $deck $text
        return [nbm::finish [nbm::start $deck] $expect]
    }
    return $vals
}

# Control of a one-code band run: the edge from tb0 to tb4, the run stopped past tb4.
proc nbm::fit_code_control {vh vdd k} {
    set c ".control\nstop when v(xdll.tb4) > [expr {0.9*$vdd}]\ntran 1p 8n 0 $nbm::edge_step\n"
    append c "meas tran h_$k trig v(xdll.tb0) val=$vh rise=1 targ v(xdll.tb4) val=$vh rise=1\n"
    append c "meas tran r_$k trig v(ref) val=$vh rise=1 targ v(xdll.tb0r) val=$vh rise=1\n"
    append c "meas tran z_$k trig v(ref) val=$vh rise=1 targ v(xdll.tb0) val=$vh rise=1\n"
    return "$c.endc\n"
}

# ln D of every code from the measured codes: linear in the code between measured neighbours,
# extended from the two nearest measured codes beyond them. measured: dict code -> D.
proc nbm::fit_fill_codes {measured} {
    set ks [lsort -integer [dict keys $measured]]
    if {[llength $ks] < 2} { error "fill: fewer than two measured codes" }
    set out {}
    for {set k 0} {$k < 16} {incr k} {
        if {[dict exists $measured $k]} { lappend out [dict get $measured $k]; continue }
        set i 0
        while {$i < [llength $ks] - 2 && [lindex $ks [expr {$i + 1}]] < $k} { incr i }
        set a [lindex $ks $i]
        set b [lindex $ks [expr {$i + 1}]]
        set ya [expr {log([dict get $measured $a])}]
        set yb [expr {log([dict get $measured $b])}]
        lappend out [expr {exp($ya + ($yb - $ya)*($k - $a)/double($b - $a))}]
    }
    return $out
}

# Control of the D(vc) run: one edge a point, tb0 to tb4 as in the band run, points ordered
# from the fastest; each run ends past the last one's tb4 edge by exp(5 /V dv) (kappa stays
# below 5 /V).
proc nbm::fit_dvc_control {vh vst dvs tfirst} {
    set c ".control\nlet tstop = $tfirst\n"
    set i 0
    set prev {}
    foreach dv $dvs {
        if {$prev ne ""} {
            set f [expr {exp(5.0*($prev - $dv))}]
            append c "let tstop = 0.1e-9 + $f*(e_[expr {$i - 1}] - 0.1e-9) + 30e-12\n"
        }
        append c "alterparam vcx=[expr {$vst + $dv}]\nreset\ntran 1p \$&tstop 0 $nbm::edge_step\n"
        append c "meas tran h_$i trig v(xdll.tb0) val=$vh rise=1 targ v(xdll.tb4) val=$vh rise=1\n"
        append c "meas tran e_$i when v(xdll.tb4)=$vh rise=1\n"
        set prev $dv
        incr i
    }
    return "$c.endc\n"
}

proc nbm::fit_fmt {x} { return [format %.6g $x] }

# ---- lock window ----
# lockdet's window edges {twe twl} from the sweep of tb8 - tb0r (bench/fit/lockdet.sp).
proc nbm::fit_lockwindow {dir hdr cells vh} {
    set hl [nbm::fit_start [nbm::fit_deck $dir lockdet $hdr $cells {}]]
    nbm::fit_finish $hl {lockdet_done}
    set w [nbm::fit_table [file join $dir lockdet.dat]]
    set time [nbm::fit_column $w time]
    set tr [nbm::fit_edges $time [nbm::fit_column $w v(tb0r)] $vh 1]
    set t8 [nbm::fit_edges $time [nbm::fit_column $w v(tb8)] $vh 1]
    set samples {}
    set j 0
    foreach a $tr b $t8 {
        if {$a eq "" || $b eq ""} { break }
        set ts [expr {$a + 0.4e-9}]
        while {$j < [llength $time] - 1 && [lindex $time $j] < $ts} { incr j }
        if {[lindex $time $j] < $ts} { break }
        lappend samples [list [expr {$b - $a}] \
            [expr {[lindex [dict get $w v(early)] $j] > $vh}] [expr {[lindex [dict get $w v(late)] $j] > $vh}]]
    }
    # the first sample follows the operating point, not a full cycle of both chains
    lassign [nbm::fit_window [lrange $samples 1 end]] twe twl
    return [list $twe $twl]
}

# ---- the fit ----
# Measures the corner's transistor blocks through the header and cells that nbm::setup wrote
# (under signoff, signoff's own netlist), writes dir/fit.spice and returns its values as a dict.
# bands all: the band run times codes 3-15 (codes 0-2 extended; code 3 serves 600 MHz at ff_hot);
# bands search: only the four codes that the binary search at 1.0 GHz tries, which hold the
# searched band and the code below it, for benches whose model holds one code (the others are
# filled in ln D between them).
# A core deck at code k and period T whose vc steps from vst to v1 between two edges; returns
# {deck ts}, ts the time of the step.
proc nbm::fit_pole_deck {dir name hdr cells T k z d0 vst v1 periods} {
    set ts [expr {0.3e-9 + $T + $z + 0.4*$d0}]
    set tstop [expr {0.3e-9 + $periods*$T + $z + 1.7*$d0 + 50e-12}]
    set deck [nbm::dll_deck $dir $name $hdr $cells -period $T -delay 0.3n -preset 0 -code $k -vc vcx -top core]
    set text [nbm::slurp $deck]
    if {![regsub -line {^vvc vc 0 .*$} $text "vvc vc 0 pwl(0 $vst $ts $vst [expr {$ts + 10e-12}] $v1)" text]} { error "pole deck: no vc source" }
    set ctl ".control\nset wr_singlescale\nset wr_vecnames\ntran 1p $tstop 0 $nbm::edge_step\n"
    append ctl "wrdata $name.dat v(xdll.tb0) v(xdll.tb8)\necho \"pole_done = 1\"\n.endc\n"
    nbm::write $deck [string map [list "*CONTROL*" $ctl] $text]
    return [list $deck $ts]
}

# {launches delays}: tb0 rises and their tb8 delays from a pole deck's table
proc nbm::fit_pole_edges {path vh} {
    set w [nbm::fit_table $path]
    set time [nbm::fit_column $w time]
    set e0 [nbm::fit_edges $time [nbm::fit_column $w v(xdll.tb0)] $vh 1]
    set e8 [nbm::fit_edges $time [nbm::fit_column $w v(xdll.tb8)] $vh 1]
    set launches {}
    set delays {}
    foreach a $e0 b $e8 {
        if {$a eq "" || $b eq ""} { break }
        if {$b <= $a} { error "pole run [file tail $path]: tb8 before its tb0" }
        lappend launches $a
        lappend delays [expr {$b - $a}]
    }
    if {[llength $delays] < 4} { error "pole run [file tail $path]: only [llength $delays] edges" }
    return [list $launches $delays]
}

proc nbm::fit {dir hdr cells corner {bands all}} {
    set started [clock seconds]
    set c [nbm::corner $corner]
    set vdd [dict get $c vdd]
    set vh [expr {$vdd/2.0}]
    set vst [nbm::vstart $vdd]
    set T 1e-9
    set codes {15 14 13 12 11 10 9 8 7 6 5 4 3}
    if {$bands ni {all search}} { error "fit: bands '$bands', not all or search" }

    # ---- band run (core deck) beside the lockdet, refmon and output decks ----
    # One deck a code, so that a code whose operating point needs the other solver is rerun alone.
    if {$bands eq "all"} {
        set hband {}
        foreach k $codes {
            set deck [nbm::dll_deck $dir fit_code$k $hdr $cells -period 100n -refsrc [nbm::edge_refsrc] -preset 1 -code $k -top core]
            nbm::write $deck [string map [list "*CONTROL*" [nbm::fit_code_control $vh $vdd $k]] [nbm::slurp $deck]]
            lappend hband $k [nbm::fit_start $deck]
        }
    }

    lassign [nbm::fit_lockwindow $dir $hdr $cells $vh] twe twl

    set rm [nbm::fit_finish [nbm::fit_start [nbm::fit_deck $dir refmon $hdr $cells {}]] {tlost lost_while_running}]
    if {[dict get $rm lost_while_running] > 0.5} { error "refmon: ref_lost high while the reference runs" }
    set tlost [dict get $rm tlost]
    set op [nbm::fit_finish [nbm::fit_start [nbm::fit_deck $dir outpath $hdr $cells {}]] {dout dout_fall}]
    set dout [dict get $op dout]
    if {$dout <= 0 || $dout > $T/8 || [dict get $op dout_fall] <= 0} { error "outpath: dout $dout s" }

    if {$bands eq "all"} {
        set band {}
        foreach {k h} $hband { set band [dict merge $band [nbm::fit_finish $h [list h_$k r_$k z_$k]]] }
        foreach k $codes {
            foreach p {h r z} {
                if {![dict exists $band ${p}_$k]} { error "band run: measure ${p}_$k missing" }
                set m($p,$k) [dict get $band ${p}_$k]
            }
        }
        # half-line delays, doubled; the full line at the band's code corrects them below
        for {set k 3} {$k < 16} {incr k} { set dh($k) [expr {2.0*$m(h,$k)}] }
        set rho [expr {pow($dh(3)/$dh(7), 0.25)}]
        for {set k 0} {$k < 3} {incr k} { set dh($k) [expr {$dh(3)*pow($rho, 3 - $k)}] }
        set dlist {}
        for {set k 0} {$k < 16} {incr k} { lappend dlist $dh($k) }
        set dnote "Line delays are tb0 to tb4 at the preset for codes 3-15, doubled and scaled by the full\n* line at code KB (ratio CORR). Codes 0-2 are extended with the mean step of codes 3-7\n* ([format %.4f $rho])."
    } else {
        # the search's trials at 1.0 GHz, each on its own one-edge deck
        lassign [nbm::band_search $T $twe [list apply {{dir hdr cells vh vdd k} {
            upvar 1 m m
            set deck [nbm::dll_deck $dir fit_code$k $hdr $cells -period 100n -refsrc [nbm::edge_refsrc] -preset 1 -code $k -top core]
            nbm::write $deck [string map [list "*CONTROL*" [nbm::fit_code_control $vh $vdd $k]] [nbm::slurp $deck]]
            set v [nbm::fit_finish [nbm::fit_start $deck] [list h_$k r_$k z_$k]]
            foreach p {h r z} { set m($p,$k) [dict get $v ${p}_$k] }
            return [expr {2.0*$m(h,$k)}]
        }} $dir $hdr $cells $vh $vdd]] - measured
        set dlist [nbm::fit_fill_codes $measured]
        for {set k 0} {$k < 16} {incr k} { set dh($k) [lindex $dlist $k] }
        set dnote "Line delays are tb0 to tb4 at the preset, doubled, at codes [join [lsort -integer [dict keys $measured]] {, }] (the\n* search's trials at 1.0 GHz), scaled by the full line at code KB (ratio CORR); the other\n* codes are filled in ln D, linear in the code, from their measured neighbours."
    }
    set kb [nbm::fit_band $dlist $T $twe]
    if {$kb < 4 || $kb > 14} { error "band at 1.0 GHz: code $kb" }
    if {![info exists m(z,$kb)]} { error "band at 1.0 GHz: code $kb was not measured" }

    # ---- step of vc (pole) beside the D(vc) points and the pump ----
    # At the band's code, and at the lowest band in use (the search's band at 600 MHz), where the
    # line current and so the speed of the v2i pole are least.
    set dvs {0.06 -0.05 -0.10 -0.15}
    set v1 [expr {$vst - 0.10}]
    set d0 $dh($kb)
    lassign [nbm::fit_pole_deck $dir fit_pole $hdr $cells $T $kb $m(z,$kb) $d0 $vst $v1 4] deck ts
    set hpole [nbm::fit_start $deck]
    # The search's fit serves one band, 1.0 GHz, and takes its pole there.
    set kl $kb
    if {$bands eq "all"} {
        set Tl [expr {1.0/600e6}]
        set kl [nbm::fit_band $dlist $Tl $twe]
        set zl [expr {$m(z,$kb)*$dh($kl)/$d0}]
        lassign [nbm::fit_pole_deck $dir fit_pole_low $hdr $cells $Tl $kl $zl $dh($kl) $vst $v1 6] deck tsl
        set hpolel [nbm::fit_start $deck]
    }

    set deck [nbm::dll_deck $dir fit_dvc $hdr $cells -period 100n -refsrc [nbm::edge_refsrc] -preset 0 -code $kb -vc vcx -top core]
    set tfirst [expr {0.1e-9 + 1.2*($m(z,$kb) + 0.5*$d0) + 30e-12}]
    nbm::write $deck [string map [list "*CONTROL*" [nbm::fit_dvc_control $vh $vst $dvs $tfirst]] [nbm::slurp $deck]]
    nbm::pump_tables $dir $hdr $cells $kb
    set dvc [nbm::fit_finish [nbm::fit_start $deck] {h_0 h_1 h_2 h_3}]
    nbm::fit_finish $hpole {pole_done}
    lassign [nbm::fit_pole_edges [file join $dir fit_pole.dat] $vh] launches delays
    if {$bands eq "all"} {
        nbm::fit_finish $hpolel {pole_done}
        lassign [nbm::fit_pole_edges [file join $dir fit_pole_low.dat] $vh] launchesl delaysl
    }

    # full line at the preset (first edge, before the step) against the doubled half line
    set dfull [lindex $delays 0]
    set corr [expr {$dfull/$dh($kb)}]
    set dk {}
    for {set k 0} {$k < 16} {incr k} { lappend dk [expr {$k == $kb ? $dfull : $dh($k)*$corr}] }

    # D(vc): ln(D/dk) against vc - vst
    set ys {}
    set i 0
    foreach dv $dvs {
        lappend ys [expr {log(2.0*[dict get $dvc h_$i]*$corr/$dfull)}]
        incr i
    }
    lassign [nbm::fit_kappa $dvs $ys] kap1 kap2
    set kresid 0.0
    foreach dv $dvs y $ys {
        set kresid [expr {max($kresid, abs(log([nbm::fit_delay $dfull $kap1 $kap2 $dv]/$dfull) - $y))}]
    }

    # pole: the delay function anchored on the measured end points
    set dfun [list apply {{d0 kap1 kap2 vst vf} { nbm::fit_delay $d0 $kap1 $kap2 [expr {$vf - $vst}] }} $dfull $kap1 $kap2 $vst]
    set tv2i_band [nbm::fit_pole $ts $vst $v1 $launches $delays $dfun]
    set tv2i $tv2i_band
    if {$bands eq "all"} {
        set dfun [list apply {{d0 kap1 kap2 vst vf} { nbm::fit_delay $d0 $kap1 $kap2 [expr {$vf - $vst}] }} [lindex $delaysl 0] $kap1 $kap2 $vst]
        set tv2i [nbm::fit_pole $tsl $vst $v1 $launchesl $delaysl $dfun]
    }

    # ---- pump: currents against vc, lock point, compliance ----
    set vlock0 [expr {$vst + [nbm::fit_vlock $dfull $kap1 $kap2 $T]}]
    for {set t 0} {$t < 8} {incr t} {
        set up [nbm::fit_table [file join $dir pump_t${t}_up.dat]]
        set dn [nbm::fit_table [file join $dir pump_t${t}_dn.dat]]
        set vcs [nbm::fit_column $up v-sweep]
        if {$vcs ne [nbm::fit_column $dn v-sweep]} { error "pump: up and down sweeps differ" }
        set iu($t) {}
        set id($t) {}
        foreach x [nbm::fit_column $up i(vvc)] { lappend iu($t) $x }
        foreach x [nbm::fit_column $dn i(vvc)] { lappend id($t) [expr {-$x}] }
        set icp($t) [expr {0.5*([nbm::fit_interp $vcs $iu($t) $vlock0] + [nbm::fit_interp $vcs $id($t) $vlock0])}]
        if {$icp($t) <= 0} { error "pump: trim $t current $icp($t) A at vc = $vlock0 V" }
    }

    # ---- phase detector at the lock point: reset pulse, offset ----
    set pf [nbm::fit_finish [nbm::fit_start [nbm::fit_deck $dir pfd $hdr $cells \
        [dict create code $kb vlock [format %.5f $vlock0]]]] {wup_0 wdn_0 q_0 q_20p pfd_done}]
    set tpr [expr {0.5*([dict get $pf wup_0] + [dict get $pf wdn_0])}]
    set slope [expr {([dict get $pf q_20p] - [dict get $pf q_0])/20e-12}]
    if {abs($slope) < 0.2*$icp(4)} { error "pfd: the charge does not follow the phase ($slope A)" }
    set tofs [expr {-[dict get $pf q_0]/$slope}]

    set dlock [expr {$T + $tofs}]
    set vlock [expr {$vst + [nbm::fit_vlock $dfull $kap1 $kap2 $dlock]}]
    lassign [nbm::fit_compliance $vcs $iu(4) $id(4) $vlock 4.0] vclo vchi
    set qcp [expr {$icp(4)*[nbm::fit_delay $dfull $kap1 $kap2 [expr {$vlock0 - $vst}]]}]
    set qspread {}
    foreach v [list $vclo [expr {$vst - 0.1}] $vst] {
        if {$v >= [lindex $vcs 0] && $v <= [lindex $vcs end]} {
            set ip [expr {0.5*([nbm::fit_interp $vcs $iu(4) $v] + [nbm::fit_interp $vcs $id(4) $v])}]
            lappend qspread [format %.3f [expr {$ip*[nbm::fit_delay $dfull $kap1 $kap2 [expr {$v - $vst}]]/$qcp}]]
        }
    }

    # ---- values ----
    set vals [dict create vst $vst]
    for {set k 0} {$k < 16} {incr k} { dict set vals dk$k [lindex $dk $k] }
    dict set vals kap1 $kap1
    dict set vals kap2 $kap2
    dict set vals tv2i $tv2i
    dict set vals dkpole [lindex $dk $kl]
    # the pole against D(k) as a power through the two fitted bands (none in the search's fit)
    set ppole 0.0
    if {$kl != $kb} { set ppole [expr {log($tv2i_band/$tv2i)/log([lindex $dk $kb]/[lindex $dk $kl])}] }
    dict set vals ppole $ppole
    dict set vals tv2i_band $tv2i_band
    dict set vals qcp $qcp
    for {set t 0} {$t < 8} {incr t} { dict set vals rt$t [expr {$icp($t)/$icp(4)}] }
    dict set vals tofs $tofs
    dict set vals tpr $tpr
    dict set vals twe $twe
    dict set vals twl $twl
    dict set vals tlost $tlost
    dict set vals dref $m(r,$kb)
    dict set vals dout $dout
    dict set vals dout_fall [dict get $op dout_fall]
    dict set vals vclo $vclo
    dict set vals vchi $vchi
    dict set vals dskew [expr {$m(z,$kb) - $m(r,$kb)}]
    dict set vals kband $kb
    dict set vals vlock $vlock
    dict set vals icp4 $icp(4)

    set f "* fit.spice  Loop model parameters, corner [dict get $c name]\n"
    append f "*[string repeat = 78]\n"
    set sweep [expr {$vclo <= [lindex $vcs 0] || $vchi >= [lindex $vcs end] ? " (an end of the sweep)" : ""}]
    set folder [file normalize $dir]
    set rootdir [file normalize $nbm::root]
    if {[string first $rootdir/ $folder] == 0} { set folder [string range $folder [string length $rootdir/] end] }
    append f "* Written by scripts/fit.tcl from the transistor blocks of the corner, run folder\n"
    append f "* $folder.\n"
    append f "* [string map [list KB $kb CORR [format %.4f $corr]] $dnote]\n"
    append f "* kap1 and kap2 come from code $kb at vc - vst = [join $dvs {, }] V\n"
    append f "* on the half line, scaled alike (worst residual [format %.2f [expr {100*$kresid}]] % of D). tv2i is fitted\n"
    if {$bands eq "all"} {
        append f "* to the delays of [llength $delaysl] edges after vc stepped from vst to vst - 0.1 V at code $kl, the\n"
        append f "* band at 600 MHz, whose delay is dkpole. tv2i_band is the same fit at code $kb over\n"
        append f "* [llength $delays] edges at 1.0 GHz; the model takes tv2i (D(k)/dkpole)^ppole through both.\n"
    } else {
        append f "* to the delays of [llength $delays] edges after vc stepped from vst to vst - 0.1 V at code $kb, the\n"
        append f "* band at 1.0 GHz, whose delay is dkpole; ppole 0 holds it at every band.\n"
    }
    append f "* qcp is Icp at trim 4 times D at the lock vc, code $kb. Icp D over qcp at vclo, vst - 0.1 V\n"
    append f "* and vst: [join $qspread {, }]. vclo and vchi bound the mismatch of 4 % around the lock vc$sweep.\n"
    append f "* tofs is the zero of the charge of one cycle at 0 and 20 ps of phase error, phase detector\n"
    append f "* and pump at the lock vc. It leaves out dskew = tb0 - tb0r at the preset, code $kb (reference\n"
    append f "* buffer and lead stages), which adds to the static error read on tb0.\n"
    append f "* dout is tb0 to clk_out rising, dout_fall tb1 to clk_out falling.\n"
    append f "* kband, vlock and icp4 are the band at 1.0 GHz, vc at lock there and Icp at trim 4.\n"
    dict for {k v} $vals { append f [format ".param %-6s = %s\n" $k [nbm::fit_fmt $v]] }
    nbm::write [file join $dir fit.spice] $f

    dict for {k v} $vals { puts "fit_$k = [nbm::fit_fmt $v]" }
    puts "fit_runtime_s = [expr {[clock seconds] - $started}]"
    return $vals
}

# ---- standalone ----
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set corner [expr {[llength $argv] ? [lindex $argv 0] : "tt"}]
    set c [nbm::corner $corner]
    set dir [nbm::rundir fit/[dict get $c name]]
    lassign [nbm::setup $dir [dict get $c name]] hdr cells
    nbm::fit $dir $hdr $cells [dict get $c name]
    if {[llength $argv] > 1} {
        set out [lindex $argv 1]
        set text [nbm::slurp [file join $dir fit.spice]]
        set commit [string trim [exec git -C $nbm::root rev-parse --short HEAD]]
        if {[string trim [exec git -C $nbm::root status --porcelain spice bench]] ne ""} {
            append commit " with uncommitted changes in spice/ or bench/"
        }
        set lines [split $text \n]
        set head "* Generated by scripts/fit.tcl: tclsh scripts/fit.tcl $corner $out\n* (netlist at commit $commit)."
        nbm::write $out [join [linsert $lines 2 $head] \n]
    }
}
