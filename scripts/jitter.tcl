# jitter.tcl  Random-jitter estimate from noise and delay sensitivities
# ==============================================================================

if {[info commands nbm::setup] eq ""} {
    source [file join [file dirname [info script]] lib.tcl]
}

namespace eval nbm::jit {
    variable codes    16
    variable tau      40e-12
    variable dv_rail  2e-3
    variable dv_gm    1e-3
    variable tstop    0.9e-9
    variable i_probe  13.8e-6
    variable noise_sweep "dec 10 1e3 1e9"
}

# ---- common pieces -----------------------------------------------------------

# A long device as the line draws it: two 20 nm devices of 2 fins in series, with the fingers
# and junction areas of dstage.sp's starving stack (m=4) or coupling-pair stack (m=2).
proc nbm::jit::stack {name d g s b model m} {
    set areas [dict create \
        4 {asej=0.918f psej=34n adej=1.026f pdej=51.5n asej=1.026f psej=51.5n adej=0.918f pdej=34n} \
        2 {asej=0.918f psej=34n adej=1.134f pdej=69n asej=1.134f psej=69n adej=0.918f pdej=34n}]
    if {![dict exists $areas $m]} { error "jitter: no stack of m=$m" }
    set a [dict get $areas $m]
    set mid [string tolower [string range $name 1 end]]_m
    set line "$name $d $g $mid $b $model nfin=2 l=20n m=$m [join [lrange $a 0 3]]\n"
    append line "${name}s $mid $g $s $b $model nfin=2 l=20n m=$m [join [lrange $a 4 7]]\n"
    return $line
}

proc nbm::jit::head {title hdr cells} {
    set root $nbm::root
    set d "* $title\n.include $hdr\n.include $cells\n"
    append d ".include [file join $root spice dline.sp]\n.include [file join $root bench refdrv.sp]\n"
    return $d
}

# The band chain wired as in dcore, with vc from an ideal source (vvc).
proc nbm::jit::band_chain {} {
    set p [nbm::dllparams]
    set d "vdd vdd 0 {vdd}\n"
    for {set b 0} {$b < 4} {incr b} {
        set w [expr {1 << $b}]
        append d "vc$b c$b 0 {vdd*(floor(code/$w)-2*floor(code/[expr {2*$w}]))}\n"
    }
    append d "vvc vc 0 {vcv}\n"
    append d "rhi1 vdd vhi {[dict get $p rhi1]*rfac}\nrhi2 vhi 0 {[dict get $p rhi2]*rfac}\n"
    append d "xedac c0 c1 c2 c3 vhi vk vdd 0 edac\n"
    append d "xbias ibn vdd 0 bias\n"
    append d "xv2i vk vc ibn vbn vbp icp vdd 0 v2i\n"
    foreach n {vbn vbp vk ibn icp vc} { append d "cw_$n $n 0 {1f*wfac}\n" }
    append d "cw_vhi vhi 0 {0.15f*wfac}\n"
    return $d
}

# Sense copies of a starving nmos and pmos on the line's rails, drains held a quarter supply
# from their rail (about where a starving drain sits at mid-transition), plus copies with
# 1 mV more drive for gm.
proc nbm::jit::sense {rn rp} {
    set d "vsn dsn 0 {vdd/4}\n[stack Nsn dsn $rn 0 0 nmos_rvt 4]"
    append d "vsp dsp 0 {3*vdd/4}\n[stack Nsp dsp $rp vdd vdd pmos_rvt 4]"
    append d "vgn gsn2 $rn [set nbm::jit::dv_gm]\nvsn2 dsn2 0 {vdd/4}\n[stack Nsn2 dsn2 gsn2 0 0 nmos_rvt 4]"
    append d "vgp gsp2 $rp -[set nbm::jit::dv_gm]\nvsp2 dsp2 0 {3*vdd/4}\n[stack Nsp2 dsp2 gsp2 vdd vdd pmos_rvt 4]"
    return $d
}

proc nbm::jit::sense_meas {} {
    set d "let i_n = -i(vsn)\nlet i_p = i(vsp)\n"
    append d "let gm_n = (-i(vsn2) + i(vsn))/[set nbm::jit::dv_gm]\nlet gm_p = (i(vsp2) - i(vsp))/[set nbm::jit::dv_gm]\n"
    return $d
}

proc nbm::jit::echo {names {suffix ""}} {
    set d ""
    foreach n $names { append d "echo \"$n$suffix = \$&$n\"\n" }
    return $d
}

# ---- band table: Iline against vc for every code (DC) -------------------------

# One deck a code. At -40 C a dc sweep of vc failed between neighbouring points that each
# converge alone, so every vc point is reached by a sweep of the temperature from 25 C to the
# corner's (the inner sweep) and only the corner's rows are kept.
proc nbm::jit::band_deck {dir hdr cells k temp} {
    set steps [expr {max(1, int(ceil(abs($temp - 25)/5.0)))}]
    set step [expr {$temp == 25 ? 1 : ($temp - 25)/double($steps)}]
    set d [head "jitter_band_$k: line current against vc at code $k" $hdr $cells]
    append d ".param code=$k vcv=0.10\n"
    append d [band_chain]
    append d [stack Nicp icp icp 0 0 nmos_rvt 4]
    append d [sense vbn vbp]
    append d ".options rshunt=1e9\n.control\nset wr_singlescale\nset wr_vecnames\n"
    append d "dc temp 25 $temp $step vvc 0.10 0.62 0.02\nlet in = -i(vsn)\nwrdata band_$k.txt in\n"
    append d ".endc\n.end\n"
    return [nbm::write [file join $dir jitter_band_$k.sp] $d]
}

# A band deck's rows at the corner's temperature, as vc (0.10-0.62 V in 27 steps) and current.
proc nbm::jit::band_table {dir k temp} {
    lassign [read_table [file join $dir band_$k.txt]] ts ys
    set xs {}
    set is {}
    foreach t $ts y $ys {
        if {abs($t - $temp) < 1e-6} {
            lappend xs [format %.2f [expr {0.10 + 0.02*[llength $xs]}]]
            lappend is $y
        }
    }
    if {[llength $xs] != 27} { error "band $k: [llength $xs] rows at $temp C, not 27" }
    return [list $xs $is]
}

# A two-column table from wrdata: one header line of names, then numbers only
proc nbm::jit::read_table {path} {
    set x {}
    set y {}
    set lines [lsearch -all -inline -not -exact [split [nbm::slurp $path] \n] ""]
    foreach line [lrange $lines 1 end] {
        set f [regexp -all -inline {\S+} $line]
        if {[llength $f] != 2 || ![string is double -strict [lindex $f 0]] || ![string is double -strict [lindex $f 1]]} {
            error "not a table row in $path: '$line'"
        }
        lappend x [lindex $f 0]
        lappend y [lindex $f 1]
    }
    if {[llength $x] < 2} { error "no data in $path" }
    return [list $x $y]
}

# x where y (rising in x) crosses target; an error if it never does
proc nbm::jit::cross {xs ys target} {
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set y0 [lindex $ys [expr {$i - 1}]]
        set y1 [lindex $ys $i]
        if {$y0 <= $target && $y1 >= $target && $y1 > $y0} {
            set x0 [lindex $xs [expr {$i - 1}]]
            set x1 [lindex $xs $i]
            return [expr {$x0 + ($target - $y0)*($x1 - $x0)/($y1 - $y0)}]
        }
    }
    error "target $target outside the table"
}

# ---- line: delay of three stages and its rail sensitivities (transient) -------

# The first five stages of dline with its loads: s0 lead, s1..s3 measured, s4 the next-stage
# load of t3. Taps carry a tap buffer into 1.85 fF, complementary outputs a dummy one.
proc nbm::jit::short_line {tag rn rp} {
    set d ""
    set prev {lin linb}
    for {set k 0} {$k <= 4} {incr k} {
        append d "xs${k}_$tag [join $prev] $rn $rp t${k}_$tag u${k}_$tag vdd 0 dstage\n"
        foreach n [list t${k}_$tag u${k}_$tag] {
            set cl [expr {$k < 4 && [string index $n 0] eq "t" ? "1f" : "0.15f"}]
            append d "xb_$n $n b_$n vdd 0 tapbuf\ncw_$n $n 0 {0.15f*wfac}\n"
            append d "cg_$n b_$n 0 {0.85f*cfac}\ncl_$n b_$n 0 {$cl*wfac}\n"
        }
        set prev [list t${k}_$tag u${k}_$tag]
    }
    append d "cdn_$tag $rn 0 {300f*cfac}\ncdp_$tag $rp vdd {300f*cfac}\n"
    return $d
}

# Three copies side by side on one reference edge: on the v2i's rails, with the nmos rail
# raised and with the pmos rail lowered by dv_rail. One transient gives both sensitivities.
proc nbm::jit::line_deck {dir hdr cells vdd vstart code} {
    variable dv_rail
    variable tstop
    set d [head "jitter_line: line delay and rail sensitivities" $hdr $cells]
    append d ".param code=$code vcv=$vstart\n"
    append d [band_chain]
    append d [stack Nicp icp icp 0 0 nmos_rvt 4]
    append d "vsrc refsrc 0 pulse(0 {vdd} 50p 30p 30p 50n 100n)\n"
    append d "xdrv refsrc ref vdd 0 refdrv\n"
    append d "xrefbuf ref 0 vdd stb ckr ckrb lin linb vdd 0 refbuf\n"
    foreach n {ckr ckrb lin linb stb} { append d "cw_$n $n 0 {0.15f*wfac}\n" }
    append d "vofn vbnn vbn $dv_rail\nvofp vbp vbpp $dv_rail\n"
    append d [short_line 0 vbn vbp]
    append d [short_line n vbnn vbp]
    append d [short_line p vbn vbpp]
    append d "vsn dsn 0 {vdd/4}\n[stack Nsn dsn vbn 0 0 nmos_rvt 4]"
    append d "vsnn dsnn 0 {vdd/4}\n[stack Nsnn dsnn vbnn 0 0 nmos_rvt 4]"
    append d "vsp dsp 0 {3*vdd/4}\n[stack Nsp dsp vbp vdd vdd pmos_rvt 4]"
    append d "vspp dspp 0 {3*vdd/4}\n[stack Nspp dspp vbpp vdd vdd pmos_rvt 4]"
    append d ".nodeset v(xdrv.s2)={vdd} v(xrefbuf.ck1)={vdd} v(xrefbuf.ck)=0\n"
    append d ".options method=trap rshunt=1e9\n.control\nop\n"
    append d "let i_n_0 = -i(vsn)\nlet i_n_n = -i(vsnn)\nlet i_p_0 = i(vsp)\nlet i_p_p = i(vspp)\n"
    append d [echo {i_n_0 i_n_n i_p_0 i_p_p}]
    append d "tran 1p $tstop 0 1p\n"
    set half [expr {$vdd/2}]
    foreach tag {0 n p} {
        append d "meas tran ta_$tag when v(t0_$tag)=$half rise=1\nmeas tran tb_$tag when v(t3_$tag)=$half rise=1\n"
        append d "let d3_$tag = tb_$tag - ta_$tag\n"
        append d [echo d3_$tag]
    }
    foreach {name node edge} {tap v(t3_0) rise gate v(xb_t3_0.mid) fall} {
        append d "meas tran ${name}_lo when $node=[expr {0.3*$vdd}] $edge=1\n"
        append d "meas tran ${name}_hi when $node=[expr {0.7*$vdd}] $edge=1\n"
        append d "let slew_$name = [expr {0.4*$vdd}]/abs(${name}_hi - ${name}_lo)\n"
    }
    append d "meas tran tc when v(b_t3_0)=$half rise=1\nlet d_tapbuf = tc - tb_0\n"
    append d [echo {slew_tap slew_gate d_tapbuf}]
    append d ".endc\n.end\n"
    return [nbm::write [file join $dir jitter_line.sp] $d]
}

# ---- PFD: overlap of up and dn at zero phase error (transient) ----------------

proc nbm::jit::pfd_deck {dir hdr cells vdd iline vc fref} {
    set T [expr {1.0/$fref}]
    set d [head "jitter_pfd: up and dn overlap at zero phase error" $hdr $cells]
    append d "vdd vdd 0 {vdd}\n"
    append d "vsrc refsrc 0 pulse(0 {vdd} 0.6n 30p 30p [expr {$T/2 - 30e-12}] $T)\n"
    append d "xdra refsrc ra vdd 0 refdrv\nxdrb refsrc rb vdd 0 refdrv\n"
    append d "xta ra tb0r vdd 0 tapbuf\nxtb rb tb8 vdd 0 tapbuf\n"
    append d "vrst rst 0 pwl(0 {vdd} 0.3n {vdd} 0.32n 0)\n"
    append d "xp tb0r tb8 rst up upb dn dnb vdd 0 pfd\n"
    foreach n {up upb dn dnb rst} { append d "cw_$n $n 0 {0.15f*wfac}\n" }
    foreach n {tb0r tb8} { append d "cw_$n $n 0 {1f*wfac}\n" }
    append d "iicp 0 icp $iline\nvt0 trim0 0 0\nvt1 trim1 0 0\nvt2 trim2 0 {vdd}\nvpre preset 0 0\n"
    append d "vst vstart 0 $vc\nvvc vc 0 $vc\n"
    append d "xc up upb dn dnb trim0 trim1 trim2 icp preset vstart vc vdd 0 cpump\n"
    append d ".nodeset v(xdra.s2)={vdd} v(xdrb.s2)={vdd}\n"
    append d ".options method=trap rshunt=1e9\n.control\n"
    append d "tran 1p [expr {0.6e-9 + 1.5*$T}] 0 1p\n"
    set half [expr {$vdd/2}]
    append d "meas tran t_on trig v(up) val=$half rise=1 targ v(up) val=$half fall=1\n"
    append d "meas tran t_on_dn trig v(dn) val=$half rise=1 targ v(dn) val=$half fall=1\n"
    append d [echo {t_on t_on_dn}]
    append d ".endc\n.end\n"
    return [nbm::write [file join $dir jitter_pfd.sp] $d]
}

# ---- noise at the lock point (.noise) -----------------------------------------

# The band chain with the line (at rest) on its rails and the pump into vc with up and dn
# both on, as during the overlap. Beside it, single devices and an inverter on noiseless
# sources at the same bias give each block's own noise.
proc nbm::jit::noise_deck {dir hdr cells code vc} {
    variable noise_sweep
    set d [head "jitter_noise: device and rail noise at the lock point" $hdr $cells]
    append d ".param code=$code vcv=$vc\n"
    append d [band_chain]
    append d "vin lin 0 dc 0 ac 1\nvinb linb 0 {vdd}\n"
    append d "xline lin linb vbn vbp t0 t1 t2 t3 t4 t5 t6 t7 t8 vdd 0 dline\n"
    for {set k 0} {$k <= 8} {incr k} {
        append d "xtb$k t$k tb$k vdd 0 tapbuf\ncg_$k tb$k 0 {0.85f*cfac}\ncw_$k tb$k 0 {1f*wfac}\n"
    }
    append d "vup up 0 {upon*vdd}\nvupb upb 0 {vdd-upon*vdd}\nvdn dn 0 {dnon*vdd}\nvdnb dnb 0 {vdd-dnon*vdd}\n"
    append d ".param upon=1 dnon=1\n"
    append d "vt0 trim0 0 0\nvt1 trim1 0 0\nvt2 trim2 0 {vdd}\nrst1 vstart 0 1meg\n"
    append d "xc up upb dn dnb trim0 trim1 trim2 icp 0 vstart vc vdd 0 cpump\n"
    append d "hcp ocp 0 vvc 1\n"
    append d [sense vbn vbp]
    # single devices on noiseless gate sources, set to the rails' voltages after the op
    append d "vgsn gsn 0 0.3\nvdsn dsnx 0 {vdd/4}\n[stack Nxn dsnx gsn 0 0 nmos_rvt 4]hxn oxn 0 vdsn 1\n"
    append d "vgsp gsp 0 0.4\nvdsp dspx 0 {3*vdd/4}\n[stack Nxp dspx gsp vdd vdd pmos_rvt 4]hxp oxp 0 vdsp 1\n"
    append d "vdcn dcnx 0 {vdd/4}\n[stack Nxcn dcnx gsn 0 0 nmos_rvt 2]hxcn oxcn 0 vdcn 1\n"
    append d "vdcp dcpx 0 {3*vdd/4}\n[stack Nxcp dcpx gsp vdd vdd pmos_rvt 2]hxcp oxcp 0 vdcp 1\n"
    append d "* inverter at its trip point, input tied to output: the input-referred noise voltage\n"
    append d "Nivn vinv vinv 0 0 nmos_rvt nfin=2 l=20n asej=1.35f psej=104n adej=1.35f pdej=104n\n"
    append d "Nivp vinv vinv vdd vdd pmos_rvt nfin=2 l=20n asej=1.35f psej=104n adej=1.35f pdej=104n\n"
    append d "cinv vinv 0 {1f*cfac}\n"
    append d ".options rshunt=1e9\n.control\nset wr_singlescale\n"
    append d "alterparam upon=1\nalterparam dnon=0\nreset\nop\nlet icp_up = i(vvc)\n"
    append d [echo icp_up]
    append d "alterparam upon=0\nalterparam dnon=1\nreset\nop\nlet icp_dn = -i(vvc)\n"
    append d [echo icp_dn]
    append d "alterparam upon=1\nalterparam dnon=1\nreset\nop\n"
    append d [sense_meas]
    append d "let vbn_lock = v(vbn)\nlet vbp_lock = v(vbp)\nlet vc_lock = v(vc)\n"
    append d [echo {i_n i_p gm_n gm_p vbn_lock vbp_lock vc_lock}]
    append d "alter vgsn dc = \$&vbn_lock\nalter vgsp dc = \$&vbp_lock\nop\n"
    append d "let i_dev_n = -i(vdsn)\nlet i_dev_p = i(vdsp)\nlet i_dev_cn = -i(vdcn)\nlet i_dev_cp = i(vdcp)\nlet v_inv = v(vinv)\n"
    append d [echo {i_dev_n i_dev_p i_dev_cn i_dev_cp v_inv}]
    foreach {file out} {rail_n v(vbn) rail_p v(vbp) rail_np v(vbn,vbp) pump v(ocp)
                         dev_n v(oxn) dev_p v(oxp) dev_cn v(oxcn) dev_cp v(oxcp) inv v(vinv)} {
        append d "noise $out vin $noise_sweep\nsetplot previous\nwrdata noise_$file.txt onoise_spectrum\n"
    }
    append d ".endc\n.end\n"
    return [nbm::write [file join $dir jitter_noise.sp] $d]
}

# ---- the budget ---------------------------------------------------------------

proc nbm::jitter {dir hdr cells corner beta fref tv2i} {
    if {![string is double -strict $tv2i] || $tv2i <= 0} { error "jitter: tv2i '$tv2i' is not a positive time in seconds" }
    set codes $::nbm::jit::codes
    set start [clock milliseconds]
    set c [nbm::corner $corner]
    set vdd [dict get $c vdd]
    set vstart [nbm::vstart $vdd]
    set T [expr {1.0/$fref}]

    # band table, then the line's delay at a probe code near 0.36 ns for three stages
    set runs {}
    for {set k 0} {$k < $codes} {incr k} { lappend runs [nbm::start [nbm::jit::band_deck $dir $hdr $cells $k [dict get $c temp]]] }
    foreach h $runs { nbm::finish $h }
    set band {}
    set probe ""
    for {set k 0} {$k < $codes} {incr k} {
        lassign [nbm::jit::band_table $dir $k [dict get $c temp]] xs ys
        dict set band $k [list $xs $ys]
        if {$probe eq "" && [nbm::jit::interp $xs $ys $vstart] >= $nbm::jit::i_probe*[dict get $c cfac]} {
            set probe $k
        }
    }
    if {$probe eq ""} { error "jitter: no code reaches the probe current" }
    set line [nbm::run [nbm::jit::line_deck $dir $hdr $cells $vdd $vstart $probe] \
        {i_n_0 i_p_0 d3_0 i_n_n d3_n i_p_p d3_p slew_tap slew_gate d_tapbuf}]
    dict for {k v} $line { if {![string is double -strict $v]} { error "jitter: $k is not a number" } }
    if {[dict get $line d3_0] <= 0 || [dict get $line slew_tap] <= 0 || [dict get $line d_tapbuf] <= 0} {
        error "jitter: the line transient gave no delay"
    }

    # stage delay against each rail's current (relative): s = dln D / dln I
    set s_n [expr {log([dict get $line d3_n]/[dict get $line d3_0]) / log([dict get $line i_n_n]/[dict get $line i_n_0])}]
    set s_p [expr {log([dict get $line d3_p]/[dict get $line d3_0]) / log([dict get $line i_p_p]/[dict get $line i_p_0])}]
    set alpha [expr {-($s_n + $s_p)}]
    if {$alpha < 0.3 || $alpha > 3} { error "jitter: line sensitivity $alpha out of reason" }

    # lock point: D = T with D scaling as I^-alpha; the band is the first code with D < T - tau
    set d_line0 [expr {8.0/3.0*[dict get $line d3_0]}]
    set i0 [dict get $line i_n_0]
    set i_lock [expr {$i0*pow($d_line0/$T, 1.0/$alpha)}]
    set i_band [expr {$i0*pow($d_line0/($T - $nbm::jit::tau), 1.0/$alpha)}]
    set code ""
    for {set k 0} {$k < $codes} {incr k} {
        lassign [dict get $band $k] xs ys
        if {$code eq "" && [nbm::jit::interp $xs $ys $vstart] >= $i_band} { set code $k }
    }
    if {$code eq ""} { error "jitter: no band reaches D < T - tau at [expr {$fref/1e6}] MHz" }
    lassign [dict get $band $code] xs ys
    set vc [nbm::jit::cross $xs $ys $i_lock]

    # overlap of up and dn, and the noise at the lock point
    set hpfd [nbm::start [nbm::jit::pfd_deck $dir $hdr $cells $vdd $i_lock $vc $fref]]
    set noise [nbm::run [nbm::jit::noise_deck $dir $hdr $cells $code $vc] \
        {icp_up icp_dn i_n i_p gm_n gm_p i_dev_n i_dev_p i_dev_cn i_dev_cp v_inv}]
    set pfd [nbm::finish $hpfd {t_on t_on_dn}]
    foreach f {rail_n rail_p rail_np pump dev_n dev_p dev_cn dev_cp inv} {
        if {![file exists [file join $dir noise_$f.txt]]} { error "jitter: noise_$f.txt was not written" }
    }

    # inputs of the budget: slews scale with the stage current from the probe to the lock point
    set scale [expr {$i_lock/$i0}]
    set inputs [dict create corner $corner fref $fref beta $beta tv2i $tv2i vdd $vdd code $code vc $vc \
        stage_delay [expr {$T/8}] s_n $s_n s_p $s_p \
        i_n [dict get $noise i_n] i_p [dict get $noise i_p] gm_n [dict get $noise gm_n] gm_p [dict get $noise gm_p] \
        i_dev_n [dict get $noise i_dev_n] i_dev_p [dict get $noise i_dev_p] \
        i_dev_cn [dict get $noise i_dev_cn] i_dev_cp [dict get $noise i_dev_cp] \
        icp [expr {0.5*([dict get $noise icp_up] + [dict get $noise icp_dn])}] \
        t_on [expr {0.5*([dict get $pfd t_on] + [dict get $pfd t_on_dn])}] \
        slew_tap [expr {[dict get $line slew_tap]*$scale}] slew_gate [dict get $line slew_gate]]
    set text ""
    dict for {k v} $inputs { append text [format "%-12s = %s\n" $k $v] }
    foreach f {rail_n rail_p rail_np pump dev_n dev_p dev_cn dev_cp inv} {
        append text [format "%-12s = %s\n" spectrum_$f noise_$f.txt]
    }
    set in_path [nbm::write [file join $dir jitter_inputs.txt] $text]
    set out_path [file join $dir jitter_result.txt]
    file delete -force $out_path
    exec python3 [file join $nbm::root model jitter_budget.py] $in_path $out_path
    set result {}
    foreach line [split [nbm::slurp $out_path] \n] {
        if {[regexp {^(rj_ps|share_\w+_pct)\s*=\s*(\S+)} $line -> k v]} {
            if {![string is double -strict $v]} { error "jitter: $k is not a number in $out_path" }
            dict set result $k $v
        }
    }
    if {![dict exists $result rj_ps]} { error "jitter: no rj_ps in $out_path" }
    dict set result code $code
    dict set result vc $vc
    dict set result runtime_s [expr {([clock milliseconds] - $start)/1000.0}]
    return $result
}

# y at x by linear interpolation in a table rising in x
proc nbm::jit::interp {xs ys x} {
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set x0 [lindex $xs [expr {$i - 1}]]
        set x1 [lindex $xs $i]
        if {$x >= $x0 && $x <= $x1} {
            set y0 [lindex $ys [expr {$i - 1}]]
            return [expr {$y0 + ($x - $x0)*([lindex $ys $i] - $y0)/($x1 - $x0)}]
        }
    }
    error "$x outside the table"
}

# ---- alone: tclsh scripts/jitter.tcl CORNER [beta] ------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[info commands nbm::model_fitvalues] eq ""} {
        source [file join [file dirname [info script]] modellib.tcl]
    }
    lassign $argv corner beta
    if {$corner eq ""} { set corner tt }
    if {$beta eq ""} { set beta 0.25 }

    # v2i pole at the 1.0 GHz band from the corner's stored fit
    set fitfile [file join $nbm::root model fit_$corner.spice]
    set tv2i [nbm::model_pole [nbm::model_fitvalues $fitfile] 1e-9]

    set dir [nbm::rundir jitter/$corner]
    lassign [nbm::setup $dir $corner] hdr cells
    set r [nbm::jitter $dir $hdr $cells $corner $beta 1e9 $tv2i]
    puts "fit = $fitfile"
    puts [format "tv2i_ns = %.4f" [expr {$tv2i*1e9}]]
    puts [format "rj_ps = %.4f" [dict get $r rj_ps]]
    dict for {k v} $r {
        if {[string match share_* $k]} { puts [format "%s = %.1f" $k $v] }
    }
    puts "code = [dict get $r code]"
    puts [format "vc = %.4f" [dict get $r vc]]
    puts [format "runtime_s = %.1f" [dict get $r runtime_s]]
    puts "note: random jitter is an estimate from .noise and delay sensitivities, not a transient noise simulation"
}
