# sim.tcl  Whole transistor loop at tt, with its plot
# ==============================================================================
source [file join [file dirname [info script]] lib.tcl]
cd $nbm::root
set started [clock seconds]
set log [file join run sim-loop.log]
file mkdir run

# ---- loop bench ----
# The bench's steps, and the simulated time of each ngspice run every 20 s, come on its stderr
# with NBM_PROGRESS set. Every line goes to the terminal as it comes and to the log.
puts "sim: loop bench at tt, 1.0 GHz in, x4 (scripts/loop.tcl tt, run folder run/loop/tt, log $log)"
set ::env(NBM_PROGRESS) 1
set out [open $log w]
fconfigure $out -buffering line
set bench [open "|tclsh scripts/loop.tcl tt 2>@1" r]
while {[gets $bench line] >= 0} {
    puts $line
    puts $out $line
}
set failed [catch {close $bench} message]
close $out
if {$failed} { error "sim: the loop bench failed ($message); its output is in $log" }

# ---- plot ----
puts "step: lock transient plot"
exec tclsh scripts/plots.tcl lock >@stdout 2>@1
puts "sim: done in [expr {[clock seconds] - $started}] s"
