# search.tcl DIR HEADER CELLS FMHZ: the band search replayed on the transistor dll at one
# reference (architecture 3.1; reviews F1, F5). Finds the largest code m whose srch sample says
# "slow" (D >= T - tau); the band is m + 1. Each trial is a transient that starts at the code
# the logic left, steps to the trial code at 1 ns, leaves 12 T to settle, raises the pattern
# and reads srch after the strobe. Writes "code K decisions {t d ...}" to DIR/search_FMHZ.result.
source [file join [file dirname [info script]] lib.tcl]
lassign $argv dir hdr cells f
set T [expr {1e-6/$f}]
set vdd [dict get [nbm::corner] vdd]
set r 0
set prev 0
set decisions {}
foreach b {3 2 1 0} {
    set t [expr {$r | (1 << $b)}]
    set tstep 0.2e-9
    set tpat [expr {$tstep + 12*$T}]
    set tread [expr {$tpat + 3*$T}]
    set deck [nbm::dll_deck $dir search_${f}_$b $hdr $cells -period [expr {$T}] -preset 1 -run 0 \
        -codepwl [list 0 $prev $tstep $t] -patpwl [list 0 0 $tpat 0 [expr {$tpat + 20e-12}] "{vdd}"]]
    set ctl ".control\ntran 1p [expr {$tread + 20e-12}]\nmeas tran srch_v find v(srch) at=$tread\n.endc\n"
    nbm::write $deck [string map [list "*CONTROL*" $ctl] [nbm::slurp $deck]]
    set v [nbm::run $deck {srch_v}]
    set early [expr {[dict get $v srch_v] > $vdd/2}]
    lappend decisions $t $early
    # early: D < T - tau, the trial code is fast enough; not early: keep the bit
    if {!$early} { set r $t }
    set prev $t
}
set code [expr {$r + 1}]
nbm::write [file join $dir search_$f.result] "code $code decisions {$decisions}\n"

