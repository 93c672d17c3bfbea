# unit.tcl  One block's unit deck at a corner
# ==============================================================================
# tclsh scripts/unit.tcl DECK [CORNER]
source [file join [file dirname [info script]] lib.tcl]
lassign $argv deck corner
if {$corner eq ""} { set corner tt }
set name [file rootname [file tail $deck]]
set dir [nbm::rundir unit/${name}_$corner]
nbm::setup $dir $corner
# the levels above the leaf cells, for decks that need the line
nbm::write [file join $dir levels.spice] ".include [file join $nbm::root spice dline.sp]\n"
file copy -force $deck [file join $dir $name.sp]
set vals [nbm::run [file join $dir $name.sp]]
dict for {k v} $vals { puts "$k = $v" }
