# spacing.tcl  Spacing bench: clk_out phases under mismatch at 1.2 GHz
# ==============================================================================
# Every transistor of the deck takes a seeded threshold offset (delvtrand, 10 mV sigma) from
# scripts/mismatch.tcl, for each of the seeds 1 to 10. The line locks open loop: vc is forced
# where tb8's edge lands on the next tb0r edge. Optional arguments after the corner, for a
# breakdown by block: -only GROUP (offsets on one group of devices only), -seeds LIST, -low no
# (no low-band delays).
source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] loopan.tcl]
source [file join [file dirname [info script]] spacingan.tcl]
source [file join [file dirname [info script]] mismatch.tcl]
set started [clock seconds]

# ---- arguments ----
set seeds {1 2 3 4 5 6 7 8 9 10}
set group {}
set lowband yes
set positional {}
set options $argv
if {[llength $argv] && ![string match -* [lindex $argv 0]]} {
    set positional [lrange $argv 0 0]
    set options [lrange $argv 1 end]
}
if {[llength $options] % 2} { error "spacing: options come in pairs: $options" }
foreach {key value} $options {
    switch -- $key {
        -only { set group $value }
        -seeds { set seeds $value }
        -low { set lowband $value }
        default { error "spacing: unknown option $key" }
    }
}
set groups {
    starving {xdll.xcore.xline.xs*.npo xdll.xcore.xline.xs*.npob xdll.xcore.xline.xs*.nno
              xdll.xcore.xline.xs*.nnob xdll.xcore.xline.xs*.npc xdll.xcore.xline.xs*.npcb
              xdll.xcore.xline.xs*.nnc xdll.xcore.xline.xs*.nncb xdll.xcore.xs?r.npo
              xdll.xcore.xs?r.npob xdll.xcore.xs?r.nno xdll.xcore.xs?r.nnob xdll.xcore.xs?r.npc
              xdll.xcore.xs?r.npcb xdll.xcore.xs?r.nnc xdll.xcore.xs?r.nncb}
    switches {xdll.xcore.xline.xs*.npso xdll.xcore.xline.xs*.nnso xdll.xcore.xline.xs*.npsob
              xdll.xcore.xline.xs*.nnsob xdll.xcore.xline.xs*.npsc xdll.xcore.xline.xs*.nnsc
              xdll.xcore.xline.xs*.npscb xdll.xcore.xline.xs*.nnscb xdll.xcore.xs?r.npso
              xdll.xcore.xs?r.nnso xdll.xcore.xs?r.npsob xdll.xcore.xs?r.nnsob xdll.xcore.xs?r.npsc
              xdll.xcore.xs?r.nnsc xdll.xcore.xs?r.npscb xdll.xcore.xs?r.nnscb}
    tapbufs  {xdll.xcore.xtb* xdll.xcore.xline.xd*}
    combiner {xdll.xcomb.* xdll.xob.*}
    v2i      {xdll.xcore.xv2i.* xdll.xcore.xedac.* xdll.xcore.xbias.*}
    rest     {xdll.xrefbuf.* xdll.xcp.* xdrv.*}
}
set only {}
if {$group ne ""} {
    if {![dict exists $groups $group]} { error "spacing: unknown group '$group' (known: [dict keys $groups])" }
    set only [dict get $groups $group]
}
foreach seed $seeds {
    if {![string is integer -strict $seed] || $seed < 1} { error "spacing: bad seed '$seed'" }
}

lassign [nbm::bench $positional [expr {$group eq "" ? "spacing" : "spacing_$group"}]] corner name vdd dir hdr cells

# ---- constants ----
# T is the exact period; tau is the search's lock window (the line bench's); vc is held until
# the lock residual is within tol.
set T [expr {1.0/1.2e9}]
set tau 35e-12
set sigma 0.010
set tol 0.5e-12
set delay 50e-12
set cycle 2
set reruns 0
set half [expr {$vdd/2.0}]

puts "# spacing bench, corner $name: clk_out at a 1.2 GHz reference, x4, output enabled; line,"
puts "# combiner, output buffer and the serializer's 20 fF; vc forced (open loop) at the lock point."
puts "# Mismatch: delvtrand on every transistor, sigma [expr {$sigma*1e3}] mV, seeds [join $seeds {, }]"
puts "# (scripts/mismatch.tcl). A device written m=N takes the mean of its N draws (sigma/sqrt(N)),"
puts "# not N instances: expanding multiplies the deck's cost, and to first order the N parallel"
puts "# devices share their bias."
puts "# Grid: anchored on clk_out's rising edge from tb0 in cycle $cycle (the third reference edge);"
puts "# edges 1-7 and the next cycle's tb0 edge (8) are held to anchor + k T/8, T the exact period,"
puts "# so a lock point off T shows (7/8 of it on edge 7)."
if {$group ne ""} { puts "# Offsets on group '$group' only: [join $only { }]" }

# ---- decks ----
# The line and band chain for one reference edge (4 ps maximum step behind the 2 ps grid of
# nbm::edge_refsrc): band code at the preset, or vc forced. Measures the rising edges of tb0,
# tb0r and tb8, and vc.
proc edge_deck {name seed code vc tstop {step 4p}} {
    global dir hdr cells vdd sigma only half
    set options [list -top core -period 100n -refsrc [nbm::edge_refsrc] -code $code]
    if {$vc eq ""} { lappend options -preset 1 } else { lappend options -preset 0 -vc vcx }
    set deck [nbm::dll_deck $dir h_$name $hdr $cells {*}$options]
    set text [nbm::slurp $deck]
    if {$vc ne "" && ![regsub {\.param vcx=0\.33\n} $text [format ".param vcx=%.6f\n" $vc] text]} {
        error "$name: no vc parameter"
    }
    set control ".control\nstop when v(xdll.tb8) > [expr {0.9*$vdd}]\ntran 1p [format %.4g $tstop] 0 $step\n"
    foreach {key node} {t_tb0 tb0 t_tb0r tb0r t_tb8 tb8} {
        append control "meas tran $key when v(xdll.$node)=$half rise=1\n"
    }
    append control "meas tran vc_v find v(vc) at=50p\n.endc\n"
    nbm::write $deck [string map [list "*CONTROL*" $control] $text]
    set flat [file join $dir $name.sp]
    mismatch::write $deck $flat $seed $sigma $only
    return $flat
}

# The line, combiner and output buffer at the reference, vc forced, to the tb0 edge of cycle
# cycle + 1, at a 1 ps maximum step: at 2 ps three runs in seven, and at 3 and 4 ps every run,
# stopped with "Timestep too small" at a switching edge of the combiner's dummy flops, before
# their outputs carried wire loads (a larger step is untried since).
proc run_deck {name seed code vc} {
    global dir hdr cells sigma only T delay cycle
    set tstop [expr {$delay + ($cycle + 1)*$T + 0.35e-9}]
    set deck [nbm::dll_deck $dir h_$name $hdr $cells -top comb -period [format %.12g $T] \
        -delay [format %.12g $delay] -code $code -preset 0 -vc vcx -en 1 -m4 1 -rqfall 20p]
    set text [nbm::slurp $deck]
    if {![regsub {\.param vcx=0\.33\n} $text [format ".param vcx=%.6f\n" $vc] text]} { error "$name: no vc parameter" }
    set control ".control\ntran 1p [format %.4g $tstop] 0 1p\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
    append control "wrdata $name.dat v(xdll.tb0r) v(xdll.tb0) v(xdll.tb1) v(xdll.tb2) v(xdll.tb3) v(xdll.tb4)"
    append control " v(xdll.tb5) v(xdll.tb6) v(xdll.tb7) v(xdll.tb8) v(clk_out)\necho run_done = 1\n.endc\n"
    nbm::write $deck [string map [list "*CONTROL*" $control] $text]
    set flat [file join $dir $name.sp]
    file delete -force [file join $dir $name.dat]
    mismatch::write $deck $flat $seed $sigma $only
    return $flat
}

# Runs a flat deck; one that stops with "Timestep too small" is run once more at 1 ps.
proc start_flat {flat keys} { return [list $flat $keys [nbm::start $flat]] }

proc finish_flat {handle} {
    global reruns
    lassign $handle flat keys h
    if {[catch {nbm::finish $h $keys} values]} {
        if {![regexp {Timestep too small} $values]} { error $values }
        incr reruns
        set text [nbm::slurp $flat]
        if {![regsub -line {^(tran 1p \S+ 0) \S+$} $text {\1 1p} text]} { error "$flat: no tran line" }
        nbm::write $flat $text
        set values [nbm::run $flat $keys]
    }
    return $values
}

proc run_flat {flat keys} { return [finish_flat [start_flat $flat $keys]] }

# One reference edge: {D L vcpre}, D = tb8 - tb0 and L = tb8 - tb0r.
proc edge_figures {values} {
    return [list [expr {[dict get $values t_tb8] - [dict get $values t_tb0]}] \
        [expr {[dict get $values t_tb8] - [dict get $values t_tb0r]}] [dict get $values vc_v]]
}

proc edge_tstop {code} { return [expr {0.5e-9 + 3.0e-9*pow(1.2, 8 - $code)}] }

# A running deck's figures from its waveform; raises on any missing or garbled edge.
proc run_figures {name} {
    global dir vdd T delay cycle
    set edges [spacingan::read_run [file join $dir $name.dat] $vdd]
    return [spacingan::cycle $edges [expr {$delay + $cycle*$T}] $T]
}

# ---- band search at the preset ----
# The search's rule: the smallest code with D(k) < T - tau. From a start code the search steps
# down while the code below also meets it, or up until one does; it needs D(k) to fall with k.
# Returns the code and a dict code -> {D L vcpre} of what it measured.
proc search {label seed start} {
    global T tau
    set measured {}
    set code $start
    while 1 {
        if {$code < 0 || $code > 15} { error "$label: the search left the codes (no band for 1.2 GHz)" }
        if {![dict exists $measured $code]} {
            set values [run_flat [edge_deck ${label}_band$code $seed $code {} [edge_tstop $code]] {t_tb0 t_tb0r t_tb8 vc_v}]
            dict set measured $code [edge_figures $values]
        }
        set below [expr {[lindex [dict get $measured $code] 0] < $T - $tau}]
        if {$below} {
            if {$code == 0} { break }
            set lower [expr {$code - 1}]
            if {![dict exists $measured $lower]} {
                set values [run_flat [edge_deck ${label}_band$lower $seed $lower {} [edge_tstop $lower]] {t_tb0 t_tb0r t_tb8 vc_v}]
                dict set measured $lower [edge_figures $values]
            }
            if {[lindex [dict get $measured $lower] 0] >= $T - $tau} { break }
            set code $lower
        } else {
            incr code
        }
    }
    if {$code < 1 || $code > 14} { error "$label: the search found code $code, a guard band" }
    return [list $code $measured]
}

# ---- nominal line: band, lock point and the systematic spacing ----
# Binary search, MSB first, with no mismatch; then running decks from a first guess (kappa
# 3 /V) by secant steps until the residual is within tol. L at the lock point, from one edge,
# relates each seed's one-edge figure at the preset to its own lock point.
set r 0
set nominal {}
foreach b {3 2 1 0} {
    set trial [expr {$r | (1 << $b)}]
    set values [run_flat [edge_deck nominal_band$trial "" $trial {} [edge_tstop $trial]] {t_tb0 t_tb0r t_tb8 vc_v}]
    dict set nominal $trial [edge_figures $values]
    puts [format "nominal_d_code%d_ps = %.2f" $trial [expr {[lindex [dict get $nominal $trial] 0]*1e12}]]
    if {[lindex [dict get $nominal $trial] 0] >= $T - $tau} { set r $trial }
}
set code_nominal [expr {$r + 1}]
if {$code_nominal < 1 || $code_nominal > 14} { error "nominal search found code $code_nominal, a guard band or none" }
if {![dict exists $nominal $code_nominal]} { error "nominal search did not measure its own code $code_nominal" }
lassign [dict get $nominal $code_nominal] - lpre vpre
puts "nominal_code = $code_nominal"

set kappa 3.0
set vc [expr {$vpre + log($lpre/$T)/$kappa}]
set points {}
for {set i 1} {$i <= 4} {incr i} {
    set flat [run_deck nominal_run$i "" $code_nominal $vc]
    run_flat $flat {run_done}
    set fig [run_figures nominal_run$i]
    set residual [dict get $fig residual]
    puts [format "# nominal run %d: vc %.6f V, residual %.3f ps" $i $vc [expr {$residual*1e12}]]
    lappend points $vc $residual
    if {abs($residual) <= $tol} { break }
    if {[llength $points] >= 4} {
        lassign [lrange $points end-3 end] v0 r0 v1 r1
        set slope [expr {($r1 - $r0)/($v1 - $v0)}]
    } else {
        set slope [expr {-$kappa*$T}]
    }
    if {!($slope < 0)} { error "nominal lock: residual does not fall with vc (slope $slope s/V)" }
    set vc [expr {$vc - $residual/$slope}]
}
if {abs($residual) > $tol} { error [format "nominal lock: residual %.3f ps after four runs" [expr {$residual*1e12}]] }
if {[llength $points] >= 4} {
    lassign [lrange $points end-3 end] v0 r0 v1 r1
    set slope_run [expr {($r1 - $r0)/($v1 - $v0)}]
} else {
    set slope_run [expr {-$kappa*$T}]
}
set vc_lock [expr {$vc - $residual/$slope_run}]
set nominal_fig $fig
set values [run_flat [edge_deck nominal_lock "" $code_nominal $vc_lock [edge_tstop $code_nominal]] {t_tb0 t_tb0r t_tb8 vc_v}]
lassign [edge_figures $values] - ltarget -
if {!($ltarget > 0 && $lpre > 0) || abs($vc_lock - $vpre) < 1e-3} { error "nominal lock: no span between the preset and the lock point" }
set kappa_lock [expr {log($lpre/$ltarget)/($vc_lock - $vpre)}]
puts [format "nominal_vc = %.6f" $vc]
puts [format "nominal_lock_residual_ps = %.3f" [expr {$residual*1e12}]]
puts [format "nominal_spacing_ps = %.3f" [expr {[lindex [dict get $nominal_fig worst] 0]*1e12}]]
puts [format "# nominal phase errors, edges 0-8: %s ps" [join [lmap e [dict get $nominal_fig phase] {format %.2f [expr {$e*1e12}]}] { }]]
puts [format "# nominal one-edge L at the lock point %.2f ps; kappa %.3f /V; running slope %.3f ps/mV" \
    [expr {$ltarget*1e12}] $kappa_lock [expr {$slope_run*1e9}]]

# ---- seeds ----
# Per seed: the band search from the nominal code; vc from the seed's one-edge figure L at the
# preset and at a first guess (kappa from the two), aimed at the nominal one-edge L of the lock
# point; running decks until the residual is within tol (secant steps); and the one-edge delays
# of codes 0 and 1 (20 ps maximum step: their edges are slow and the figure is a ratio).
set spacing {}
set lowsteps {}
foreach seed $seeds {
    set low {}
    if {$lowband eq "yes"} {
        foreach k {0 1} {
            lappend low [start_flat [edge_deck seed${seed}_low$k $seed $k {} [expr {0.5e-9 + 12*4.5e-9}] 20p] \
                {t_tb0 t_tb0r t_tb8 vc_v}]
        }
    }
    lassign [search seed$seed $seed $code_nominal] code measured
    lassign [dict get $measured $code] dpre lseed vpre_seed
    set vc1 [expr {$vpre_seed + log($lseed/$ltarget)/$kappa_lock}]
    set values [run_flat [edge_deck seed${seed}_guess $seed $code $vc1 [edge_tstop $code]] {t_tb0 t_tb0r t_tb8 vc_v}]
    lassign [edge_figures $values] - lguess -
    set kappa_seed [expr {log($lseed/$lguess)/($vc1 - $vpre_seed)}]
    if {!($kappa_seed > 0)} { error "seed $seed: the line does not speed up with vc" }
    set vc [expr {$vc1 + log($lguess/$ltarget)/$kappa_seed}]
    set points {}
    for {set i 1} {$i <= 3} {incr i} {
        set run seed${seed}_run$i
        run_flat [run_deck $run $seed $code $vc] {run_done}
        set fig [run_figures $run]
        set residual [dict get $fig residual]
        lappend points $vc $residual
        if {abs($residual) <= $tol || $i == 3} { break }
        set slope [expr {$slope_run*$kappa_seed/$kappa_lock}]
        if {[llength $points] >= 4} {
            lassign [lrange $points end-3 end] v0 r0 v1 r1
            if {$v1 != $v0} { set slope [expr {($r1 - $r0)/($v1 - $v0)}] }
        }
        if {!($slope < 0)} { error "seed $seed: residual does not fall with vc" }
        set vc [expr {$vc - $residual/$slope}]
    }
    if {abs($residual) > 2*$tol} {
        error [format "seed %d: lock residual %.3f ps after three runs" $seed [expr {$residual*1e12}]]
    }

    # what the final deck holds
    set flat [file join $dir $run.sp]
    set facts [nbm::readback $flat]
    set drawn [mismatch::readback $flat]
    if {![regexp -line {^\.param vcx=(\S+)$} [nbm::slurp $flat] -> vc_deck]} { error "$flat: no vc" }
    if {[dict get $drawn seed] != $seed || [dict get $facts code] != $code} {
        error "$flat: holds seed [dict get $drawn seed], code [dict get $facts code], not seed $seed, code $code"
    }
    puts [format "# seed %d deck %s: code %d, vc %s V, %s %s C %s V, offsets on %d of %d devices (rms %.3f sigma/sqrt(m))" \
        $seed $run [dict get $facts code] $vc_deck [dict get $facts process] [dict get $facts temp] \
        [dict get $facts vdd] [dict get $drawn drawn] [dict get $drawn devices] [dict get $drawn rms]]
    lassign [dict get $fig worst] worst signed edge
    set tapworst [lindex [spacingan::worst_phase [dict get $fig taps]] 0]
    puts "seed${seed}_code = $code"
    puts "seed${seed}_deck_seed = [dict get $drawn seed]"
    puts "seed${seed}_vc = $vc_deck"
    puts [format "seed%d_lock_residual_ps = %.3f" $seed [expr {$residual*1e12}]]
    puts [format "seed%d_spacing_ps = %.3f" $seed [expr {$worst*1e12}]]
    puts "seed${seed}_spacing_edge = $edge"
    puts [format "# seed %d phase errors, edges 0-8: %s ps" $seed [join [lmap e [dict get $fig phase] {format %.2f [expr {$e*1e12}]}] { }]]
    puts [format "seed%d_tap_spacing_ps = %.3f" $seed [expr {$tapworst*1e12}]]
    puts [format "# seed %d tap errors, tb0-tb8: %s ps" $seed [join [lmap e [dict get $fig taps] {format %.2f [expr {$e*1e12}]}] { }]]
    puts "seed${seed}_runs = [llength [lmap {a b} $points {set a}]]"
    dict set spacing $seed $signed

    puts [format "seed%d_kappa_per_v = %.3f" $seed $kappa_seed]

    # low step
    if {$lowband eq "yes"} {
        set delays {}
        foreach handle $low k {0 1} {
            set d [lindex [edge_figures [finish_flat $handle]] 0]
            lappend delays $d
            puts [format "seed%d_d_code%d_ps = %.2f" $seed $k [expr {$d*1e12}]]
        }
        set ratio [spacingan::low_step {*}$delays]
        puts [format "seed%d_low_step = %.4f" $seed $ratio]
        dict set lowsteps $seed $ratio
    }
}

# ---- figures ----
lassign [spacingan::worst $spacing] seed value
puts [format "spacing_error_ps = %.3f" [expr {abs($value)*1e12}]]
puts "spacing_worst_seed = $seed"
if {$lowband eq "yes"} {
    set high [tcl::mathfunc::max {*}[dict values $lowsteps]]
    puts [format "low_step_max = %.4f" $high]
    puts "low_step_worst_seed = [lindex [dict filter $lowsteps value $high] 0]"
    puts [format "low_step_min = %.4f" [tcl::mathfunc::min {*}[dict values $lowsteps]]]
}
puts "reruns_1ps = $reruns"
puts "runtime_s = [expr {[clock seconds] - $started}]"
