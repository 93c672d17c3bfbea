# line.tcl  Line bench: band delays, band window, fine range
# ==============================================================================
source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] linean.tcl]
set started [clock seconds]

# ---- arguments: [CORNER] [-fine yes|no] ----
# The fine range (D(vc) of every band, kappa, headroom) feeds no row of the sign-off, so it is
# left out there unless asked for; make fine runs it at the five corners.
set fine [expr {[info exists ::env(SIGNOFF_DIR)] ? "no" : "yes"}]
set positional {}
set options $argv
if {[llength $argv] && ![string match -* [lindex $argv 0]]} {
    set positional [lrange $argv 0 0]
    set options [lrange $argv 1 end]
}
if {[llength $options] % 2} { error "line: options come in pairs: $options" }
foreach {key value} $options {
    if {$key ne "-fine"} { error "line: unknown option $key" }
    if {$value ni {yes no}} { error "line: -fine '$value', not yes or no" }
    set fine $value
}

lassign [nbm::bench $positional line/%c] corner name vdd dir hdr cells

# ---- pump compliance ----
# The vc range where the pump's up and down currents match within 4 % at trim 4 with 20 uA
# into icp, the line current at lock at 1.2 GHz (vclo_t4, vchi_t4 of bench/unit/cpump.sp on a
# 10 mV grid).
set compliance {
    tt       {0.17 0.52}
    ss_hot   {0.21 0.43}
    ss_cold  {0.17 0.49}
    ff_hot   {0.19 0.54}
    ff_cold  {0.15 0.59}
}
if {![dict exists $compliance [dict get $corner name]]} { error "no pump compliance for corner [dict get $corner name]" }
lassign [dict get $compliance [dict get $corner name]] vclo vchi

# lock window of the search and of lockdet
set tau 35e-12

set setup [list $dir $hdr $cells $vdd]

# ---- D(k) at the preset ----
set decks {}
for {set k 0} {$k < 16} {incr k} {
    lappend decks [linean::delay_deck $setup [format dk_%02d $k] 15n [list -code $k -preset 1]]
}
set table {}
dict for {deck vals} [linean::run_decks $decks] {
    set f [linean::show_deck $deck $vals]
    if {![dict get $f preset]} { error "$deck: not at the preset" }
    dict set table [dict get $f code] [dict get $vals d]
    dict set vstart [dict get $f code] [dict get $vals vc_v]
}
set delays {}
for {set k 0} {$k < 16} {incr k} {
    if {![dict exists $table $k]} { error "no deck measured code $k" }
    lappend delays [dict get $table $k]
    puts [format "d_code%d_ps = %.2f" $k [expr {[dict get $table $k]*1e12}]]
}
linean::check_table $delays
puts [format "step_ratio_max = %.4f" [linean::step_ratio_max $delays]]
lassign [linean::window_margin $delays] margin worst_mhz
puts [format "window_margin_ui = %.4f" $margin]
puts "window_worst_ref_mhz = $worst_mhz"
# A table with no two adjacent bands in use gives no band step: the rows then have no value.
if {[catch {linean::band_steps $delays $tau} steps]} {
    puts "# band steps: $steps"
} else {
    lassign $steps step_lo step_hi band_lo band_hi
    puts "bands_in_use = $band_lo-$band_hi"
    puts [format "band_step_min = %.4f" $step_lo]
    puts [format "band_step_max = %.4f" $step_hi]
}
if {$fine eq "no"} {
    puts "# fine range left out (-fine yes, or make fine, measures it)"
    puts "reruns_quarter_step = $linean::reruns"
    puts "runtime_s = [expr {[clock seconds] - $started}]"
    exit 0
}

# ---- D(vc) of every band that serves 600-1200 MHz, and kappa ----
# The band of 1000 MHz (the search's choice there) gives kappa at the preset, from vc 20 mV
# either side of vstart.
set bands [linean::bands $delays $tau]
set band1000 {}
for {set k 0} {$k < 16} {incr k} {
    if {[lindex $delays $k] < 1e-9 - $tau} { set band1000 $k; break }
}
if {$band1000 eq ""} { error "no band serves 1000 MHz" }
set vst [dict get $vstart $band1000]
set decks {}
dict for {k window} $bands {
    set tstop [expr {0.5e-9 + 3.0*[lindex $delays $k]}]
    lappend decks [linean::delay_deck $setup [format lo_%02d $k] $tstop [list -code $k -preset 0 -vc vcx] $vclo]
    lappend decks [linean::delay_deck $setup [format hi_%02d $k] $tstop [list -code $k -preset 0 -vc vcx] $vchi]
}
set tstop [expr {0.5e-9 + 2.0*[lindex $delays $band1000]}]
set vminus [format %.4f [expr {$vst - 0.02}]]
set vplus [format %.4f [expr {$vst + 0.02}]]
lappend decks [linean::delay_deck $setup kappa_lo $tstop [list -code $band1000 -preset 0 -vc vcx] $vminus]
lappend decks [linean::delay_deck $setup kappa_hi $tstop [list -code $band1000 -preset 0 -vc vcx] $vplus]

set curves {}
dict for {k window} $bands { dict set curves $k [list [dict get $vstart $k] [lindex $delays $k]] }
set kappa_points {}
dict for {deck vals} [linean::run_decks $decks] {
    set f [linean::show_deck $deck $vals]
    set k [dict get $f code]
    set vc [dict get $f vc]
    if {[string match kappa_* [file rootname [file tail $deck]]]} {
        if {$k != $band1000} { error "$deck: code $k, not the 1000 MHz band $band1000" }
        lappend kappa_points $vc [dict get $vals d]
    } else {
        if {![dict exists $curves $k]} { error "$deck: code $k serves no reference" }
        dict lappend curves $k $vc [dict get $vals d]
    }
}
dict for {k pts} $curves {
    foreach {vc d} [lsort -real -stride 2 -index 0 $pts] {
        puts [format "d_code%d_vc%03.0f_ps = %.2f" $k [expr {$vc*1000}] [expr {$d*1e12}]]
    }
}
lassign [lsort -real -stride 2 -index 0 $kappa_points] vm dm vp dp
if {$vp - $vm < 0.039} { error "kappa points $vm and $vp V are not 40 mV apart" }
puts "kappa_band = $band1000"
puts [format "kappa_per_v = %.3f" [expr {-log($dp/$dm)/($vp - $vm)}]]

# chord kappa of every band, vclo to vstart and vstart to vchi
set chords {}
dict for {k pts} $curves {
    lassign [lsort -real -stride 2 -index 0 $pts] v0 d0 v1 d1 v2 d2
    lappend chords [expr {-log($d1/$d0)/($v1 - $v0)}] [expr {-log($d2/$d1)/($v2 - $v1)}]
}
puts [format "kappa_chord_min_per_v = %.3f" [tcl::mathfunc::min {*}$chords]]
puts [format "kappa_chord_max_per_v = %.3f" [tcl::mathfunc::max {*}$chords]]

# ---- fine range at both ends of every band's window ----
set h [linean::headroom $delays $curves $tau $vclo $vchi]
foreach {k mhz vc up down} [dict get $h points] {
    puts [format "# band %2d at %7.1f MHz: vc at lock %.4f V, up %5.1f %%, down %5.1f %%" \
        $k $mhz $vc [expr {$up*100}] [expr {$down*100}]]
}
puts [format "vclo_v = %.3f" $vclo]
puts [format "vchi_v = %.3f" $vchi]
puts [format "headroom_up_pct = %.1f" [expr {[dict get $h up]*100}]]
puts "headroom_up_band = [dict get $h up_band]"
puts [format "headroom_up_ref_mhz = %.1f" [dict get $h up_mhz]]
puts [format "headroom_down_pct = %.1f" [expr {[dict get $h down]*100}]]
puts "headroom_down_band = [dict get $h down_band]"
puts [format "headroom_down_ref_mhz = %.1f" [dict get $h down_mhz]]
puts [format "vc_lock_min_v = %.4f" [dict get $h vc_min]]
puts [format "vc_lock_max_v = %.4f" [dict get $h vc_max]]
puts [format "vc_lock_edge_v = %.4f" [dict get $h vc_edge]]
puts "vc_lock_edge_band = [dict get $h vc_edge_band]"

puts "reruns_quarter_step = $linean::reruns"
puts "runtime_s = [expr {[clock seconds] - $started}]"
