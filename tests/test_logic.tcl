# test_logic.tcl  Logic bench against slips of the sequencer
# ==============================================================================
set here [file dirname [file normalize [info script]]]
source [file join $here testlib.tcl]
set root    [file dirname $here]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] test_logic_[pid]]

# ---- copies ----
# Every patch goes on a copy of rtl/, tb/ and the bench script in a scratch
# folder, so the product files are never patched.
proc fresh_copy {name} {
    set copy [file join $::scratch $name]
    file delete -force $copy
    file mkdir [file join $copy scripts]
    file copy [file join $::root rtl] [file join $copy rtl]
    file copy [file join $::root tb] [file join $copy tb]
    file copy [file join $::root scripts logic.tcl] [file join $copy scripts logic.tcl]
    return $copy
}

proc edit_copy {copy path old new} {
    set file [file join $copy $path]
    set channel [open $file]
    set text [read $channel]
    close $channel
    if {[string first $old $text] < 0} { error "$path holds no '$old'" }
    set channel [open $file w]
    puts -nonewline $channel [string map [list $old $new] $text]
    close $channel
}

# The bench's output on a copy, or "" when it ended without its count
proc run_bench {copy} {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) [file join $copy run]
    set status [catch {exec tclsh [file join $copy scripts logic.tcl] 2>@1} output]
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
    if {$status || ![regexp -line {^failures = [0-9]+$} $output]} { return "" }
    return $output
}

proc failures {output} {
    if {![regexp -line {^failures = ([0-9]+)$} $output -> count]} { return "" }
    return $count
}

# ---- unpatched sources ----
set output [run_bench [fresh_copy unpatched]]
check unpatched_runs     [expr {$output ne ""}]
check unpatched_passes   [expr {[failures $output] eq "0"}] "failures = [failures $output]"
set edges [regexp -all -line {^INFO band_edge_[0-9.]+: cold start after} $output]
check unpatched_band_edges_lock [expr {$edges == 9}] "$edges of 9 band-edge locks"

# ---- slips ----
# A slip is caught when the bench runs to its count and the count is not zero.
set slips [lsort [glob -nocomplain -directory [file join $here slips] *.patch]]
check slips_present [expr {[llength $slips] == 5}] "[llength $slips] patches"
foreach patch [concat $slips [list [file join $here faults logic_settle_short.patch]]] {
    set name [file rootname [file tail $patch]]
    set copy [fresh_copy $name]
    if {![apply_patch $copy $patch]} {
        check "${name}_applies" 0 "patch -p1 did not apply cleanly"
        continue
    }
    set count [failures [run_bench $copy]]
    check "${name}_caught" [expr {$count ne "" && $count > 0}] "failures = $count"
}

# ---- broken inputs ----
set copy [fresh_copy applied_twice]
set patch [file join $here slips lock_samples_14.patch]
check patch_twice_refused [expr {[apply_patch $copy $patch] && ![apply_patch $copy $patch]}]

set copy [fresh_copy missing_model]
file delete [file join $copy tb analog_model.sv]
check missing_source_fails [expr {[run_bench $copy] eq ""}]

set copy [fresh_copy garbled_count]
edit_copy $copy tb/dll_ctrl_tb.sv {"failures = %0d"} {"failures: %0d"}
check garbled_count_fails [expr {[run_bench $copy] eq ""}]

set copy [fresh_copy short_run]
edit_copy $copy tb/dll_ctrl_tb.sv {RUN_LIMIT   = 60.0e6;} {RUN_LIMIT   = 1.0e6; }
set count [failures [run_bench $copy]]
check bench_limit_counts [expr {$count ne "" && $count > 0}] "failures = $count"

file delete -force $scratch
finish test_logic
