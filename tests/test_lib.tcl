# test_lib.tcl  Operating points carried in temperature
# ==============================================================================
source [file join [file dirname [info script]] .. scripts lib.tcl]
source [file join [file dirname [info script]] testlib.tcl]
nbm::spiceinit

set dir [file join $nbm::root run test_lib]
file delete -force $dir
file mkdir $dir

# ---- a two-state deck at ss_cold ----
nbm::write [file join $dir header.spice] ".include $::env(PDK_ROOT)/asap7/models/ngspice/7nm_SS.pm\n.temp -40\n.param vdd=0.665\n"
set deck [nbm::write [file join $dir inv.sp] [join {
    "* inv: an inverter and a divider at two inputs"
    ".include header.spice"
    ".param vin=0.1"
    "vdd vdd 0 {vdd}"
    "vin in 0 {vin}"
    "Np out in vdd vdd pmos_rvt nfin=2 l=20n asej=1.35f psej=104n adej=1.35f pdej=104n"
    "Nn out in 0 0 nmos_rvt nfin=2 l=20n asej=1.35f psej=104n adej=1.35f pdej=104n"
    "r1 vdd mid 10k"
    "r2 mid 0 10k"
    "c1 mid 0 1f"
    ".ic v(mid)=0.2"
    ".options rshunt=1e9"
    ".control"
    "tran 1p 5p"
    "let a = v(out)\[0\]"
    "echo \"out_low_in = \$&a\""
    "alterparam vin=0.6"
    "reset"
    "tran 1p 5p"
    "let b = v(out)\[0\]"
    "echo \"out_high_in = \$&b\""
    ".endc"
    ".end"
} \n]\n]

check "temperature read through a relative header" [expr {[nbm::deck_temp $deck] == -40}]
check "a new deck is not continued" [expr {![nbm::continued $deck]}]
nbm::continuation $deck 25
set pre [nbm::slurp [file join $dir inv.cont.sp]]
check "one sweep a state" [expr {[regexp -all -line {^dc temp 25 -40 -5\.0$} $pre] == 2}] $pre
check "the second state set before its sweep" [regexp {alterparam vin=0.6\nreset\ndc temp} $pre]
check "a node started by .ic is held in the sweep" [regexp -line {^vcont_ic1 mid 0 0.2$} $pre]
check "no analysis of the deck left in the sweep" [expr {![regexp -line {^tran } $pre]}]
set inc [nbm::slurp [file join $dir inv.cont.inc]]
check "a nodeset that picks its state" [regexp -line {^\.nodeset v\(out\)=\{abs\(vin-\(0.6\)\)<1e-9 \? \S+ : \S+\}$} $inc] $inc
check "a nodeset alike in both states is a number" [regexp -line {^\.nodeset v\(vdd\)=0.665$} $inc] $inc
check "the deck takes the nodesets" [nbm::continued $deck]
check "a clean run is not carried again" [expr {[nbm::retry_from $deck "Total analysis time"] eq ""}]
check "a failed point carried in 5 C steps at ss_cold takes the typical models' nodesets" [expr {[nbm::retry_from $deck "Warning: source stepping failed"] eq "tt 0"}]
if {[catch {nbm::run $deck {out_low_in out_high_in}} vals]} {
    check "the continued deck runs" 0 $vals
} else {
    check "low input: output high" [expr {[dict get $vals out_low_in] > 0.6}] $vals
    check "high input: output low" [expr {[dict get $vals out_high_in] < 0.06}] $vals
}

# ---- a failed point carried from 125 C is not carried again ----
set hot [nbm::write [file join $dir hot.sp] [string map {"* inv:" "* hot:"} [nbm::slurp [file join $dir inv.sp]]]]
regsub -all -line {^\.include inv\.cont\.inc\n} [nbm::slurp $hot] "" text
nbm::write $hot $text
check "a cold deck not yet carried is carried from 125 C in steps of 55 C" [expr {[nbm::retry_from $hot "could not be simulated"] eq "125 55"}]
nbm::continuation $hot 125 55
check "a cold deck carried in steps of 55 C takes the typical models' nodesets" [expr {[nbm::retry_from $hot "could not be simulated"] eq "tt 0"}]
nbm::continuation $hot 125
check "a cold deck carried from 125 C in 5 C steps takes the typical models' nodesets" [expr {[nbm::retry_from $hot "could not be simulated"] eq "tt 0"}]
nbm::continuation $hot tt
set ttsp [nbm::slurp [file join $dir hot.cont.sp]]
set tthdr [nbm::slurp [file join $dir hot.tt.spice]]
check "the typical carry solves an operating point" [expr {[regexp -line {^op$} $ttsp] && ![regexp -line {^dc temp} $ttsp]}] $ttsp
check "the typical carry reads a header with the typical models at 25 C" [expr {[regexp -line {^\.include hot\.tt\.spice$} $ttsp] && [regexp {7nm_TT\.pm} $tthdr] && ![regexp {7nm_SS} $tthdr] && [regexp -line {^\.temp 25$} $tthdr] && ![regexp -line {^\.temp -40} $tthdr] && [regexp -line {^\.param vdd=0.665$} $tthdr]}] $tthdr
check "the typical carry gives nodesets" [regexp -line {^\.nodeset v\(out\)=} [nbm::slurp [file join $dir hot.cont.inc]]]
check "a deck carried from the typical models is carried from 25 C in 5 C steps" [expr {[nbm::retry_from $hot "could not be simulated"] eq "25 5"}]
nbm::continuation $hot 25 5
check "a deck carried from the typical models and from 25 C starts from a supply ramp" [expr {[nbm::retry_from $hot "could not be simulated"] eq "ramp 0"}]
nbm::continuation $hot ramp
set rampsp [nbm::slurp [file join $dir hot.cont.sp]]
check "the ramp raises the supply from 0 V" [regexp -line {^vdd\s+vdd\s+0\s+pwl\(0 0 2n \{vdd\}\)$} $rampsp] $rampsp
check "the ramp runs a transient from zero, not a sweep" [expr {[regexp -line {^tran 10p 60n 0 100p uic$} $rampsp] && ![regexp -line {^dc temp} $rampsp]}] $rampsp
check "the ramp gives nodesets" [regexp -line {^\.nodeset v\(out\)=} [nbm::slurp [file join $dir hot.cont.inc]]]
check "a deck that came to the supply ramp after every carry is not carried again" [expr {[nbm::retry_from $hot "could not be simulated"] eq ""}]
set early [nbm::write [file join $dir early.sp] [string map {"* inv:" "* early:"} $text]]
nbm::continuation $early ramp
check "a cold deck started from a supply ramp is carried from 125 C next" [expr {[nbm::retry_from $early "could not be simulated"] eq "125 55"}]
set novdd [nbm::write [file join $dir novdd.sp] [regsub -line {^vdd .*$} [nbm::slurp $hot] "vsup vdd 0 0.665"]]
check "a ramp needs a supply source on vdd" [catch {nbm::continuation $novdd ramp}]
check "an ss_cold deck is not typical" [expr {![nbm::typical $hot]}]
nbm::continuation $hot 125
check "a deck carried twice takes one set of nodesets" [expr {[regexp -all -line {^\.include hot\.cont\.inc$} [nbm::slurp $hot]] == 1}]

# ---- which decks are carried before they run ----
set fresh [nbm::write [file join $dir fresh.sp] [string map {"* inv:" "* fresh:"} $text]]
check "a cold transistor deck is carried from 125 C at its start" [expr {[nbm::carry_start $fresh] eq "125"}]
file mkdir [file join $dir warm]
nbm::write [file join $dir warm header.spice] ".include $::env(PDK_ROOT)/asap7/models/ngspice/7nm_TT.pm\n.temp 25\n.param vdd=0.7\n"
set warm [nbm::write [file join $dir warm fresh.sp] $text]
check "a deck at 25 C is not carried at its start" [expr {[nbm::carry_start $warm] eq ""}]
check "a typical deck at 25 C is typical" [nbm::typical $warm]
nbm::continuation $warm 125 55
check "a typical deck carried in steps of 55 C is carried again in steps of 5 C" [expr {[nbm::retry_from $warm "could not be simulated"] eq "125 5"}]
nbm::continuation $warm 125 5
check "a typical deck carried in 5 C steps starts from a supply ramp" [expr {[nbm::retry_from $warm "could not be simulated"] eq "ramp 0"}]
regsub -all -line {^\.include fresh\.cont\.inc\n} [nbm::slurp $warm] "" wtext
nbm::write $warm $wtext
nbm::write [file join $dir warm header.spice] ".include $::env(PDK_ROOT)/asap7/models/ngspice/7nm_TT.pm\n.temp 74\n.param vdd=0.7\n"
check "a deck at 74 C is not carried" [expr {[nbm::carry_start $warm] eq ""}]
nbm::write [file join $dir warm header.spice] ".include $::env(PDK_ROOT)/asap7/models/ngspice/7nm_TT.pm\n.temp -1\n.param vdd=0.7\n"
check "a deck at -1 C is carried from 125 C" [expr {[nbm::carry_start $warm] eq "125"}]
check "a deck already carried is not carried again at its start" [expr {[nbm::carry_start $hot] eq ""}]
set own [nbm::write [file join $dir own.sp] [string map {"tran 1p 5p" "dc temp 125 -40 -5"} $text]]
check "a deck that sweeps the temperature itself is not carried" [expr {[nbm::carry_start $own] eq ""}]
set nodev [nbm::write [file join $dir nodev.sp] "* nodev: resistors only\n.include header.spice\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end\n"]
check "a deck without transistors is not carried" [expr {[nbm::carry_start $nodev] eq ""}]
nbm::continuation $fresh 125 55
check "a start carry steps at most 55 C" [regexp -line {^dc temp 125 -40 -55\.0$} [nbm::slurp [file join $dir fresh.cont.sp]]]

# ---- gmin stepping given back to a failed deck ----
set gm [nbm::write [file join $dir gm.sp] "* gm: options\n.include header.spice\n.options klu method=trap rshunt=1e9 abstol=1e-10 vntol=1e-4 gminsteps=0\n.end\n"]
check "gminsteps=0 is taken off once" [expr {[nbm::gmin_back $gm] && [regexp -line {^\.options klu method=trap rshunt=1e9 abstol=1e-10 vntol=1e-4$} [nbm::slurp $gm]]}] [nbm::slurp $gm]
check "a deck without gminsteps=0 is left as it is" [expr {![nbm::gmin_back $gm]}]

# ---- a sweep that fails leaves no nodesets ----
set bad [nbm::write [file join $dir bad.sp] "* bad: a model the kit does not have\n.include header.spice\nvdd vdd 0 {vdd}\nNn vdd vdd 0 0 nmos_nokit nfin=2 l=20n\n.control\nop\n.endc\n.end\n"]
nbm::continuation $bad 25
check "a failed sweep gives an empty nodeset file" [expr {![regexp -line {^\.nodeset} [nbm::slurp [file join $dir bad.cont.inc]]]}]

# ---- an error line in a run's log fails the run ----
proc finished_log {name text} {
    set log [nbm::write [file join $::dir $name.log] $text]
    nbm::write $log.rc "0\n"
    return [list 0 $log]
}
set ok "x = 1.5\nTotal analysis time (seconds) = 0.1\n"
check "a clean log gives its figures" [expr {![catch {nbm::finish [finished_log clean $ok] {x}} vals] && [dict get $vals x] == 1.5}] $vals
check "a line starting Error fails" [fails {nbm::finish [finished_log error "Error: no such model\n$ok"] {x}}]
check "a line starting ERROR fails" [fails {nbm::finish [finished_log upper "  ERROR: a kept row is off\n$ok"] {x}}]
check "a line starting Fatal fails" [fails {nbm::finish [finished_log fatal "Fatal: out of memory\n$ok"] {x}}]
check "an Error word inside a line does not" [expr {![catch {nbm::finish [finished_log inside "note: Errors none\n$ok"] {x}}]}]
set aborted "doAnalyses: TRAN:  Timestep too small; time = 3.13e-08\ntran simulation(s) aborted\nError: incomplete or empty netlist\n$ok"
check "an aborted run names its time step, not the Error line after it" [expr {[catch {nbm::finish [finished_log aborted $aborted] {x}} msg] && [string match "*Timestep too small*" $msg]}] $msg

file delete -force $dir
finish test_lib
