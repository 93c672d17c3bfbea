# clean.tcl: removes the run and build folders (waveforms, decks, sign-off reports).
source [file join [file dirname [info script]] lib.tcl]
foreach d {run build} { file delete -force [file join $nbm::root $d] }
