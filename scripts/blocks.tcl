# blocks.tcl  Blocks bench: combiner, spacing, div4, refmon, bias
# ==============================================================================
source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] blocksan.tcl]
source [file join [file dirname [info script]] fit.tcl]
set started [clock milliseconds]

lassign [nbm::bench $argv blocks/%c] corner name vdd dir hdr cells
set vh [expr {$vdd/2.0}]
set root $nbm::root

namespace eval blocks {
    # the search pattern's rise in the band decks, ahead of the reference edge at 100-130 ps
    variable pattern "pwl(0 0 50p 0 70p {vdd})"
    # assumed line gain for the first vc step, 1/V
    variable kappa 3.0
    # A ramp of 1.6 T/8 behind 5 kohm gives the 10-90 % rise of about 1.35 T/8 that a tap
    # of the locked line shows at 1.2 GHz, tt.
    variable tap_ramp 1.6
    variable tap_r 5k
    # full reference cycles ahead of the timed edge
    variable history 1
    # reruns at a shorter maximum step
    variable reruns 0
}

# ---- deck text ----
proc blocks::head {title hdr cells {more {}}} {
    set d "* $title\n.include $hdr\n.include $cells\n"
    foreach f $more { append d ".include $f\n" }
    return "${d}vdd vdd 0 {vdd}\n"
}

proc blocks::control {tran data vectors done} {
    set c ".control\nset wr_singlescale\nset wr_vecnames\n$tran\n"
    append c "wrdata $data [join $vectors { }]\necho \"${done}_done = 1\"\nrusage time\n.endc\n.end\n"
    return $c
}

# Give chgtol 1e-18 to every deck that takes steps above 1 ps. Without it such runs stop on
# "Timestep too small" at a node fed through a resistor or at the bias core's ibn, with trap
# and gear alike. It holds the steps short near each edge only.
proc blocks::long_step_options {} { return ".options klu method=trap rshunt=1e9 chgtol=1e-18\n" }

# run, rerun at `step` on "Timestep too small"
proc blocks::finish {handle expect {step 1p}} {
    if {[catch {nbm::finish $handle $expect} vals]} {
        set deck [file rootname [lindex $handle 1]].sp
        if {![regexp {Timestep too small} $vals]} { error $vals }
        set text [nbm::slurp $deck]
        if {![regsub -line {^(tran \S+ \S+ 0) \S+} $text "\\1 $step" text]} { error $vals }
        file rename -force [lindex $handle 1] [lindex $handle 1].first
        nbm::write $deck $text
        incr blocks::reruns
        set vals [nbm::finish [nbm::start $deck] $expect]
    }
    return $vals
}

# ---- line and band chain at 1.2 GHz ----
# Reference driver, refbuf (run mode, or fed from the search pattern), and the line with its
# replica, tap buffers and band chain (dcore), vc from an ideal source. Loads as in spice/dll.sp:
# every tap buffer output carries 0.85 fF of gates (a pulse generator or PFD input and a flop
# clock) and 1 fF of wire; ckr the clock inputs of div4 and refmon; icp the pump's input diode.
proc blocks::line_deck {dir name hdr cells code vc source tran vectors {options {}} {search 0}} {
    set d [blocks::head "$name: line and band chain, reference driver to tap buffers" $hdr $cells \
        [list [file join $::root spice dline.sp] [file join $::root spice dll.sp] [file join $::root bench refdrv.sp]]]
    append d "vsrc refsrc 0 $source\nxdrv refsrc ref vdd 0 refdrv\n"
    if {$search} {
        append d "vrun run 0 0\nvpat pat 0 $blocks::pattern\n"
    } else {
        append d "vrun run 0 {vdd}\nvpat pat 0 0\n"
    }
    for {set b 0} {$b < 4} {incr b} { append d "vc$b c$b 0 [expr {(($code >> $b) & 1) ? "{vdd}" : "0"}]\n" }
    append d "vvc vc 0 [format %.5f $vc]\n"
    append d "xrefbuf ref pat run stb ckr ckrb lin linb vdd 0 refbuf\n"
    append d "xcore lin linb ckr ckrb c0 c1 c2 c3 vc icp tb0r tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 vdd 0 dcore\n"
    append d "* next stages\n"
    foreach n {tb0r tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8} {
        append d "cg_$n $n 0 {0.85f*cfac}\ncw_$n $n 0 {1f*wfac}\n"
    }
    append d "Nckp ckl ckr vdd vdd pmos_rvt nfin=6 l=20n asej=4.05f psej=212n adej=4.05f pdej=212n\n"
    append d "Nckn ckl ckr 0 0 nmos_rvt nfin=9 l=20n asej=6.075f psej=293n adej=6.075f pdej=293n\n"
    append d "Nicp icp icp icp_m 0 nmos_rvt nfin=2 l=20n m=4 asej=0.918f psej=34n adej=1.026f pdej=51.5n\n"
    append d "Nicps icp_m icp 0 0 nmos_rvt nfin=2 l=20n m=4 asej=1.026f psej=51.5n adej=0.918f pdej=34n\n"
    foreach n {ckr ckrb lin linb stb} { append d "cw_$n $n 0 {0.15f*wfac}\n" }
    append d "cw_vc vc 0 {1f*wfac}\ncw_icp icp 0 {1f*wfac}\n"
    append d ".nodeset v(xdrv.s2)={vdd} v(xrefbuf.ck1)={vdd} v(xrefbuf.ck)=0\n"
    append d "* rshunt and abstol as in every deck of the line (scripts/lib.tcl)\n"
    append d ".options klu method=trap rshunt=1e9 abstol=1e-10$options\n"
    append d [blocks::control $tran $name.txt $vectors $name]
    return [nbm::write [file join $dir $name.sp] $d]
}

# One edge at a code, vc at vstart, the line fed from the search pattern as lockdet sees it
# in the search: {D L}, D = tb8 - tb0 and L = tb8 - tb0r. The retiming latch puts about 19 ps
# between tb0 and tb0r there, against 1 ps with the reference.
proc blocks::edge_start {dir hdr cells vdd code} {
    set name [format edge_code%02d $code]
    set tran "stop when v(tb8) > [expr {0.9*$vdd}]\ntran 1p 6n 0 $nbm::edge_step"
    set deck [blocks::line_deck $dir $name $hdr $cells $code [nbm::vstart $vdd] [nbm::edge_refsrc] $tran \
        {v(tb0r) v(tb0) v(tb8)} {} 1]
    return [list $deck [nbm::start $deck]]
}

proc blocks::edge_finish {h vh} {
    lassign $h deck handle
    blocks::finish $handle [list [file rootname [file tail $deck]]_done]
    set w [loopan::read [file rootname $deck].txt {v(tb0r) v(tb0) v(tb8)}]
    set r [blocksan::nth [blocksan::edges $w v(tb0r) $vh 1] 0 "tb0r"]
    set a [blocksan::nth [blocksan::edges $w v(tb0) $vh 1] 0 "tb0"]
    set b [blocksan::nth [blocksan::edges $w v(tb8) $vh 1] 0 "tb8"]
    return [list [expr {$b - $a}] [expr {$b - $r}]]
}

proc blocks::edge_figures {dir hdr cells vdd code} {
    return [blocks::edge_finish [blocks::edge_start $dir $hdr $cells $vdd $code] [expr {$vdd/2.0}]]
}

# The running line at a duty, timed on the edge after `history` full cycles. line_finish returns
# a dict: taps (the rises of tb0..tb7 from that edge) and residual (tb8's rise from that edge
# minus the next rise of tb0r). A band beside the searched one gets its code in the deck's name.
proc blocks::line_run {dir hdr cells vdd code vc duty period {tag {}}} {
    variable history
    set name [format line%s_duty%02.0f $tag [expr {100*$duty}]]
    set high [expr {$duty*$period - 30e-12}]
    set source "pulse(0 {vdd} 100p 30p 30p [format %.6e $high] [format %.6e $period])"
    set tstop [expr {100e-12 + ($history + 1)*$period + 0.35e-9}]
    set vectors {v(tb0r)}
    for {set k 0} {$k <= 8} {incr k} { lappend vectors v(tb$k) }
    # chgtol 1e-18 at 2 ps, within 0.03 ps of a 1 ps run
    set deck [blocks::line_deck $dir $name $hdr $cells $code $vc $source "tran 1p [format %.4e $tstop] 0 2p" $vectors " chgtol=1e-18"]
    return [list $deck [nbm::start $deck]]
}

proc blocks::line_finish {h vh} {
    variable history
    lassign $h deck handle
    set name [file rootname [file tail $deck]]
    blocks::finish $handle [list ${name}_done]
    set vectors {v(tb0r)}
    for {set k 0} {$k <= 8} {incr k} { lappend vectors v(tb$k) }
    set w [loopan::read [file rootname $deck].txt $vectors]
    set taps {}
    for {set k 0} {$k < 8} {incr k} {
        lappend taps [blocksan::nth [blocksan::edges $w v(tb$k) $vh 1] $history "tb$k"]
    }
    set t8 [blocksan::nth [blocksan::edges $w v(tb8) $vh 1] $history "tb8"]
    set tr [blocksan::nth [blocksan::edges $w v(tb0r) $vh 1] [expr {$history + 1}] "tb0r"]
    return [dict create taps $taps residual [expr {$t8 - $tr}]]
}

# ---- combiner and output buffer ----
# Taps tb0..tb7 from ideal-timed ramps T/8 apart (50 % duty) through 5 kohm into the tap node's
# capacitance and a real tap buffer, each with its 1 fF of wire. rq clears the mode and enable
# flops until 0.3 T; en is on, so the output starts at cycle 1 in x4. m4 falls at 2.55 T and the
# mode flop takes it at tb0 of cycle 3 (x2). clk_out drives 20 fF (the serializer's input).
# Each slice's first set pulse after the enable comes 2-4 ps early (the slice has sat idle), so
# x4 is timed on cycle 2, x2 on cycle 3.
proc blocks::comb_deck {dir hdr cells fmhz} {
    variable tap_ramp
    variable tap_r
    set name comb_$fmhz
    set period [expr {1e-6/$fmhz}]
    set t0 50e-12
    set ramp [expr {$tap_ramp*$period/8.0}]
    set d [blocks::head "$name: combiner and output buffer, taps from ideal-timed ramps" $hdr $cells]
    append d ".param period=[format %.6e $period]\n"
    for {set k 0} {$k < 8} {incr k} {
        set delay [expr {$t0 + $k*$period/8.0}]
        append d [format "vs%d s%d 0 pulse(0 {vdd} %.6e %.6e %.6e %.6e {period})\n" $k $k $delay $ramp $ramp [expr {$period/2.0 - $ramp}]]
        append d "rs$k s$k a$k $tap_r\nca$k a$k 0 {2.5f*cfac}\ncwa$k a$k 0 {0.15f*wfac}\n"
        append d "xtb$k a$k tb$k vdd 0 tapbuf\ncw_tb$k tb$k 0 {1f*wfac}\n"
    }
    set release [expr {0.3*$period}]
    set switch [expr {$t0 + 2.55*$period}]
    append d [format "vrq rq 0 pwl(0 {vdd} %.6e {vdd} %.6e 0)\n" $release [expr {$release + 20e-12}]]
    append d "ven en 0 {vdd}\n"
    append d [format "vm4 m4 0 pwl(0 {vdd} %.6e {vdd} %.6e 0)\n" $switch [expr {$switch + 20e-12}]]
    append d "xcomb tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 m4 en rq clk rst vdd 0 combiner\n"
    append d "xob clk clk_out vdd 0 outbuf\ncser clk_out 0 20f\n"
    append d "cw_clk clk 0 {0.15f*wfac}\ncw_rst rst 0 {0.15f*wfac}\n"
    append d "* the PFD's rst inverter\n"
    append d "Nrlp rlb rst vdd vdd pmos_slvt nfin=2 l=20n asej=1.35f psej=104n adej=1.35f pdej=104n\n"
    append d "Nrln rlb rst 0 0 nmos_slvt nfin=2 l=20n asej=1.35f psej=104n adej=1.35f pdej=104n\n"
    append d "* chgtol 1e-18 at 4 ps: every tap-to-clk_out delay within 0.1 ps of a plain 1 ps run\n"
    append d [blocks::long_step_options]
    set vectors {v(clk_out)}
    for {set k 0} {$k < 8} {incr k} { lappend vectors v(tb$k) v(xcomb.xs$k.p) }
    set tstop [expr {$t0 + 4.1*$period + 0.25e-9}]
    append d [blocks::control "tran 1p [format %.4e $tstop] 0 4p" $name.txt $vectors $name]
    set deck [nbm::write [file join $dir $name.sp] $d]
    return [list $deck [nbm::start $deck] $fmhz]
}

# Figures of one combiner run: dict of period and duty by mode, pulse widths, the shortest
# high or low time of clk_out, and the delay from each tap to its clk_out edge in x4.
proc blocks::comb_finish {h vh} {
    lassign $h deck handle fmhz
    set name [file rootname [file tail $deck]]
    blocks::finish $handle [list ${name}_done]
    set period [expr {1e-6/$fmhz}]
    set vectors {v(clk_out)}
    for {set k 0} {$k < 8} {incr k} { lappend vectors v(tb$k) v(xcomb.xs$k.p) }
    set w [loopan::read [file rootname $deck].txt $vectors]
    for {set k 0} {$k < 8} {incr k} { set tap($k) [blocksan::edges $w v(tb$k) $vh 1] }
    set start [blocksan::nth $tap(0) 1 "tb0"]
    set rise {}
    foreach r [blocksan::edges $w v(clk_out) $vh 1] { if {$r > $start} { lappend rise $r } }
    set fall [blocksan::edges $w v(clk_out) $vh -1]
    # rises: 0-3 cycle 1 (x4), 4-7 cycle 2 (x4), 8-9 cycle 3 (x2), 10 cycle 4. Every slice's first
    # set pulse falls in cycle 1, and cycle 3 opens with the switch, so x4 takes cycle 2's three
    # periods.
    set x4 [blocksan::clock $rise $fall [blocksan::nth $rise 4 "clk_out"] [blocksan::nth $rise 7 "clk_out"]]
    set x2 [blocksan::clock $rise $fall [blocksan::nth $rise 8 "clk_out"] [blocksan::nth $rise 10 "clk_out"]]
    set all [blocksan::clock $rise $fall [lindex $rise 0] [lindex $rise 10]]
    set out [dict create x4 $x4 x2 $x2 period $period]
    dict set out half [expr {min([dict get $all high], [dict get $all low])}]
    set widths {}
    for {set k 0} {$k < 8} {incr k} {
        set p [blocksan::edges $w v(xcomb.xs$k.p) $vh 1]
        set pf [blocksan::edges $w v(xcomb.xs$k.p) $vh -1]
        set t [blocksan::nth $tap($k) 2 "tb$k"]
        lappend widths [lindex [blocksan::widths $p $pf $t [expr {$t + $period/2.0}]] 0]
    }
    dict set out widths $widths
    # x4 edges of cycle 2: each rise, then the first fall after it
    set edges {}
    foreach r [lrange $rise 4 7] {
        set f ""
        foreach x $fall { if {$x > $r} { set f $x; break } }
        if {$f eq ""} { error "$name: clk_out never falls after $r" }
        lappend edges $r $f
    }
    set delays {}
    for {set k 0} {$k < 8} {incr k} {
        lappend delays [expr {[lindex $edges $k] - [blocksan::nth $tap($k) 2 "tb$k"]}]
    }
    dict set out delays $delays
    return $out
}

# ---- div4 ----
# Four copies from the four states of the count (internal nodes set against them), clocked
# through the reference driver, each loaded as clk_lgc is in spice/dll.sp: the sequencer's
# clock-tree root (the gates of an inverter of 7 and 6 fins, 0.55 fF) and 1 fF of wire.
proc blocks::div4_deck {dir hdr cells fmhz cycles} {
    set name [format div4_%04.0f $fmhz]
    set period [expr {1e-6/$fmhz}]
    set d [blocks::head "$name: div4 from four start states" $hdr $cells [list [file join $::root bench refdrv.sp]]]
    append d [format "vsrc src 0 pulse(0 {vdd} 100p 30p 30p %.6e %.6e)\n" [expr {$period/2.0 - 30e-12}] $period]
    append d "xdrv src ck vdd 0 refdrv\ncw_ck ck 0 {0.15f*wfac}\n"
    for {set i 0} {$i < 4} {incr i} {
        append d "x$i ck q$i vdd 0 div4\ncw_q$i q$i 0 {1f*wfac}\n"
        append d "Ng$i l$i q$i 0 0 nmos_rvt nfin=7 l=20n asej=4.725f psej=239n adej=4.725f pdej=239n\n"
        append d "Ngp$i l$i q$i vdd vdd pmos_rvt nfin=6 l=20n asej=4.05f psej=212n adej=4.05f pdej=212n\n"
    }
    append d "* start states (x y): 00, 10, 11, 01, held through the operating point\n"
    append d ".ic v(x0.x)=0 v(x0.y)=0 v(x0.ab)=0 v(x0.bb)=0 v(x0.yi)={vdd}\n"
    append d ".ic v(x1.x)={vdd} v(x1.y)=0 v(x1.ab)={vdd} v(x1.bb)=0 v(x1.yi)={vdd}\n"
    append d ".ic v(x2.x)={vdd} v(x2.y)={vdd} v(x2.an)={vdd} v(x2.bn)={vdd} v(x2.ab)={vdd} v(x2.bb)={vdd}\n"
    append d ".ic v(x3.x)=0 v(x3.y)={vdd} v(x3.ab)=0 v(x3.bb)={vdd} v(x3.yi)={vdd} v(x3.xb)=0 v(q3)={vdd}\n"
    append d [blocks::long_step_options]
    set tstop [expr {100e-12 + ($cycles - 0.5)*$period}]
    append d [blocks::control [format "tran 1p %.4e 0 %.4e" $tstop [expr {min($period/20.0, 50e-12)}]] $name.txt {v(ck) v(q0) v(q1) v(q2) v(q3)} $name]
    set deck [nbm::write [file join $dir $name.sp] $d]
    return [list $deck [nbm::start $deck] $fmhz]
}

# 1 when every copy's q has two periods of exactly 4 clock periods from its first rise on and a
# duty of 40-60 %; also the worst ratio's distance from 4.
proc blocks::div4_finish {h vh} {
    lassign $h deck handle fmhz
    set name [file rootname [file tail $deck]]
    blocks::finish $handle [list ${name}_done]
    set w [loopan::read [file rootname $deck].txt {v(ck) v(q0) v(q1) v(q2) v(q3)}]
    set period [expr {1e-6/$fmhz}]
    set ratios {}
    set duties {}
    for {set i 0} {$i < 4} {incr i} {
        set qr [blocksan::edges $w v(q$i) $vh 1]
        set qf [blocksan::edges $w v(q$i) $vh -1]
        lappend ratios {*}[blocksan::ratios $qr $period 0 2]
        set c [blocksan::clock $qr $qf [blocksan::nth $qr 0 q$i] [blocksan::nth $qr 2 q$i]]
        lappend duties [dict get $c duty]
    }
    set off [blocksan::worst [lmap r $ratios {expr {$r - 4.0}}]]
    return [list [blocksan::divides $ratios $duties] $off]
}

# ---- refmon ----
# ckr from the reference driver: 600 MHz for 8 cycles, stopped low for 8 ns, then 250 MHz for 4
# cycles and stopped again. ref_lost drives the sequencer's input as in spice/dll.sp (the gates of
# an inverter of 7 and 6 fins) and 1 fF of wire.
proc blocks::refmon_deck {dir hdr cells} {
    set p600 [expr {1e-6/600}]
    set t250 [expr {100e-12 + 7*$p600 + 8e-9}]
    set d [blocks::head "refmon: time-out after a 600 MHz reference, and a 250 MHz reference" $hdr $cells [list [file join $::root bench refdrv.sp]]]
    append d "* two sources in series, one active at a time\n"
    append d [format "vsrc src s250 pulse(0 {vdd} 100p 30p 30p %.6e %.6e 8)\n" [expr {$p600/2.0 - 30e-12}] $p600]
    append d [format "v250 s250 0 pulse(0 {vdd} %.6e 30p 30p 1.97n 4n 4)\n" $t250]
    append d "xdrv src ckr vdd 0 refdrv\ncw_ckr ckr 0 {0.15f*wfac}\nvrst rst_n 0 {vdd}\n"
    append d "xrm ckr rst_n lost vdd 0 refmon\ncw_lost lost 0 {1f*wfac}\n"
    append d "Ng_lost ll lost 0 0 nmos_rvt nfin=7 l=20n asej=4.725f psej=239n adej=4.725f pdej=239n\n"
    append d "Ng_lostp ll lost vdd vdd pmos_rvt nfin=6 l=20n asej=4.05f psej=212n adej=4.05f pdej=212n\n"
    append d [blocks::long_step_options]
    set tstop [expr {$t250 + 3*4e-9 + 8e-9}]
    append d [blocks::control [format "tran 1p %.4e 0 10p" $tstop] refmon.txt {v(ckr) v(lost)} refmon]
    set deck [nbm::write [file join $dir refmon.sp] $d]
    return [list $deck [nbm::start $deck] $t250]
}

# {fire_s false lost250}: time-out after the 600 MHz stop; 1 if ref_lost passed vdd/2 while
# the 600 MHz reference ran (from its second edge); 1 if it rose while the 250 MHz one ran.
proc blocks::refmon_finish {h vdd} {
    lassign $h deck handle t250
    blocks::finish $handle {refmon_done}
    set vh [expr {$vdd/2.0}]
    set w [loopan::read [file rootname $deck].txt {v(ckr) v(lost)}]
    set ck [blocksan::edges $w v(ckr) $vh 1]
    set lost [blocksan::edges $w v(lost) $vh 1]
    set fire [blocksan::fire_time $ck $lost [expr {$t250 - 1e-9}]]
    set false [expr {[blocksan::peak $w v(lost) [blocksan::nth $ck 1 ckr] [blocksan::nth $ck 7 ckr]] > $vh}]
    set lost250 0
    foreach r $lost { if {$r > [blocksan::nth $ck 8 ckr] && $r < [blocksan::nth $ck 11 ckr]} { set lost250 1 } }
    return [list $fire $false $lost250]
}

# ---- bias ----
# Three copies: supply held at 0 for 5 ns, then ramped in 1 ns; held, then ramped in 1 us; and
# one on a steady supply, whose operating point gives the running current. Each ibn drives
# v2i's input mirror (Nntb, a stack of two 2-fin nmos_rvt, into the diode Nptd, a stack of m=4)
# and 1 fF of wire; the current is read in that diode.
proc blocks::bias_deck {dir hdr cells} {
    set d [blocks::head "bias: start-up from a supply held at 0" $hdr $cells]
    append d "vdd1 vdd1 0 pwl(0 0 5n 0 6n {vdd})\nvdd2 vdd2 0 pwl(0 0 5n 0 1.005u {vdd})\nvdd3 vdd3 0 {vdd}\n"
    foreach i {1 2 3} {
        append d "xb$i ibn$i vdd$i 0 bias\ncw_ibn$i ibn$i 0 {1f*wfac}\n"
        append d "Nm$i pd$i ibn$i m${i}_m 0 nmos_rvt nfin=2 l=20n asej=0.918f psej=34n adej=1.35f pdej=104n\n"
        append d "Nm${i}s m${i}_m ibn$i 0 0 nmos_rvt nfin=2 l=20n asej=1.35f psej=104n adej=0.918f pdej=34n\n"
        append d "Nd$i pd$i pd$i d${i}_m vdd$i pmos_rvt nfin=2 l=20n m=4 asej=0.918f psej=34n adej=1.026f pdej=51.5n\n"
        append d "Nd${i}s d${i}_m pd$i pm$i vdd$i pmos_rvt nfin=2 l=20n m=4 asej=1.026f psej=51.5n adej=0.918f pdej=34n\n"
        append d "vm$i vdd$i pm$i 0\n"
    }
    append d [blocks::long_step_options]
    append d [blocks::control "tran 10p 1.2u 0 200p" bias.txt {i(vm1) i(vm2) i(vm3)} bias]
    set deck [nbm::write [file join $dir bias.sp] $d]
    return [list $deck [nbm::start $deck]]
}

# {start_s ok current}: the longest time from a ramp's end until the mirror current stays
# within 5 % of the steady copy's; ok when both ramps end within 2 % of it and it is over 1 uA.
proc blocks::bias_finish {h} {
    lassign $h deck handle
    blocks::finish $handle {bias_done} 50p
    set w [loopan::read [file rootname $deck].txt {i(vm1) i(vm2) i(vm3)}]
    set run [lindex [dict get $w data] end [dict get [dict get $w columns] i(vm3)]]
    set fast [blocksan::settle_time $w i(vm1) $run 0.05 6e-9]
    set slow [blocksan::settle_time $w i(vm2) $run 0.05 1.005e-6]
    set ok [expr {abs($run) > 1e-6}]
    foreach c {i(vm1) i(vm2)} {
        set end [lindex [dict get $w data] end [dict get [dict get $w columns] $c]]
        if {abs($end - $run) > 0.02*abs($run)} { set ok 0 }
    }
    return [list [expr {max($fast, $slow)}] $ok [expr {abs($run)}]]
}

# ---- the bench ----
set period12 [expr {1e-6/1200}]

# ---- decks that need no other result ----
set hcomb12 [blocks::comb_deck $dir $hdr $cells 1200]
set hcomb6 [blocks::comb_deck $dir $hdr $cells 600]
set hrefmon [blocks::refmon_deck $dir $hdr $cells]
set hbias [blocks::bias_deck $dir $hdr $cells]
set hdiv {}
foreach f {250 600 1200 2500} { lappend hdiv [blocks::div4_deck $dir $hdr $cells $f 13] }

# ---- the search's band at 1.2 GHz, then the line at 40 and 60 % duty ----
# The search compares L with T - tau, tau being lockdet's early window edge at the corner.
# Where the searched code's L or the code below's lies within half the window sweep's step of
# T - tau, lockdet's decision is not checked: both bands run, and the worse spacing is kept. At
# each band the second run corrects vc by the first run's lock error, and
# blocksan::phase_error takes back what is left.
set tau [lindex [nbm::fit_lockwindow $dir $hdr $cells $vh] 0]
if {!($tau > 0 && $tau < 0.25*$period12)} { error "lock window: early edge '$tau' s" }
set half [spacingan::half_step [nbm::slurp [file join $root bench fit lockdet.sp]]]
puts [format "lock_window_early_ps = %.2f" [expr {$tau*1e12}]]
puts [format "band_zone_half_ps = %.2f" [expr {$half*1e12}]]
set threshold [expr {$period12 - $tau}]
lassign [blocksan::search $threshold 10 [list blocks::edge_figures $dir $hdr $cells $vdd]] code figures
set zone [blocksan::zone $code $figures $threshold $half]
set bands [dict get $zone bands]
foreach k $bands {
    if {$k < 0 || $k > 15} { error "search: band $k lies within the unchecked zone" }
    if {![dict exists $figures $k]} { dict set figures $k [blocks::edge_figures $dir $hdr $cells $vdd $k] }
}
foreach k [lsort -integer [dict keys $figures]] {
    lassign [dict get $figures $k] d l
    puts [format "search_d_code%02d_ps = %.2f" $k [expr {$d*1e12}]]
    puts [format "search_l_code%02d_ps = %.2f" $k [expr {$l*1e12}]]
}
puts "search_code_1200 = $code"
puts [format "search_band_margin_ps = %.2f" [expr {[dict get $zone margin]*1e12}]]
puts [format "search_below_margin_ps = %.2f" [expr {[dict get $zone margin_below]*1e12}]]
puts "search_bands_measured = [llength $bands]"
set vstart [nbm::vstart $vdd]
set lines {}
foreach band $bands {
    set tag [expr {$band == $code ? "" : [format _code%02d $band]}]
    set vc40 [expr {$vstart - log($period12/[lindex [dict get $figures $band] 0])/$blocks::kappa}]
    set run40 [blocks::line_finish [blocks::line_run $dir $hdr $cells $vdd $band $vc40 0.4 $period12 $tag] $vh]
    set r40 [dict get $run40 residual]
    set vc60 [expr {$vc40 + log(1.0 + $r40/$period12)/$blocks::kappa}]
    dict set lines $band [list $run40 [blocks::line_finish [blocks::line_run $dir $hdr $cells $vdd $band $vc60 0.6 $period12 $tag] $vh]]
}

# ---- finish the rest ----
set comb [dict create 1200 [blocks::comb_finish $hcomb12 $vh] 600 [blocks::comb_finish $hcomb6 $vh]]
lassign [blocks::refmon_finish $hrefmon $vdd] fire false lost250
lassign [blocks::bias_finish $hbias] bias_start bias_ok bias_current
set div {}
foreach h $hdiv { dict set div [lindex $h 2] [blocks::div4_finish $h $vh] }

# a reference slower than div4's 250 MHz but faster than refmon's time-out is neither flagged
# nor rated: div4 must divide at a period of the time-out itself
if {$fire > 4e-9} {
    set fgap [expr {floor(1e-6/$fire)}]
    lassign [blocks::div4_finish [blocks::div4_deck $dir $hdr $cells $fgap 13] $vh] cover off
    puts [format "div4_ok_%.0f = %d" $fgap $cover]
    puts [format "div4_ratio_off_%.0f = %.5f" $fgap $off]
} else {
    set cover 1
}

# ---- what the decks hold ----
foreach deck [lsort [glob -directory $dir *.sp]] { blocksan::readback $deck }

# ---- combiner and output buffer ----
set period_err 0.0
set duties {}
set widths {}
set halves {}
dict for {f c} $comb {
    set T [dict get $c period]
    foreach mode {x4 x2} ratio {4 2} {
        set m [dict get $c $mode]
        set p [dict get $m period]
        set err [expr {100.0*abs($p - $T/$ratio)/($T/$ratio)}]
        set period_err [expr {max($period_err, $err)}]
        lappend duties [dict get $m duty]
        puts [format "comb_period_%s_%d_ps = %.3f" $mode $f [expr {$p*1e12}]]
        puts [format "comb_duty_%s_%d_pct = %.2f" $mode $f [dict get $m duty]]
    }
    lappend widths {*}[dict get $c widths]
    puts [format "comb_pulse_min_%d_ps = %.2f" $f [expr {[tcl::mathfunc::min {*}[dict get $c widths]]*1e12}]]
    puts [format "comb_pulse_max_%d_ps = %.2f" $f [expr {[tcl::mathfunc::max {*}[dict get $c widths]]*1e12}]]
    lappend halves [expr {100.0*[dict get $c half]/($T/4.0)}]
}
puts [format "comb_period_err_pct = %.4f" $period_err]
puts [format "comb_duty_min_pct = %.2f" [tcl::mathfunc::min {*}$duties]]
puts [format "comb_duty_max_pct = %.2f" [tcl::mathfunc::max {*}$duties]]
puts [format "comb_pulse_min_ps = %.2f" [expr {[tcl::mathfunc::min {*}$widths]*1e12}]]
puts [format "comb_pulse_max_ps = %.2f" [expr {[tcl::mathfunc::max {*}$widths]*1e12}]]
puts [format "clk_min_half_pct = %.2f" [tcl::mathfunc::min {*}$halves]]

# ---- spacing against the reference duty ----
# clk_out's eight x4 edges of one reference cycle: each tap's rise in the running line plus the
# combiner's delay from that tap to its clk_out edge (the 1200 MHz run, ideal-timed taps); the
# combiner takes rising taps only, so the duty reaches clk_out through the line alone.
set delays12 [dict get [dict get $comb 1200] delays]
puts "# tap to clk_out delays at 1200 MHz, x4 (ps): [lmap x $delays12 {format %.2f [expr {$x*1e12}]}]"
set byband {}
dict for {band runs} $lines {
    set tag [expr {$band == $code ? "" : [format _code%02d $band]}]
    set spacings {}
    foreach duty {40 60} run $runs {
        set edges [lmap t [dict get $run taps] d $delays12 {expr {$t + $d}}]
        lassign [blocksan::phase_error $edges $period12 [dict get $run residual]] worst deviations
        lappend spacings $worst
        puts [format "duty_spacing%s_%d_ps = %.3f" $tag $duty [expr {$worst*1e12}]]
        puts [format "lock_residual%s_%d_ps = %.2f" $tag $duty [expr {[dict get $run residual]*1e12}]]
        puts "# band $band, duty $duty %: edge deviations (ps) [lmap x $deviations {format %.2f [expr {$x*1e12}]}]"
    }
    dict set byband $band [blocksan::worst $spacings]
}
lassign [spacingan::worst $byband] kept spacing
puts [spacingan::zone_note "duty spacing at 1200 MHz" $zone $kept]
if {[llength $bands] > 1} {
    dict for {band x} $byband { puts [format "duty_spacing_code%02d_ps = %.3f" $band [expr {$x*1e12}]] }
}
puts "duty_spacing_code = $kept"
puts [format "duty_spacing_ps = %.3f" [expr {$spacing*1e12}]]

# ---- div4 ----
set worst_ok 1
dict for {f r} $div {
    lassign $r ok off
    puts "div4_ok_$f = $ok"
    puts [format "div4_ratio_off_%s = %.5f" $f $off]
    set worst_ok [expr {min($worst_ok, $ok)}]
}
puts "div4_ok = $worst_ok"

# ---- refmon and bias ----
puts [format "refmon_fire_ns = %.3f" [expr {$fire*1e9}]]
puts "refmon_false = $false"
puts "refmon_250_lost = $lost250"
puts "refmon_cover_ok = $cover"
puts [format "bias_start_ns = %.3f" [expr {$bias_start*1e9}]]
puts [format "bias_ua = %.3f" [expr {$bias_current*1e6}]]
puts "bias_ok = $bias_ok"

puts "reruns_short_step = $blocks::reruns"
puts [format "runtime_s = %.1f" [expr {([clock milliseconds] - $started)/1000.0}]]
