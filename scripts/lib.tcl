# lib.tcl: shared helpers for the project's Tcl benches and make targets.
# Runs ngspice decks in their own run folders, with the corner header that signoff gives
# ($SIGNOFF_HEADER, $SIGNOFF_NETLIST) or, outside signoff, one written here from the locked
# limits file's corner table. A failed simulation or measure raises an error: never a value.

namespace eval nbm {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # Leaf blocks, one file each under spice/ (dline.sp and dll.sp are the levels above).
    variable leaves {refbuf dstage tapbuf pfd cpump edac v2i combiner lockdet div4 outbuf refmon bias}
    # logs of the ngspice runs this process started and has not seen end
    variable running {}
    # Crossings of the specification's ranges beside the locked corners, run outside signoff by
    # make crossings: supply against process and temperature with the process corner's
    # passives, and the passives' spread against the other process corner.
    variable crossings {
        ss_cold_hv    {process ss vdd 0.735 temp -40 rfac 1.2 cfac 1.2 wfac 1.0}
        ff_hot_lv     {process ff vdd 0.665 temp 125 rfac 0.8 cfac 0.8 wfac 1.0}
        ff_cold_rc12  {process ff vdd 0.735 temp -40 rfac 1.2 cfac 1.2 wfac 1.0}
        ss_hot_rc08   {process ss vdd 0.665 temp 125 rfac 0.8 cfac 0.8 wfac 1.0}
    }
    # folder of the netlists that setup and the decks include; a breakdown bench points it at
    # altered copies in its run folder (scripts/wires.tcl)
    variable spice [file join $root spice]
    # parameters of the line decks' own wire loads (nbm::core_top, nbm::comb_top) on the tap
    # nets and on the other nets of dll.sp that they copy
    variable tapwire wfac
    variable netwire wfac
    # maximum step of the decks that time single edges through the line and band chain (their
    # source holds a 2 ps grid past its edge; doc/failures.md, sign-off cost)
    variable edge_step 4p
    # maximum step of the whole-dll decks: at 4 ps the first nine cycles from the lag agree with
    # 2 ps within 0.3 ps of phase error at tt, ss_hot and ff_cold (doc/failures.md, sign-off
    # cost); fit_finish reruns a stopped run at half its step
    variable dll_step 4p
    # progress of the steps and of each running ngspice on stderr (make sim sets NBM_PROGRESS),
    # never under signoff; seconds of wall time between two reports of a run
    variable progress [expr {[info exists ::env(NBM_PROGRESS)] && ![info exists ::env(SIGNOFF_DIR)]}]
    variable progress_every 20
}
if {$nbm::progress} { fconfigure stdout -buffering line }

# The corners of the locked limits file, as a dict name -> {process vdd temp rfac cfac wfac}.
proc nbm::corners {} {
    variable root
    set f [open [file join $root signoff newbandmultiplier.limits.toml]]
    set text [read $f]
    close $f
    set out {}
    foreach block [lrange [split [string map {"\[\[corner\]\]" \x01} $text] \x01] 1 end] {
        set block [lindex [split [string map {"\[\[spec\]\]" \x01} $block] \x01] 0]
        regexp {name\s*=\s*"([^"]+)"} $block -> name
        regexp {process\s*=\s*"([^"]+)"} $block -> process
        regexp {vdd\s*=\s*([0-9.]+)} $block -> vdd
        regexp {temp\s*=\s*(-?[0-9.]+)} $block -> temp
        regexp {rfac\s*=\s*([0-9.]+)} $block -> rfac
        regexp {cfac\s*=\s*([0-9.]+)} $block -> cfac
        regexp {wfac\s*=\s*([0-9.]+)} $block -> wfac
        dict set out $name [dict create process $process vdd $vdd temp $temp rfac $rfac cfac $cfac wfac $wfac]
    }
    if {[dict size $out] == 0} { error "no corner found in the limits file" }
    return $out
}

# The corner in force: signoff's environment, else the argument (default tt), which outside
# signoff may also name a crossing.
proc nbm::corner {{name tt}} {
    variable crossings
    set all [nbm::corners]
    if {[info exists ::env(SIGNOFF_CORNER)]} {
        set name $::env(SIGNOFF_CORNER)
    } else {
        set all [dict merge $all $crossings]
    }
    if {![dict exists $all $name]} { error "unknown corner '$name' (known: [dict keys $all])" }
    return [dict merge [dict get $all $name] [dict create name $name]]
}

# A run folder of one's own: $SIGNOFF_DIR/sub under signoff, else run/sub.
proc nbm::rundir {sub} {
    variable root
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set dir [file join $::env(SIGNOFF_DIR) $sub]
    } else {
        set dir [file join $root run $sub]
    }
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# A bench's corner (its first argument, tt by default), run folder (sub, with the corner's name
# for %c) and decks' header and cells: returns {corner name vdd dir hdr cells}.
proc nbm::bench {argv sub} {
    set corner [nbm::corner [expr {[llength $argv] ? [lindex $argv 0] : "tt"}]]
    set name [dict get $corner name]
    set dir [nbm::rundir [string map [list %c $name] $sub]]
    lassign [nbm::setup $dir $name] hdr cells
    return [list $corner $name [dict get $corner vdd] $dir $hdr $cells]
}

# Writes header.spice and cells.spice into dir and returns the two paths. Under signoff they
# include signoff's own files, so that the figures are of the circuit that signoff hands over.
# override: corner values put in place of the corner's own (e.g. wfac 2), outside signoff only.
proc nbm::setup {dir cornername {override {}}} {
    variable root
    variable leaves
    set c [nbm::corner $cornername]
    if {[dict size $override]} {
        if {[info exists ::env(SIGNOFF_HEADER)]} { error "setup: no corner override under signoff" }
        dict for {k v} $override {
            if {$k ni {vdd temp rfac cfac wfac}} { error "setup: '$k' is not a corner value" }
            if {![string is double -strict $v]} { error "setup: $k '$v' is not a number" }
            dict set c $k $v
        }
    }
    set hdr [file join $dir header.spice]
    set cells [file join $dir cells.spice]
    set fh [open $hdr w]
    set fc [open $cells w]
    if {[info exists ::env(SIGNOFF_HEADER)]} {
        puts $fh ".include $::env(SIGNOFF_HEADER)"
        puts $fc ".include $::env(SIGNOFF_NETLIST)"
    } else {
        set proc [string toupper [dict get $c process]]
        puts $fh "* corner [dict get $c name], written by scripts/lib.tcl"
        dict for {k v} $override { puts $fh "* $k $v in place of the corner's own" }
        puts $fh ".include $::env(PDK_ROOT)/asap7/models/ngspice/7nm_${proc}.pm"
        puts $fh ".temp [dict get $c temp]"
        foreach p {vdd rfac cfac wfac} { puts $fh ".param $p=[dict get $c $p]" }
        foreach leaf $leaves {
            set f [file join $nbm::spice $leaf.sp]
            if {[file exists $f]} { puts $fc ".include $f" }
        }
    }
    close $fh
    close $fc
    nbm::spiceinit
    return [list $hdr $cells]
}

# ngspice's start-up file (OSDI model, one thread), unless signoff gave one.
# With progress on, its own file lets ngspice print its reference values (the simulated time)
# into the run's log.
proc nbm::spiceinit {} {
    variable root
    variable progress
    if {[info exists ::env(SPICE_USERINIT_DIR)]} { return }
    set dir [file join $root run [expr {$progress ? "spiceinit_progress" : "spiceinit"}]]
    file mkdir $dir
    # written aside and renamed, so that an ngspice of a bench started beside this one never
    # reads a half-written file
    set part [file join $dir .spiceinit.[pid]]
    set f [open $part w]
    puts $f "set num_threads=1\nset ng_nomodcheck\n[expr {$progress ? "" : "set norefvalue\n"}]set numdgt=10"
    puts $f "osdi $::env(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi"
    close $f
    file rename -force $part [file join $dir .spiceinit]
    set ::env(SPICE_USERINIT_DIR) $dir
}

# Starts ngspice on a deck in the background; returns a handle for nbm::finish. Under signoff a
# bench runs one ngspice at a time, since signoff runs seven benches side by side; elsewhere two,
# or fewer by $NBM_RUNS (set by a bench that runs two processes side by side).
proc nbm::start {deck} {
    variable running
    set limit [expr {[info exists ::env(SIGNOFF_DIR)] ? 1 : 2}]
    if {[info exists ::env(NBM_RUNS)]} {
        if {![string is integer -strict $::env(NBM_RUNS)] || $::env(NBM_RUNS) < 1} { error "NBM_RUNS '$::env(NBM_RUNS)' is not a count" }
        set limit [expr {min($limit, $::env(NBM_RUNS))}]
    }
    while 1 {
        set running [lmap log $running { expr {[file exists $log.rc] ? [continue] : $log} }]
        if {[llength $running] < $limit} { break }
        after 200
    }
    set dir [file dirname $deck]
    set log [file join $dir [file rootname [file tail $deck]].log]
    # a rerun of the same deck must not find the last run's exit status
    file delete -force $log.rc
    # below 0 C a transistor deck's operating point is carried down from 25 C (nbm::continuation),
    # unless the deck sweeps the temperature itself
    if {![nbm::continued $deck] && ![catch {nbm::deck_temp $deck} temp] && $temp < 0 && [nbm::has_devices $deck]
        && ![regexp -line {^\s*dc\s+temp\M} [nbm::slurp $deck]]} {
        nbm::continuation $deck 25
    }
    set pid [exec sh -c "cd '$dir' && ngspice -b '[file tail $deck]' > '$log' 2>&1; echo \$? > '$log.rc'" &]
    lappend running $log
    return [list $pid $log]
}

# Operating points by continuation in temperature. With every junction area given, gmin and
# source stepping fail on the whole dll at -40 C, and on some mismatch draws at 25 C. A dc sweep
# of the temperature from a start where the operating point converges carries it to the deck's
# own temperature in steps of 5 C or less, and wrnodev writes its node voltages, which become
# the deck's nodesets (NAME.cont.sp, .log, .inc beside the deck). A deck whose control block
# changes parameters (alterparam, then reset) gets a sweep for each such state, and a nodeset
# that picks its value by the state's parameters. Nodesets are only the first guess: every
# operating point is still solved at the deck's own temperature.
proc nbm::continuation {deck from} {
    set dir [file dirname $deck]
    set name [file rootname [file tail $deck]]
    set temp [nbm::deck_temp $deck]
    set text [nbm::slurp $deck]
    # a deck carried before takes its new nodesets alone, and its sweep none of the old
    regsub -all -line "^\\.include [string map {. \\.} $name]\\.cont\\.inc\n" $text "" text
    set steps [expr {max(1, int(ceil(abs($temp - $from)/5.0)))}]
    set step [expr {($temp - $from)/double($steps)}]
    if {$step == 0} { set step 1 }

    # states: the deck's own, then the parameters in force at each reset
    set states [list {}]
    set now {}
    foreach line [split $text \n] {
        if {[regexp {^\s*alterparam\s+(\w+)\s*=\s*(\S+)\s*$} $line -> k v] && [string is double -strict $v]} {
            dict set now [string tolower $k] $v
        } elseif {[regexp {^\s*reset\s*$} $line] && [dict size $now] && [lsearch -exact $states $now] < 0} {
            lappend states $now
        }
    }
    set keys {}
    foreach st $states { dict for {k -} $st { if {$k ni $keys} { lappend keys $k } } }
    set defaults {}
    foreach k $keys {
        if {![regexp -line -nocase "^\\.param\[^\n\]*\\m$k=(\\S+)" $text -> v] || ![string is double -strict $v]} {
            set states [list {}]
            set keys {}
            break
        }
        dict set defaults $k $v
    }

    # the sweeps
    regsub -all {\n\.control\n.*?\n\.endc\n} $text "\n" pre
    regsub -all -line -nocase {^\.(tran|op|dc|ac|noise|tf|meas|measure|print|plot|four)\M.*$} $pre "" pre
    # a dc sweep ignores .ic: a node the deck starts at a value is held there by a source
    set held 0
    while {[regexp -line -nocase -indices {^\.ic\s.*$} $pre span]} {
        set sources ""
        foreach {- node v} [regexp -all -inline {v\(([^()\s]+)\)\s*=\s*([^\s]+)} [string range $pre {*}$span]] {
            append sources "vcont_ic[incr held] $node 0 $v\n"
        }
        set pre [string replace $pre {*}$span [string trimright $sources \n]]
    }
    set ctl ".control\n"
    for {set i 0} {$i < [llength $states]} {incr i} {
        if {$i > 0} {
            foreach k $keys {
                set v [expr {[dict exists [lindex $states $i] $k] ? [dict get [lindex $states $i] $k] : [dict get $defaults $k]}]
                append ctl "alterparam $k=$v\n"
            }
            append ctl "reset\n"
        }
        file delete -force [file join $dir $name.cont$i.ic]
        append ctl "dc temp $from $temp $step\nwrnodev $name.cont$i.ic\n"
    }
    append ctl ".endc\n"
    if {![regsub {\n\.end\s*$} $pre "\n$ctl.end\n" pre]} { error "continuation: no .end in $deck" }
    nbm::write [file join $dir $name.cont.sp] "* $name.cont: [string trimleft [lindex [split $text \n] 0] {* }]; its\
        operating point carried from $from C to $temp C\n$pre"
    catch {exec sh -c "cd '$dir' && ngspice -b '$name.cont.sp' > '$name.cont.log' 2>&1"}

    # node voltages of each state that the sweep reached
    set log [nbm::slurp [file join $dir $name.cont.log]]
    set values {}
    for {set i 0} {$i < [llength $states]} {incr i} {
        set ic [file join $dir $name.cont$i.ic]
        if {![file exists $ic]} { continue }
        set got {}
        foreach {- node v} [regexp -all -inline -line {^\.ic v\((\S+)\) = (\S+)$} [nbm::slurp $ic]] {
            if {![string is double -strict $v] || [string match -nocase *nan* $v]} { set got {}; break }
            dict set got $node $v
        }
        if {[dict size $got]} { dict set values $i $got }
    }
    set inc "* $name.cont.inc: nodesets from $name.cont.sp, written by scripts/lib.tcl\n"
    if {[dict size $values]} {
        set base [dict get $values [lindex [dict keys $values] 0]]
        dict for {node v0} $base {
            set expr ""
            set close ""
            dict for {i got} $values {
                if {$i == [lindex [dict keys $values] 0] || ![dict exists $got $node]} { continue }
                set v [dict get $got $node]
                if {abs($v - $v0) < 1e-6} { continue }
                set cond [join [lmap k $keys { set pv [expr {[dict exists [lindex $states $i] $k] ? [dict get [lindex $states $i] $k] : [dict get $defaults $k]}]; format "abs(%s-(%s))<1e-9" $k $pv }] " && "]
                append expr "$cond ? $v : "
            }
            append inc ".nodeset v($node)=[expr {$expr eq "" ? $v0 : "{$expr$v0}"}]\n"
        }
    }
    nbm::write [file join $dir $name.cont.inc] $inc
    if {![regsub {\n\.control\n} $text "\n.include $name.cont.inc\n.control\n" text]
        && ![regsub {\n\.end\s*$} $text "\n.include $name.cont.inc\n.end\n" text]} {
        error "continuation: no .control block and no .end in $deck"
    }
    nbm::write $deck $text
}

# The temperature to carry a deck's failed operating point from, or "" for none: 125 C below
# 75 C and 25 C above it for a deck not yet carried, and 125 C for a cold deck whose carry
# from 25 C failed (at ss_cold some line decks fail at 25 C itself and converge from 125 C).
proc nbm::retry_from {deck text} {
    if {![regexp {could not be simulated|source stepping failed} $text] || ![file exists $deck]
        || [catch {nbm::deck_temp $deck} temp]} { return "" }
    if {![nbm::continued $deck]} { return [expr {$temp < 75 ? 125 : 25}] }
    set cont [file rootname $deck].cont.sp
    if {$temp < 75 && [file exists $cont]
        && [regexp {carried from 25 C} [lindex [split [nbm::slurp $cont] \n] 0]]} { return 125 }
    return ""
}

# Whether a deck takes its nodesets from a continuation.
proc nbm::continued {deck} {
    set name [file rootname [file tail $deck]]
    return [expr {[file exists $deck] && [regexp -line "^\\.include [string map {. \\.} $name].cont\\.inc$" [nbm::slurp $deck]]}]
}

# Whether a deck, with what it includes, holds a transistor.
proc nbm::has_devices {deck} {
    set text [nbm::slurp $deck]
    foreach {- inc} [regexp -all -inline -line {^\.include\s+(\S+)$} $text] {
        if {[regexp {\.pm$} $inc]} { continue }
        if {[file pathtype $inc] eq "relative"} { set inc [file join [file dirname $deck] $inc] }
        if {[file exists $inc]} { append text \n [nbm::include_text $inc 3] }
    }
    return [regexp -line -nocase {^\s*N\S*\s} $text]
}

# A deck's temperature, from its header include (a relative path is the deck's folder's).
proc nbm::deck_temp {deck} {
    set text [nbm::slurp $deck]
    foreach {- inc} [regexp -all -inline -line {^\.include\s+(\S*header\S*)$} $text] {
        if {[file pathtype $inc] eq "relative"} { set inc [file join [file dirname $deck] $inc] }
        if {[regexp {(?:^|\n)\s*\.temp\s+(-?[0-9.eE+]+)} [nbm::include_text $inc 3] -> t]} { return $t }
    }
    error "no temperature in the header of $deck"
}

# Waits for a run and returns its measures as a dict; raises on any sign of failure.
proc nbm::finish {handle {expect {}}} {
    variable progress
    variable progress_every
    lassign $handle pid log
    set started [clock seconds]
    set next [expr {$started + $progress_every}]
    while {![file exists $log.rc]} {
        after 200
        if {$progress && [clock seconds] >= $next} {
            puts stderr [nbm::progress_line $log $started]
            set next [expr {[clock seconds] + $progress_every}]
        }
    }
    after 50
    set f [open $log]
    set text [read $f]
    close $f
    set deck [file rootname $log].sp
    # An operating point that failed is run once more, carried from another temperature; the
    # log of the first try is kept beside it.
    set from [nbm::retry_from $deck $text]
    if {$from ne ""} {
        file rename -force $log [expr {[file exists $log.first] ? "$log.second" : "$log.first"}]
        file delete -force $log.rc
        # the first try has ended: drop it from the runs that nbm::start waits for
        variable running
        set running [lsearch -all -inline -not -exact $running $log]
        nbm::continuation $deck $from
        return [nbm::finish [nbm::start $deck] $expect]
    }
    set rc [string trim [nbm::slurp $log.rc]]
    # The specific causes come before a bare Error line, which ngspice also prints after an
    # aborted analysis, so that the message names the cause (nbm::fit_finish reruns a run
    # stopped on a time step too small).
    foreach pat {{Timestep too small} {simulation\(s\) aborted} {Undefined parameter} {Unable to open}
                 {no such vector} {failed!} {out of interval} {^\s*(Error|ERROR|Fatal)\y}} {
        if {[regexp -line -- $pat $text line]} { error "ngspice failed in $log: $line" }
    }
    if {$rc ne "0"} { error "ngspice exited $rc in $log" }
    if {![regexp {(Total analysis time|Simulation executed|elapsed time)} $text]} {
        error "ngspice did not finish its analysis in $log"
    }
    set vals {}
    foreach line [split $text \n] {
        if {[regexp {bytes|MB|seconds} $line]} { continue }
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)} $line -> k v] && [string is double -strict $v]} {
            dict set vals [string tolower $k] $v
        }
    }
    foreach k $expect {
        if {![dict exists $vals $k]} { error "measure $k missing from $log" }
    }
    return $vals
}

# A line on a running deck: the simulated time of its last reference value, against the stop
# time, and for a deck of several transients the one that runs.
proc nbm::progress_line {log started} {
    set name [file rootname [file tail $log]]
    set wall [expr {[clock seconds] - $started}]
    # binary: each reference value ends in a carriage return, which a text read turns into a newline
    set f [open $log]
    fconfigure $f -translation binary
    set text [read $f]
    close $f
    # the values of the transient that runs: after the last one that ended
    set from [expr {max([string last "No. of Data Rows" $text], [string length $text] - 2048)}]
    set values [regexp -all -inline {Reference value :\s*([-+0-9.eE]+)\r} [string range $text $from end]]
    if {[llength $values] == 0} {
        return "$name: running, no simulated time yet ($wall s)"
    }
    set now [format %.1f [expr {[lindex $values end]*1e9}]]
    set deck [file rootname $log].sp
    set stops [expr {[file exists $deck] ? [regexp -all -inline -line {^tran\s+\S+\s+(\S+)} [nbm::slurp $deck]] : {}}]
    set count [expr {[llength $stops]/2}]
    set done [regexp -all {No\. of Data Rows} $text]
    set stop [lindex $stops [expr {2*min($done, $count - 1) + 1}]]
    set of [expr {[catch {nbm::num $stop} stop] ? "" : " of [format %.1f [expr {$stop*1e9}]]"}]
    if {$count > 1 && $done < $count} {
        return "$name: transient [expr {$done + 1}] of $count, $now$of ns simulated ($wall s)"
    }
    return "$name: $now$of ns simulated ($wall s)"
}

# A step of a bench, on stderr when progress is on.
proc nbm::step {text} {
    if {$nbm::progress} { puts stderr "step: $text" }
}

proc nbm::run {deck {expect {}}} { return [nbm::finish [nbm::start $deck] $expect] }

proc nbm::slurp {path} {
    set f [open $path]
    set t [read $f]
    close $f
    return $t
}

proc nbm::write {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

# The design values of spice/dll.sp (.param lines at its top), as a dict.
proc nbm::dllparams {} {
    variable root
    set out {}
    foreach line [split [nbm::slurp [file join $root spice dll.sp]] \n] {
        if {[regexp {^\.param\s+(.*)$} $line -> rest]} {
            foreach {- k v} [regexp -all -inline {(\w+)=(\S+)} $rest] { dict set out $k $v }
        }
    }
    return $out
}

# SPICE number with a suffix (k, f, p, n, u, m) to a double.
proc nbm::num {s} {
    set m {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6}
    if {[regexp -nocase {^([-+0-9.eE]+)(meg|[fpnumk])?$} $s -> x u]} {
        if {$u eq ""} { return [expr {double($x)}] }
        return [expr {$x * [dict get $m [string tolower $u]]}]
    }
    error "not a number: $s"
}

# vstart at a supply: the divider of dll.sp (ratio only: rfac cancels).
proc nbm::vstart {vdd} {
    set p [nbm::dllparams]
    set r1 [nbm::num [dict get $p rst1]]
    set r2 [nbm::num [dict get $p rst2]]
    return [expr {$vdd*$r2/($r1 + $r2)}]
}

# A deck of the whole dll at one operating point. Options:
#   -period T      reference period (default 1n); -duty (0.5); -delay (0.3n) of the first edge
#   -code k | -codeparam 1   band code, fixed or from .param code (for alterparam sweeps)
#   -codepwl {t0 k0 t1 k1 ...}   band code stepped in transient
#   -preset 0|1, -run 0|1, -rq 0|1, -en 0|1, -m4 0|1, -trim t (0-7), -rstn 0|1
#   -patpwl {t v ...}  the search pattern (volts); -vc NAME forces vc from .param NAME
#   -rqfall t      rq falls at t (PFD released); -ic vc0 starts vc there
#   -refsrc SPEC   the ideal source behind the reference driver (default: pulse at -period)
#   -top dll|core|comb  the whole dll, the line and band chain alone (nbm::core_top), or that
#                  chain with the combiner and output buffer (nbm::comb_top), named xdll too
# The deck holds *CONTROL* where the caller puts its .control block, and ends in .end.
proc nbm::dll_deck {dir name hdr cells args} {
    variable root
    set o [dict merge {-period 1n -duty 0.5 -delay 0.3n -code 8 -codeparam 0 -codepwl {} -preset 1
        -run 1 -rq 1 -en 0 -m4 1 -trim 4 -rstn 1 -patpwl {} -vc {} -rqfall {} -ic {} -vdd {} -refsrc {} -top dll} $args]
    set T [nbm::num [dict get $o -period]]
    set hi [expr {$T*[dict get $o -duty] - 30e-12}]
    set d "* $name: the whole dll (spice/dll.sp) at one operating point, written by scripts/lib.tcl\n"
    append d ".include $hdr\n.include $cells\n"
    append d ".include [file join $nbm::spice dline.sp]\n.include [file join $nbm::spice dll.sp]\n"
    append d ".include [file join $root bench refdrv.sp]\n"
    append d ".param code=[dict get $o -code]\n"
    if {[dict get $o -vc] ne ""} { append d ".param [dict get $o -vc]=0.33\n" }
    append d "vdd vdd 0 {vdd}\n"
    if {[dict get $o -refsrc] ne ""} {
        append d "vsrc refsrc 0 [dict get $o -refsrc]\n"
    } else {
        append d "vsrc refsrc 0 pulse(0 {vdd} [dict get $o -delay] 30p 30p $hi $T)\n"
    }
    append d "xdrv refsrc ref vdd 0 refdrv\n"
    # code bits
    set pwl [dict get $o -codepwl]
    for {set b 0} {$b < 4} {incr b} {
        set w [expr {1 << $b}]
        if {[llength $pwl]} {
            set pts {}
            set prev {}
            foreach {t k} $pwl {
                set v [expr {(($k >> $b) & 1) ? "{vdd}" : "0"}]
                if {$prev ne ""} { lappend pts [expr {[nbm::num $t] - 20e-12}] $prev }
                lappend pts [nbm::num $t] $v
                set prev $v
            }
            append d "vc$b c$b 0 pwl([join $pts { }])\n"
        } elseif {[dict get $o -codeparam]} {
            append d "vc$b c$b 0 {vdd*(floor(code/$w)-2*floor(code/[expr {2*$w}]))}\n"
        } else {
            set k [dict get $o -code]
            append d "vc$b c$b 0 [expr {(($k >> $b) & 1) ? "{vdd}" : "0"}]\n"
        }
    }
    set t [dict get $o -trim]
    for {set b 0} {$b < 3} {incr b} {
        append d "vtrim$b trim$b 0 [expr {(($t >> $b) & 1) ? "{vdd}" : "0"}]\n"
    }
    foreach {sig key} {preset -preset run -run en -en m4 -m4 rst_n -rstn} {
        append d "v$sig $sig 0 [expr {[dict get $o $key] ? "{vdd}" : "0"}]\n"
    }
    if {[dict get $o -rqfall] ne ""} {
        set tf [nbm::num [dict get $o -rqfall]]
        append d "vrq rq 0 pwl(0 {vdd} $tf {vdd} [expr {$tf + 20e-12}] 0)\n"
    } else {
        append d "vrq rq 0 [expr {[dict get $o -rq] ? "{vdd}" : "0"}]\n"
    }
    if {[llength [dict get $o -patpwl]]} {
        append d "vpat pat 0 pwl([join [dict get $o -patpwl] { }])\n"
    } else {
        append d "vpat pat 0 0\n"
    }
    if {[dict get $o -vc] ne ""} { append d "vvc vc 0 {[dict get $o -vc]}\n" }
    if {[dict get $o -top] eq "core"} {
        append d [nbm::core_top]
    } elseif {[dict get $o -top] eq "comb"} {
        append d [nbm::comb_top]
    } else {
        append d "xdll ref c0 c1 c2 c3 trim0 trim1 trim2 preset run pat rq m4 en rst_n\n"
        append d "+ clk_out clk_lgc early late srch ref_lost vc vdd 0 dll\n"
        append d "* the serializer's clock input (assumed, architecture section 2: outbuf)\ncser clk_out 0 20f\n"
    }
    if {[dict get $o -ic] ne ""} { append d ".ic v(vc)=[dict get $o -ic]\n" }
    # The reference is low at t = 0: its first inverter's output is high (the operating point
    # failed on these two nodes at ff_cold and ss_hot without the hint; doc/failures.md).
    append d ".nodeset v(xdrv.s2)={vdd} v(xdll.xrefbuf.ck1)={vdd} v(xdll.xrefbuf.ck)=0\n"
    append d "* rshunt: 1 nS from every node to ground, which the operating point of the OSDI models needs\n* with minimum inverters at the rails (0.35 nA at mid-supply: below any figure here; on the\n* loop capacitor it is 6 fs of static error). abstol 0.1 nA: under reltol of the 10-50 uA\n* branch currents, a third fewer iterations on the line decks. KLU: with junction areas at\n* ss_cold the default solver's gmin stepping fails where KLU's converges\n.options klu method=trap rshunt=1e9 abstol=1e-10\n*CONTROL*\n.end\n"
    return [nbm::write [file join $dir $name.sp] $d]
}

# The line and band chain alone, for figures of the line (D against code and vc): reference
# buffer, line with its replica and tap buffers, band selection, and the pump (idle, or holding
# the preset) with the loop capacitor. Each tap buffer output carries the gates of its next stage
# as 0.85 fF (the load the line's dummy tap buffers carry) and 1 fF of wire. Wired as in
# spice/dll.sp and instantiated as xdll, so that probes read v(xdll.tb8) in both decks.
proc nbm::core_top {} {
    set d "*---- line and band chain ----\n"
    append d ".subckt linechain ref c0 c1 c2 c3 trim0 trim1 trim2 preset run pat vc vdd vss\n"
    append d "xrefbuf ref pat run stb ckr ckrb lin linb vdd vss refbuf\n"
    append d "xcore lin linb ckr ckrb c0 c1 c2 c3 vc icp tb0r tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 vdd vss dcore\n"
    append d "rst1 vdd vstart {rst1*rfac}\nrst2 vstart vss {rst2*rfac}\n"
    append d "xcp vss vdd vss vdd trim0 trim1 trim2 icp preset vstart vc vdd vss cpump\n"
    append d "cloop vc vss {cloop*cfac}\n"
    foreach n {tb0r tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8} {
        append d "cg_$n $n vss {0.85f*cfac}\ncw_$n $n vss {1f*$nbm::tapwire}\n"
    }
    foreach n {ckr ckrb lin linb stb vstart} { append d "cw_$n $n vss {0.15f*$nbm::netwire}\n" }
    append d "cw_vc vc vss {1f*$nbm::netwire}\ncw_icp icp vss {1f*$nbm::netwire}\n"
    append d ".ends linechain\n"
    append d "xdll ref c0 c1 c2 c3 trim0 trim1 trim2 preset run pat vc vdd 0 linechain\n"
    return $d
}

# The line and band chain with the combiner, the output buffer and the serializer's 20 fF, as
# in spice/dll.sp, for the spacing of clk_out. tb0r and tb8 carry the gates of the PFD and lock
# detector as 0.85 fF and 1 fF of wire; rst carries its wire. The pump idles (it holds the
# preset, and its input diode is icp's load).
proc nbm::comb_top {} {
    set d "*---- line and band chain, combiner, output buffer ----\n"
    append d ".subckt combchain ref c0 c1 c2 c3 trim0 trim1 trim2 preset run pat rq m4 en clk_out vc vdd vss\n"
    append d "xrefbuf ref pat run stb ckr ckrb lin linb vdd vss refbuf\n"
    append d "xcore lin linb ckr ckrb c0 c1 c2 c3 vc icp tb0r tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 vdd vss dcore\n"
    append d "rst1 vdd vstart {rst1*rfac}\nrst2 vstart vss {rst2*rfac}\n"
    append d "xcp vss vdd vss vdd trim0 trim1 trim2 icp preset vstart vc vdd vss cpump\n"
    append d "cloop vc vss {cloop*cfac}\n"
    append d "xcomb tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 m4 en rq clk rst vdd vss combiner\n"
    append d "xob clk clk_out vdd vss outbuf\n"
    foreach n {tb0r tb8} { append d "cg_$n $n vss {0.85f*cfac}\n" }
    foreach n {tb0r tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8} { append d "cw_$n $n vss {1f*$nbm::tapwire}\n" }
    foreach n {ckr ckrb lin linb stb vstart rst clk} { append d "cw_$n $n vss {0.15f*$nbm::netwire}\n" }
    append d "cw_vc vc vss {1f*$nbm::netwire}\ncw_icp icp vss {1f*$nbm::netwire}\n"
    append d ".ends combchain\n"
    append d "xdll ref c0 c1 c2 c3 trim0 trim1 trim2 preset run pat rq m4 en clk_out vc vdd 0 combchain\n"
    append d "* the serializer's clock input (assumed, as in the whole-dll decks)\ncser clk_out 0 20f\n"
    return $d
}

# The sequencer's band search: four trials MSB first, each keeping the code when its line
# delay is at least T - tau. measure is a command prefix run in the caller's frame with the
# trial code, returning its delay. Returns {band trials}: the band is one above the largest
# slow code (the smallest code with D < T - tau), trials a dict code -> delay.
proc nbm::band_search {T tau measure} {
    set slow 0
    set trials {}
    foreach b {3 2 1 0} {
        set k [expr {$slow | (1 << $b)}]
        set d [uplevel 1 [linsert $measure end $k]]
        if {![string is double -strict $d] || $d <= 0} { error "band search: code $k gave a delay of '$d'" }
        dict set trials $k $d
        if {$d >= $T - $tau} { set slow $k }
    }
    return [list [expr {$slow + 1}] $trials]
}

# The search replayed at one reference in a background process (scripts/search.tcl).
proc nbm::search_start {dir hdr cells fmhz} {
    variable root
    set out [file join $dir search_$fmhz.result]
    file delete -force $out
    set pid [exec tclsh [file join $root scripts search.tcl] $dir $hdr $cells $fmhz > $out.log 2>@1 &]
    return [list $pid $out]
}

proc nbm::search_finish {h} {
    lassign $h pid out
    while {[catch {exec kill -0 $pid}] == 0} { after 500 }
    if {![file exists $out]} { error "the search replay wrote no result: see $out.log" }
    return [string trim [nbm::slurp $out]]
}

# Line delays D = tb8 - tb0 of the first reference edge (0.3 ns) after the operating point, one
# transient for each value of .param PARAM, in one ngspice run. Returns a list of D in seconds.
# dllopts are nbm::dll_deck options (the reference period is set long: one edge).
proc nbm::delay_control {vdd param values tstops} {
    set ctl ".control\n"
    set i 0
    foreach v $values ts $tstops {
        append ctl "alterparam $param=$v\nreset\ntran 1p $ts 0 $nbm::edge_step\n"
        append ctl "meas tran d_$i trig v(xdll.tb0) val=[expr {$vdd/2}] rise=1 targ v(xdll.tb8) val=[expr {$vdd/2}] rise=1\n"
        incr i
    }
    return "$ctl.endc\n"
}

# The ideal source of a one-edge deck: rises at 100-130 ps and holds breakpoints every 2 ps to
# 300 ps, so that the reference driver's 2 ps input settles before the step grows past it.
proc nbm::edge_refsrc {} {
    set edge "0 0 100p 0 130p {vdd}"
    for {set t 132} {$t <= 300} {incr t 2} { append edge " ${t}p {vdd}" }
    return "pwl($edge)"
}

proc nbm::delay_start {dir name hdr cells vdd param values tstops dllopts} {
    set deck [nbm::dll_deck $dir $name $hdr $cells -period 100n -refsrc [nbm::edge_refsrc] {*}$dllopts]
    nbm::write $deck [string map [list "*CONTROL*" [nbm::delay_control $vdd $param $values $tstops]] [nbm::slurp $deck]]
    return [list [nbm::start $deck] [llength $values]]
}

proc nbm::delay_finish {h} {
    lassign $h handle n
    set keys {}
    for {set i 0} {$i < $n} {incr i} { lappend keys d_$i }
    if {[catch {nbm::finish $handle $keys} v]} {
        # a run stopped at the edge step is run once more at 1 ps
        set deck [file rootname [lindex $handle 1]].sp
        if {![regexp {Timestep too small} $v]} { error $v }
        nbm::write $deck [string map [list " 0 $nbm::edge_step\n" " 0 1p\n"] [nbm::slurp $deck]]
        set v [nbm::run $deck $keys]
    }
    set out {}
    foreach k $keys { lappend out [dict get $v $k] }
    return $out
}

# What a written deck holds, read back from the deck and its header (never from the caller's
# variables): corner process, temperature, supply and factors, band code (-1: swept or stepped),
# trim, preset, vc start or forced vc, reference period. Prints one line of it all and
# "deck_NAME_KEY = value" lines of the numbers, and returns the dict.
proc nbm::readback {deck} {
    if {![file exists $deck]} { error "readback: $deck is missing" }
    set name [file rootname [file tail $deck]]
    set text [nbm::slurp $deck]
    set out [nbm::deck_corner $deck $text]
    # code and trim bits: one source each, at a logic level (-1: a swept code)
    foreach {key prefix bits} {code c 4 trim trim 3} {
        set value 0
        for {set b 0} {$b < $bits} {incr b} {
            set lines [regexp -all -inline -line "^v$prefix$b $prefix$b 0 .*$" $text]
            if {[llength $lines] != 1} { error "readback: [llength $lines] sources on $prefix$b in $deck" }
            set level [join [lrange [regexp -all -inline {\S+} [lindex $lines 0]] 3 end]]
            if {$key eq "code" && [regexp {pwl|code} $level]} { set value -1; break }
            switch -- $level {
                "{vdd}" { incr value [expr {1 << $b}] }
                "0" {}
                default { error "readback: $prefix$b is driven by '$level' in $deck, not a logic level" }
            }
        }
        dict set out $key $value
    }
    if {![regexp -line {^vpreset preset 0 (.*)$} $text -> v]} { error "readback: no preset source in $deck" }
    dict set out preset [expr {$v eq "{vdd}"}]
    if {[regexp -line {^\.ic v\(vc\)=(\S+)\s*$} $text -> v]} {
        if {![string is double -strict $v]} { error "readback: starting vc '$v' in $deck" }
        dict set out vc_start $v
    }
    if {[regexp -line {^vvc vc 0 } $text]} { dict set out vc_forced 1 }
    if {[regexp -line {^vsrc refsrc 0 pulse\(\S+ \S+ \S+ \S+ \S+ \S+ (\S+)\)} $text -> per]} {
        dict set out period_ps [format %.1f [expr {[nbm::num $per]*1e12}]]
    }
    puts "deck $name: [join [lmap {k v} $out {list $k $v}] {, }]"
    foreach k {code trim vc_start period_ps} {
        if {[dict exists $out $k]} { puts "deck_${name}_$k = [dict get $out $k]" }
    }
    return $out
}

# What every deck that ran in a folder (a deck with its log) holds, read from the deck: corner
# and wfac from its header, band code from its code sources, vc forced (vcx) or started (.ic).
# Prints a line a deck and raises if any deck holds another corner than `corner` (a dict of
# process, temp, vdd, rfac, cfac, wfac). Returns the number of decks.
proc nbm::readback_runs {dir corner} {
    set count 0
    foreach log [lsort [glob -nocomplain -directory $dir *.log]] {
        set deck [file rootname $log].sp
        if {![file exists $deck]} { continue }
        set text [nbm::slurp $deck]
        set facts [nbm::deck_corner $deck $text]
        if {![string equal -nocase [dict get $facts process] [dict get $corner process]]} {
            error "$deck holds process [dict get $facts process], not [dict get $corner process]"
        }
        foreach key {temp vdd rfac cfac wfac} {
            if {[dict get $facts $key] != [dict get $corner $key]} {
                error "$deck holds $key [dict get $facts $key], not [dict get $corner $key]"
            }
        }
        set code -
        set bits [regexp -all -inline -line {^vc([0-3]) c[0-3] 0 (\S+)\s*$} $text]
        if {[llength $bits] == 12} {
            set code 0
            foreach {- b level} $bits {
                if {$level eq "{vdd}"} { incr code [expr {1 << $b}] } elseif {$level ne "0"} { set code -; break }
            }
        }
        set vc -
        if {[regexp -line {^\.param vcx=(\S+)$} $text -> v]} { set vc $v }
        if {[regexp -line {^\.ic v\(vc\)=(\S+)\s*$} $text -> v]} { set vc "$v (start)" }
        puts "deck [file tail $deck]: wfac [dict get $facts wfac], code $code, vc $vc, [dict get $facts process]\
            [dict get $facts temp] C [dict get $facts vdd] V, rfac [dict get $facts rfac], cfac [dict get $facts cfac]"
        incr count
    }
    if {$count == 0} { error "no deck ran in $dir" }
    return $count
}

# The corner a deck holds, from its header include: process, temp, vdd, rfac, cfac, wfac.
proc nbm::deck_corner {deck text} {
    set hdr ""
    foreach {- inc} [regexp -all -inline -line {^\.include\s+(\S*header\S*)$} $text] {
        set hdr [nbm::include_text $inc 3]
    }
    if {$hdr eq ""} { error "readback: no header include in $deck" }
    set out {}
    if {![regexp -nocase {7nm_(TT|SS|FF)\.pm} $hdr -> proc]} { error "readback: no process in the header of $deck" }
    dict set out process [string toupper $proc]
    foreach {key pat} {temp {(?:^|\n)\s*\.temp\s+(-?[0-9.eE+]+)} vdd {\mvdd\s*=\s*([0-9.]+)}
                       rfac {\mrfac\s*=\s*([0-9.]+)} cfac {\mcfac\s*=\s*([0-9.]+)} wfac {\mwfac\s*=\s*([0-9.]+)}} {
        if {![regexp -nocase $pat $hdr -> v]} { error "readback: no $key in the header of $deck" }
        dict set out $key $v
    }
    return $out
}

# The text of an included file and of what it includes, to a depth.
proc nbm::include_text {path depth} {
    if {![file exists $path]} { error "readback: $path is missing" }
    set text [nbm::slurp $path]
    if {$depth > 0} {
        foreach {- inc} [regexp -all -inline -line {^\.include\s+(\S+)$} $text] {
            if {[regexp {\.pm$} $inc]} { append text "\n$inc\n"; continue }
            append text "\n" [nbm::include_text $inc [expr {$depth - 1}]]
        }
    }
    return $text
}
