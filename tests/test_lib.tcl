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
check "a failed point carried from 25 C is carried again from 125 C" [expr {[nbm::retry_from $deck "Warning: source stepping failed"] eq "125"}]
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
check "a cold deck not yet carried is carried from 125 C" [expr {[nbm::retry_from $hot "could not be simulated"] eq "125"}]
nbm::continuation $hot 125
check "a cold deck carried from 125 C is not carried again" [expr {[nbm::retry_from $hot "could not be simulated"] eq ""}]
nbm::continuation $hot 125
check "a deck carried twice takes one set of nodesets" [expr {[regexp -all -line {^\.include hot\.cont\.inc$} [nbm::slurp $hot]] == 1}]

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
