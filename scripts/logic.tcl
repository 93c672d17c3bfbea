# logic.tcl  Sequencer testbench in Icarus Verilog
# ==============================================================================

set root    [file normalize [file join [file dirname [info script]] ..]]
set sources [list rtl/dll_ctrl.sv tb/analog_model.sv tb/dll_ctrl_tb.sv]
set started [clock milliseconds]

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

# one tool run in dir, output kept in log
proc run_tool {dir log args} {
    set tool [lindex $args 0]
    if {[auto_execok $tool] eq ""} { fail "$tool not found" }
    set status [catch {exec -ignorestderr {*}$args 2>@1} output]
    set channel [open [file join $dir $log] w]
    puts $channel $output
    close $channel
    if {$status} { fail "$tool failed (see [file join $dir $log]):\n$output" }
    return $output
}

# ---- run folder ----
if {[info exists ::env(SIGNOFF_DIR)]} {
    set dir $::env(SIGNOFF_DIR)
} else {
    set dir [file join $root run logic]
}
file mkdir $dir

# ---- build and run ----
set paths {}
foreach source $sources {
    set path [file join $root $source]
    if {![file exists $path]} { fail "missing $source" }
    lappend paths $path
}
set image [file join $dir dll_ctrl_tb.vvp]
file delete -force $image
run_tool $dir iverilog.log iverilog -g2012 -Wall -o $image {*}$paths
set output [run_tool $dir vvp.log vvp -n $image]

# ---- results ----
# Every line is a failure, a note, the count or the simulator's finish notice.
set report_lines {}
set counts {}
foreach line [split $output \n] {
    if {[string match "FAIL *" $line] || [string match "INFO *" $line]} {
        lappend report_lines $line
    } elseif {[regexp {^failures = ([0-9]+)$} $line -> count]} {
        lappend counts $count
    } elseif {[regexp {: \$finish called at [0-9]+ } $line] || [string trim $line] eq ""} {
        continue
    } else {
        fail "unexpected bench output: $line"
    }
}
if {[llength $counts] != 1} { fail "expected one failure count, found [llength $counts]" }
set failures [lindex $counts 0]
set listed [llength [lsearch -all $report_lines "FAIL *"]]
if {$listed != $failures} { fail "the bench counts $failures failures but lists $listed" }

foreach line $report_lines { puts $line }
puts "failures = $failures"
puts [format "runtime_s = %.1f" [expr {([clock milliseconds] - $started) / 1000.0}]]
