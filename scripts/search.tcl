# search.tcl  Band search replayed at one reference
# ==============================================================================
# Usage: tclsh scripts/search.tcl DIR HEADER CELLS FMHZ
# Writes "code K decisions {trial early ...}" to DIR/search_FMHZ.result.

source [file join [file dirname [info script]] lib.tcl]
lassign $argv dir hdr cells fmhz
if {![string is integer -strict $fmhz]} { error "usage: search.tcl DIR HEADER CELLS FMHZ" }
set period [expr {1e-6/$fmhz}]

# The search needs the line and band chain, the strobe from refbuf, and lockdet's srch; the
# PFD, combiner, output, divider and monitor play no part and are left out. lockdet's inputs
# sit on tb0r and tb8 beside their next-stage load, as in the dll.
proc search_deck {name trial previous} {
    global dir hdr cells period
    set step_at 0.2e-9
    set pattern_at [expr {$step_at + 12*$period}]
    set read_at [expr {$pattern_at + 3*$period}]
    set deck [nbm::dll_deck $dir $name $hdr $cells -top core -period $period -preset 1 -run 0 \
        -codepwl [list 0 $previous $step_at $trial] \
        -patpwl [list 0 0 $pattern_at 0 [expr {$pattern_at + 20e-12}] "{vdd}"]]
    set lockdet "xld tb0r tb8 stb early late srch vdd vss lockdet\n"
    append lockdet "cw_early early vss {0.15f*wfac}\ncw_late late vss {0.15f*wfac}\ncw_srch srch vss {0.15f*wfac}\n"
    set text [nbm::slurp $deck]
    if {![regsub {\.ends linechain\n} $text "$lockdet.ends linechain\n" text]} { error "$name: no line chain" }
    set ctl ".control\ntran 1p [expr {$read_at + 20e-12}] 0 2p\nmeas tran srch_v find v(xdll.srch) at=$read_at\nmeas tran vdd_v find v(vdd) at=$read_at\n.endc\n"
    return [nbm::write $deck [string map [list "*CONTROL*" $ctl] $text]]
}

# A run that stops with "Timestep too small" at the 2 ps maximum step is run again at 1 ps.
proc run_deck {deck} {
    if {[catch {nbm::run $deck {srch_v vdd_v}} vals]} {
        if {![regexp {Timestep too small} $vals]} { error $vals }
        nbm::write $deck [string map {" 0 2p\n" " 0 1p\n"} [nbm::slurp $deck]]
        set vals [nbm::run $deck {srch_v vdd_v}]
    }
    return $vals
}

# ---- binary search, MSB first ----
# Each trial starts at the code the logic left and steps to the trial code; early (D < T - tau)
# clears the trial bit, late keeps it. The band is the largest late code plus one.
set kept 0
set previous 0
set decisions {}
foreach bit {3 2 1 0} {
    set trial [expr {$kept | (1 << $bit)}]
    set vals [run_deck [search_deck search_${fmhz}_$bit $trial $previous]]
    set early [expr {[dict get $vals srch_v] > [dict get $vals vdd_v]/2}]
    lappend decisions $trial $early
    if {!$early} { set kept $trial }
    set previous $trial
}
nbm::write [file join $dir search_$fmhz.result] "code [expr {$kept + 1}] decisions {$decisions}\n"
