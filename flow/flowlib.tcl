# flowlib.tcl  Readers of the OpenROAD flow's reports
# ==============================================================================
# Every reader raises an error on a missing, empty or unreadable report: never a value.

namespace eval flow {
    variable number {-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?}
}

# Text of a report that must exist and hold something
proc flow::slurp {path} {
    if {![file exists $path]} { error "missing report $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} { error "empty report $path" }
    return $text
}

# ---- corner report ----
# Worst setup and hold slack (ps) of each corner, from the sections that corner_report.tcl
# writes: a dict corner -> {setup S hold H}. Every corner must have both sections, and every
# path in a section must name its corner and end on a slack.
proc flow::corner_slacks {text corners} {
    variable number
    set sections {}
    set name ""
    foreach line [split $text \n] {
        if {[regexp {^(\S+) report_checks -path_delay (max|min)\s*$} $line -> corner delay]} {
            set name "$corner $delay"
            if {[dict exists $sections $name]} { error "section $name repeated" }
            dict set sections $name {}
            continue
        }
        if {$name ne ""} { dict lappend sections $name $line }
    }

    set out {}
    foreach corner $corners {
        foreach {delay check} {max setup min hold} {
            if {![dict exists $sections "$corner $delay"]} {
                error "no $check section for corner $corner"
            }
            set worst ""
            set paths 0
            set named 0
            foreach line [dict get $sections "$corner $delay"] {
                if {[regexp {^Startpoint:} $line]} { incr paths }
                if {[regexp {^Corner:\s*(\S+)} $line -> seen]} {
                    if {$seen ne $corner} { error "a $corner $check path is timed at $seen" }
                    incr named
                }
                if {[regexp {slack \((MET|VIOLATED)\)} $line]} {
                    if {![regexp "^\\s*($number)\\s+slack \\((MET|VIOLATED)\\)\\s*\$" $line -> slack state]} {
                        error "unreadable slack line: $line"
                    }
                    if {($state eq "MET" && $slack < 0) || ($state eq "VIOLATED" && $slack > 0)} {
                        error "slack $slack marked $state"
                    }
                    if {$worst eq "" || $slack < $worst} { set worst $slack }
                }
            }
            if {$worst eq ""} { error "no slack in the $check section of corner $corner" }
            set slacks [llength [lsearch -all -regexp [dict get $sections "$corner $delay"] {slack \((MET|VIOLATED)\)}]]
            if {$paths != $slacks || $named != $paths} {
                error "the $check section of corner $corner has $paths paths, $named corners and $slacks slacks"
            }
            dict set out $corner $check $worst
        }
    }
    return $out
}

# Worst of one check over the corners: {slack corner}
proc flow::worst {slacks check} {
    set worst ""
    dict for {corner values} $slacks {
        set slack [dict get $values $check]
        if {$worst eq "" || $slack < [lindex $worst 0]} { set worst [list $slack $corner] }
    }
    if {$worst eq ""} { error "no corner timed" }
    return $worst
}

# ---- metrics ----
# One value of a flow metrics file (flat JSON, one "key": value a line)
proc flow::metric {text key} {
    variable number
    set pattern "\"[string map {. \\. \[ \\\[ \] \\\]} $key]\"\\s*:\\s*(\[^,\\n\]*)"
    set hits [regexp -all -inline -- $pattern $text]
    if {[llength $hits] == 0} { error "metric $key missing" }
    if {[llength $hits] > 2} { error "metric $key repeated" }
    set value [string trim [lindex $hits 1]]
    if {![regexp "^$number\$" $value]} { error "metric $key is not a number: $value" }
    return $value
}

# ---- router DRC ----
# Violations left by the detailed router: the metric, checked against the records of its
# DRC report, which is empty when the layout is clean.
proc flow::router_drc {metrics report} {
    set count [flow::metric $metrics detailedroute__route__drc_errors]
    if {![string is integer -strict $count] || $count < 0} { error "router DRC count $count" }
    set records [regexp -all -line {^\s*violation type:} $report]
    if {[string trim $report] ne "" && $records == 0} { error "router DRC report not understood" }
    if {$records != $count} {
        error "router DRC report lists $records violations, its metric $count"
    }
    return $count
}

# ---- KLayout DRC ----
# Figure name of one of the deck's rules. Two output calls of the deck lack the comma between
# name and description, so Ruby joins the strings and the name appears twice at the start
# (LIG.LISD.S.7LIG.LISD.S.7 : ...): the doubled name is taken once. One rule is written out
# with a blank name and becomes "unnamed".
proc flow::rule_name {category} {
    set category [string trim $category]
    if {[regexp {^'(.*)'$} $category -> quoted]} { set category $quoted }
    set word [lindex [split [string trim $category]] 0]
    if {$word eq ""} { return unnamed }
    set half [expr {[string length $word] / 2}]
    if {[string length $word] % 2 == 0 && [string range $word 0 $half-1] eq [string range $word $half end]} {
        set word [string range $word 0 $half-1]
    }
    if {![regexp {^[A-Za-z0-9._-]+$} $word]} { error "KLayout DRC rule name not understood: $category" }
    return [string map {. _ - _} $word]
}

# Markers of the kit's DRC deck: a dict with the counts total, top (in the routed top cell),
# in_cells (inside the kit's cells and via masters), rules (rule name -> count) and cells
# (cell below the top -> count, each of KLayout's orientation variants such as :r0 apart).
proc flow::klayout_drc {text top} {
    if {![regexp {<report-database>} $text] || ![regexp {</report-database>} $text]} {
        error "KLayout DRC database not understood"
    }
    set out [dict create total 0 top 0 in_cells 0 rules {} cells {}]
    if {![regexp {<items>(.*)</items>} $text -> items]} {
        if {[regexp {<items\s*/>} $text]} { return $out }
        error "KLayout DRC database has no item list"
    }
    set found [regexp -all -inline {<item>(.*?)</item>} $items]
    if {[llength $found] / 2 != [regexp -all {<item>} $items]} { error "KLayout DRC items not understood" }
    foreach {- item} $found {
        if {![regexp {<category>([^<]*)</category>} $item -> category]} {
            error "KLayout DRC item without a rule"
        }
        if {![regexp {<cell>([^<]*)</cell>} $item -> cell] || [string trim $cell] eq ""} {
            error "KLayout DRC item without a cell"
        }
        dict incr out total
        if {$cell eq $top} {
            dict incr out top
        } else {
            dict incr out in_cells
            dict update out cells cells { dict incr cells $cell }
        }
        dict update out rules rules { dict incr rules [flow::rule_name $category] }
    }
    return $out
}

# Counts of a cells dict summed by master cell. KLayout names a variant (:r0, :m0) only where
# a cell's markers differ between its orientations in that layout.
proc flow::by_master {cells} {
    set out {}
    dict for {cell count} $cells {
        regsub {:[^:]*$} $cell {} master
        dict incr out $master $count
    }
    return $out
}

# Figure of the locked row: the router's violations and every marker of the deck
proc flow::drc_violations {router markers} {
    if {![string is integer -strict $router] || $router < 0} { error "router DRC count $router" }
    return [expr {$router + [dict get $markers total]}]
}

# ---- timing checks ----
# Counts of the warnings of check_setup -verbose (6_check_setup.rpt): a dict with unclocked
# (register pins without a clock), unconstrained (endpoints) and other. The first two must
# list as many pins as they count.
proc flow::check_setup {text} {
    set lines [split [string trimright $text] \n]
    if {[string trim [lindex $lines 0]] ne "check_setup -verbose"} { error "not a check_setup report" }
    set out [dict create unclocked 0 unconstrained 0 other 0]
    set kind ""
    set expected 0
    set listed 0
    foreach line [lrange $lines 1 end] {
        if {[regexp {^Warning: There (?:is|are) ([0-9]+) (.*)\.$} $line -> count what]} {
            flow::listed $kind $expected $listed
            if {[regexp {^unclocked register/latch pins?$} $what]} {
                set kind unclocked
            } elseif {[regexp {^unconstrained endpoints?$} $what]} {
                set kind unconstrained
            } else {
                set kind other
            }
            dict incr out $kind $count
            set expected $count
            set listed 0
        } elseif {[regexp {^\s+\S} $line] && $kind ne ""} {
            incr listed
        } elseif {[string trim $line] ne ""} {
            error "check_setup line not understood: $line"
        }
    }
    flow::listed $kind $expected $listed
    return $out
}

proc flow::listed {kind expected listed} {
    if {$kind in {unclocked unconstrained} && $listed != $expected} {
        error "check_setup counts $expected $kind pins and lists $listed"
    }
}

# ---- floorplan and clock ----
# Die and core size (um) from the floorplan log: {die_width die_height core_width core_height}
proc flow::floorplan {text} {
    variable number
    set out {}
    foreach {code label} {IFP-0100 die IFP-0101 core} {
        set pattern "$code\\\] \[A-Za-z \]+BBox:\\s*\\(\\s*($number)\\s+($number)\\s*\\)\\s*\\(\\s*($number)\\s+($number)\\s*\\)"
        if {![regexp $pattern $text -> x0 y0 x1 y1]} { error "no $label box in the floorplan log" }
        lappend out [expr {$x1 - $x0}] [expr {$y1 - $y0}]
    }
    return $out
}

# Periods (ps) of the clocks clk and ref_lost in the final constraints, {clk ref_lost}, which
# must also hold both derates and declare the two clocks asynchronous.
proc flow::constraints {text} {
    variable number
    set periods {}
    foreach clock {clk ref_lost} {
        if {![regexp "create_clock -name $clock -period ($number)" $text -> period]} {
            error "no clock $clock in the final constraints"
        }
        lappend periods $period
    }
    foreach {edge factor} {early 0.95 late 1.05} {
        if {![regexp "set_timing_derate -$edge ($number)" $text -> value] || abs($value - $factor) > 1e-6} {
            error "the final constraints lack the $edge derate $factor"
        }
    }
    set groups {set_clock_groups\s+-name\s+\S+\s+-asynchronous\s*\\?\s*-group\s+\[get_clocks \{clk\}\]\s*\\?\s*-group\s+\[get_clocks \{ref_lost\}\]}
    if {![regexp $groups $text]} { error "clk and ref_lost are not asynchronous in the final constraints" }
    return $periods
}

# ---- units ----
proc flow::ns {ps} { return [expr {$ps / 1000.0}] }

# Highest clock (MHz) at which the worst setup path still meets: 1 / (period - slack)
proc flow::fmax_mhz {period_ps slack_ps} {
    set shortest [expr {$period_ps - $slack_ps}]
    if {$shortest <= 0} { error "no positive minimum period ($period_ps ps - $slack_ps ps)" }
    return [expr {1e6 / $shortest}]
}
