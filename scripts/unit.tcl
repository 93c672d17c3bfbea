# unit.tcl DECK [CORNER]: runs one block's unit deck (bench/unit/*.sp) at a corner in
# run/unit/NAME_CORNER/, with header.spice and cells.spice beside it, and prints its measures.
source [file join [file dirname [info script]] lib.tcl]
lassign $argv deck corner
if {$corner eq ""} { set corner tt }
set name [file rootname [file tail $deck]]
set dir [nbm::rundir unit/${name}_$corner]
nbm::setup $dir $corner
file copy -force $deck [file join $dir $name.sp]
set vals [nbm::run [file join $dir $name.sp]]
dict for {k v} $vals { puts "$k = $v" }
