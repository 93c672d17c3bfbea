# test_wires.tcl  Known-answer tests of the wire-load bench's measures
# ==============================================================================
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts lib.tcl]
source [file join $here .. scripts spacingan.tcl]
source [file join $here .. scripts wires.tcl]
source [file join $here testlib.tcl]
set cases [file join $here cases]
set scratch [file join $here .. run tests wires]
file delete -force $scratch
file mkdir $scratch

# ---- move between two factors ----
check "move of 10 to 13 is 30 %" [near [spacingan::move_pct 10.0 13.0] 30.0 1e-9]
check "move of 13 to 10 is 23.1 %" [near [spacingan::move_pct 13.0 10.0] 23.0769 1e-3]
check "move of a negative figure" [near [spacingan::move_pct -2.0 -3.0] 50.0 1e-9]
check "move through zero" [near [spacingan::move_pct -2.0 1.0] 150.0 1e-9]
check "move from zero fails" [fails {spacingan::move_pct 0 1.0}]
check "move of a garbled figure fails" [fails {spacingan::move_pct 1.0 nan}]
check "move of a missing figure fails" [fails {spacingan::move_pct 1.0 ""}]

# ---- header with a corner override ----
set env(PDK_ROOT) [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/nokit"}]
lassign [nbm::setup $scratch tt {wfac 2}] hdr cells
set text [nbm::slurp $hdr]
check "override: wfac 2 in the header" [regexp -line {^\.param wfac=2$} $text] $text
check "override: one wfac line" [expr {[llength [regexp -all -inline -line {^\.param wfac=} $text]] == 1}]
check "override: the corner's other values kept" [regexp -line {^\.param cfac=1\.0$} $text]
check "override of an unknown value fails" [fails {nbm::setup $scratch tt {wfacx 2}}]
check "override with a garbled value fails" [fails {nbm::setup $scratch tt {wfac two}}]
set env(SIGNOFF_HEADER) /nowhere/header.spice
set env(SIGNOFF_NETLIST) /nowhere/netlist.spice
check "override under signoff fails" [fails {nbm::setup $scratch tt {wfac 2}}]
unset env(SIGNOFF_HEADER) env(SIGNOFF_NETLIST)

# ---- read-back of every deck that ran ----
# Two decks with logs on the doubled header, one deck without a log (not run).
set folder [file join $scratch decks]
file mkdir $folder
set body [string map [list CASES $cases] [nbm::slurp [file join $cases spacing_deck.sp]]]
nbm::write [file join $folder run1.sp] $body
nbm::write [file join $folder run1.log] "done\n"
nbm::write [file join $folder loop.sp] [string map [list ".param vcx=0.371234\n" ".ic v(vc)=0.36\n"] $body]
nbm::write [file join $folder loop.log] "done\n"
nbm::write [file join $folder h_unrun.sp] [string map [list wires_header readback_header] $body]
set doubled {process tt temp 25 vdd 0.7 rfac 1.0 cfac 1.0 wfac 2}
set nominal {process tt temp 25 vdd 0.7 rfac 1.0 cfac 1.0 wfac 1}
if {[catch {nbm::readback_runs $folder $doubled} count]} { set count $count }
check "read-back: two decks at wfac 2" [expr {$count eq "2"}] $count
check "read-back: decks at wfac 2 fail against wfac 1" [fails {nbm::readback_runs $folder $nominal}]
check "read-back: another process fails" [fails {nbm::readback_runs $folder [dict replace $doubled process ss]}]
nbm::write [file join $folder h_unrun.log] "done\n"
check "read-back: a deck of another wfac that ran fails" [fails {nbm::readback_runs $folder $doubled}]
file delete [file join $folder h_unrun.log]
nbm::write [file join $folder bare.sp] [regsub -line {^\.include \S*header\S*$} $body ""]
nbm::write [file join $folder bare.log] "done\n"
check "read-back: a deck without a header fails" [fails {nbm::readback_runs $folder $doubled}]
check "read-back: an empty folder fails" [fails {nbm::readback_runs [file join $scratch none] $doubled}]

# ---- wire loads of one group ----
set all 0
foreach path [glob -directory [file join $nbm::root spice] *.sp] {
    incr all [llength [regexp -all -inline -line {^[Cc]\S*\s.*\*wfac\}} [nbm::slurp $path]]]
}
set total 0
foreach group [dict keys $groups] {
    set nbm::spice [file join $nbm::root spice]
    set nbm::tapwire wfac
    set nbm::netwire wfac
    set folder [file join $scratch group_$group]
    file mkdir $folder
    set moved [group_netlists $folder $group]
    incr total $moved
    set found 0
    foreach path [glob -directory [file join $folder spice] *.sp] {
        incr found [llength [regexp -all -inline -line {\*wfacg\}} [nbm::slurp $path]]]
    }
    check "group $group: the capacitors it counts carry wfacg" [expr {$found == $moved}] "$found $moved"
    check "group $group: decks pointed at the copies" [expr {$nbm::spice eq [file join $folder spice]}]
}
check "groups: every wire capacitor in exactly one group" [expr {$total == $all}] "$total of $all"
check "group taps: ten tap nets" [expr {[llength [regexp -all -inline -line {^cw_tb\S* \S+ vss \{1f\*wfacg\}$} [nbm::slurp [file join $scratch group_taps spice dll.sp]]]] == 10}]
set nbm::tapwire wfac
group_netlists [file join $scratch group_taps] taps
check "group taps sets the line decks' tap parameter" [expr {$nbm::tapwire eq "wfacg" && $nbm::netwire eq "wfac"}]
check "unknown group fails" [fails {group_netlists [file join $scratch group_x] nosuch}]
check "no group fails" [fails {group_netlists [file join $scratch group_x] {}}]
set nbm::tapwire wfac
set nbm::netwire wfac
set union [group_netlists [file join $scratch group_union] {dline stage}]
set apart [expr {[group_netlists [file join $scratch group_dline] dline] + [group_netlists [file join $scratch group_stage] stage]}]
check "two groups move what each moves alone" [expr {$union == $apart}] "$union $apart"
check "two groups without taps or dll leave the tops alone" [expr {$nbm::tapwire eq "wfac" && $nbm::netwire eq "wfac"}]
set nbm::spice [file join $nbm::root spice]
set nbm::tapwire wfac
set nbm::netwire wfac

finish wires
