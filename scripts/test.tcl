# test.tcl  The project's tests and sign-off run
# ==============================================================================
# Only the last line of the sign-off run, SIGNOFF PASS, signs off.
source [file join [file dirname [info script]] lib.tcl]
cd $nbm::root
set passed 0
set failed 0
set misses {}

# ---- listed misses ----
# A test case that fails and stays in: "FILE: CASE" on a line of tests/misses. It is printed as
# a listed miss and does not fail the run.
set listed {}
if {[file exists tests/misses]} {
    foreach line [split [nbm::slurp tests/misses] \n] {
        if {[regexp {^\s*#} $line] || [string trim $line] eq ""} { continue }
        lappend listed [string trim $line]
    }
}

# ---- measurement tests ----
# Each test file prints "FAIL case ..." for a failed case and ends with "N passed, N failed".
foreach test [lsort [glob -nocomplain tests/test_*.tcl tests/test_*.py]] {
    puts "== $test"
    set tool [expr {[string match *.py $test] ? "python3" : "tclsh"}]
    set rc [catch {exec $tool $test 2>@1} out]
    puts $out
    set file [file tail $test]
    if {![regexp -line {(\d+) passed, (\d+) failed\s*$} $out -> np nf]} {
        puts "$file: no closing count"
        incr failed
        continue
    }
    set unlisted 0
    foreach {- name} [regexp -all -inline -line {^FAIL (.*)$} $out] {
        set hit 0
        foreach entry $listed {
            if {[string match "$file: *" $entry] && [string first [string range $entry [string length "$file: "] end] $name] == 0} {
                set hit 1
            }
        }
        if {$hit} { lappend misses "$file: $name" } else { incr unlisted }
    }
    incr passed $np
    incr failed $unlisted
    if {$rc && $nf == 0} {
        puts "$file: exited non-zero with no failed case"
        incr failed
    }
}

# ---- netlist port check ----
puts "== netlist check"
if {[catch {exec tclsh scripts/netcheck.tcl 2>@1} out]} {
    puts $out
    puts "netcheck: FAILED"
    incr failed
} else {
    puts $out
    incr passed
}

# ---- sign-off run ----
# Seven benches run side by side. Eight slow every simulation down by about 1.3x, and six push
# the faults, which signoff runs after the benches, past the time budget.
puts "== sign-off run (signoff run signoff/newbandmultiplier.toml -j 7)"
file mkdir build
set log [file join build signoff-run.log]
set rc [catch {exec signoff run signoff/newbandmultiplier.toml -j 7 -v > $log 2>@1}]
set text [nbm::slurp $log]
puts $text
set verdict [lindex [split [string trim $text] \n] end]
if {!$rc && [regexp {^SIGNOFF (PASS|OPEN)} $verdict]} {
    incr passed
} else {
    puts "signoff: the run ended with '$verdict' (exit status $rc)"
    incr failed
}

# ---- pending list ----
puts "== signoff/pending (every unmet or unbuilt row, with its reason)"
if {[file exists signoff/pending]} {
    puts [nbm::slurp signoff/pending]
} else {
    puts "signoff/pending is missing"
    incr failed
}
if {[llength $misses]} {
    puts "== listed misses (failing test cases kept in, tests/misses)"
    foreach m $misses { puts $m }
}
puts "test: $passed passed, $failed failed"
exit [expr {$failed > 0}]
