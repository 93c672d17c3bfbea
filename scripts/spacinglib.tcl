# spacinglib.tcl  Spacing procedure: band, lock point, clk_out phases
# ==============================================================================
# Needs lib.tcl, loopan.tcl, spacingan.tcl and mismatch.tcl.

namespace eval spacing {
    # T is the exact period; tau is the search's lock window (the line bench's); vc is held until
    # the lock residual is within tol.
    variable T [expr {1.0/1.2e9}]
    variable tau 35e-12
    variable sigma 0.010
    variable tol 0.5e-12
    variable delay 50e-12
    variable cycle 2
    # maximum step of the running decks (doc/spacing.md: against 1 ps)
    variable run_step 2p
    variable dir {}
    variable hdr {}
    variable cells {}
    variable vdd {}
    variable only {}
    # code -> .nodeset lines of the nominal line's operating point at the preset
    variable nodesets {}
    # runs stopped and rerun at 1 ps, runs made, and their summed ngspice time
    variable reruns 0
    variable runs 0
    variable seconds 0.0
}

# The run folder, header, cells and supply of the decks, and the device patterns that take
# offsets (empty: every device).
proc spacing::use {dir hdr cells vdd {only {}}} {
    foreach name {dir hdr cells vdd only} { set spacing::$name [set $name] }
    set spacing::reruns 0
    set spacing::runs 0
    set spacing::seconds 0.0
    set spacing::nodesets {}
}

# bench description ahead of its figures
proc spacing::describe {corner seeds} {
    variable sigma
    variable cycle
    variable run_step
    puts "# spacing bench, corner $corner: clk_out at a 1.2 GHz reference, x4, output enabled; line,"
    puts "# combiner, output buffer and the serializer's 20 fF; vc forced (open loop) at the lock point."
    puts "# Mismatch: delvtrand on every transistor, sigma [expr {$sigma*1e3}] mV, seeds [join $seeds {, }]"
    puts "# (scripts/mismatch.tcl). A device written m=N takes the mean of its N draws (sigma/sqrt(N)),"
    puts "# not N instances: expanding multiplies the deck's cost, and to first order the N parallel"
    puts "# devices share their bias."
    puts "# Grid: anchored on clk_out's rising edge from tb0 in cycle $cycle (reference edge [expr {$cycle + 1}]);"
    puts "# edges 1-7 and the next cycle's tb0 edge (8) are held to anchor + k T/8, T the exact period,"
    puts "# so a lock point off T shows (7/8 of it on edge 7). Running decks at a [format %g [expr {[nbm::num $run_step]*1e12}]] ps"
    puts "# maximum step."
}

# ---- decks ----
# The line and band chain for one reference edge (4 ps maximum step behind the 2 ps grid of
# nbm::edge_refsrc): band code at the preset, or vc forced. The run stops once tb8 has risen.
# Measures the rising edges of tb0, tb0r and tb8, and vc.
proc spacing::edge_deck {name seed code vc tstop {step 4p}} {
    variable dir
    variable hdr
    variable cells
    variable vdd
    variable sigma
    variable only
    set half [expr {$vdd/2.0}]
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
    append control "meas tran vc_v find v(vc) at=50p\nrusage time\n.endc\n"
    nbm::write $deck [string map [list "*CONTROL*" $control] $text]
    set flat [file join $dir $name.sp]
    mismatch::write $deck $flat $seed $sigma $only
    if {$vc eq "" && $seed ne ""} {
        set text [nbm::slurp $flat]
        set at [string first "\n.options " $text]
        if {$at < 0} { error "$flat: no .options line" }
        nbm::write $flat "[string range $text 0 $at][spacing::nodeset $code][string range $text [expr {$at + 1}] end]"
    }
    return $flat
}

# ---- operating point ----
# A seed's one-edge deck at the preset starts Newton from the nominal line's operating point at
# the same code (.nodeset on every node), written once per code by an op-only deck: it then
# converges in about ten iterations instead of some 1200 of gmin stepping, half the deck's
# cost. The operating point is still the deck's own (D within 0.1 ps of a deck without it).
proc spacing::nodeset {code} {
    variable dir
    variable hdr
    variable cells
    variable nodesets
    if {[dict exists $nodesets $code]} { return [dict get $nodesets $code] }
    set name op_code$code
    set deck [nbm::dll_deck $dir h_$name $hdr $cells -top core -period 100n -refsrc [nbm::edge_refsrc] -code $code -preset 1]
    set control ".control\nop\nwrnodev $name.ic\necho op_done = 1\nrusage time\n.endc\n"
    nbm::write $deck [string map [list "*CONTROL*" $control] [nbm::slurp $deck]]
    set flat [file join $dir $name.sp]
    file delete -force [file join $dir $name.ic]
    mismatch::write $deck $flat "" 0.0
    spacing::run_flat $flat {op_done}
    set lines [spacing::nodeset_lines [nbm::slurp [file join $dir $name.ic]]]
    dict set nodesets $code $lines
    return $lines
}

# .nodeset lines from the .ic lines that wrnodev writes (device-internal nodes left out).
proc spacing::nodeset_lines {text} {
    set out ""
    foreach {- node value} [regexp -all -inline -line {^\.ic v\(([^)#\s]+)\)\s*=\s*(\S+)\s*$} $text] {
        if {![string is double -strict $value]} { error "operating point: v($node) = '$value'" }
        append out ".nodeset v($node)=$value\n"
    }
    if {$out eq ""} { error "operating point: no node voltage" }
    return $out
}

# The running deck's stop: past the next cycle's tb0 edge at clk_out, with the tap edges and
# the next tb0r edge that the residual needs.
proc spacing::run_tstop {} {
    variable delay
    variable cycle
    variable T
    return [expr {$delay + ($cycle + 1)*$T + 0.35e-9}]
}

# The line, combiner and output buffer at the reference, vc forced, to the tb0 edge of cycle
# cycle + 1.
proc spacing::run_deck {name seed code vc} {
    variable dir
    variable hdr
    variable cells
    variable sigma
    variable only
    variable T
    variable delay
    variable run_step
    set deck [nbm::dll_deck $dir h_$name $hdr $cells -top comb -period [format %.12g $T] \
        -delay [format %.12g $delay] -code $code -preset 0 -vc vcx -en 1 -m4 1 -rqfall 20p]
    set text [nbm::slurp $deck]
    if {![regsub {\.param vcx=0\.33\n} $text [format ".param vcx=%.6f\n" $vc] text]} { error "$name: no vc parameter" }
    set control ".control\ntran 1p [format %.4g [spacing::run_tstop]] 0 $run_step\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
    append control "wrdata $name.dat v(xdll.tb0r) v(xdll.tb0) v(xdll.tb1) v(xdll.tb2) v(xdll.tb3) v(xdll.tb4)"
    append control " v(xdll.tb5) v(xdll.tb6) v(xdll.tb7) v(xdll.tb8) v(clk_out)\necho run_done = 1\nrusage time\n.endc\n"
    nbm::write $deck [string map [list "*CONTROL*" $control] $text]
    set flat [file join $dir $name.sp]
    file delete -force [file join $dir $name.dat]
    mismatch::write $deck $flat $seed $sigma $only
    return $flat
}

# ---- runs ----
# Runs a flat deck; one that stops with "Timestep too small" is run once more at 1 ps. Every
# run's elapsed time is added to the bench's sum: ngspice's own figure (rusage), or for a run
# that stopped before printing it, the time from its start until it was seen to end.
proc spacing::start_flat {flat keys} { return [list $flat $keys [nbm::start $flat] [clock milliseconds]] }

proc spacing::finish_flat {handle} {
    variable reruns
    lassign $handle flat keys h started
    set failed [catch {nbm::finish $h $keys} values]
    spacing::count [lindex $h 1] $started
    if {$failed} {
        if {![regexp {Timestep too small} $values]} { error $values }
        incr reruns
        set text [nbm::slurp $flat]
        if {![regsub -line {^(tran 1p \S+ 0) \S+$} $text {\1 1p} text]} { error "$flat: no tran line" }
        nbm::write $flat $text
        set started [clock milliseconds]
        set h [nbm::start $flat]
        set values [nbm::finish $h $keys]
        spacing::count [lindex $h 1] $started
    }
    return $values
}

proc spacing::run_flat {flat keys} { return [spacing::finish_flat [spacing::start_flat $flat $keys]] }

proc spacing::count {log started} {
    variable runs
    variable seconds
    incr runs
    if {[catch {spacing::elapsed [nbm::slurp $log]} s]} { set s [expr {([clock milliseconds] - $started)/1000.0}] }
    set seconds [expr {$seconds + $s}]
}

# ngspice elapsed time from a log, s
proc spacing::elapsed {text} {
    if {![regexp {Total analysis time \(seconds\) = ([0-9.]+)} $text -> s]} { error "no elapsed time in the log" }
    return [expr {double($s)}]
}

# ---- figures ----
# One reference edge: {D L vcpre}, D = tb8 - tb0 and L = tb8 - tb0r.
proc spacing::edge_figures {values} {
    foreach key {t_tb0 t_tb0r t_tb8 vc_v} {
        if {![dict exists $values $key]} { error "edge figures: $key missing" }
    }
    return [list [expr {[dict get $values t_tb8] - [dict get $values t_tb0]}] \
        [expr {[dict get $values t_tb8] - [dict get $values t_tb0r]}] [dict get $values vc_v]]
}

proc spacing::edge_tstop {code} { return [expr {0.5e-9 + 3.0e-9*pow(1.2, 8 - $code)}] }

proc spacing::edge_run {name seed code vc} {
    return [spacing::edge_figures [spacing::run_flat [spacing::edge_deck $name $seed $code $vc \
        [spacing::edge_tstop $code]] {t_tb0 t_tb0r t_tb8 vc_v}]]
}

# A running deck's figures from its waveform; raises on any missing or garbled edge.
proc spacing::run_figures {name} {
    variable dir
    variable vdd
    variable T
    variable delay
    variable cycle
    set edges [spacingan::read_run [file join $dir $name.dat] $vdd]
    return [spacingan::cycle $edges [expr {$delay + $cycle*$T}] $T]
}

# ---- band search at the preset ----
# The search's rule: the smallest code with D(k) < T - tau, for D(k) falling with k. Each step
# runs a code and the one below it side by side; the next code is aimed from the measured
# delays, between the largest code known slow and the smallest known fast. Returns the code
# and a dict code -> {D L vcpre} of what it measured.
proc spacing::search {label seed start} {
    variable T
    variable tau
    set keys {t_tb0 t_tb0r t_tb8 vc_v}
    set target [expr {$T - $tau}]
    set measured {}
    set code $start
    for {set step 0} {$step < 16} {incr step} {
        if {$code < 0 || $code > 15} { error "$label: the search left the codes (no band for 1.2 GHz)" }
        set pending {}
        foreach k [list $code [expr {$code - 1}]] {
            if {$k < 0 || [dict exists $measured $k]} { continue }
            lappend pending $k [spacing::start_flat [spacing::edge_deck ${label}_band$k $seed $k {} [spacing::edge_tstop $k]] $keys]
        }
        foreach {k handle} $pending { dict set measured $k [spacing::edge_figures [spacing::finish_flat $handle]] }
        lassign [spacing::bounds $measured $target] slow fast
        if {$fast == $slow + 1} { break }
        set code [spacing::aim $measured $slow $fast $target]
    }
    if {$fast != $slow + 1} { error "$label: the search did not close in 16 steps" }
    set code $fast
    if {$code < 1 || $code > 14} { error "$label: the search found code $code, a guard band" }
    return [list $code $measured]
}

# The largest measured code with D >= target (-1 if none) and the smallest with D < target (16
# if none); raises if a slow code lies above a fast one.
proc spacing::bounds {measured target} {
    set slow -1
    set fast 16
    dict for {k figures} $measured {
        if {[lindex $figures 0] >= $target} { set slow [expr {max($slow, $k)}] } else { set fast [expr {min($fast, $k)}] }
    }
    if {$slow > $fast} { error "band search: code $slow is slower than T - tau above code $fast, which is not" }
    return [list $slow $fast]
}

# The next code to run: from the delay of the nearest bound, at the step a code between it and
# the measured code nearest to it (1.2 when it is the only one), kept between the bounds.
proc spacing::aim {measured slow fast target} {
    set bound [expr {$slow >= 0 ? $slow : $fast}]
    set d [lindex [dict get $measured $bound] 0]
    set ratio 1.2
    set near {}
    dict for {k figures} $measured {
        if {$k != $bound && ($near eq "" || abs($k - $bound) < abs($near - $bound))} { set near $k }
    }
    if {$near ne ""} {
        set r [expr {pow([lindex [dict get $measured [expr {min($near, $bound)}]] 0]/[lindex [dict get $measured [expr {max($near, $bound)}]] 0], 1.0/abs($near - $bound))}]
        set ratio [expr {min(2.0, max(1.05, $r))}]
    }
    if {$slow >= 0} {
        set code [expr {$slow + max(1, int(ceil(log($d/$target)/log($ratio))))}]
    } else {
        set code [expr {$fast + 1 - max(1, int(ceil(log($target/$d)/log($ratio))))}]
    }
    return [expr {max($slow + 1, min($fast, $code))}]
}

# ---- lock point ----
# The secant step of the running decks: the last two points when they differ, else `slope`.
proc spacing::secant {points slope} {
    if {[llength $points] >= 4} {
        lassign [lrange $points end-3 end] v0 r0 v1 r1
        if {$v1 != $v0} { set slope [expr {($r1 - $r0)/($v1 - $v0)}] }
    }
    return $slope
}

# Running decks from vc by secant steps (first slope `slope`) until the residual is within tol,
# at most `count` runs. Returns {vc residual figures points run}, of the last run.
proc spacing::lock {label seed code vc slope count} {
    variable tol
    set points {}
    for {set i 1} {$i <= $count} {incr i} {
        set run ${label}_run$i
        spacing::run_flat [spacing::run_deck $run $seed $code $vc] {run_done}
        set fig [spacing::run_figures $run]
        set residual [dict get $fig residual]
        puts [format "# %s run %d: vc %.6f V, residual %.3f ps" $label $i $vc [expr {$residual*1e12}]]
        lappend points $vc $residual
        if {abs($residual) <= $tol || $i == $count} { break }
        set step [spacing::secant $points $slope]
        if {!($step < 0)} { error "$label lock: residual does not fall with vc (slope $step s/V)" }
        set vc [expr {$vc - $residual/$step}]
    }
    return [list $vc $residual $fig $points $run]
}

# ---- nominal line: band, lock point and the systematic spacing ----
# Binary search, MSB first, with no mismatch; then running decks from a first guess (kappa
# 3 /V) by secant steps until the residual is within tol. L at the lock point, from one edge,
# relates each seed's one-edge figure at the preset to its own lock point. Returns a dict:
# code, vc, ltarget, kappa, slope, fig.
proc spacing::nominal {prefix} {
    variable T
    variable tau
    variable tol
    set r 0
    set nominal {}
    foreach b {3 2 1 0} {
        set trial [expr {$r | (1 << $b)}]
        dict set nominal $trial [spacing::edge_run ${prefix}nominal_band$trial "" $trial {}]
        puts [format "%snominal_d_code%d_ps = %.2f" $prefix $trial [expr {[lindex [dict get $nominal $trial] 0]*1e12}]]
        if {[lindex [dict get $nominal $trial] 0] >= $T - $tau} { set r $trial }
    }
    set code [expr {$r + 1}]
    if {$code < 1 || $code > 14} { error "nominal search found code $code, a guard band or none" }
    if {![dict exists $nominal $code]} { error "nominal search did not measure its own code $code" }
    lassign [dict get $nominal $code] - lpre vpre
    puts "${prefix}nominal_code = $code"

    set kappa 3.0
    set slope [expr {-$kappa*$T}]
    lassign [spacing::lock ${prefix}nominal "" $code [expr {$vpre + log($lpre/$T)/$kappa}] $slope 4] vc residual fig points
    if {abs($residual) > $tol} { error [format "nominal lock: residual %.3f ps after four runs" [expr {$residual*1e12}]] }
    set slope [spacing::secant $points $slope]
    set vc_lock [expr {$vc - $residual/$slope}]
    lassign [spacing::edge_run ${prefix}nominal_lock "" $code $vc_lock] - ltarget -
    if {!($ltarget > 0 && $lpre > 0) || abs($vc_lock - $vpre) < 1e-3} { error "nominal lock: no span between the preset and the lock point" }
    set kappa_lock [expr {log($lpre/$ltarget)/($vc_lock - $vpre)}]
    puts [format "%snominal_vc = %.6f" $prefix $vc]
    puts [format "%snominal_lock_residual_ps = %.3f" $prefix [expr {$residual*1e12}]]
    puts [format "%snominal_spacing_ps = %.3f" $prefix [expr {[lindex [dict get $fig worst] 0]*1e12}]]
    puts [format "# %snominal phase errors, edges 0-8: %s ps" $prefix [join [lmap e [dict get $fig phase] {format %.2f [expr {$e*1e12}]}] { }]]
    puts [format "# %snominal one-edge L at the lock point %.2f ps; kappa %.3f /V; running slope %.3f ps/mV" \
        $prefix [expr {$ltarget*1e12}] $kappa_lock [expr {$slope*1e9}]]
    return [dict create code $code vc $vc ltarget $ltarget kappa $kappa_lock slope $slope fig $fig]
}

# ---- one seed ----
# The band search from the nominal code; vc from the seed's one-edge figure L at the preset and
# at a first guess (kappa from the two), aimed at the nominal one-edge L of the lock point;
# running decks until the residual is within tol (secant steps). Prints the seed's lines and
# returns a dict: code, vc, residual, fig, runs, kappa, deck.
proc spacing::seed {prefix seed nominal} {
    variable tol
    variable dir
    set ltarget [dict get $nominal ltarget]
    set kappa_lock [dict get $nominal kappa]
    lassign [spacing::search ${prefix}seed$seed $seed [dict get $nominal code]] code measured
    lassign [dict get $measured $code] dpre lseed vpre
    set vc1 [expr {$vpre + log($lseed/$ltarget)/$kappa_lock}]
    lassign [spacing::edge_run ${prefix}seed${seed}_guess $seed $code $vc1] - lguess -
    set kappa [expr {log($lseed/$lguess)/($vc1 - $vpre)}]
    if {!($kappa > 0)} { error "seed $seed: the line does not speed up with vc" }
    set vc [expr {$vc1 + log($lguess/$ltarget)/$kappa}]
    set slope [expr {[dict get $nominal slope]*$kappa/$kappa_lock}]
    lassign [spacing::lock ${prefix}seed$seed $seed $code $vc $slope 3] vc residual fig points run
    if {abs($residual) > 2*$tol} {
        error [format "seed %d: lock residual %.3f ps after three runs" $seed [expr {$residual*1e12}]]
    }

    # what the final deck holds
    set flat [file join $dir $run.sp]
    set facts [spacing::deck_facts $flat]
    if {[dict get $facts seed] != $seed || [dict get $facts code] != $code} {
        error "$flat: holds seed [dict get $facts seed], code [dict get $facts code], not seed $seed, code $code"
    }
    puts [format "# %sseed %d deck %s: code %d, vc %s V, %s %s C %s V, wfac %s, offsets on %d of %d devices (rms %.3f sigma/sqrt(m))" \
        $prefix $seed $run [dict get $facts code] [dict get $facts vc] [dict get $facts process] [dict get $facts temp] \
        [dict get $facts vdd] [dict get $facts wfac] [dict get $facts drawn] [dict get $facts devices] [dict get $facts rms]]
    lassign [dict get $fig worst] worst signed edge
    set tapworst [lindex [spacingan::worst_phase [dict get $fig taps]] 0]
    set p $prefix
    puts "${p}seed${seed}_code = $code"
    puts "${p}seed${seed}_deck_seed = [dict get $facts seed]"
    puts "${p}seed${seed}_vc = [dict get $facts vc]"
    puts [format "%sseed%d_lock_residual_ps = %.3f" $p $seed [expr {$residual*1e12}]]
    puts [format "%sseed%d_spacing_ps = %.3f" $p $seed [expr {$worst*1e12}]]
    puts "${p}seed${seed}_spacing_edge = $edge"
    puts [format "# %sseed %d phase errors, edges 0-8: %s ps" $p $seed [join [lmap e [dict get $fig phase] {format %.2f [expr {$e*1e12}]}] { }]]
    puts [format "%sseed%d_tap_spacing_ps = %.3f" $p $seed [expr {$tapworst*1e12}]]
    puts [format "# %sseed %d tap errors, tb0-tb8: %s ps" $p $seed [join [lmap e [dict get $fig taps] {format %.2f [expr {$e*1e12}]}] { }]]
    puts "${p}seed${seed}_runs = [expr {[llength $points]/2}]"
    puts [format "%sseed%d_kappa_per_v = %.3f" $p $seed $kappa]
    return [dict create code $code vc [dict get $facts vc] residual $residual fig $fig signed $signed \
        runs [expr {[llength $points]/2}] kappa $kappa deck $flat facts $facts]
}

# What a flat deck holds, read from the deck itself: nbm::readback's corner (wfac included),
# band code and trim, the forced vc, and the seed and draws of its offsets.
proc spacing::deck_facts {flat} {
    set facts [nbm::readback $flat]
    if {![regexp -line {^\.param vcx=(\S+)$} [nbm::slurp $flat] -> vc]} { error "$flat: no vc" }
    if {![string is double -strict $vc]} { error "$flat: vc '$vc' is not a number" }
    dict set facts vc $vc
    return [dict merge $facts [mismatch::readback $flat]]
}

# ---- low band ----
# One-edge delays of codes 0 and 1 at the preset (20 ps maximum step: their edges are slow and
# the figure is a ratio). Each run stops once tb8 has risen; the 100 ns bound is far past the
# slowest seed seen (53 ns at code 0).
proc spacing::low_start {prefix seed} {
    set handles {}
    foreach k {0 1} {
        lappend handles [spacing::start_flat [spacing::edge_deck ${prefix}seed${seed}_low$k $seed $k {} \
            100e-9 20p] {t_tb0 t_tb0r t_tb8 vc_v}]
    }
    return $handles
}

# D(code 0)/D(code 1), delays printed
proc spacing::low_finish {prefix seed handles} {
    set delays {}
    foreach handle $handles k {0 1} {
        set d [lindex [spacing::edge_figures [spacing::finish_flat $handle]] 0]
        lappend delays $d
        puts [format "%sseed%d_d_code%d_ps = %.2f" $prefix $seed $k [expr {$d*1e12}]]
    }
    set ratio [spacingan::low_step {*}$delays]
    puts [format "%sseed%d_low_step = %.4f" $prefix $seed $ratio]
    return $ratio
}

# ---- the procedure ----
# The nominal line, then every seed. Returns a dict: worst_seed, spacing (signed, of the worst
# seed), spacing_error (its magnitude), seeds (seed -> the seed's dict), and with the low band
# low_steps (seed -> ratio).
proc spacing::measure {prefix seeds lowband} {
    set nominal [spacing::nominal $prefix]
    set result [dict create nominal $nominal seeds {}]
    set signed {}
    set lowsteps {}
    foreach seed $seeds {
        if {$lowband} { set low [spacing::low_start $prefix $seed] }
        set one [spacing::seed $prefix $seed $nominal]
        dict set result seeds $seed $one
        dict set signed $seed [dict get $one signed]
        if {$lowband} { dict set lowsteps $seed [spacing::low_finish $prefix $seed $low] }
    }
    lassign [spacingan::worst $signed] worst value
    dict set result worst_seed $worst
    dict set result spacing $value
    dict set result spacing_error [expr {abs($value)}]
    if {$lowband} { dict set result low_steps $lowsteps }
    return $result
}
