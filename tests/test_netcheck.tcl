# test_netcheck.tcl  Netlist check against slips of the device lines
# ==============================================================================
set here [file dirname [file normalize [info script]]]
source [file join $here testlib.tcl]
set root    [file dirname $here]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] test_netcheck_[pid]]

# ---- copies ----
# Every patch goes on a copy of spice/ and bench/, so the product files are never patched.
proc fresh_copy {name} {
    set copy [file join $::scratch $name]
    file delete -force $copy
    file mkdir $copy
    foreach dir {spice bench} { file copy [file join $::root $dir] [file join $copy $dir] }
    return $copy
}

# {status output} of the check on a copy
proc netcheck {copy} {
    set status [catch {exec tclsh [file join $::root scripts netcheck.tcl] $copy 2>@1} output]
    return [list $status $output]
}

# ---- unpatched netlists ----
lassign [netcheck [fresh_copy unpatched]] status output
check unpatched_passes [expr {$status == 0 && [regexp -line {^netcheck_failures = 0$} $output]}] [lindex [split $output \n] 0]
check unpatched_devices [regexp -line {^netcheck_devices = [1-9][0-9]*$} $output]

# ---- slips ----
foreach {slip message} {
    netcheck_gate_21n    {tapbuf.sp: Nn1: l=21n, the kit draws 20 nm gates only}
    netcheck_no_junction {bias.sp: Np2s: no asej}
} {
    set copy [fresh_copy $slip]
    set applied [apply_patch $copy [file join $here netslips $slip.patch]]
    check ${slip}_applies $applied
    if {!$applied} { continue }
    lassign [netcheck $copy] status output
    check ${slip}_fails [expr {$status != 0}]
    check ${slip}_names_device [expr {[string first $message $output] >= 0}] [lindex [split $output \n] 0]
}

file delete -force $scratch
finish test_netcheck
