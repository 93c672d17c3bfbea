# spacinglib.tcl  Spacing procedure: band, lock point, clk_out phases
# ==============================================================================
# Needs lib.tcl, loopan.tcl, spacingan.tcl and mismatch.tcl; brings in fit.tcl for the lock window.
if {[info commands nbm::fit_lockwindow] eq ""} { source [file join [file dirname [info script]] fit.tcl] }

namespace eval spacing {
    # T is the exact period; tau is lockdet's early window edge and half the unchecked zone
    # around T - tau, both measured at the corner (spacing::window); vc is held once the lock
    # residual is within tol, and the residual's share is taken back from the edges.
    variable T [expr {1.0/1.2e9}]
    variable tau {}
    variable half {}
    variable sigma 0.010
    variable tol 2.0e-12
    variable delay 50e-12
    variable cycle 2
    # maximum step of the running decks (doc/spacing.md: against 1 ps)
    variable run_step 3p
    # the search pattern's rise in the band decks, ahead of the reference edge at 100-130 ps
    variable pattern {0 0 50p 0 70p {vdd}}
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
    set spacing::tau {}
    set spacing::half {}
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
    puts "# maximum step, vc held once tb8 lands within [format %g [expr {$spacing::tol*1e12}]] ps of the next tb0r edge; that residual's"
    puts "# share (k r/8 on edge k = 1-7) is taken back."
    puts "# Band: the search's rule on what lockdet compares, the smallest code whose L = tb8 - tb0r lies"
    puts "# under T - tau, the line at the preset and fed from the search pattern; tau is lockdet's early"
    puts "# window edge at the corner (bench/fit/lockdet.sp). Where the code's or the code below's L lies"
    puts "# within half the window sweep's step of T - tau, the detector's decision is not checked: both"
    puts "# bands are measured and the worse kept."
}

# ---- decks ----
# The line and band chain for one reference edge (4 ps maximum step behind the 2 ps grid of
# nbm::edge_refsrc): band code at the preset, or vc forced. The run stops once tb8 has risen.
# Measures the rising edges of tb0, tb0r and tb8, and vc.
# At the preset the line is fed as in the search (run low, the pattern retimed by refbuf), so
# that L is the quantity lockdet compares. The retiming latch puts about 19 ps between tb0 and
# tb0r there against 1 ps with the reference, while D moves by 0.1 ps.
proc spacing::edge_deck {name seed code vc tstop {step 4p}} {
    variable dir
    variable hdr
    variable cells
    variable vdd
    variable sigma
    variable only
    variable pattern
    set half [expr {$vdd/2.0}]
    set options [list -top core -period 100n -refsrc [nbm::edge_refsrc] -code $code]
    if {$vc eq ""} {
        lappend options -preset 1 -run 0 -patpwl $pattern
    } else {
        lappend options -preset 0 -vc vcx
    }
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
    if {$vc eq ""} {
        set text [nbm::slurp $flat]
        set at [string first "\n.options " $text]
        if {$at < 0} { error "$flat: no .options line" }
        nbm::write $flat "[string range $text 0 $at][spacing::nodeset $code][string range $text [expr {$at + 1}] end]"
    }
    return $flat
}

# ---- operating point ----
# Every one-edge deck at the preset, the nominal line's too, starts Newton from the nominal
# line's operating point at the same code (.nodeset on every node), written once per code by an
# op-only deck: it then converges in about ten iterations instead of some 1200 of gmin
# stepping, half the deck's cost. The operating point is still the deck's own (D within 0.1 ps
# of a deck without it).
proc spacing::nodeset {code} {
    variable dir
    variable hdr
    variable cells
    variable nodesets
    variable pattern
    if {[dict exists $nodesets $code]} { return [dict get $nodesets $code] }
    set name op_code$code
    set deck [nbm::dll_deck $dir h_$name $hdr $cells -top core -period 100n -refsrc [nbm::edge_refsrc] -code $code \
        -preset 1 -run 0 -patpwl $pattern]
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

# A running deck's figures from its waveform, the residual's share taken back (phase_raw keeps
# clk_out's errors as run); raises on any missing or garbled edge.
proc spacing::run_figures {name} {
    variable dir
    variable vdd
    variable T
    variable delay
    variable cycle
    set edges [spacingan::read_run [file join $dir $name.dat] $vdd]
    set fig [spacingan::cycle $edges [expr {$delay + $cycle*$T}] $T]
    set residual [dict get $fig residual]
    dict set fig phase_raw [dict get $fig phase]
    dict set fig phase [spacingan::take_back [dict get $fig phase] $residual 7]
    dict set fig taps [spacingan::take_back [dict get $fig taps] $residual 8]
    dict set fig worst [spacingan::worst_phase [dict get $fig phase]]
    return $fig
}

# ---- lock window ----
# lockdet's early window edge at the corner, from the sweep deck of the fit, and half the
# sweep's step. Returns {tau half}.
proc spacing::window {} {
    variable dir
    variable hdr
    variable cells
    variable vdd
    variable tau
    variable half
    set started [clock milliseconds]
    set tau [lindex [nbm::fit_lockwindow $dir $hdr $cells [expr {$vdd/2.0}]] 0]
    spacing::count [file join $dir lockdet.log] $started
    if {!($tau > 0 && $tau < 0.25*$spacing::T)} { error "lock window: early edge '$tau' s" }
    set half [spacingan::half_step [nbm::slurp [file join $nbm::root bench fit lockdet.sp]]]
    return [list $tau $half]
}

# ---- band search at the preset ----
# The search's rule: the smallest code with L(k) < T - tau, for L(k) falling with k. One code a
# step, the next aimed from the measured figures between the largest code known slow and the
# smallest known fast (the one below the fast bound where the aim lands on it). Returns the
# code and a dict code -> {D L vcpre} of what it measured.
proc spacing::search {label seed start} {
    variable T
    variable tau
    if {$tau eq ""} { error "$label: no lock window measured" }
    set target [expr {$T - $tau}]
    set measured {}
    set code $start
    for {set step 0} {$step < 16} {incr step} {
        if {$code < 0 || $code > 15} { error "$label: the search left the codes (no band for 1.2 GHz)" }
        dict set measured $code [spacing::edge_run ${label}_band$code $seed $code {}]
        lassign [spacing::bounds $measured $target] slow fast
        if {$fast == $slow + 1} { break }
        set code [spacing::aim $measured $slow $fast $target]
        if {[dict exists $measured $code]} { set code [expr {$fast - 1}] }
    }
    if {$fast != $slow + 1} { error "$label: the search did not close in 16 steps" }
    set code $fast
    if {$code < 1 || $code > 14} { error "$label: the search found code $code, a guard band" }
    return [list $code $measured]
}

# The largest measured code with L >= target (-1 if none) and the smallest with L < target (16
# if none); raises if a slow code lies above a fast one.
proc spacing::bounds {measured target} {
    set slow -1
    set fast 16
    dict for {k figures} $measured {
        if {[lindex $figures 1] >= $target} { set slow [expr {max($slow, $k)}] } else { set fast [expr {min($fast, $k)}] }
    }
    if {$slow > $fast} { error "band search: code $slow is slower than T - tau above code $fast, which is not" }
    return [list $slow $fast]
}

# The next code to run: from L of the nearest bound, at the step a code between it and the
# measured code nearest to it (1.2 when it is the only one), kept between the bounds.
proc spacing::aim {measured slow fast target} {
    set bound [expr {$slow >= 0 ? $slow : $fast}]
    set d [lindex [dict get $measured $bound] 1]
    set ratio 1.2
    set near {}
    dict for {k figures} $measured {
        if {$k != $bound && ($near eq "" || abs($k - $bound) < abs($near - $bound))} { set near $k }
    }
    if {$near ne ""} {
        set r [expr {pow([lindex [dict get $measured [expr {min($near, $bound)}]] 1]/[lindex [dict get $measured [expr {max($near, $bound)}]] 1], 1.0/abs($near - $bound))}]
        set ratio [expr {min(2.0, max(1.05, $r))}]
    }
    if {$slow >= 0} {
        set code [expr {$slow + max(1, int(ceil(log($d/$target)/log($ratio))))}]
    } else {
        set code [expr {$fast + 1 - max(1, int(ceil(log($target/$d)/log($ratio))))}]
    }
    return [expr {max($slow + 1, min($fast, $code))}]
}

# The bands the search can settle on near T - tau (spacingan::zone_bands), with the preset
# figures of any band not yet measured. Returns {zone measured}.
proc spacing::zone {label seed code measured} {
    variable T
    variable tau
    variable half
    if {![dict exists $measured [expr {$code - 1}]]} {
        dict set measured [expr {$code - 1}] [spacing::edge_run ${label}_band[expr {$code - 1}] $seed [expr {$code - 1}] {}]
    }
    set figures {}
    dict for {k f} $measured { dict set figures $k [lindex $f 1] }
    set zone [spacingan::zone_bands $code $figures [expr {$T - $tau}] $half]
    foreach k [dict get $zone bands] {
        if {$k < 1 || $k > 14} { error "$label: band $k, a guard band, lies within the unchecked zone" }
        if {![dict exists $measured $k]} { dict set measured $k [spacing::edge_run ${label}_band$k $seed $k {}] }
    }
    return [list $zone $measured]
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

# Running decks from vc by secant steps (first slope `slope`) until the residual is within tol;
# raises after `count` runs. Returns {vc residual figures points run}, of the last run.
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
        if {abs($residual) <= $tol} { break }
        if {$i == $count} { error [format "%s lock: residual %.3f ps after %d runs" $label [expr {$residual*1e12}] $count] }
        set step [spacing::secant $points $slope]
        if {!($step < 0)} { error "$label lock: residual does not fall with vc (slope $step s/V)" }
        set vc [expr {$vc - $residual/$step}]
    }
    return [list $vc $residual $fig $points $run]
}

# ---- nominal line: band, lock point and the systematic spacing ----
# Binary search, MSB first, with no mismatch; then one edge at a first guess (kappa 3 /V) for
# the line's kappa, and running decks from where it aims by secant steps until the residual is
# within tol. D and L at the lock point, from one edge, relate each seed's one-edge figures to
# its own lock point. Returns a dict: code, vc, dtarget, ltarget, kappa, slope, fig.
proc spacing::nominal {prefix} {
    variable T
    variable tau
    set r 0
    set nominal {}
    foreach b {3 2 1 0} {
        set trial [expr {$r | (1 << $b)}]
        dict set nominal $trial [spacing::edge_run ${prefix}nominal_band$trial "" $trial {}]
        lassign [dict get $nominal $trial] d l
        puts [format "%snominal_d_code%d_ps = %.2f" $prefix $trial [expr {$d*1e12}]]
        puts [format "%snominal_l_code%d_ps = %.2f" $prefix $trial [expr {$l*1e12}]]
        if {$l >= $T - $tau} { set r $trial }
    }
    set code [expr {$r + 1}]
    if {$code < 1 || $code > 14} { error "nominal search found code $code, a guard band or none" }
    if {![dict exists $nominal $code]} { error "nominal search did not measure its own code $code" }
    set figures {}
    dict for {k f} $nominal { dict set figures $k [lindex $f 1] }
    set zone [spacingan::zone_bands $code $figures [expr {$T - $tau}] $spacing::half]
    lassign [dict get $nominal $code] dpre - vpre
    puts "${prefix}nominal_code = $code"
    puts [format "%snominal_band_margin_ps = %.2f" $prefix [expr {[dict get $zone margin]*1e12}]]
    puts [format "%snominal_below_margin_ps = %.2f" $prefix [expr {[dict get $zone margin_below]*1e12}]]
    if {[llength [dict get $zone bands]] > 1} {
        puts "# ${prefix}nominal: within the unchecked zone (bands [join [dict get $zone bands] { and }]); its lock point only aims the seeds"
    }

    # first guess at kappa 3 /V, then one edge there for the line's own kappa
    set vc1 [expr {$vpre + log($dpre/$T)/3.0}]
    lassign [spacing::edge_run ${prefix}nominal_guess "" $code $vc1] d1 l1 -
    set kappa [expr {log($dpre/$d1)/($vc1 - $vpre)}]
    if {!($kappa > 0)} { error "nominal: the line does not speed up with vc" }
    set slope [expr {-$kappa*$T}]
    lassign [spacing::lock ${prefix}nominal "" $code [expr {$vc1 + log($l1/$T)/$kappa}] $slope 4] vc residual fig points
    set slope [spacing::secant $points $slope]
    set vc_lock [expr {$vc - $residual/$slope}]
    lassign [spacing::edge_run ${prefix}nominal_lock "" $code $vc_lock] dtarget ltarget -
    if {!($dtarget > 0 && $dpre > 0) || abs($vc_lock - $vpre) < 1e-3} { error "nominal lock: no span between the preset and the lock point" }
    set kappa_lock [expr {log($dpre/$dtarget)/($vc_lock - $vpre)}]
    puts [format "%snominal_vc = %.6f" $prefix $vc]
    puts [format "%snominal_lock_residual_ps = %.3f" $prefix [expr {$residual*1e12}]]
    puts [format "%snominal_spacing_ps = %.3f" $prefix [expr {[lindex [dict get $fig worst] 0]*1e12}]]
    puts [format "# %snominal phase errors, edges 0-8: %s ps" $prefix [join [lmap e [dict get $fig phase] {format %.2f [expr {$e*1e12}]}] { }]]
    puts [format "# %snominal one-edge D and L at the lock point %.2f and %.2f ps; kappa %.3f /V; running slope %.3f ps/mV" \
        $prefix [expr {$dtarget*1e12}] [expr {$ltarget*1e12}] $kappa_lock [expr {$slope*1e9}]]
    return [dict create code $code vc $vc dtarget $dtarget ltarget $ltarget kappa $kappa_lock slope $slope fig $fig]
}

# ---- one band of a seed ----
# vc from the seed's one-edge D at the preset, aimed at the nominal D of the lock point; then a
# one-edge deck there (the reference feeding the line) gives the seed's kappa and its L, aimed
# at the nominal L of the lock point; running decks until the residual is within tol (secant
# steps). Returns a dict: code, vc, residual, fig, signed, runs, kappa, deck, facts.
proc spacing::lock_band {label seed code figures nominal} {
    variable dir
    lassign $figures dpre - vpre
    set kappa_lock [dict get $nominal kappa]
    set vc1 [expr {$vpre + log($dpre/[dict get $nominal dtarget])/$kappa_lock}]
    lassign [spacing::edge_run ${label}_guess $seed $code $vc1] dguess lguess -
    set kappa [expr {log($dpre/$dguess)/($vc1 - $vpre)}]
    if {!($kappa > 0)} { error "$label: the line does not speed up with vc" }
    set vc [expr {$vc1 + log($lguess/[dict get $nominal ltarget])/$kappa}]
    set slope [expr {[dict get $nominal slope]*$kappa/$kappa_lock}]
    lassign [spacing::lock $label $seed $code $vc $slope 3] vc residual fig points run

    # what the final deck holds
    set flat [file join $dir $run.sp]
    set facts [spacing::deck_facts $flat]
    if {[dict get $facts seed] != $seed || [dict get $facts code] != $code} {
        error "$flat: holds seed [dict get $facts seed], code [dict get $facts code], not seed $seed, code $code"
    }
    puts [format "# %s deck %s: code %d, vc %s V, %s %s C %s V, wfac %s, offsets on %d of %d devices (rms %.3f sigma/sqrt(m))" \
        $label $run [dict get $facts code] [dict get $facts vc] [dict get $facts process] [dict get $facts temp] \
        [dict get $facts vdd] [dict get $facts wfac] [dict get $facts drawn] [dict get $facts devices] [dict get $facts rms]]
    return [dict create code $code vc [dict get $facts vc] residual $residual fig $fig \
        signed [lindex [dict get $fig worst] 1] runs [expr {[llength $points]/2}] kappa $kappa deck $flat facts $facts]
}

# ---- one seed ----
# The band search from the nominal code, both bands where the decision lies within the
# unchecked zone, and the worse of them kept. Prints the seed's lines and returns the kept
# band's dict (spacing::lock_band) with bands and zone.
proc spacing::seed {prefix seed nominal} {
    lassign [spacing::search ${prefix}seed$seed $seed [dict get $nominal code]] code measured
    lassign [spacing::zone ${prefix}seed$seed $seed $code $measured] zone measured
    set bands [dict get $zone bands]
    set results {}
    foreach band $bands {
        set label [expr {[llength $bands] > 1 ? "${prefix}seed${seed}_code$band" : "${prefix}seed$seed"}]
        dict set results $band [spacing::lock_band $label $seed $band [dict get $measured $band] $nominal]
    }
    set signed {}
    dict for {band one} $results { dict set signed $band [dict get $one signed] }
    set kept [lindex [spacingan::worst $signed] 0]
    set one [dict get $results $kept]

    set p $prefix
    puts [spacingan::zone_note "${p}seed $seed" $zone $kept]
    puts "${p}seed${seed}_search_code = $code"
    puts [format "%sseed%d_band_margin_ps = %.2f" $p $seed [expr {[dict get $zone margin]*1e12}]]
    puts [format "%sseed%d_below_margin_ps = %.2f" $p $seed [expr {[dict get $zone margin_below]*1e12}]]
    puts "${p}seed${seed}_bands_measured = [llength $bands]"
    if {[llength $bands] > 1} {
        dict for {band r} $results {
            puts [format "%sseed%d_spacing_code%d_ps = %.3f" $p $seed $band [expr {abs([dict get $r signed])*1e12}]]
        }
    }
    set facts [dict get $one facts]
    set fig [dict get $one fig]
    lassign [dict get $fig worst] worst - edge
    set tapworst [lindex [spacingan::worst_phase [dict get $fig taps]] 0]
    puts "${p}seed${seed}_code = $kept"
    puts "${p}seed${seed}_deck_seed = [dict get $facts seed]"
    puts "${p}seed${seed}_vc = [dict get $facts vc]"
    puts [format "%sseed%d_lock_residual_ps = %.3f" $p $seed [expr {[dict get $one residual]*1e12}]]
    puts [format "%sseed%d_spacing_ps = %.3f" $p $seed [expr {$worst*1e12}]]
    puts "${p}seed${seed}_spacing_edge = $edge"
    puts [format "# %sseed %d phase errors, edges 0-8: %s ps" $p $seed [join [lmap e [dict get $fig phase] {format %.2f [expr {$e*1e12}]}] { }]]
    puts [format "%sseed%d_tap_spacing_ps = %.3f" $p $seed [expr {$tapworst*1e12}]]
    puts [format "# %sseed %d tap errors, tb0-tb8: %s ps" $p $seed [join [lmap e [dict get $fig taps] {format %.2f [expr {$e*1e12}]}] { }]]
    puts "${p}seed${seed}_runs = [dict get $one runs]"
    puts [format "%sseed%d_kappa_per_v = %.3f" $p $seed [dict get $one kappa]]
    return [dict merge $one [dict create bands $bands zone $zone]]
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
# The lock window, the nominal line, then every seed. Returns a dict: tau, half, worst_seed,
# spacing (signed, of the worst seed), spacing_error (its magnitude), seeds (seed -> the seed's
# dict), and with the low band low_steps (seed -> ratio).
proc spacing::measure {prefix seeds lowband} {
    lassign [spacing::window] tau half
    puts [format "%slock_window_early_ps = %.2f" $prefix [expr {$tau*1e12}]]
    puts [format "%sband_zone_half_ps = %.2f" $prefix [expr {$half*1e12}]]
    set nominal [spacing::nominal $prefix]
    set result [dict create tau $tau half $half nominal $nominal seeds {}]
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
