# pump.tcl  Pump bench: trim steps against their design ratios
# ==============================================================================
# tclsh scripts/pump.tcl [CORNER]
source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] fit.tcl]
set started [clock seconds]

lassign [nbm::bench $argv pump/%c] corner name vdd dir hdr cells
set vst [nbm::vstart $vdd]

# ---- up and down currents against vc, trims 0-7, code 8 ----
set deck [nbm::pump_tables $dir $hdr $cells 8]
nbm::readback_runs $dir $corner
if {![regexp -line {^\.param code=(\d+) } [nbm::slurp $deck] -> code]} { error "pump deck: no code" }
puts "deck_pump_code = $code"
puts [format "vc_v = %.4f" $vst]

# ---- Icp at vst, each trim against trim 4 ----
# The trim sets It = Iicp (8 + 2 trim)/4, so Icp(t)/Icp(4) = (8 + 2 t)/16; half a step of it
# (1/16) would let two trims swap places.
for {set t 0} {$t < 8} {incr t} {
    set up [nbm::fit_table [file join $dir pump_t${t}_up.dat]]
    set dn [nbm::fit_table [file join $dir pump_t${t}_dn.dat]]
    set vcs [nbm::fit_column $up v-sweep]
    set iup [nbm::fit_interp $vcs [nbm::fit_column $up i(vvc)] $vst]
    set idn [expr {-[nbm::fit_interp $vcs [nbm::fit_column $dn i(vvc)] $vst]}]
    if {$iup <= 0 || $idn <= 0} { error "pump: trim $t gives up $iup A and down $idn A at vc $vst V" }
    set icp($t) [expr {0.5*($iup + $idn)}]
    set mismatch($t) [expr {100.0*($iup - $idn)/$icp($t)}]
}
set worst 0.0
set worst_mm 0.0
for {set t 0} {$t < 8} {incr t} {
    set ratio [expr {$icp($t)/$icp(4)}]
    set error [expr {$ratio - (8.0 + 2*$t)/16.0}]
    puts [format "trim%d_ratio = %.4f" $t $ratio]
    puts [format "trim%d_updown_pct = %.2f" $t $mismatch($t)]
    set worst [expr {max($worst, abs($error))}]
    set worst_mm [expr {max($worst_mm, abs($mismatch($t)))}]
}
puts [format "icp_trim4_ua = %.3f" [expr {$icp(4)*1e6}]]
puts [format "trim_error = %.4f" $worst]
puts [format "updown_worst_pct = %.2f" $worst_mm]
puts "runtime_s = [expr {[clock seconds] - $started}]"
