# loop.tcl: the loop bench (architecture section 7; reviews F2, F3, F4, F7), on the transistor
# netlist of the corner. At 1.0 GHz, x4:
# 1. the band as the search finds it (architecture 3.1): the smallest code k with D(k) < T - tau,
#    MSB first over four codes, each D(k) measured on the transistor dll at the preset (one
#    reference edge), tau = 35 ps (lockdet's window at the typical corner; the transient replay
#    of the search, with lockdet's own decisions, is the line bench's);
# 2. vc for a line delay of 1.25 T (90 degree lag) and 0.75 T (90 degree lead), from D(vc)
#    measured at three points of that band;
# 3. the whole transistor loop from each start, side by side, PFD released through the tb4 flop,
#    output enabled; 1 ps steps, trap; run until settle + 50 cycles (longer runs if needed).
# Prints, worst of lag and lead: settle_cycles, static_error_ps (tb8(n) - tb0(n+1), mean of the
# last 32 cycles), spur_dbc (clk_out, last 32 cycles), power_mw, lock-detect samples in window,
# and the systematic spacing of tb0..tb8 (no mismatch).
source [file join [file dirname [info script]] lib.tcl]
set started [clock seconds]

set c [nbm::corner [expr {[llength $argv] ? [lindex $argv 0] : "tt"}]]
set vdd [dict get $c vdd]
set T 1e-9
set dir [nbm::rundir loop]
lassign [nbm::setup $dir [dict get $c name]] hdr cells

# 1. band
set tau 35e-12
set r 0
foreach b {3 2 1 0} {
    set t [expr {$r | (1 << $b)}]
    # run long enough for a slow corner: D(8) up to 1.5 ns, 1.2x a code
    set ts [expr {0.5e-9 + 1.5*1.5e-9*pow(1.2, 8 - $t)}]
    set d [lindex [nbm::delay_finish [nbm::delay_start $dir sar_$b $hdr $cells $vdd code [list $t] [list $ts] \
        {-preset 1 -codeparam 1}]] 0]
    puts [format "sar_code%d_d_ps = %.2f" $t [expr {$d*1e12}]]
    if {$d >= $T - $tau} { set r $t }
}
set code [expr {$r + 1}]
if {$code < 1 || $code > 14} { error "the search at 1000 MHz found code $code (a guard band or none)" }
puts "loop_code = $code"

# 2. D(vc) at three points, log D interpolated for 1.25 T and 0.75 T
set vst [nbm::vstart $vdd]
set pts [list [expr {$vst - 0.08}] $vst [expr {$vst + 0.08}]]
set dv [nbm::delay_finish [nbm::delay_start $dir dvc $hdr $cells $vdd vcx $pts {4n 4n 4n} \
    [list -preset 0 -code $code -vc vcx]]]
set lnd {}
foreach d $dv { lappend lnd [expr {log($d)}] }
proc vc_for {target pts lnd} {
    set y [expr {log($target)}]
    # piecewise linear in log D against vc (D falls as vc rises), extrapolated at the ends
    foreach j {0 1} {
        set x0 [lindex $pts $j]; set x1 [lindex $pts [expr {$j+1}]]
        set y0 [lindex $lnd $j]; set y1 [lindex $lnd [expr {$j+1}]]
        if {($y <= $y0 && $y >= $y1) || $j == 1 && $y < $y1 || $j == 0 && $y > $y0} {
            return [expr {$x0 + ($y - $y0)*($x1 - $x0)/($y1 - $y0)}]
        }
    }
    set x0 [lindex $pts 1]; set x1 [lindex $pts 2]; set y0 [lindex $lnd 1]; set y1 [lindex $lnd 2]
    return [expr {$x0 + ($y - $y0)*($x1 - $x0)/($y1 - $y0)}]
}
set starts [dict create lag [vc_for [expr {1.25*$T}] $pts $lnd] lead [vc_for [expr {0.75*$T}] $pts $lnd]]
dict for {k v} $starts { puts [format "vc_start_%s = %.4f" $k $v] }

# 3. the loop runs
proc loop_run {dir hdr cells name vc0 ncyc} {
    global T vdd
    set tstop [expr {0.3e-9 + $ncyc*$T + 0.2e-9}]
    set deck [nbm::dll_deck $dir $name $hdr $cells -period $T -preset 0 -run 1 -en 1 -m4 1 \
        -rqfall 2n -ic $vc0]
    set ctl ".control\ntran 1p $tstop 0 1p\n"
    append ctl "set wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
    append ctl "wrdata $name.dat v(xdll.tb0r) v(xdll.tb0) v(xdll.tb1) v(xdll.tb2) v(xdll.tb3) v(xdll.tb4)"
    append ctl " v(xdll.tb5) v(xdll.tb6) v(xdll.tb7) v(xdll.tb8) v(clk_out) v(early) v(late) v(vc) i(vdd)\n"
    append ctl "echo loop_done = 1\n.endc\n"
    nbm::write $deck [string map [list "*CONTROL*" $ctl] [nbm::slurp $deck]]
    return [nbm::start $deck]
}

source [file join [file dirname [info script]] loopan.tcl]

set ncyc 95
set results {}
set todo [dict keys $starts]
set longer 0
while {[llength $todo]} {
    set handles {}
    foreach k $todo { lappend handles $k [loop_run $dir $hdr $cells loop_$k [dict get $starts $k] $ncyc] }
    set again {}
    foreach {k h} $handles {
        nbm::finish $h {loop_done}
        set r [analyse [file join $dir loop_$k.dat] $ncyc]
        if {[dict get $r settle] + 50 > [dict get $r cycles]} {
            if {$ncyc >= 300} { error "loop_$k: not settled with 50 cycles to spare in $ncyc cycles" }
            lappend again $k
            set longer [expr {min(300, max($longer, [dict get $r settle] + 60))}]
        } else {
            dict set results $k $r
        }
    }
    set todo $again
    set ncyc [expr {max($longer, $ncyc + 1)}]
}

set settle 0; set static 0; set spur -1e9; set power 0; set inwin 1e9; set spacing 0
dict for {k r} $results {
    puts [format "settle_cycles_%s = %d" $k [dict get $r settle]]
    puts [format "static_error_%s_ps = %.3f" $k [expr {[dict get $r static]*1e12}]]
    puts [format "spur_%s_dbc = %.2f" $k [dict get $r spur]]
    puts [format "lockdet_in_window_%s = %d" $k [dict get $r inwin]]
    puts [format "lockdet_samples_%s = %d" $k [dict get $r samples]]
    set settle [expr {max($settle, [dict get $r settle])}]
    set static [expr {max($static, abs([dict get $r static]))}]
    set spur [expr {max($spur, [dict get $r spur])}]
    set power [expr {max($power, [dict get $r power])}]
    set inwin [expr {min($inwin, [dict get $r inwin])}]
    set spacing [expr {max($spacing, [dict get $r spacing])}]
}
puts "settle_cycles = $settle"
puts [format "static_error_ps = %.3f" [expr {$static*1e12}]]
puts [format "spur_dbc = %.2f" $spur]
puts [format "power_mw = %.4f" $power]
puts "lockdet_in_window = $inwin"
puts [format "spacing_systematic_ps = %.3f" [expr {$spacing*1e12}]]
# wall time of this bench, for the cost table (review F7)
puts "runtime_s = [expr {[clock seconds] - $started}]"
