# noise.tcl  Jitter budget alone, with phase noise by source
# ==============================================================================

if {[info commands nbm::setup] eq ""} {
    source [file join [file dirname [info script]] lib.tcl]
}
if {[info commands nbm::model_fitvalues] eq ""} {
    source [file join [file dirname [info script]] modellib.tcl]
}
if {[info commands nbm::jitter] eq ""} {
    source [file join [file dirname [info script]] jitter.tcl]
}

namespace eval nbm::noise {
    variable sources {line v2i_bias pump pfd tapbuf refbuf combiner outbuf}
}

# The v2i pole of the fit at the 1.0 GHz band, in seconds
proc nbm::noise::tv2i {fit} {
    if {![dict exists $fit tv2i]} { error "noise: the fit gives no tv2i" }
    set tv2i [nbm::model_pole $fit 1e-9]
    if {![string is double -strict $tv2i] || $tv2i <= 0} { error "noise: the fit's tv2i '$tv2i' is not a positive time" }
    return $tv2i
}

# The loop gain of the model bench at the band of 1.0 GHz: kap1 qcp rt(trim) / Cloop
proc nbm::noise::beta {fit cfac} {
    set k [nbm::model_band $fit 1e-9]
    if {$k eq ""} { error "noise: no band of the fit serves 1.0 GHz" }
    set trim [lindex [nbm::model_trim_table] $k]
    set cloop [expr {[nbm::num [dict get [nbm::dllparams] cloop]]*$cfac}]
    return [expr {[dict get $fit kap1]*[dict get $fit qcp]*[dict get $fit rt$trim]/$cloop}]
}

# The header of a --spectra file: corner, carrier_hz and rms_SOURCE_ps of every source and of
# the total. Raises on a missing, repeated or garbled value and on a table with other columns.
proc nbm::noise::read_spectra {path} {
    variable sources
    if {![file exists $path]} { error "noise: $path is missing" }
    set facts {}
    set rows 0
    foreach line [split [nbm::slurp $path] \n] {
        if {[regexp {^#\s*(carrier_hz|rms_\w+_ps)\s*=\s*(\S*)\s*$} $line -> key value]} {
            if {[dict exists $facts $key]} { error "noise: $path gives $key twice" }
            if {![string is double -strict $value] || $value < 0} { error "noise: $path: $key = '$value'" }
            dict set facts $key $value
        } elseif {[regexp {^#\s*corner\s*=\s*(\S*)\s*$} $line -> value]} {
            if {[dict exists $facts corner] || $value eq ""} { error "noise: $path: corner '$value'" }
            dict set facts corner $value
        } elseif {[regexp {^#\s*frequency_hz\s} $line]} {
            set names [lrange [regexp -all -inline {\S+} $line] 2 end]
            set expected {}
            foreach s [concat $sources total] { lappend expected ${s}_dbc_per_hz }
            if {$names ne $expected} { error "noise: $path has the columns '$names'" }
            dict set facts columns $names
        } elseif {[string trim $line] ne "" && ![string match #* $line]} {
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] != [llength $sources] + 2} { error "noise: $path: short row '$line'" }
            foreach x $fields {
                if {![string is double -strict $x]} { error "noise: $path: not a number in '$line'" }
            }
            incr rows
        }
    }
    foreach key [concat corner carrier_hz columns rms_total_ps [lmap s $sources {set s rms_${s}_ps}]] {
        if {![dict exists $facts $key]} { error "noise: $path lacks $key" }
    }
    if {$rows < 2} { error "noise: $path holds no spectrum" }
    if {[dict get $facts carrier_hz] <= 0 || [dict get $facts rms_total_ps] <= 0} {
        error "noise: $path gives no carrier or no jitter"
    }
    dict set facts rows $rows
    return $facts
}

# ---- alone: tclsh scripts/noise.tcl [CORNER] [-fit FILE] -------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set started [clock seconds]
    set name tt
    if {[llength $argv] % 2} { set argv [lassign $argv name] }
    set options [dict merge [list -fit [file join $nbm::root model fit_$name.spice]] $argv]
    if {[dict keys $options] ne "-fit"} { error "usage: tclsh scripts/noise.tcl \[CORNER\] \[-fit FILE\]" }
    set corner [nbm::corner $name]

    # loop gain and v2i pole from the stored fit, as the model bench takes them from its own
    set fitfile [file normalize [dict get $options -fit]]
    set fit [nbm::model_fitvalues $fitfile]
    set beta [nbm::noise::beta $fit [dict get $corner cfac]]
    set tv2i [nbm::noise::tv2i $fit]

    # budget, then its spectra from the same inputs
    set dir [nbm::rundir noise/$name]
    lassign [nbm::setup $dir $name] hdr cells
    set r [nbm::jitter $dir $hdr $cells $name $beta 1e9 $tv2i]
    set spectra [file join $dir phase_noise.txt]
    exec python3 [file join $nbm::root model jitter_budget.py] [file join $dir jitter_inputs.txt] \
        [file join $dir jitter_result.txt] --spectra $spectra
    set facts [nbm::noise::read_spectra $spectra]

    puts "fit = $fitfile"
    puts [format "beta = %.4f" $beta]
    puts [format "tv2i_ns = %.4f" [expr {$tv2i*1e9}]]
    puts [format "rj_ps = %.4f" [dict get $r rj_ps]]
    foreach s $nbm::noise::sources {
        puts [format "share_%s_pct = %.2f" $s [dict get $r share_${s}_pct]]
    }
    foreach s [concat $nbm::noise::sources total] {
        puts [format "rms_%s_ps = %.4f" $s [dict get $facts rms_${s}_ps]]
    }
    puts "code = [dict get $r code]"
    puts [format "vc = %.4f" [dict get $r vc]]
    puts "spectra = $spectra"
    puts "runtime_s = [expr {[clock seconds] - $started}]"
    puts "note: random jitter is an estimate from .noise and delay sensitivities, not a transient noise simulation"
}
