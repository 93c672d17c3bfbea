# mcheck.tcl  Check of the m=N offset rule at 32 copies
# ==============================================================================
# tclsh scripts/mcheck.tcl      (make mcheck; tt)
source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] mismatch.tcl]

namespace eval mcheck {
    variable seed 1
    # the spacing bench's threshold sigma
    variable sigma 0.010
    variable copies 32
    variable tolerance 0.05
    # maximum step of the decks: the shifts moved by at most 0.5 fs from 0.2 to 0.02 ps
    variable step 0.1p
    variable dir {}
    variable hdr {}
    variable vdd {}
}

# ---- decks ----
# The decks carry no rshunt. ngspice puts it on every device's internal nodes as well, so that
# N instances would carry N times the shunts of one m=N device (1.4e-4 of a stack's current at
# m=8 in the known-answer deck of tests/test_mcheck.tcl).

# One half of spice/dstage.sp at K copies: the switch Nnso, the two-gate starving stack Nno/Nnos
# and the tap capacitor Cto, every device at K times its m and Cto and the wire at K times their
# values. The stack is biased by a diode of the same stack carrying K times bench/unit/dstage.sp's
# 10 uA. The switch turns on at 100-130 ps and the stack discharges Cto from vdd. vsn reads the
# stack's current.
proc mcheck::stack_deck {name} {
    variable dir
    variable hdr
    variable step
    variable copies
    set k $copies
    set d "* $name: starving nmos stack of dstage.sp at $k copies into its tap capacitor\n"
    append d ".include $hdr\n.param il=10u\nvdd vdd 0 {vdd}\n"
    append d "*---- bias as v2i makes it ----\n"
    append d "Ibn    vdd      vbn    {$k*il}\n"
    append d "Nbn    vbn      vbn    bn_m   0     nmos_rvt   nfin=2  l=20n  m=[expr {4*$k}]  asej=0.918f psej=34n adej=1.026f pdej=51.5n\n"
    append d "Nbns   bn_m     vbn    0      0     nmos_rvt   nfin=2  l=20n  m=[expr {4*$k}]  asej=1.026f psej=51.5n adej=0.918f pdej=34n\n"
    append d "Cbn    vbn      0      {1f*wfac}\n"
    append d "*---- stage half ----\n"
    append d ".subckt nhalf inb vbn out sn vss\n"
    append d "Nnso   out      inb    no     vss   nmos_lvt   nfin=4  l=20n  m=$k   asej=2.7f psej=158n adej=2.7f pdej=158n\n"
    append d "Nno    no       vbn    no_m   vss   nmos_rvt   nfin=2  l=20n  m=[expr {4*$k}]  asej=0.918f psej=34n adej=1.026f pdej=51.5n\n"
    append d "Nnos   no_m     vbn    sn     vss   nmos_rvt   nfin=2  l=20n  m=[expr {4*$k}]  asej=1.026f psej=51.5n adej=0.918f pdej=34n\n"
    append d "Cto    out      vss    {[expr {2.5*$k}]f*cfac}\n"
    append d "Cw2    no       vss    {[expr {0.15*$k}]f*wfac}\n"
    append d ".ends nhalf\n"
    append d "vin    inb      0      pwl(0 0 100p 0 130p {vdd})\n"
    append d "xs     inb      vbn    out    sn     0      nhalf\n"
    append d "vsn    sn       0      0\n"
    append d ".ic v(out)={vdd}\n"
    append d ".options klu method=trap abstol=1e-10\n"
    append d ".control\ntran 0.1p 400p 0 $step\n"
    append d "meas tran t_in when v(inb)=[expr {$mcheck::vdd/2}] rise=1\n"
    append d "meas tran t_out when v(out)=[expr {$mcheck::vdd/2}] fall=1\n"
    append d "meas tran i_stack find i(vsn) when v(out)=[expr {$mcheck::vdd/2}] fall=1\n"
    append d ".endc\n.end\n"
    return [nbm::write [file join $dir $name.sp] $d]
}

# spice/tapbuf.sp at K copies driving K times a tap's load (the next stage's gates as 0.85 fF
# and 1 fF of wire, as nbm::core_top loads a tap). The input ramps in 50 ps, up at 100 ps and
# down at 600 ps.
proc mcheck::tapbuf_deck {name} {
    variable dir
    variable hdr
    variable step
    variable copies
    set k $copies
    set d "* $name: tap buffer of tapbuf.sp at $k copies into $k taps' load\n"
    append d ".include $hdr\nvdd vdd 0 {vdd}\n"
    append d ".subckt tapbufk in out vdd vss\n"
    append d "Nn1    mid      in     vss    vss   nmos_rvt   nfin=2  l=20n  m=$k  asej=1.35f psej=104n adej=1.35f pdej=104n\n"
    append d "Np1    mid      in     vdd    vdd   pmos_rvt   nfin=2  l=20n  m=$k  asej=1.35f psej=104n adej=1.35f pdej=104n\n"
    append d "Nn2    out      mid    vss    vss   nmos_rvt   nfin=2  l=20n  m=$k  asej=1.35f psej=104n adej=1.35f pdej=104n\n"
    append d "Np2    out      mid    vdd    vdd   pmos_rvt   nfin=2  l=20n  m=$k  asej=1.35f psej=104n adej=1.35f pdej=104n\n"
    append d "Cw     mid      vss    {[expr {0.15*$k}]f*wfac}\n"
    append d ".ends tapbufk\n"
    append d "vin    in       0      pwl(0 0 100p 0 150p {vdd} 600p {vdd} 650p 0)\n"
    append d "xtb    in       out    vdd    0     tapbufk\n"
    append d "cg     out      0      {[expr {0.85*$k}]f*cfac}\n"
    append d "cw     out      0      {[expr {1.0*$k}]f*wfac}\n"
    append d ".options klu method=trap abstol=1e-10\n"
    set half [expr {$mcheck::vdd/2}]
    append d ".control\ntran 0.1p 900p 0 $step\n"
    append d "meas tran t_in_rise when v(in)=$half rise=1\n"
    append d "meas tran t_out_rise when v(out)=$half rise=1\n"
    append d "meas tran t_in_fall when v(in)=$half fall=1\n"
    append d "meas tran t_out_fall when v(out)=$half fall=1\n"
    append d ".endc\n.end\n"
    return [nbm::write [file join $dir $name.sp] $d]
}

# ---- forms ----
# Each circuit in five versions: no offsets, the mean form, the expanded form, and both forms
# with every offset negated (sigma -10 mV, the same draws). The negated pair splits a shift into
# its first-order part, (plus - minus)/2, and the even rest, (plus + minus)/2.
namespace eval mcheck {
    variable circuits {
        stack  {deck mcheck::stack_deck  only {xs.nno xs.nnos}}
        tapbuf {deck mcheck::tapbuf_deck only {xtb.*}}
    }
    variable versions {
        none            {form mean   sign 0}
        mean            {form mean   sign 1}
        expanded        {form expand sign 1}
        mean_negated    {form mean   sign -1}
        expanded_negated {form expand sign -1}
    }
    # units of the figures: scale and name
    variable units {delay {1e12 ps} current {1e6 ua} rise {1e12 ps} fall {1e12 ps}}
    # A shift under 0.05 % of its figure lies within the step's error of a 5 % comparison.
    variable floor 5e-4
}

# The flat deck of one version; returns its path.
proc mcheck::version_deck {circuit base version} {
    variable versions
    variable seed
    variable sigma
    variable circuits
    set form [dict get $versions $version form]
    set sign [dict get $versions $version sign]
    set only [dict get $circuits $circuit only]
    set flat [file join [file dirname $base] ${circuit}_$version.sp]
    if {$sign == 0} {
        mismatch::write $base $flat "" $sigma
    } else {
        mismatch::write $base $flat $seed [expr {$sign*$sigma}] $only $form
    }
    return $flat
}

# ---- figures ----
# A circuit's figures from its measures: the stack's delay from the switch's gate to Cto at
# half the supply and the stack's current there, the tap buffer's delay of each edge.
proc mcheck::figures {circuit values} {
    set keys [dict get {stack {t_in t_out i_stack} tapbuf {t_in_rise t_out_rise t_in_fall t_out_fall}} $circuit]
    foreach key $keys {
        if {![dict exists $values $key]} { error "mcheck: $circuit has no measure $key" }
        set v [dict get $values $key]
        if {![string is double -strict $v] || $v != $v} { error "mcheck: $circuit measure $key is '$v'" }
        set $key $v
    }
    if {$circuit eq "stack"} {
        return [dict create delay [expr {$t_out - $t_in}] current $i_stack]
    }
    return [dict create rise [expr {$t_out_rise - $t_in_rise}] fall [expr {$t_out_fall - $t_in_fall}]]
}

proc mcheck::ratio {shift reference} {
    foreach v [list $shift $reference] {
        if {![string is double -strict $v] || $v != $v} { error "mcheck: '$v' is not a number" }
    }
    if {$reference == 0} { error "mcheck: a ratio to a zero shift" }
    return [expr {double($shift)/$reference}]
}

proc mcheck::holds {ratio} {
    variable tolerance
    return [expr {abs($ratio - 1.0) <= $tolerance}]
}

# The comparison of one figure over the five versions (a dict version -> value): the shifts of
# both forms, their ratio and whether it holds, and the first-order and even parts of each.
proc mcheck::compare {values} {
    variable floor
    dict for {version -} $mcheck::versions {
        if {![dict exists $values $version]} { error "mcheck: no figure of the $version version" }
        set v [dict get $values $version]
        if {![string is double -strict $v] || $v != $v} { error "mcheck: the $version figure is '$v'" }
    }
    set none [dict get $values none]
    set out [dict create none $none]
    foreach form {mean expanded} {
        set plus [expr {[dict get $values $form] - $none}]
        set minus [expr {[dict get $values ${form}_negated] - $none}]
        dict set out shift_$form $plus
        dict set out first_$form [expr {($plus - $minus)/2.0}]
        dict set out even_$form [expr {($plus + $minus)/2.0}]
    }
    if {abs([dict get $out shift_mean]) < $floor*abs($none)} {
        error "mcheck: the mean form's shift [dict get $out shift_mean] is too small against $none to compare"
    }
    dict set out ratio [mcheck::ratio [dict get $out shift_expanded] [dict get $out shift_mean]]
    dict set out first_ratio [mcheck::ratio [dict get $out first_expanded] [dict get $out first_mean]]
    dict set out holds [mcheck::holds [dict get $out ratio]]
    return $out
}

# ---- what the decks hold ----
# The offsets of a flat deck's N devices as a dict name -> {m offset}.
proc mcheck::offsets {path} {
    set out {}
    foreach line [split [nbm::slurp $path] \n] {
        if {![regexp -nocase {^n\.(\S+)\s} $line -> name]} { continue }
        if {![regexp -nocase {\sdelvtrand=(\S+)} $line -> dv] || ![string is double -strict $dv]} {
            error "$path: device $name has no offset"
        }
        set m 1
        regexp -nocase {\sm=(\S+)} $line -> m
        dict set out [string tolower $name] [list $m $dv]
    }
    if {![dict size $out]} { error "$path: no N device" }
    return $out
}

# Checks an expanded deck against the mean deck of the same seed and sigma: a drawn device of
# m=N has exactly its instances 0 to N-1, instance k at draw k of the device, and their mean is
# the mean deck's offset; every other device is written as in the mean deck. Returns the number
# of instances.
proc mcheck::verify {meandeck expandeddeck seed sigma} {
    set mean [mcheck::offsets $meandeck]
    set expanded [mcheck::offsets $expandeddeck]
    set count 0
    set seen {}
    dict for {name pair} $mean {
        lassign $pair m dv
        if {$dv == 0.0 || $m == 1} {
            if {![dict exists $expanded $name] || [dict get $expanded $name] ne $pair} {
                error "$expandeddeck: $name is not written as in $meandeck"
            }
            lappend seen $name
            incr count
            continue
        }
        set sum 0.0
        for {set k 0} {$k < $m} {incr k} {
            set instance ${name}_$k
            if {![dict exists $expanded $instance]} { error "$expandeddeck: no instance $instance" }
            lassign [dict get $expanded $instance] mi di
            set want [format %.6e [expr {$sigma*[mismatch::normal $seed $name $k]}]]
            if {$mi != 1 || $di != $want} { error "$expandeddeck: $instance holds m=$mi, $di, not draw $k ($want)" }
            set sum [expr {$sum + $di}]
            lappend seen $instance
            incr count
        }
        if {abs($sum/$m - $dv) > 1e-6*abs($dv) + 1e-12} {
            error "$expandeddeck: the mean of the instances of $name is [expr {$sum/$m}], not $dv"
        }
    }
    if {[llength $seen] != [dict size $expanded]} {
        error "$expandeddeck: [expr {[dict size $expanded] - [llength $seen]}] devices that $meandeck does not hold"
    }
    return $count
}

# ---- standalone ----
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set started [clock seconds]
    if {[llength $argv]} { error "mcheck: no arguments (the check runs at tt)" }
    set corner [nbm::corner tt]
    set mcheck::vdd [dict get $corner vdd]
    set mcheck::dir [nbm::rundir mcheck]
    lassign [nbm::setup $mcheck::dir tt] mcheck::hdr -
    set env(NBM_RUNS) 1

    puts "# m=N check, corner tt: seed $mcheck::seed, sigma [expr {$mcheck::sigma*1e3}] mV, $mcheck::copies copies"
    set k $mcheck::copies
    puts "# stack: Nnso m=$k and the Nno/Nnos stack m=[expr {4*$k}] of dstage.sp from a diode at [expr {10*$k}] uA"
    puts "# into Cto [expr {2.5*$k}] fF, offsets on the stack alone; tapbuf: tapbuf.sp at m=$k into $k taps' load."
    puts "# Versions: none, mean (m=N, mean of N draws), expanded (N instances, instance k at draw k),"
    puts "# and both forms with the offsets negated, which split each shift into its first-order and"
    puts "# even parts. The rule holds where the two shifts agree within [expr {$mcheck::tolerance*100}] %."

    # ---- runs ----
    set figures {}
    set ngspice 0.0
    dict for {circuit spec} $mcheck::circuits {
        set base [[dict get $spec deck] ${circuit}_base]
        dict for {version -} $mcheck::versions {
            set flat [mcheck::version_deck $circuit $base $version]
            set back [mismatch::readback $flat]
            set t0 [clock milliseconds]
            set values [nbm::run $flat]
            set wall [expr {([clock milliseconds] - $t0)/1000.0}]
            set ngspice [expr {$ngspice + $wall}]
            dict for {figure value} [mcheck::figures $circuit $values] { dict set figures $circuit $figure $version $value }
            if {[dict get $back seed] eq "none"} {
                puts [format "# %s %s: no offsets, %.1f s" $circuit $version $wall]
            } else {
                puts [format "# %s %s: seed %s, sigma %s V, %s form, %d N devices, %d with an offset, %.1f s" $circuit $version \
                    [dict get $back seed] [dict get $back sigma] [dict get $back form] [dict get $back devices] [dict get $back drawn] $wall]
            }
        }
        set dir $mcheck::dir
        foreach {meandeck expandeddeck sign} {mean expanded 1 mean_negated expanded_negated -1} {
            set n [mcheck::verify [file join $dir ${circuit}_$meandeck.sp] [file join $dir ${circuit}_$expandeddeck.sp] \
                $mcheck::seed [expr {$sign*$mcheck::sigma}]]
            puts "# $circuit ${expandeddeck}: $n devices, every instance at its parent's draw"
        }
    }

    # ---- figures ----
    set misses {}
    dict for {circuit byfigure} $figures {
        dict for {figure values} $byfigure {
            lassign [dict get $mcheck::units $figure] scale unit
            set c [mcheck::compare $values]
            set key ${circuit}_$figure
            puts [format "%s_none_%s = %.4f" $key $unit [expr {[dict get $c none]*$scale}]]
            foreach part {shift first even} {
                foreach form {mean expanded} {
                    puts [format "%s_%s_%s_%s = %.4f" $key $part $form $unit [expr {[dict get $c ${part}_$form]*$scale}]]
                }
            }
            puts [format "%s_ratio = %.4f" $key [dict get $c ratio]]
            puts [format "%s_first_ratio = %.4f" $key [dict get $c first_ratio]]
            puts "${key}_holds = [dict get $c holds]"
            if {![dict get $c holds]} { lappend misses "$circuit $figure" }
        }
    }
    puts [format "ngspice_wall_s = %.1f" $ngspice]
    puts "runtime_s = [expr {[clock seconds] - $started}]"
    if {[llength $misses]} {
        puts "mcheck: the expanded shift differs from the mean form's by more than [expr {$mcheck::tolerance*100}] % on: [join $misses {, }]"
        exit 1
    }
    puts "mcheck: the two forms agree within [expr {$mcheck::tolerance*100}] % on every figure"
}
