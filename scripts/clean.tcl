# clean.tcl  Removal of the run and build folders
# ==============================================================================
source [file join [file dirname [info script]] lib.tcl]
foreach d {run build} { file delete -force [file join $nbm::root $d] }
