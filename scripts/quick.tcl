# quick.tcl  Behavioural model cold start on a stored fit
# ==============================================================================
# tclsh scripts/quick.tcl [CORNER]   (tt by default; the fit is model/fit_CORNER.spice)

if {[info commands nbm::model_deck] eq ""} {
    source [file join [file dirname [info script]] modellib.tcl]
}

namespace eval nbm::quick {
    variable states {RESET SEARCH CHECK TRIM FINE LOCKED FAILED}
    variable state_bits {q_state0 q_state1 q_state2}
    variable code_bits {q_code0 q_code1 q_code2 q_code3}
    variable trim_bits {q_trim0 q_trim1 q_trim2}
    # reset release, as in the model bench
    variable release 2e-9
}

# ---- run ----
# The model bench's cold start at reference period T, x4: the RTL in Icarus through d_cosim, an
# 8 ps step, stopped when locked or search_failed rises. The deck also writes vc against time
# to NAME_vc.dat for the plot. Returns the run's values with its events.
proc nbm::coldstart {dir name hdr fit T} {
    set vvp [nbm::model_compile $dir]
    set deck [nbm::model_deck $dir $name $hdr $fit -logic rtl -vvp $vvp -rst_release $nbm::quick::release \
        -tstep 8p -period $T -mode 1 -stop_on {locked failed} -tstop [expr {$nbm::quick::release + 320*$T}]]
    set text [nbm::slurp $deck]
    set at [string first "eprvcd " $text]
    if {$at < 0} { error "coldstart: no eprvcd line in $deck" }
    set write "set wr_singlescale\nset wr_vecnames\nwrdata ${name}_vc.dat v(vc)\n"
    nbm::write $deck "[string range $text 0 $at-1]$write[string range $text $at end]"
    return [nbm::model_run $deck]
}

# ---- sequence ----
# The sequencer's steps read from a cold start's events, times in reference cycles after the
# reset release. Returns a dict:
#   rows     {cycle state code trim} at every change of state, code or trim
#   trials   {cycle code slow} of each search bit, MSB first (slow: the trial's bit is kept)
#   band, trim, lock (cycle at which locked rises, or ""), failed (search_failed rose)
proc nbm::coldstart_sequence {events T} {
    variable ::nbm::quick::state_bits
    variable ::nbm::quick::code_bits
    variable ::nbm::quick::trim_bits
    variable ::nbm::quick::release
    foreach node [concat $state_bits $code_bits $trim_bits q_locked q_search_failed] {
        if {![dict exists $events $node]} { error "cold start: no events of $node" }
        if {[llength [dict get $events $node]] < 2} { error "cold start: $node has no value" }
    }

    set times {}
    foreach node [concat $state_bits $code_bits $trim_bits] {
        foreach {t v} [dict get $events $node] {
            if {![string is double -strict $t] || $v ni {0 1}} { error "cold start: $node holds '$t $v'" }
            lappend times $t
        }
    }
    # rows from the reset release on, the first one at the release itself
    set rows {}
    set last {}
    foreach t [lsort -real -unique [concat $release $times]] {
        if {$t < $release} { continue }
        set now [list [nbm::model_bus $events $state_bits $t] [nbm::model_bus $events $code_bits $t] \
            [nbm::model_bus $events $trim_bits $t]]
        if {$now ne $last} {
            lappend rows [list [expr {($t - $release)/$T}] {*}$now]
            set last $now
        }
    }

    # search trials of the last search: the codes applied in SEARCH, then the code that enters CHECK
    set trials {}
    set checked ""
    foreach row $rows {
        lassign $row cycle state code
        if {$state == 0} { set trials {}; set checked "" }
        if {$state == 1 && [lindex $trials end 1] ne $code} { lappend trials [list $cycle $code] }
        if {$state == 2 && $checked eq ""} { set checked $code }
    }
    set decided {}
    if {[llength $trials] == 4 && $checked ne ""} {
        set bit 3
        foreach trial $trials next [concat [lrange $trials 1 end] [list [list "" $checked]]] {
            lassign $trial cycle code
            set result [lindex $next 1]
            if {$bit > 0} { set result [expr {$result & ~(1 << ($bit - 1))}] }
            lappend decided [list $cycle $code [expr {$result == $code}]]
            incr bit -1
        }
    }

    set lock [nbm::model_cycles_to [dict get $events q_locked] $release $T]
    set failed [expr {[llength [nbm::model_edges [dict get $events q_search_failed]]] > 0}]
    lassign [lindex $rows end] - - band trim
    return [dict create rows $rows trials $decided band $band trim $trim lock $lock failed $failed]
}

# ---- printout ----
proc nbm::coldstart_print {sequence d_end T} {
    variable ::nbm::quick::states
    set trials [dict get $sequence trials]
    set bit 3
    set previous ""
    foreach row [dict get $sequence rows] {
        lassign $row cycle state code trim
        set name [lindex $states $state]
        switch -- $name {
            RESET   { set what [expr {$previous eq "" ? "reset released" : "restart"}]; set bit 3 }
            SEARCH  { set what "trial of search bit $bit"; incr bit -1 }
            CHECK   { set what [expr {$previous eq "SEARCH" ? "the code below the band" : "the band"}] }
            TRIM    { set what "trim loaded" }
            FINE    { set what "fine loop released" }
            LOCKED  { set what "locked rises" }
            default { set what "search_failed rises" }
        }
        puts [format "cycle %6.1f  %-7s code %2d  trim %d  %s" $cycle $name $code $trim $what]
        set previous $name
    }

    set bit 3
    set result 0
    foreach trial $trials {
        lassign $trial at trial_code slow
        if {$slow} { set result $trial_code }
        puts [format "search bit %d: trial code %2d at cycle %6.1f, %s, code after the bit %2d" $bit $trial_code $at \
            [expr {$slow ? "slow (bit kept)" : "fast (bit cleared)"}] $result]
        incr bit -1
    }
    if {[dict get $sequence lock] ne ""} {
        puts [format "locked rises at cycle %.1f" [dict get $sequence lock]]
        puts [format "band %d, trim %d, D/T at lock %.4f" [dict get $sequence band] [dict get $sequence trim] \
            [expr {$d_end/$T}]]
    }
}

# ---- main ----
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set started [clock milliseconds]
    lassign [nbm::bench $argv quick] corner name vdd dir hdr cells
    set fit [file join $nbm::root model fit_$name.spice]
    if {![file exists $fit]} { error "quick: $fit is missing" }
    set T 1e-9
    puts "quick: behavioural model cold start, $name, 1.0 GHz in, x4, stored fit [file tail $fit], run folder run/quick"
    set run [nbm::coldstart $dir coldstart $hdr $fit $T]
    set sequence [nbm::coldstart_sequence [dict get $run events] $T]
    nbm::coldstart_print $sequence [dict get $run d_end] $T
    puts [format "quick: %.1f s" [expr {([clock milliseconds] - $started)/1000.0}]]
    if {[dict get $sequence failed]} { puts "quick: search_failed rose"; exit 1 }
    if {[dict get $sequence lock] eq ""} { puts "quick: no lock within 320 cycles"; exit 1 }
    if {[llength [dict get $sequence trials]] != 4} { puts "quick: the search did not run four bits"; exit 1 }
}
