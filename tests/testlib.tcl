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

# 1 when the patch applies with no fuzz and no offset
proc apply_patch {copy patch} {
    set status [catch {
        exec patch -p1 --forward --fuzz=0 --no-backup-if-mismatch --reject-file=- \
            -d $copy -i $patch 2>@1
    } output]
    return [expr {!$status && ![regexp -nocase {offset|fuzz} $output]}]
}

# closing count, exit 1 on a failure
proc finish {label} {
    global passed failed
    puts "$label: $passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
