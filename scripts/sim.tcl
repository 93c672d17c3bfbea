# sim.tcl: `make sim`, the main job: the whole transistor loop at the typical corner, 1.0 GHz in,
# x4 out (the loop bench, scripts/loop.tcl, run outside signoff in run/loop/), its figures
# printed, then the lock-transient plot written (scripts/plots.tcl lock).
source [file join [file dirname [info script]] lib.tcl]
cd $nbm::root
set log [file join run sim-loop.log]
file mkdir run
if {[catch {exec tclsh scripts/loop.tcl tt > $log 2>@1} err]} {
    puts [nbm::slurp $log]
    error "the loop run failed: $err"
}
puts [nbm::slurp $log]
exec tclsh scripts/plots.tcl lock >@stdout 2>@1
