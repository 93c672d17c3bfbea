# wires.tcl  Spacing and static error with every wire load doubled
# ==============================================================================
# tclsh scripts/wires.tcl      (make wires; tt)
# Every figure is named with its wire factor.
source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] loopan.tcl]
source [file join [file dirname [info script]] spacingan.tcl]
source [file join [file dirname [info script]] mismatch.tcl]
source [file join [file dirname [info script]] spacinglib.tcl]
source [file join [file dirname [info script]] modellib.tcl]
source [file join [file dirname [info script]] fit.tcl]
source [file join [file dirname [info script]] lockrun.tcl]
set started [clock seconds]
set seeds {1 2 3 4 5 6 7 8 9 10}
set factors {1 2}

# ---- groups for a breakdown ----
# Each group names netlist files and, for dll.sp, the lines whose wire capacitors double (an
# empty pattern: every one in the file). taps and dll also double the same nets in the line
# decks' own tops (nbm::core_top, nbm::comb_top).
set groups {
    taps     {dll.sp {^cw_tb}}
    dll      {dll.sp {^cw_(?!tb)}}
    dline    {dline.sp {}}
    stage    {dstage.sp {} tapbuf.sp {}}
    combiner {combiner.sp {} outbuf.sp {}}
    blocks   {refbuf.sp {} pfd.sp {} cpump.sp {} lockdet.sp {} v2i.sp {} edac.sp {} bias.sp {} div4.sp {} refmon.sp {}}
}

# Copies of spice/*.sp in dir/spice in which the wire capacitors of the listed groups scale by
# wfacg instead of wfac; points the decks at them. Returns the number of capacitors moved.
proc group_netlists {dir list} {
    global groups
    if {![llength $list]} { error "wires: no group" }
    foreach group $list {
        if {![dict exists $groups $group]} { error "wires: unknown group '$group' (known: [dict keys $groups])" }
    }
    set copies [file join $dir spice]
    file mkdir $copies
    set moved 0
    foreach path [glob -directory [file join $nbm::root spice] *.sp] {
        set name [file tail $path]
        set text [nbm::slurp $path]
        set patterns {}
        foreach group $list {
            if {[dict exists $groups $group $name]} { lappend patterns [dict get $groups $group $name] }
        }
        if {[llength $patterns]} {
            set lines {}
            foreach line [split $text \n] {
                set hit 0
                foreach pattern $patterns { if {$pattern eq "" || [regexp -nocase -- $pattern $line]} { set hit 1 } }
                if {$hit && [regexp -nocase {^c\S*\s.*\*wfac\}} $line]} {
                    set line [string map {*wfac\} *wfacg\}} $line]
                    incr moved
                }
                lappend lines $line
            }
            set text [join $lines \n]
        }
        nbm::write [file join $copies $name] $text
    }
    if {$moved == 0} { error "wires: groups $list moved no wire capacitor" }
    set nbm::spice $copies
    if {"taps" in $list} { set nbm::tapwire wfacg }
    if {"dll" in $list} { set nbm::netwire wfacg }
    return $moved
}

# ---- standalone ----
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    # ---- one wire-load factor ----
    # -one WFAC [-only GROUPS] [-seeds LIST] [-parts spacing|static|both]: with -only, wfac stays
    # 1 and the wire loads of the listed groups take wfacg = WFAC.
    if {[lindex $argv 0] eq "-one"} {
        set wfac [lindex $argv 1]
        if {![string is double -strict $wfac] || $wfac <= 0} { error "wires: wfac '$wfac'" }
        set group {}
        set parts both
        foreach {key value} [lrange $argv 2 end] {
            switch -- $key {
                -only { set group $value }
                -seeds { set seeds $value }
                -parts { set parts $value }
                default { error "wires: unknown option $key" }
            }
        }
        if {$parts ni {spacing static both}} { error "wires: -parts '$parts'" }
        set factor [expr {$group eq "" ? $wfac : 1}]
        set corner [dict merge [nbm::corner tt] [dict create wfac $factor]]
        set vdd [dict get $corner vdd]
        set dir [nbm::rundir [expr {$group eq "" ? "wires/wfac$wfac" : "wires/[join $group _]_$wfac"}]]
        if {$group ne ""} { puts "group_capacitors = [group_netlists $dir $group]" }
        lassign [nbm::setup $dir tt [dict create wfac $factor]] hdr cells
        if {$group ne ""} {
            nbm::write $hdr "[nbm::slurp $hdr].param wfacg=$wfac\n"
            if {[string first [file join $dir spice] [nbm::slurp $cells]] < 0} { error "wires: cells.spice does not include the group's copies" }
            puts "# wire loads of [join $group {, }] at wfacg = $wfac, the rest at wfac = 1"
        }

        # spacing: the spacing bench's procedure, low band left out
        if {$parts ne "static"} {
            spacing::describe tt $seeds
            spacing::use $dir $hdr $cells $vdd
            set result [spacing::measure "" $seeds 0]
            puts [format "spacing_error_ps = %.3f" [expr {[dict get $result spacing_error]*1e12}]]
            puts "spacing_worst_seed = [dict get $result worst_seed]"
            puts "spacing_ngspice_runs = $spacing::runs"
            puts [format "spacing_ngspice_runtime_s = %.1f" $spacing::seconds]
        }

        # static error: the loop bench's fit and run from near lock
        if {$parts ne "spacing"} {
            set fit [nbm::fit $dir $hdr $cells tt search]
            set lock [nbm::near_lock $dir $hdr $cells $vdd $fit]
            foreach e [dict get $lock errors] v [dict get $lock vc_steps] {
                if {$v eq ""} { set v 0 }
                puts [format "# cycle error %.3f ps, vc step %.4f mV" [expr {$e*1e12}] [expr {$v*1e3}]]
            }
            if {abs([dict get $lock edges] - 4.0) > 1e-9} { error "loop_lock: [dict get $lock edges] output edges per reference cycle, not 4" }
            puts "band_code = [dict get $lock code]"
            puts "band_trim = [dict get $lock trim]"
            puts [format "vc_start_near_lock = %.4f" [dict get $lock vc0]]
            puts [format "static_error_ps = %.3f" [expr {[dict get $lock static]*1e12}]]
            puts [format "pump_gain_mv_per_ps = %.4f" [expr {[dict get $lock slope]*1e-9}]]
        }

        # what the decks hold
        puts "decks_read = [nbm::readback_runs $dir $corner]"
        puts "wfac_read = $factor"
        if {$group ne ""} {
            if {![regexp -line {^\.param wfacg=(\S+)$} [nbm::slurp $hdr] -> g] || $g != $wfac} { error "wires: the header holds no wfacg = $wfac" }
            puts "wfacg_read = $g"
        }
        puts "runtime_s = [expr {[clock seconds] - $started}]"
        exit 0
    }

    # ---- both factors ----
    # The two factors run side by side, one ngspice each. Their lines come back named wfacN_NAME as
    # they arrive; each factor's own check of every deck's wfac has run before its wfac_read line.
    set values {}
    set open {}
    proc collect {wfac pipe} {
        global values open
        if {[gets $pipe line] >= 0} {
            if {[regexp {^([A-Za-z_]\w*) = (\S+)$} $line -> key value]} {
                puts "wfac${wfac}_$key = $value"
                dict set values $wfac $key $value
            } elseif {[string match "#*" $line]} {
                puts "# wfac $wfac:[string range $line 1 end]"
            } else {
                puts "# wfac $wfac: $line"
            }
            flush stdout
        } elseif {[eof $pipe]} {
            fileevent $pipe readable {}
            fconfigure $pipe -blocking 1
            if {[catch {close $pipe} message]} { puts "# wfac $wfac: failed: $message"; dict set values $wfac failed 1 }
            set open [lsearch -all -inline -not -exact $open $wfac]
        }
    }
    set env(NBM_RUNS) 1
    foreach wfac $factors {
        set pipe [open |[list [info nameofexecutable] [info script] -one $wfac 2>@1] r]
        fconfigure $pipe -blocking 0 -buffering line
        fileevent $pipe readable [list collect $wfac $pipe]
        lappend open $wfac
    }
    while {[llength $open]} { vwait open }
    foreach wfac $factors {
        if {[dict exists $values $wfac failed]} { error "wires: the run at wfac $wfac failed" }
        foreach key {spacing_error_ps static_error_ps wfac_read} {
            if {![dict exists $values $wfac $key]} { error "wires: wfac $wfac printed no $key" }
        }
        if {[dict get $values $wfac wfac_read] != $wfac} { error "wires: the run at wfac $wfac read back wfac [dict get $values $wfac wfac_read]" }
    }

    # ---- figures ----
    lassign $factors low high
    foreach key {spacing_error_ps static_error_ps} name {spacing_move_pct static_move_pct} {
        puts [format "%s = %.1f" $name [spacingan::move_pct [dict get $values $low $key] [dict get $values $high $key]]]
    }
    puts "runtime_s = [expr {[clock seconds] - $started}]"
}
