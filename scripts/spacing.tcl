# spacing.tcl  Spacing bench: clk_out phases under mismatch at 1.2 GHz
# ==============================================================================
# tclsh scripts/spacing.tcl [CORNER] [-only GROUP] [-seeds LIST] [-low yes|no]
source [file join [file dirname [info script]] lib.tcl]
set started [clock seconds]

# ---- corners without a row ----
# Under signoff the bench runs at every corner, but spacing_error is set at tt alone.
if {[info exists ::env(SIGNOFF_DIR)] && [dict get [nbm::corner] name] ne "tt"} {
    puts "# spacing bench: no row at corner [dict get [nbm::corner] name] (spacing_error is set at tt only); nothing simulated"
    puts "runtime_s = [expr {[clock seconds] - $started}]"
    exit 0
}

source [file join [file dirname [info script]] loopan.tcl]
source [file join [file dirname [info script]] spacingan.tcl]
source [file join [file dirname [info script]] mismatch.tcl]
source [file join [file dirname [info script]] spacinglib.tcl]

# ---- arguments ----
# The low band feeds no row of the sign-off, so it is left out there unless asked for.
set seeds {1 2 3 4 5 6 7 8 9 10}
set group {}
set lowband [expr {[info exists ::env(SIGNOFF_DIR)] ? "no" : "yes"}]
set positional {}
set options $argv
if {[llength $argv] && ![string match -* [lindex $argv 0]]} {
    set positional [lrange $argv 0 0]
    set options [lrange $argv 1 end]
}
if {[llength $options] % 2} { error "spacing: options come in pairs: $options" }
foreach {key value} $options {
    switch -- $key {
        -only { set group $value }
        -seeds { set seeds $value }
        -low {
            if {$value ni {yes no}} { error "spacing: -low '$value', not yes or no" }
            set lowband $value
        }
        default { error "spacing: unknown option $key" }
    }
}
set groups {
    starving {xdll.xcore.xline.xs*.npo xdll.xcore.xline.xs*.npob xdll.xcore.xline.xs*.nno
              xdll.xcore.xline.xs*.nnob xdll.xcore.xline.xs*.npc xdll.xcore.xline.xs*.npcb
              xdll.xcore.xline.xs*.nnc xdll.xcore.xline.xs*.nncb xdll.xcore.xs?r.npo
              xdll.xcore.xs?r.npob xdll.xcore.xs?r.nno xdll.xcore.xs?r.nnob xdll.xcore.xs?r.npc
              xdll.xcore.xs?r.npcb xdll.xcore.xs?r.nnc xdll.xcore.xs?r.nncb}
    switches {xdll.xcore.xline.xs*.npso xdll.xcore.xline.xs*.nnso xdll.xcore.xline.xs*.npsob
              xdll.xcore.xline.xs*.nnsob xdll.xcore.xline.xs*.npsc xdll.xcore.xline.xs*.nnsc
              xdll.xcore.xline.xs*.npscb xdll.xcore.xline.xs*.nnscb xdll.xcore.xs?r.npso
              xdll.xcore.xs?r.nnso xdll.xcore.xs?r.npsob xdll.xcore.xs?r.nnsob xdll.xcore.xs?r.npsc
              xdll.xcore.xs?r.nnsc xdll.xcore.xs?r.npscb xdll.xcore.xs?r.nnscb}
    tapbufs  {xdll.xcore.xtb* xdll.xcore.xline.xd*}
    combiner {xdll.xcomb.* xdll.xob.*}
    v2i      {xdll.xcore.xv2i.* xdll.xcore.xedac.* xdll.xcore.xbias.*}
    rest     {xdll.xrefbuf.* xdll.xcp.* xdrv.*}
}
set only {}
if {$group ne ""} {
    if {![dict exists $groups $group]} { error "spacing: unknown group '$group' (known: [dict keys $groups])" }
    set only [dict get $groups $group]
}
foreach seed $seeds {
    if {![string is integer -strict $seed] || $seed < 1} { error "spacing: bad seed '$seed'" }
}

lassign [nbm::bench $positional [expr {$group eq "" ? "spacing" : "spacing_$group"}]] corner name vdd dir hdr cells

spacing::describe $name $seeds
if {$group ne ""} { puts "# Offsets on group '$group' only: [join $only { }]" }
if {$lowband eq "no"} { puts "# Low band (codes 0 and 1) left out." }

spacing::use $dir $hdr $cells $vdd $only
set result [spacing::measure "" $seeds [expr {$lowband eq "yes"}]]

# ---- figures ----
puts [format "spacing_error_ps = %.3f" [expr {[dict get $result spacing_error]*1e12}]]
puts "spacing_worst_seed = [dict get $result worst_seed]"
if {$lowband eq "yes"} {
    set lowsteps [dict get $result low_steps]
    set high [tcl::mathfunc::max {*}[dict values $lowsteps]]
    puts [format "low_step_max = %.4f" $high]
    puts "low_step_worst_seed = [lindex [dict filter $lowsteps value $high] 0]"
    puts [format "low_step_min = %.4f" [tcl::mathfunc::min {*}[dict values $lowsteps]]]
}
puts "reruns_1ps = $spacing::reruns"
puts "ngspice_runs = $spacing::runs"
puts [format "ngspice_runtime_s = %.1f" $spacing::seconds]
puts "runtime_s = [expr {[clock seconds] - $started}]"
