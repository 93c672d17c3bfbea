# plots.tcl  PNG plots of the datasheet, drawn by gnuplot
# ==============================================================================
# The PNGs under doc/plots are generated files, and this script is their generator.
source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] loopan.tcl]
cd $nbm::root

# ---- sections and their sources ----
# Arguments are sections, each optionally followed by its source, and no argument draws every
# section. lock reads DIR/loop_lag.dat, its deck and the fit of the same run (make sim leaves
# run/loop/tt, a sign-off run its loop folder at tt), tuning DIR/line_CORNER.log of the five corners, noise DIR/phase_noise.txt as
# scripts/noise.tcl writes it, coldstart a stored fit (model/fit_CORNER.spice).
set src [dict create lock run/loop/tt coldstart model/fit_tt.spice tuning run noise run/noise/tt]
set what {}
set given {}
foreach word $argv {
    if {[dict exists $src $word]} {
        lappend what $word
    } elseif {[llength $what] && [lindex $what end] ni $given} {
        dict set src [lindex $what end] $word
        lappend given [lindex $what end]
    } else {
        error "plots: '$word' is neither a section ([dict keys $src]) nor a section's source"
    }
}
if {![llength $what]} { set what [dict keys $src] }
file mkdir doc/plots run/plots

# ---- lock transient: transistors and model ----
# The model runs from the transistor run's own start, read back from its deck: band, trim, vc,
# reference and PFD release. It runs at a 0.5 ps step, as the loop bench's behavioural runs.
if {"lock" in $what} {
    source [file join $nbm::root scripts modellib.tcl]
    set vdd [dict get [nbm::corner tt] vdd]
    set loopdir [dict get $src lock]
    set dat [file join $loopdir loop_lag.dat]
    set deck [file join $loopdir loop_lag.sp]
    set fit [file normalize [file join $loopdir fit.spice]]
    foreach path [list $dat $deck $fit] {
        if {![file exists $path]} { error "$path is missing: run make sim first" }
    }

    # phase error tb8(n) - tb0(n+1) and vc at tb0(n), one line a cycle
    proc lock_series {path t0 t8 vcdata vccolumn T} {
        set j 0
        set vcs {}
        foreach row $vcdata {
            if {$j < [llength $t0] && [lindex $row 0] >= [lindex $t0 $j]} { lappend vcs [lindex $row $vccolumn]; incr j }
        }
        set out [open $path w]
        for {set i 0} {$i < [llength $t8] && $i + 1 < [llength $t0] && $i < [llength $vcs]} {incr i} {
            set e [expr {[lindex $t8 $i] - [lindex $t0 [expr {$i + 1}]]}]
            if {abs($e) >= $T/2} { close $out; error "$path: tb8 edge $i lies [expr {$e*1e12}] ps from tb0 edge [expr {$i + 1}]" }
            puts $out "[expr {$i + 1}] [expr {$e*1e12}] [lindex $vcs $i]"
        }
        close $out
        if {$i < 10} { error "$path: only $i cycles" }
        return $i
    }

    # transistors
    set start [nbm::readback $deck]
    set text [nbm::slurp $deck]
    if {![regexp -line {^vsrc refsrc 0 pulse\(\S+ \S+ (\S+) } $text -> delay]} { error "$deck: no reference pulse" }
    if {![regexp -line {^vrq rq 0 pwl\(0 \{vdd\} (\S+) } $text -> release]} { error "$deck: no PFD release on rq" }
    if {![regexp -line {^tran \S+ (\S+) } $text -> tstop]} { error "$deck: no transient" }
    foreach key {code trim vc_start period_ps} {
        if {![dict exists $start $key]} { error "$deck: no $key read back" }
    }
    set T [expr {[dict get $start period_ps]*1e-12}]
    set w [loopan::read $dat {v(xdll.tb0) v(xdll.tb8) v(vc)}]
    set columns [dict get $w columns]
    set rows [dict get $w data]
    set t0 [loopan::crossings $rows [dict get $columns v(xdll.tb0)] [expr {$vdd/2}] 1]
    set t8 [loopan::crossings $rows [dict get $columns v(xdll.tb8)] [expr {$vdd/2}] 1]
    set cycles [lock_series run/plots/lock_lag.txt $t0 $t8 $rows [dict get $columns v(vc)] $T]

    # model on the run's own fit
    set mdir [nbm::rundir plots/lock_model]
    lassign [nbm::setup $mdir tt] hdr cells
    set mdeck [nbm::model_deck $mdir settle_model $hdr $fit -period $T -delay $delay -tstep 0.5p -tstop $tstop \
        -logic fixed -code [dict get $start code] -trim [dict get $start trim] -preset 0 -run 1 -rq 1 \
        -rqfall $release -en 1 -m4 1 -ic [dict get $start vc_start]]
    set mtext [nbm::slurp $mdeck]
    set at [string first "eprvcd " $mtext]
    if {$at < 0} { error "$mdeck: no eprvcd line" }
    nbm::write $mdeck "[string range $mtext 0 $at-1]set wr_singlescale\nset wr_vecnames\nwrdata settle_model_vc.dat v(vc)\n[string range $mtext $at end]"
    set events [dict get [nbm::model_run $mdeck] events]
    set w [loopan::read [file join $mdir settle_model_vc.dat] {v(vc)}]
    set mcycles [lock_series run/plots/lock_model.txt [nbm::model_edges [dict get $events xdll.tb0]] \
        [nbm::model_edges [dict get $events xdll.tb8]] [dict get $w data] [dict get [dict get $w columns] v(vc)] $T]
    puts "lock: $cycles cycles of the transistors, $mcycles of the model, band [dict get $start code],\
        trim [dict get $start trim], vc from [dict get $start vc_start] V, PFD released at $release"

    set title "Lock transient from a 90 degree lag, tt, 1.0 GHz in, x4, band [dict get $start code] (scripts/plots.tcl)"
    set g [open run/plots/lock.gp w]
    puts $g "set terminal pngcairo size 640,420 font ',9' noenhanced
set output 'doc/plots/lock_transient_tt.png'
set multiplot layout 2,1 title '$title'
set ylabel 'tb8(n) - tb0(n+1) / ps'
set grid
set key top right
plot 'run/plots/lock_lag.txt' u 1:2 w lp pt 7 ps 0.4 lc rgb '#000000' t 'transistors (loop bench)', \\
     'run/plots/lock_model.txt' u 1:2 w lp pt 6 ps 0.4 lc rgb '#c0392b' t 'model (fitted in the same run)'
set xlabel 'reference cycle n'
set ylabel 'vc at tb0(n) / V'
set key bottom right
plot 'run/plots/lock_lag.txt' u 1:3 w l lc rgb '#000000' t 'transistors (loop bench)', \\
     'run/plots/lock_model.txt' u 1:3 w l lc rgb '#c0392b' t 'model (fitted in the same run)'
unset multiplot"
    close $g
    exec gnuplot run/plots/lock.gp
    puts "wrote doc/plots/lock_transient_tt.png"
}

# ---- cold start of the behavioural model ----
# The cold start of scripts/quick.tcl on a stored fit (model/fit_CORNER.spice): the sequencer's
# state and code, and vc, against the reference cycle from the reset release.
if {"coldstart" in $what} {
    source [file join $nbm::root scripts quick.tcl]
    set fit [file normalize [dict get $src coldstart]]
    if {![regexp {fit_(\w+)\.spice$} $fit -> corner]} { error "coldstart: $fit is not named fit_CORNER.spice" }
    set T 1e-9
    set cdir [nbm::rundir plots/coldstart]
    lassign [nbm::setup $cdir $corner] hdr cells
    set run [nbm::coldstart $cdir coldstart $hdr $fit $T]
    set sequence [nbm::coldstart_sequence [dict get $run events] $T]
    if {[dict get $sequence lock] eq ""} { error "coldstart: no lock on $fit" }
    set lock [dict get $sequence lock]
    set end [expr {([dict get $run t_end] - $nbm::quick::release)/$T}]

    set out [open run/plots/coldstart_steps.txt w]
    foreach row [dict get $sequence rows] { puts $out [join $row] }
    puts $out "$end [join [lrange [lindex [dict get $sequence rows] end] 1 end]]"
    close $out
    set w [loopan::read [file join $cdir coldstart_vc.dat] {time v(vc)}]
    set out [open run/plots/coldstart_vc.txt w]
    foreach row [dict get $w data] {
        lassign $row t vc
        if {$t >= $nbm::quick::release} { puts $out "[expr {($t - $nbm::quick::release)/$T}] $vc" }
    }
    close $out

    set tics [join [lmap s {0 1 2 3 4 5} {format "'%s' %d" [lindex $nbm::quick::states $s] $s}] ", "]
    set png doc/plots/coldstart_$corner.png
    set g [open run/plots/coldstart.gp w]
    puts $g "set terminal pngcairo size 640,420 font ',9' noenhanced
set output '$png'
set multiplot layout 2,1 title 'Cold start, $corner, 1.0 GHz in, x4 (behavioural model, stored fit of $corner; scripts/plots.tcl)'
set grid
set xrange \[0:[expr {ceil($end/10.0)*10}]\]
set arrow 1 from $lock, graph 0 to $lock, graph 1 nohead lc rgb '#148f77' lw 1.5
set label 1 'locked' at $lock, graph 0.9 right offset -0.5,0 tc rgb '#148f77'
set ytics ($tics)
set yrange \[-0.5:5.5\]
set ylabel 'state'
set y2tics 0,4,16
set y2range \[-1.5:16.5\]
set y2label 'code'
set key top left
plot 'run/plots/coldstart_steps.txt' u 1:2 w steps lw 1.5 lc rgb '#000000' t 'state', \\
     '' u 1:3 axes x1y2 w steps lw 1.5 lc rgb '#2471a3' t 'code'
unset y2tics
unset y2label
set ytics auto
set autoscale y
set xlabel 'reference cycle from the reset release'
set ylabel 'vc / V'
set key bottom right
plot 'run/plots/coldstart_vc.txt' u 1:2 w l lc rgb '#c0392b' t 'vc'
unset multiplot"
    close $g
    exec gnuplot run/plots/coldstart.gp
    puts [format "coldstart: band %d, trim %d, locked at cycle %.1f" [dict get $sequence band] [dict get $sequence trim] $lock]
    puts "wrote $png"
}

# ---- tuning curves at the five corners ----
if {"tuning" in $what} {
    source [file join $nbm::root scripts linean.tcl]
    set dir [dict get $src tuning]
    set corners {tt ss_hot ss_cold ff_hot ff_cold}
    set columns {}
    foreach c $corners {
        set log [file join $dir line_$c.log]
        if {![file exists $log]} { error "$log is missing: run tclsh scripts/line.tcl $c > $log" }
        set table {}
        set complete 0
        foreach line [split [nbm::slurp $log] \n] {
            if {[regexp {^d_code(\d+)_ps = (\S+)$} $line -> k d]} {
                if {[dict exists $table $k]} { error "$log: d_code${k}_ps twice" }
                if {![string is double -strict $d]} { error "$log: d_code${k}_ps = '$d' is not a number" }
                dict set table $k $d
            } elseif {[regexp {^runtime_s = \d+$} $line]} {
                set complete 1
            }
        }
        if {!$complete} { error "$log: no runtime_s, the line bench did not finish" }
        set delays {}
        for {set k 0} {$k < 16} {incr k} {
            if {![dict exists $table $k]} { error "$log: no d_code${k}_ps" }
            lappend delays [dict get $table $k]
        }
        linean::check_table [lmap d $delays {expr {$d*1e-12}}]
        lappend columns $delays
    }
    set out [open run/plots/tuning.txt w]
    puts $out "# code D(k)/ps at [join $corners {, }]"
    for {set k 0} {$k < 16} {incr k} {
        puts $out [join [concat $k [lmap column $columns {lindex $column $k}]]]
    }
    close $out

    # window of each reference: 0.67 T to T
    set windows {}
    set i 1
    foreach {mhz color} {600 '#fdd9b5' 1000 '#cfe8cf' 1200 '#cddcf5'} {
        set t [expr {1e6/$mhz}]
        append windows "set object $i rect from graph 0, first [expr {0.67*$t}] to graph 1, first $t fc rgb $color fs transparent solid 0.55 noborder behind\n"
        incr i
    }
    append windows "set label 1 '600 MHz window' at graph 0.02, first 1360\n"
    append windows "set label 2 '1000 MHz window' at graph 0.02, first 910\n"
    append windows "set label 3 '1200 MHz window' at graph 0.02, first 610\n"
    set curves {}
    set i 2
    foreach c $corners color {'#000000' '#c0392b' '#2471a3' '#d68910' '#148f77'} {
        lappend curves "'run/plots/tuning.txt' u 1:$i w lp lc rgb $color pt 7 ps 0.5 t '$c'"
        incr i
    }
    set g [open run/plots/tuning.gp w]
    puts $g "set terminal pngcairo size 640,420 font ',9' noenhanced
set output 'doc/plots/tuning.png'
set title 'Line delay at the preset against the band code, five corners (line bench; scripts/plots.tcl)'
set xlabel 'band code k'
set ylabel 'D(k) / ps'
set logscale y
set yrange \[150:6000\]
set xrange \[-0.5:15.5\]
set xtics 1
set grid
set key top right box opaque
$windows
plot [join $curves {, }]"
    close $g
    exec gnuplot run/plots/tuning.gp
    puts "wrote doc/plots/tuning.png"
}

# ---- phase noise by source ----
if {"noise" in $what} {
    source [file join $nbm::root scripts noise.tcl]
    set path [file join [dict get $src noise] phase_noise.txt]
    if {![file exists $path]} { error "$path is missing: run tclsh scripts/noise.tcl tt" }
    set facts [nbm::noise::read_spectra $path]
    set corner [dict get $facts corner]
    set png doc/plots/phase_noise_$corner.png
    set carrier [format %.1f [expr {[dict get $facts carrier_hz]*1e-9}]]
    set curves {}
    set i 2
    foreach s $nbm::noise::sources color {'#c0392b' '#2471a3' '#d68910' '#7d3c98' '#148f77' '#a04000' '#5d6d7e' '#b7950b'} {
        set rms [format %.3f [dict get $facts rms_${s}_ps]]
        lappend curves "'$path' u (\$1/1e6):$i w l lw 1.5 lc rgb $color t '$s, $rms ps'"
        incr i
    }
    set rms [format %.3f [dict get $facts rms_total_ps]]
    lappend curves "'$path' u (\$1/1e6):$i w l lw 2.5 lc rgb '#000000' t 'sum, $rms ps'"
    set g [open run/plots/noise.gp w]
    puts $g "set terminal pngcairo size 720,440 font ',9' noenhanced
set output '$png'
set title \"Phase noise by source at $carrier GHz out, $corner, x4 (scripts/noise.tcl, scripts/plots.tcl)\\nan estimate from .noise and delay sensitivities, not a transient noise run\"
set xlabel 'offset / MHz'
set ylabel 'L(f) / dBc/Hz'
set logscale x
set xrange \[0.01:100\]
stats '$path' u $i nooutput
set yrange \[10*floor(STATS_min/10) - 40 : 10*ceil(STATS_max/10) + 5\]
set grid xtics mxtics ytics
set key outside right top title 'rms, 10 kHz-100 MHz' box
plot [join $curves {, }]"
    close $g
    exec gnuplot run/plots/noise.gp
    puts "wrote $png"
}
