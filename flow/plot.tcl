# plot.tcl  Routed sequencer layout as a PNG
# ==============================================================================
# Run from the project root after flow/flow.tcl:
#   QT_QPA_PLATFORM=offscreen openroad -no_init -no_splash -exit flow/plot.tcl
set root   [file normalize [file join [file dirname [info script]] ..]]
set layout [file join $root build flow results asap7 dll_ctrl base 6_final.odb]
set image  [file join $root doc plots logic_routed.png]
if {![file exists $layout]} { error "missing $layout: run flow/flow.tcl first" }
read_db $layout

# ---- view ----
# The image is written from inside the GUI's event loop, so the view is one script.
set view [string map [list IMAGE $image] {
    gui::fit
    gui::set_display_controls "Nets/Power" visible false
    gui::set_display_controls "Nets/Ground" visible false
    gui::set_display_controls "Instances/Physical/Fill cell" visible false
    gui::set_display_controls "Misc/Scale bar" visible true
    save_image -width 360 IMAGE
}]
gui::show $view false
if {![file exists $image]} { error "no image written" }
