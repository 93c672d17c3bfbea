# test_quick.tcl  Known-answer tests of the cold-start sequence and run progress
# ==============================================================================
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts quick.tcl]

source [file join $here testlib.tcl]

# ---- a cold start at 1.0 GHz: band 9, trim 2, locked at cycle 200 ----
# Events of a bus from {t value ...} steps, bit 0 first.
proc bus_events {names steps} {
    set events {}
    set b 0
    foreach name $names {
        set list {}
        foreach {t v} $steps { lappend list $t [expr {($v >> $b) & 1}] }
        dict set events $name $list
        incr b
    }
    return $events
}

# search: trial 8 slow, then 12, 10 and 9 fast; check on 8 and 9
set T 1e-9
set events [dict merge \
    [bus_events {q_state0 q_state1 q_state2} [list 0 0 20e-9 1 116e-9 2 156e-9 3 160e-9 4 202e-9 5]] \
    [bus_events {q_code0 q_code1 q_code2 q_code3} [list 0 0 1e-9 8 44e-9 12 68e-9 10 92e-9 9 116e-9 8 132e-9 9]] \
    [bus_events {q_trim0 q_trim1 q_trim2} [list 0 0 1e-9 2]] \
    [dict create q_locked {0 0 202e-9 1} q_search_failed {0 0}]]
set s [nbm::coldstart_sequence $events $T]
check sequence_lock_cycle [near [dict get $s lock] 200.0 1e-9] [dict get $s lock]
check sequence_band [expr {[dict get $s band] == 9}] [dict get $s band]
check sequence_trim [expr {[dict get $s trim] == 2}] [dict get $s trim]
check sequence_not_failed [expr {[dict get $s failed] == 0}]
set trials [dict get $s trials]
check sequence_trial_codes [expr {[lmap x $trials {lindex $x 1}] eq {8 12 10 9}}] $trials
check sequence_trial_decisions [expr {[lmap x $trials {lindex $x 2}] eq {1 0 0 0}}] $trials
check sequence_trial_cycle [near [lindex $trials 1 0] 42.0 1e-9] [lindex $trials 1]
set rows [dict get $s rows]
check sequence_first_row [expr {[lrange [lindex $rows 0] 1 end] eq {0 8 2}}] [lindex $rows 0]
check sequence_states [expr {[lmap r $rows {lindex $r 1}] eq {0 1 1 1 1 2 2 3 4 5}}] $rows
check sequence_fine_cycle [near [lindex $rows 8 0] 158.0 1e-9] [lindex $rows 8]

# the other decisions: trial 8 fast, then 4, 6 and 7 slow; check on 7 and 8
set slow [dict merge $events [bus_events {q_code0 q_code1 q_code2 q_code3} \
    [list 0 0 1e-9 8 44e-9 4 68e-9 6 92e-9 7 116e-9 7 132e-9 8]]]
set trials [dict get [nbm::coldstart_sequence $slow $T] trials]
check sequence_decisions_reversed [expr {[lmap x $trials {lindex $x 2}] eq {0 1 1 1}}] $trials

# no lock, a failed search, missing and garbled inputs
set none [dict merge $events [dict create q_locked {0 0}]]
check sequence_no_lock [expr {[dict get [nbm::coldstart_sequence $none $T] lock] eq ""}]
set search_failed [dict merge $events [dict create q_search_failed {0 0 150e-9 1}]]
check sequence_failed [expr {[dict get [nbm::coldstart_sequence $search_failed $T] failed] == 1}]
check sequence_missing_bit [fails {nbm::coldstart_sequence [dict remove $events q_state2] $T}]
check sequence_empty_bit [fails {nbm::coldstart_sequence [dict replace $events q_code3 {}] $T}]
check sequence_unknown_value [fails {nbm::coldstart_sequence [dict replace $events q_trim1 {0 0 5e-9 x}] $T}]

# ---- progress of a running deck ----
set dir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] test_quick_[pid]]
file mkdir $dir
proc write_binary {path text} {
    set f [open $path w]
    fconfigure $f -translation binary
    puts -nonewline $f $text
    close $f
}
set now [clock seconds]

# one transient: the last whole value counts, a value cut short at the end does not
nbm::write [file join $dir one.sp] "* one\n.control\ntran 1p 4.45e-08 0 2p\n.endc\n.end\n"
write_binary [file join $dir one.log] "Initial Transient Solution\n Reference value :  3.20000e-08\r Reference value :  1.20000e-08\r Reference value :  2.4"
set line [nbm::progress_line [file join $dir one.log] $now]
check progress_one [string match "one: 12.0 of 44.5 ns simulated (*" $line] $line

# two transients, the first ended: the second's value against its own stop
nbm::write [file join $dir two.sp] "* two\n.control\ntran 1p 2n 0 4p\nmeas tran x find v(a) at=1n\ntran 1p 3n 0 4p\n.endc\n.end\n"
write_binary [file join $dir two.log] " Reference value :  1.90000e-09\rNo. of Data Rows : 500\n Reference value :  4.00000e-10\r"
set line [nbm::progress_line [file join $dir two.log] $now]
check progress_second_transient [string match "two: transient 2 of 2, 0.4 of 3.0 ns simulated (*" $line] $line

# the second transient not yet under way
write_binary [file join $dir two.log] " Reference value :  1.90000e-09\rNo. of Data Rows : 500\n"
set line [nbm::progress_line [file join $dir two.log] $now]
check progress_between [string match "two: running, no simulated time yet (*" $line] $line

# before the first value, and a missing log
write_binary [file join $dir one.log] "Initial Transient Solution\n"
set line [nbm::progress_line [file join $dir one.log] $now]
check progress_no_value [string match "one: running, no simulated time yet (*" $line] $line
check progress_missing_log [fails {nbm::progress_line [file join $dir absent.log] $now}]
file delete -force $dir

finish quick
