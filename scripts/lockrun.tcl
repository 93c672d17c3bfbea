# lockrun.tcl  Whole transistor loop runs and the start near lock
# ==============================================================================
# Needs lib.tcl, loopan.tcl, modellib.tcl and fit.tcl.

# ---- transistor loop run ----
# PFD released through the tb4 flop (at the first tb4 edge after `release`), output enabled,
# x4, at the whole dll's maximum step, reference period T.
proc nbm::loop_run {dir hdr cells name T code trim vc0 cycles {release 2n}} {
    set tstop [expr {0.3e-9 + $cycles*$T + 0.2e-9}]
    set deck [nbm::dll_deck $dir $name $hdr $cells -period $T -code $code -trim $trim -preset 0 \
        -run 1 -en 1 -m4 1 -rqfall $release -ic $vc0]
    set control ".control\ntran 1p $tstop 0 $nbm::dll_step\n"
    append control "set wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
    append control "wrdata $name.dat v(xdll.tb0r) v(xdll.tb0) v(xdll.tb1) v(xdll.tb2) v(xdll.tb3) v(xdll.tb4)"
    append control " v(xdll.tb5) v(xdll.tb6) v(xdll.tb7) v(xdll.tb8) v(clk_out) v(early) v(late) v(vc) i(vdd)\n"
    append control "echo loop_done = 1\n.endc\n"
    nbm::write $deck [string map [list "*CONTROL*" $control] [nbm::slurp $deck]]
    nbm::readback $deck
    return [nbm::fit_finish [nbm::fit_start $deck] {loop_done}]
}

# vc at which the fitted line's delay is `target`, at the fitted band delay dk.
proc nbm::fit_lock_vc {fit dk target} {
    return [expr {[dict get $fit vst] + [nbm::fit_vlock $dk [dict get $fit kap1] [dict get $fit kap2] $target]}]
}

# ---- transistor run from near lock ----
# The running line differs from the fit's one-edge D(vc) by up to 1 %, and its bias lines
# move the first few delays after the start by up to 9 ps: a start from the fit alone would
# leave the run's error far from lock and its spur that of a transient. The line and band
# chain at the fit's vc, run at the reference for six edges with vc forced, corrects the start,
# which lies 3 ps slow of D = T (doc/failures.md, sign-off cost, attempt 4). Returns the
# start at 1.0 GHz, x4, in the fit's band: code, trim, vc_est, d_run and vc0.
proc nbm::lock_start {dir hdr cells vdd fit {prefix ""}} {
    set T 1e-9
    set code [dict get $fit kband]
    set trim [lindex [nbm::model_trim_table] $code]
    set dk [dict get $fit dk$code]
    set vc_est [nbm::fit_lock_vc $fit $dk $T]
    set deck [nbm::dll_deck $dir ${prefix}drun $hdr $cells -period $T -code $code -trim $trim -preset 0 -vc vcx -top core]
    set level [expr {$vdd/2}]
    set control ".control\nalterparam vcx=$vc_est\nreset\ntran 1p [expr {0.5e-9 + 7*$T}] 0 $nbm::edge_step\n"
    append control "meas tran d_run trig v(xdll.tb0) val=$level rise=6 targ v(xdll.tb8) val=$level rise=6\n.endc\n"
    nbm::write $deck [string map [list "*CONTROL*" $control] [nbm::slurp $deck]]
    nbm::readback $deck
    set d_run [dict get [nbm::fit_finish [nbm::fit_start $deck] {d_run}] d_run]
    set vc0 [expr {$vc_est + log($d_run/($T + 3e-12))/[dict get $fit kap1]}]
    return [dict create code $code trim $trim vc_est $vc_est d_run $d_run vc0 $vc0]
}

# The static error is the phase error at which the pump's net charge in a cycle is zero, from
# the line through each cycle's error and vc step: the v2i pole makes the error overshoot, so the
# run's last errors are not yet the final value. Runs `cycles` cycles from nbm::lock_start's
# start (names prefixed by `prefix`); returns loopan::analyse's dict with static and slope and
# the start's keys added.
proc nbm::near_lock {dir hdr cells vdd fit {prefix ""} {cycles 10} {window 6}} {
    set T 1e-9
    set start [nbm::lock_start $dir $hdr $cells $vdd $fit $prefix]
    dict with start {}
    nbm::loop_run $dir $hdr $cells ${prefix}loop_lock $T $code $trim $vc0 $cycles 0.2n
    set result [loopan::analyse [file join $dir ${prefix}loop_lock.dat] $T $vdd $window]
    lassign [loopan::balance [lrange [dict get $result errors] 1 end] [lrange [dict get $result vc_steps] 1 end]] \
        static slope
    dict set result static $static
    dict set result slope $slope
    return [dict merge $result $start]
}
