# bandseeds.tcl  Band window and steps under the mismatch seeds
# ==============================================================================
# tclsh scripts/bandseeds.tcl [CORNER] [-seeds LIST]   (make bandseeds: ss_hot, seeds 1-10)
# The line bench's D(k) at the preset, codes 0-15, on the line and band chain, with every
# transistor's seeded offset of the spacing bench (10 mV sigma, a device written m=N the mean of
# its N draws; scripts/mismatch.tcl). For each seed: the band window margin over 600-1200 MHz
# (0 or more: every reference has a band at 0.67-1.0 periods) and the steps between adjacent
# bands in use. ss_hot is the corner of the lowest band steps. Outside the sign-off.
source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] linean.tcl]
source [file join [file dirname [info script]] mismatch.tcl]
set started [clock seconds]

set seeds {1 2 3 4 5 6 7 8 9 10}
set positional {}
set options $argv
if {[llength $argv] && ![string match -* [lindex $argv 0]]} {
    set positional [lrange $argv 0 0]
    set options [lrange $argv 1 end]
}
if {[llength $options] % 2} { error "bandseeds: options come in pairs: $options" }
foreach {key value} $options {
    if {$key ne "-seeds"} { error "bandseeds: unknown option $key" }
    foreach s $value { if {![string is integer -strict $s] || $s < 1} { error "bandseeds: seed '$s'" } }
    set seeds $value
}
if {![llength $positional]} { set positional ss_hot }
if {[info exists ::env(SIGNOFF_HEADER)]} { error "bandseeds: runs outside the sign-off only" }
lassign [nbm::bench $positional bandseeds/%c] corner name vdd dir hdr cells
set setup [list $dir $hdr $cells $vdd]
set sigma 0.010
set tau 35e-12
# limits of the review: a band step over 1.4 or a reference without a band fails a seed
set step_limit 1.4

puts "# bandseeds at $name: seeds [join $seeds {, }], sigma [expr {$sigma*1e3}] mV on every transistor"
set failed {}
foreach seed $seeds {
    set flats {}
    for {set k 0} {$k < 16} {incr k} {
        set deck [linean::delay_deck $setup [format s%02d_dk_%02d $seed $k] 15n [list -code $k -preset 1]]
        set flat [file join $dir [format s%02d_flat_%02d.sp $seed $k]]
        mismatch::write $deck $flat $seed $sigma
        lappend flats $flat
    }
    set table {}
    dict for {flat vals} [linean::run_decks $flats] {
        set f [linean::deck_facts $flat]
        set mm [mismatch::readback $flat]
        if {[dict get $mm seed] != $seed} { error "$flat: seed [dict get $mm seed], not $seed" }
        if {![dict get $f preset]} { error "$flat: not at the preset" }
        set code [dict get $f code]
        puts [format "# seed%d deck %s: code %d, preset, vc %.4f V, %s, offsets on %d of %d devices" \
            $seed [file tail $flat] $code [dict get $vals vc_v] [dict get $f corner] \
            [dict get $mm drawn] [dict get $mm devices]]
        dict set table $code [dict get $vals d]
    }
    set delays {}
    for {set k 0} {$k < 16} {incr k} {
        if {![dict exists $table $k]} { error "seed $seed: no deck measured code $k" }
        lappend delays [dict get $table $k]
    }
    linean::check_table $delays
    lassign [linean::window_margin $delays] margin worst_mhz
    lassign [linean::band_steps $delays $tau] step_lo step_hi band_lo band_hi
    puts [format "seed%d_window_margin_ui = %.4f" $seed $margin]
    puts "seed${seed}_window_worst_ref_mhz = $worst_mhz"
    puts "seed${seed}_bands_in_use = $band_lo-$band_hi"
    puts [format "seed%d_band_step_min = %.4f" $seed $step_lo]
    puts [format "seed%d_band_step_max = %.4f" $seed $step_hi]
    if {$margin < 0 || $step_hi > $step_limit} { lappend failed $seed }
}
puts "seeds_failed = [expr {[llength $failed] ? [join $failed ,] : "none"}]"
puts "runtime_s = [expr {[clock seconds] - $started}]"
