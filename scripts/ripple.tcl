# ripple.tcl  Output jitter under supply ripple, whole loop
# ==============================================================================
# tclsh scripts/ripple.tcl [CORNER]     (make ripple; tt by default)
# The reference driver keeps a clean supply. jitter_pp_ps is the peak-to-peak deviation of
# clk_out's rising edges from a 4.0 GHz grid over one ripple period.
source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] loopan.tcl]
source [file join [file dirname [info script]] modellib.tcl]
source [file join [file dirname [info script]] fit.tcl]
source [file join [file dirname [info script]] lockrun.tcl]
set started [clock seconds]

lassign [nbm::bench $argv ripple] corner name vdd dir hdr cells
set T 1e-9
set ripple_v    10e-3
set ripple_f    10e6
set grid_ohm    1.0
set settle      12
set cycles      100

# ---- band and lock point, as the loop bench finds them ----
set fit [nbm::fit $dir $hdr $cells $name search]
set start [nbm::lock_start $dir $hdr $cells $vdd $fit]
set code [dict get $start code]
set trim [dict get $start trim]
set d_run [dict get $start d_run]
set vc0 [format %.5f [dict get $start vc0]]
set level [expr {$vdd/2}]

# ---- whole loop on a rippling supply ----
set tstop [expr {0.3e-9 + ($settle + $cycles + 1)*$T}]
set deck [nbm::dll_deck $dir ripple $hdr $cells -period $T -code $code -trim $trim -preset 0 \
    -run 1 -en 1 -m4 1 -rqfall 0.2n -ic $vc0]
set text [nbm::slurp $deck]
set supply "vsup sup 0 sin({vdd} $ripple_v $ripple_f)\nrgrid sup vdd $grid_ohm\nvref vref 0 {vdd}\n"
if {![regsub -line {^vdd vdd 0 \{vdd\}$} $text [string trimright $supply \n] text]} { error "ripple deck: no supply source" }
if {![regsub -line {^xdrv refsrc ref vdd 0 refdrv$} $text "xdrv refsrc ref vref 0 refdrv" text]} { error "ripple deck: no reference driver" }
set control ".control\ntran 1p $tstop 0 $nbm::dll_step\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
append control "wrdata ripple.dat v(clk_out) v(xdll.tb0r) v(xdll.tb8) v(vdd)\necho ripple_done = 1\n.endc\n"
nbm::write $deck [string map [list "*CONTROL*" $control] $text]
nbm::readback $deck
nbm::fit_finish [nbm::fit_start $deck] {ripple_done}

# ---- edges of one ripple period after the settling cycles ----
set w [loopan::read [file join $dir ripple.dat] {v(clk_out) v(xdll.tb0r) v(xdll.tb8) v(vdd)}]
set data [dict get $w data]
set columns [dict get $w columns]
set tbr [loopan::crossings $data [dict get $columns v(xdll.tb0r)] $level 1]
if {[llength $tbr] < $settle + $cycles + 1} { error "ripple: only [llength $tbr] reference edges" }
set w0 [lindex $tbr $settle]
set w1 [lindex $tbr [expr {$settle + $cycles}]]
set edges {}
foreach t [loopan::crossings $data [dict get $columns v(clk_out)] $level 1] {
    if {$t >= $w0 && $t < $w1} { lappend edges $t }
}
if {[llength $edges] != 4*$cycles} { error "ripple: [llength $edges] output edges in $cycles cycles, not [expr {4*$cycles}]" }
set pp [loopan::grid_pp $edges [expr {$T/4}]]

# the same edges, each of the four output phases against its own mean: the part that moves
set moving 0.0
for {set p 0} {$p < 4} {incr p} {
    set phase {}
    for {set i $p} {$i < [llength $edges]} {incr i 4} { lappend phase [lindex $edges $i] }
    set moving [expr {max($moving, [loopan::grid_pp $phase $T])}]
}
set vmin 1e9
set vmax -1e9
foreach row $data {
    if {[lindex $row 0] < $w0 || [lindex $row 0] > $w1} { continue }
    set v [lindex $row [dict get $columns v(vdd)]]
    set vmin [expr {min($vmin, $v)}]
    set vmax [expr {max($vmax, $v)}]
}

# ---- figures ----
puts "band_code = $code"
puts "band_trim = $trim"
puts [format "vc_start = %.5f" $vc0]
puts [format "d_running_at_fit_lock_ps = %.2f" [expr {$d_run*1e12}]]
puts [format "ripple_mv = %.1f" [expr {$ripple_v*1e3}]]
puts [format "ripple_mhz = %.1f" [expr {$ripple_f*1e-6}]]
puts [format "grid_ohm = %.2f" $grid_ohm]
puts [format "supply_pp_mv = %.2f" [expr {($vmax - $vmin)*1e3}]]
puts "window_cycles = $cycles"
puts "output_edges = [llength $edges]"
puts [format "phase_pp_max_ps = %.3f" [expr {$moving*1e12}]]
puts [format "jitter_pp_ps = %.3f" [expr {$pp*1e12}]]
puts "runtime_s = [expr {[clock seconds] - $started}]"
