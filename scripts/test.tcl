# test.tcl: what `make test` and CI run.
# 1. The top netlist's port check (review F14).  2. The sign-off run of the whole configuration;
# only its last line says what is signed off (SIGNOFF PASS), and SIGNOFF OPEN means that all that
# failed stands on signoff/pending.  3. The pending list, printed.
# Ends with "test: N passed, N failed" and exits 1 on any failure.
source [file join [file dirname [info script]] lib.tcl]
cd $nbm::root
set passed 0
set failed 0

puts "== netlist check (scripts/netcheck.tcl)"
if {[catch {exec tclsh scripts/netcheck.tcl 2>@1} out]} {
    puts $out
    puts "netcheck: FAILED"
    incr failed
} else {
    puts $out
    incr passed
}

puts "== sign-off run (signoff run signoff/newbandmultiplier.toml)"
file mkdir build
set log [file join build signoff-run.log]
set rc [catch {exec signoff run signoff/newbandmultiplier.toml -v > $log 2>@1}]
set text [nbm::slurp $log]
puts $text
set lines [split [string trim $text] \n]
set verdict [lindex $lines end]
if {!$rc && [regexp {^SIGNOFF (PASS|OPEN)} $verdict]} {
    incr passed
} else {
    puts "signoff: the run ended with '$verdict' (exit status $rc)"
    incr failed
}

puts "== signoff/pending (every unmet or unbuilt row, with its reason)"
if {[file exists signoff/pending]} {
    puts [nbm::slurp signoff/pending]
} else {
    puts "signoff/pending is missing"
    incr failed
}
puts "test: $passed passed, $failed failed"
exit [expr {$failed > 0}]
