# testlib.tcl  Counters and checks of the measurement tests
# ==============================================================================
set passed 0
set failed 0

proc check {name ok {detail ""}} {
    global passed failed
    if {$ok} { incr passed } else { incr failed; puts "FAIL $name $detail" }
}

proc near {a b tol} { return [expr {$a ne "" && abs($a - $b) <= $tol}] }

proc fails {script} { return [catch {uplevel 1 $script}] }

# closing count, exit 1 on a failure
proc finish {label} {
    global passed failed
    puts "$label: $passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
