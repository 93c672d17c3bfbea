# kit_drc.tcl  Kit's DRC deck on the kit's cells alone
# ==============================================================================
# Run from the project root after flow/flow.tcl: tclsh flow/kit_drc.tcl
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow flowlib.tcl]

proc fail {message} {
    puts stderr "kit_drc: $message"
    exit 1
}

# ---- inputs ----
foreach name {FLOW_HOME PYTHON_EXE} {
    if {![info exists ::env($name)]} { fail "$name is not set" }
}
set platform [file join $::env(FLOW_HOME) platforms asap7]
set deck     [file join $platform drc asap7.lydrc]
set kit_gds  [file join $platform gds asap7sc7p5t_28_R_220121a.gds]
set base     [file join $root build flow]
set routed   [file join $base results asap7 dll_ctrl base 6_final.gds]
set database [file join $base reports asap7 dll_ctrl base 6_drc.lyrdb]
foreach path [list $deck $kit_gds $routed $database] {
    if {![file exists $path]} { fail "missing $path" }
}
set work [file join $root run kit_drc]
file delete -force $work
file mkdir $work
set layout [file join $work kit_cells.gds]
set report [file join $work kit_cells.lyrdb]

# ---- layout and deck ----
# Every kit cell is placed both ways up and every via master of the routed layout once,
# nothing routed. The deck asks for 8 threads, so it is held to one core here.
if {[catch {exec $::env(PYTHON_EXE) [file join $root flow kit_cells.py] $kit_gds $routed $layout} placed]} {
    fail "layout not written: $placed"
}
set command [list klayout -zz -rd in_gds=$layout -rd report_file=$report -r $deck]
if {[auto_execok taskset] ne ""} { set command [list taskset -c 0 {*}$command] }
if {[catch {exec {*}$command >& [file join $work drc.log]}]} { fail "the deck failed (see $work/drc.log)" }

# ---- compare ----
if {[catch {
    set alone   [flow::klayout_drc [flow::slurp $report] kit_cells]
    set in_flow [flow::klayout_drc [flow::slurp $database] dll_ctrl]
} message]} { fail $message }
if {[dict get $alone top] != 0} { fail "[dict get $alone top] markers between the placed cells" }

set routed_cells [flow::by_master [dict get $in_flow cells]]
set alone_cells  [flow::by_master [dict get $alone cells]]

puts $placed
puts [format "%-40s %8s %8s" cell routed alone]
set matched 0
dict for {cell count} $routed_cells {
    set own [expr {[dict exists $alone_cells $cell] ? [dict get $alone_cells $cell] : 0}]
    puts [format "%-40s %8d %8d" $cell $count $own]
    incr matched [expr {min($count, $own)}]
}
puts "kit_deck_markers = [dict get $alone total]"
puts "routed_in_cell_markers = [dict get $in_flow in_cells]"
puts "routed_in_cell_markers_alone = $matched"
