# plots.tcl [lock [DIR]] [tuning [LOG]]: small PNG plots for the docs, drawn by gnuplot.
#   lock    doc/plots/lock_transient_tt.png: phase error tb8(n) - tb0(n+1) and vc against the
#           reference cycle, from DIR/loop_lag.dat (default run/loop, as
#           make sim leaves it; or a sign-off run's loop folder at tt)
#   tuning  doc/plots/tuning_tt.png: D(k)/T at the preset for 600, 1000, 1200 MHz against the
#           band code, from the line bench's printed figures LOG (default run/line.log; or a
#           sign-off run's command.log of the line bench at tt)
# The PNGs are generated files: this script is their generator.
source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] loopan.tcl]
cd $nbm::root
set what [expr {[llength $argv] ? $argv : {lock tuning}}]
set src [dict create lock run/loop tuning run/line.log]
foreach {k v} $what { if {$k in {lock tuning} && $v ne "" && $v ni {lock tuning}} { dict set src $k $v } }
file mkdir doc/plots run/plots

if {"lock" in $what} {
    set vdd [dict get [nbm::corner tt] vdd]
    set series {}
    foreach k {lag} {
        set dat [file join [dict get $src lock] loop_$k.dat]
        if {![file exists $dat]} { error "$dat is missing: run make sim first" }
        set w [loopan::read $dat {v(xdll.tb0) v(xdll.tb8) v(vc)}]
        set columns [dict get $w columns]
        set rows [dict get $w data]
        set t0 [loopan::crossings $rows [dict get $columns v(xdll.tb0)] [expr {$vdd/2}] 1]
        set t8 [loopan::crossings $rows [dict get $columns v(xdll.tb8)] [expr {$vdd/2}] 1]
        set out [open run/plots/lock_$k.txt w]
        # vc sampled at each tb0 edge
        set cv [dict get $columns v(vc)]
        set j 0; set vcs {}
        foreach row $rows {
            if {$j < [llength $t0] && [lindex $row 0] >= [lindex $t0 $j]} { lappend vcs [lindex $row $cv]; incr j }
        }
        for {set i 0} {$i < [llength $t8] && $i + 1 < [llength $t0]} {incr i} {
            puts $out "[expr {$i+1}] [expr {([lindex $t8 $i] - [lindex $t0 [expr {$i+1}]])*1e12}] [lindex $vcs $i]"
        }
        close $out
    }
    set g [open run/plots/lock.gp w]
    puts $g "set terminal pngcairo size 640,420 font ',9'
set output 'doc/plots/lock_transient_tt.png'
set multiplot layout 2,1 title 'Lock transient, tt, 1.0 GHz in, x4 (loop bench; scripts/plots.tcl)'
set ylabel 'tb8(n) - tb0(n+1) / ps'
set grid
plot 'run/plots/lock_lag.txt' u 1:2 w l t 'from 90 deg lag'
set xlabel 'reference cycle n'
set ylabel 'vc / V'
plot 'run/plots/lock_lag.txt' u 1:3 w l t 'lag'
unset multiplot"
    close $g
    exec gnuplot run/plots/lock.gp
    puts "wrote doc/plots/lock_transient_tt.png"
}

if {"tuning" in $what} {
    set log [dict get $src tuning]
    if {![file exists $log]} { error "$log is missing: run tclsh scripts/line.tcl tt > run/line.log" }
    set out [open run/plots/tuning.txt w]
    foreach line [split [nbm::slurp $log] \n] {
        if {[regexp {^d_code(\d+)_ps = ([-0-9.eE+]+)} $line -> k d]} {
            puts $out "$k [expr {$d/1666.67}] [expr {$d/1000.0}] [expr {$d/833.33}]"
        }
    }
    close $out
    set g [open run/plots/tuning.gp w]
    puts $g "set terminal pngcairo size 640,360 font ',9'
set output 'doc/plots/tuning_tt.png'
set title 'Line delay at the preset against the band code, tt (line bench; scripts/plots.tcl)'
set xlabel 'band code k'
set ylabel 'D(k) / T'
set logscale y
set grid
set xrange \[0:15\]
set object 1 rect from 0,0.67 to 15,1.0 fc rgb '#ddeeff' fs solid 0.5 behind
plot 'run/plots/tuning.txt' u 1:2 w lp t '600 MHz', '' u 1:3 w lp t '1000 MHz', '' u 1:4 w lp t '1200 MHz'"
    close $g
    exec gnuplot run/plots/tuning.gp
    puts "wrote doc/plots/tuning_tt.png"
}
