# margin.tcl  Sampled loop's phase margin from the stored fits
# ==============================================================================
# tclsh scripts/margin.tcl

# The band, trim and v2i pole of each reference are the model bench's; beta takes the line's
# gain at the reference's lock point. A reference that no band of a fit serves, or whose lock
# point lies outside the fit's vc span, is an error.

if {[info commands nbm::model_fitvalues] eq ""} {
    source [file join [file dirname [info script]] modellib.tcl]
}
if {[info commands nbm::fit_vlock] eq ""} {
    source [file join [file dirname [info script]] fit.tcl]
}

namespace eval nbm::margin {
    variable fits {tt ss_hot ss_cold ff_hot ff_cold}
    # reference grid in MHz
    variable low 600
    variable high 1200
    variable step 10
}

# Lock point of band k for a reference period T, as the model locks: the line's delay
# D(k, vc) = dk exp(-kap1 dv - kap2 dv^2), dv = vc - vst (model/dll_model.sp), equals T + tofs,
# since the PFD delays the side of tb8 by tofs (the model bench starts its phase steps there).
# The line's gain there is kappa = -d ln D / d vc = kap1 + 2 kap2 dv: this is the exact
# derivative of the model's form, and the loop gain takes it relative to D, because Icp = qcp
# rt / D. Returns {vlock kappa}. A period that no vc gives, or a lock point outside the fit's
# vc span vclo-vchi (the pump's compliance edges, past which the loop cannot hold vc), is an
# error, not a clamp.
proc nbm::margin::lock {fit k period} {
    set target [expr {$period + [dict get $fit tofs]}]
    set mhz [format %.2f [expr {1e-6/$period}]]
    if {[catch {nbm::fit_vlock [dict get $fit dk$k] [dict get $fit kap1] [dict get $fit kap2] $target} dv]} {
        error "margin: band $k has no lock point at $mhz MHz: $dv"
    }
    set vlock [expr {[dict get $fit vst] + $dv}]
    set vclo [dict get $fit vclo]
    set vchi [dict get $fit vchi]
    if {$vlock < $vclo || $vlock > $vchi} {
        error [format "margin: the lock point of band %d at %s MHz, vc %.4f V, lies outside the fit's\
            span %.4f-%.4f V" $k $mhz $vlock $vclo $vchi]
    }
    set kappa [expr {[dict get $fit kap1] + 2.0*[dict get $fit kap2]*$dv}]
    if {!($kappa > 0)} { error [format "margin: the line's gain at band %d, %s MHz is %.4g per V" $k $mhz $kappa] }
    return [list $vlock $kappa]
}

# Band, trim, lock point, beta and tv2i of the model bench for a reference of mhz MHz:
# beta = kappa(vlock) qcp rt(trim) / (Cloop cfac)
proc nbm::margin::point {fit cfac mhz} {
    set T [expr {1.0/($mhz*1e6)}]
    set k [nbm::model_band $fit $T]
    if {$k eq ""} { error "margin: no band of the fit serves $mhz MHz" }
    set trim [lindex [nbm::model_trim_table] $k]
    lassign [nbm::margin::lock $fit $k $T] vlock kappa
    set cloop [expr {[nbm::num [dict get [nbm::dllparams] cloop]]*$cfac}]
    set beta [expr {$kappa*[dict get $fit qcp]*[dict get $fit rt$trim]/$cloop}]
    set tv2i [nbm::model_pole $fit $T]
    return [dict create mhz $mhz band $k trim $trim vlock $vlock kappa $kappa beta $beta tv2i $tv2i]
}

# The budget's margin form on a list of points, in one call; each point gains crossover_hz,
# phase_margin_deg and bandwidth_hz
proc nbm::margin::evaluate {points} {
    set args {}
    foreach p $points {
        lappend args [format %.10g [dict get $p beta]] [format %.10g [expr {[dict get $p mhz]*1e6}]] \
            [format %.10g [dict get $p tv2i]]
    }
    if {[catch {exec python3 [file join $nbm::root model jitter_budget.py] --margin {*}$args} out]} {
        error "margin: model/jitter_budget.py --margin failed: $out"
    }
    set values {}
    foreach line [split $out \n] {
        if {![regexp {^(crossover_hz|phase_margin_deg|bandwidth_hz) = (\S+)$} $line -> key value]} { continue }
        if {![string is double -strict $value]} { error "margin: not a number in '$line'" }
        lappend values $key $value
    }
    if {[llength $values] != 6*[llength $points]} {
        error "margin: [llength $points] points gave [expr {[llength $values]/2}] figures: $out"
    }
    set out {}
    foreach p $points {
        foreach key {crossover_hz phase_margin_deg bandwidth_hz} {
            set values [lassign $values got value]
            if {$got ne $key} { error "margin: expected $key, read $got" }
            dict set p $key $value
        }
        lappend out $p
    }
    return $out
}

# Every reference of the grid on one stored fit, evaluated
proc nbm::margin::corner {name} {
    variable low
    variable high
    variable step
    set corners [nbm::corners]
    if {![dict exists $corners $name]} { error "margin: '$name' is not a corner of the limits file" }
    set fit [nbm::model_fitvalues [file join $nbm::root model fit_$name.spice]]
    set cfac [dict get $corners $name cfac]
    set points {}
    for {set mhz $low} {$mhz <= $high} {incr mhz $step} {
        lappend points [nbm::margin::point $fit $cfac $mhz]
    }
    return [nbm::margin::evaluate $points]
}

# The point with the least (sense min) or most (max) of key
proc nbm::margin::extreme {points key sense} {
    set best [lindex $points 0]
    foreach p [lrange $points 1 end] {
        set x [dict get $p $key]
        set y [dict get $best $key]
        if {($sense eq "min" && $x < $y) || ($sense eq "max" && $x > $y)} { set best $p }
    }
    return $best
}

# ---- alone: tclsh scripts/margin.tcl -----------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set started [clock milliseconds]
    if {[llength $argv]} { error "usage: tclsh scripts/margin.tcl" }
    set count [expr {($nbm::margin::high - $nbm::margin::low)/$nbm::margin::step + 1}]
    puts "margin: sampled loop with the v2i pole on the stored fits, $nbm::margin::low-$nbm::margin::high MHz\
        in $nbm::margin::step MHz steps ($count references a corner), the line's gain at each lock point"
    set worst {}
    foreach name $nbm::margin::fits {
        set points [nbm::margin::corner $name]
        set bands [lsort -integer -unique [lmap p $points {dict get $p band}]]
        puts "$name: fit model/fit_$name.spice, cfac [dict get [nbm::corners] $name cfac], bands [join $bands {, }]"
        set p [nbm::margin::extreme $points phase_margin_deg min]
        puts [format "%s_pm_min_deg = %.2f at %d MHz, band %d, trim %d (vlock %.4f V, kappa %.4f /V, beta %.4f,\
            tv2i %.3f ns, crossover %.2f MHz)" \
            $name [dict get $p phase_margin_deg] [dict get $p mhz] [dict get $p band] [dict get $p trim] \
            [dict get $p vlock] [dict get $p kappa] [dict get $p beta] [expr {[dict get $p tv2i]*1e9}] \
            [expr {[dict get $p crossover_hz]*1e-6}]]
        dict set p corner $name
        if {$worst eq "" || [dict get $p phase_margin_deg] < [dict get $worst phase_margin_deg]} { set worst $p }
        foreach {sense label} {max max min min} {
            set p [nbm::margin::extreme $points bandwidth_hz $sense]
            puts [format "%s_bw_%s_mhz = %.2f at %d MHz, band %d, trim %d (phase margin %.2f deg, vlock %.4f V,\
                kappa %.4f /V, beta %.4f)" \
                $name $label [expr {[dict get $p bandwidth_hz]*1e-6}] [dict get $p mhz] [dict get $p band] \
                [dict get $p trim] [dict get $p phase_margin_deg] [dict get $p vlock] [dict get $p kappa] \
                [dict get $p beta]]
        }
    }
    puts [format "pm_worst_deg = %.2f at %s, %d MHz, band %d, trim %d" [dict get $worst phase_margin_deg] \
        [dict get $worst corner] [dict get $worst mhz] [dict get $worst band] [dict get $worst trim]]
    puts [format "margin: %.1f s" [expr {([clock milliseconds] - $started)/1000.0}]]
}
