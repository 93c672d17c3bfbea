* v2i.sp  Unit testbench of the band current chain
*==============================================================================
.include header.spice
.include cells.spice

* vhi is an ideal fraction of VDD and vc sits at vstart = 0.56 VDD, as the dividers of dll.sp
* give them. rshunt is 1 nS, as in the whole-dll decks. abstol is 0.1 nA because the code
* sources carry only gate leakage, on which the transient stalls at the default 1 pA.
.options method=trap rshunt=1e9 abstol=1e-10
.param fhi=0.357
.csparam vsup={vdd}
vdd    vdd   0     dc {vdd}         pwl(0 0 1n {vdd})
vv2i   vddv  0     dc {vdd}         pwl(0 0 1n {vdd})       $ v2i alone, for its power
ehi    vhi   0     vdd  0  {fhi}
vvc    vc    0     dc {0.56*vdd}    pwl(0 0 1n {0.56*vdd})

*---- band code ----
* Code 8 at dc. The transient ramps the supply, vc and code 8 up in 1 ns and from 201 ns steps
* the code every 60 ns, every bit at once, along the search's paths: 8, 4, 6, 7 (600 MHz at
* ss_hot), 8, 12, 10, 11 (1200 MHz at ss_hot), 4, 2, 3 (600 MHz at ff_hot), then 2, 0, 2.
vc0    c0    0     dc 0      pwl(0 0 321n 0 321.02n {vdd} 381n {vdd} 381.02n 0 561n 0 561.02n {vdd} 621n {vdd} 621.02n 0
+                                741n 0 741.02n {vdd} 801n {vdd} 801.02n 0)
vc1    c1    0     dc 0      pwl(0 0 261n 0 261.02n {vdd} 381n {vdd} 381.02n 0 501n 0 501.02n {vdd} 621n {vdd} 621.02n 0
+                                681n 0 681.02n {vdd} 861n {vdd} 861.02n 0 921n 0 921.02n {vdd})
vc2    c2    0     dc 0      pwl(0 0 201n 0 201.02n {vdd} 381n {vdd} 381.02n 0 441n 0 441.02n {vdd} 501n {vdd} 501.02n 0
+                                621n 0 621.02n {vdd} 681n {vdd} 681.02n 0)
vc3    c3    0     dc {vdd}  pwl(0 0 1n {vdd} 201n {vdd} 201.02n 0 381n 0 381.02n {vdd} 621n {vdd} 621.02n 0)

*---- ladder, bias, v2i ----
xe     c0 c1 c2 c3 vhi vke vdd 0 edac
vos    vk    vke   0                                        $ op-amp input offset
xb     ibn vdd 0 bias
xv     vk vc ibn vbn vbp vbne vbpe icp vddv 0 v2i
cw_vk  vk    0     {1f*wfac}
cw_ibn ibn   0     {1f*wfac}

*---- pump input diode ----
vicp   icp   icpd  0
Nicp   icpd     icpd   icp_m  0     nmos_rvt   nfin=2  l=20n  m=4  asej=0.918f psej=34n adej=1.026f pdej=51.5n
Nicps  icp_m    icpd   0      0     nmos_rvt   nfin=2  l=20n  m=4  asej=1.026f psej=51.5n adej=0.918f pdej=34n   $ its source-side gate
cw_icp icp   0     {1f*wfac}

*---- line load on the bias lines ----
* The starving gates of n stages of dstage.sp at 32 copies, two two-gate stacks of m=128 and
* two of m=64 a stage on each rail. Every other terminal sits on its rail, so that no stack node
* floats.
.subckt starve vbn vbp vdd vss n=8
Nnf    vss      vbn    vss    vss   nmos_rvt   nfin=2  l=20n  m={256*n}  asej=0.918f psej=34n adej=1.026f pdej=51.5n   $ Nno, Nnob
Nnfs   vss      vbn    vss    vss   nmos_rvt   nfin=2  l=20n  m={256*n}  asej=1.026f psej=51.5n adej=0.918f pdej=34n   $ their source-side gates
Nnh    vss      vbn    vss    vss   nmos_rvt   nfin=2  l=20n  m={128*n}  asej=0.918f psej=34n adej=1.134f pdej=69n   $ Nnc, Nncb
Nnhs   vss      vbn    vss    vss   nmos_rvt   nfin=2  l=20n  m={128*n}  asej=1.134f psej=69n adej=0.918f pdej=34n   $ their source-side gates
Npf    vdd      vbp    vdd    vdd   pmos_rvt   nfin=2  l=20n  m={256*n}  asej=0.918f psej=34n adej=1.026f pdej=51.5n   $ Npo, Npob
Npfs   vdd      vbp    vdd    vdd   pmos_rvt   nfin=2  l=20n  m={256*n}  asej=1.026f psej=51.5n adej=0.918f pdej=34n   $ their source-side gates
Nph    vdd      vbp    vdd    vdd   pmos_rvt   nfin=2  l=20n  m={128*n}  asej=0.918f psej=34n adej=1.134f pdej=69n   $ Npc, Npcb
Nphs   vdd      vbp    vdd    vdd   pmos_rvt   nfin=2  l=20n  m={128*n}  asej=1.134f psej=69n adej=0.918f pdej=34n   $ their source-side gates
.ends starve
xls    vbn   vbp   vdd  0  starve  n=8                      $ s0-s7
xle    vbne  vbpe  vdd  0  starve  n=4                      $ s8, s9, s0r, s1r
Cdn    vbn   0     {9.6p*cfac}
Cdp    vbp   vdd   {9.6p*cfac}
Cdne   vbne  0     {4.8p*cfac}
Cdpe   vbpe  vdd   {4.8p*cfac}
cw_vbn   vbn   0   {32f*wfac}
cw_vbp   vbp   0   {32f*wfac}
cw_vbne  vbne  0   {32f*wfac}
cw_vbpe  vbpe  0   {32f*wfac}

.control
save @n.xv.nbn[ids] @n.xv.nbp[ids] @n.xv.nbne[ids] @n.xv.nbpe[ids] @r.xv.rvi[i] i(vicp) i(vv2i) vc vk xv.vx
define bit(k, b) floor(k/2^b) - 2*floor(k/2^(b+1))
* the last row of a sweep, also of a sweep of one row
define last(v) mean(v*(vector(length(v)) eq length(v) - 1))*length(v)

*---- temperature path ----
* Below 0 C no operating point converges alone or from the nodesets of another code or vc, so
* every one is carried down from 125 C by a dc sweep of the temperature in steps of 55 C. The
* scalars here and the results below are made before the first analysis, in the constants
* plot, which every plot sees.
let tdeck = $temp
let t0 = tdeck
let nt = 1
let tstep = 1
if tdeck lt 0
  let t0 = 125
  let nt = 1 + ceil((t0 - tdeck)/55)
  let tstep = (tdeck - t0)/(nt - 1)
end

let dc_vbn = vector(16)
let dc_vbp = vector(16)
let dc_vbne = vector(16)
let dc_vbpe = vector(16)
let dc_icp = vector(16)
let dc_ic = vector(16)
let dc_vx = vector(16)
let dc_idd = vector(16)
let os_il = vector(4)
let vstart = 0.56*vsup
let j = 0
compose codes values 2 8 13

*---- codes 0-15 at the start vc ----
* A diode's current is its unit device's ids times its m (pmos ids are negative). Iline is the
* whole line's current in Nbn, 32 copies. Nbp carries as much, Nbne and Nbpe half. Nqi and Nqn
* are 1/32 of Npi and Npn, and the pump's diode is Nbn at 1/32 of its m, so that its drain sits
* at vbn. Icp is thus one copy's Iline and 32 Icp/Iline is 1.
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach b 0 1 2 3
    let x = vsup*bit($k, $b)
    alter vc$b dc = $&x
  end
  dc temp $&t0 $&tdeck $&tstep
  if length(v(vc)) ne nt
    echo "ERROR: code $k: temperature path cut short: failed!"
  end
  let dc_vbn[$k] = last(128*@n.xv.nbn[ids])
  let dc_vbp[$k] = last(-128*@n.xv.nbp[ids])
  let dc_vbne[$k] = last(64*@n.xv.nbne[ids])
  let dc_vbpe[$k] = last(-64*@n.xv.nbpe[ids])
  let dc_icp[$k] = last(i(vicp))
  let dc_ic[$k] = last(@r.xv.rvi[i])
  let dc_vx[$k] = last(v(xv.vx) - v(vk))
  let dc_idd[$k] = last(-i(vv2i))
end

*---- lowest step with 3 mV of offset either way ----
foreach os -3m 3m
  alter vos dc = $os
  foreach k 0 1
    foreach b 0 1 2 3
      let x = vsup*bit($k, $b)
      alter vc$b dc = $&x
    end
    dc temp $&t0 $&tdeck $&tstep
    let os_il[j] = last(128*@n.xv.nbn[ids])
    let j = j + 1
  end
end
alter vos dc = 0

*---- vc sweeps at codes 2, 8, 13 ----
* from 0.5 V down, each point carried in temperature below 0 C
set sweeps = ( )
foreach cd 2 8 13
  foreach b 0 1 2 3
    let x = vsup*bit($cd, $b)
    alter vc$b dc = $&x
  end
  dc temp $&t0 $&tdeck $&tstep vvc 0.5 0.15 -0.002
  if length(v(vc)) ne 176*nt
    echo "ERROR: vc sweep at code $cd cut short: failed!"
  end
  set sweeps = ( $sweeps $curplot )
end

*---- code steps ----
* The transient starts from power-up (uic), as the pump's bench does, because at -40 C its
* operating point does not converge alone. Nodesets from the runner's carry would fit code 8
* alone and slow the carried sweeps tenfold.
foreach b 0 1 2 3
  let x = vsup*bit(8, $b)
  alter vc$b dc = $&x
end
tran 20p 981n 0 100p uic
set steps = $curplot

*---- figures ----
* measured and printed after the last analysis, so that no solver note lands inside a line
setplot const
let iline = dc_vbn/32
let ratio = 32*dc_icp/dc_vbn
let ratio_vbp = dc_vbp/dc_vbn
let vxk_mv = 1000*dc_vx
print iline dc_ic ratio ratio_vbp vxk_mv
let x = vecmin(ratio)
echo "icp_ratio_min = $&x"
let x = vecmax(ratio)
echo "icp_ratio_max = $&x"
let x = vecmax(abs(ratio - 1))
echo "icp_ratio_dev = $&x"
let x = vecmax(abs(ratio_vbp - 1))
echo "vbp_ratio_dev = $&x"
let x = vecmax(abs(2*dc_vbne/dc_vbn - 1))
echo "vbne_ratio_dev = $&x"
let x = vecmax(abs(2*dc_vbpe/dc_vbn - 1))
echo "vbpe_ratio_dev = $&x"
let x = iline[8]
echo "iline_k8 = $&x"
let x = dc_ic[8]
echo "ic_k8 = $&x"
let st = dc_ic[1,15]/dc_ic[0,14]
let x = vecmin(st)
echo "ic_step_min = $&x"
let x = vecmax(st)
echo "ic_step_max = $&x"
let st = dc_vbn[1,15]/dc_vbn[0,14]
let x = vecmin(st)
echo "iline_step_min = $&x"
let x = vecmax(st)
echo "iline_step_max = $&x"
let x = st[0]
echo "low_step = $&x"
let x = os_il[1]/os_il[0]
echo "low_step_osm3 = $&x"
let x = os_il[3]/os_il[2]
echo "low_step_osp3 = $&x"
let x = vecmax(abs(vxk_mv))
echo "vx_err_max_mv = $&x"
let x = dc_idd[8]*vsup
echo "p_v2i_k8 = $&x"
let x = dc_idd[15]*vsup
echo "p_v2i_k15 = $&x"

* g = Iline/(32 Ic) - 1 and kappa = d ln(Iline)/d vc between g = 0.4 and 1.5, on the rows at
* the deck's temperature
let n = 0
foreach plot $sweeps
  setplot $plot
  let cd = codes[n]
  let npv = length(v(vc))/nt
  let vcs = vector(npv)
  let il = vector(npv)
  let ic = vector(npv)
  let p = 0
  while p lt npv
    let r = nt*p + nt - 1
    let vcs[p] = v(vc)[r]
    let il[p] = 128*@n.xv.nbn[ids][r]
    let ic[p] = @r.xv.rvi[i][r]
    let p = p + 1
  end
  setscale vcs
  let g = il/(32*ic) - 1
  let kap = deriv(ln(il))
  meas dc vc_g04_c$&cd when g=0.4
  meas dc vc_g15_c$&cd when g=1.5
  let inband = (g ge 0.4)*(g le 1.5)
  let x = vecmin(kap*inband + 100*(1 - inband))
  echo "kmin_c$&cd = $&x"
  let x = vecmax(kap*inband)
  echo "kmax_c$&cd = $&x"
  meas dc gstart_c$&cd find g at=$&vstart
  let x = ln(2.5/1.4)/(vc_g15_c$&cd - vc_g04_c$&cd)
  echo "kavg_c$&cd = $&x"
  let n = n + 1
end

* settling to 1 % of the operating point at the new code, from the step, and the error at
* code 8 before the first step
setplot $steps
let i_vbn = 128*@n.xv.nbn[ids]
let i_vbp = -128*@n.xv.nbp[ids]
let i_vbne = 64*@n.xv.nbne[ids]
let i_vbpe = -64*@n.xv.nbpe[ids]
let e = abs(i_vbn/dc_vbn[8] - 1)
meas tran hold_err find e at=200n
if hold_err gt 2m
  echo "ERROR: hold_err: code 8 not settled to 0.2 % after power-up: failed!"
end
* Each step is timed on the four diodes against the operating point at its new code. The
* sequencer waits 12 reference periods after a code: 20 ns on the 600 MHz paths, 10 ns on the
* 1200 MHz path. A search in the range reaches code 2 only at the fast corners (ff_hot's
* 600 MHz band is 3) and code 0 at none, so the lowest band's steps 2-0-2 are printed apart.
foreach r vbn vbp vbne vbpe
  let fin = dc_$r
  let e = abs(i_$r/fin[4] - 1)*(time gt 201n)*(time lt 260.9n)
  meas tran settle_8to4_$r trig at=201n targ e val=0.01 fall=last
  let e = abs(i_$r/fin[6] - 1)*(time gt 261n)*(time lt 320.9n)
  meas tran settle_4to6_$r trig at=261n targ e val=0.01 fall=last
  let e = abs(i_$r/fin[7] - 1)*(time gt 321n)*(time lt 380.9n)
  meas tran settle_6to7_$r trig at=321n targ e val=0.01 fall=last
  let e = abs(i_$r/fin[12] - 1)*(time gt 441n)*(time lt 500.9n)
  meas tran settle_8to12_$r trig at=441n targ e val=0.01 fall=last
  let e = abs(i_$r/fin[10] - 1)*(time gt 501n)*(time lt 560.9n)
  meas tran settle_12to10_$r trig at=501n targ e val=0.01 fall=last
  let e = abs(i_$r/fin[11] - 1)*(time gt 561n)*(time lt 620.9n)
  meas tran settle_10to11_$r trig at=561n targ e val=0.01 fall=last
  let e = abs(i_$r/fin[2] - 1)*(time gt 681n)*(time lt 740.9n)
  meas tran settle_4to2_$r trig at=681n targ e val=0.01 fall=last
  let e = abs(i_$r/fin[3] - 1)*(time gt 741n)*(time lt 800.9n)
  meas tran settle_2to3_$r trig at=741n targ e val=0.01 fall=last
  let e = abs(i_$r/fin[0] - 1)*(time gt 861n)*(time lt 920.9n)
  meas tran settle_2to0_$r trig at=861n targ e val=0.01 fall=last
  let e = abs(i_$r/fin[2] - 1)*(time gt 921n)*(time lt 980.9n)
  meas tran settle_0to2_$r trig at=921n targ e val=0.01 fall=last
end
let s600 = 0
let s1200 = 0
let slow = 0
foreach r vbn vbp vbne vbpe
  foreach st 8to4_ 4to6_ 6to7_ 4to2_ 2to3_ 2to0_ 0to2_ 8to12_ 12to10_ 10to11_
    let x = settle_$st$r
    if x gt 59n
      echo "ERROR: settle_$st$r: not settled to 1 % within 60 ns: failed!"
    end
  end
  foreach st 8to4_ 4to6_ 6to7_ 4to2_ 2to3_
    let x = settle_$st$r
    if x gt s600
      let s600 = x
    end
  end
  foreach st 2to0_ 0to2_
    let x = settle_$st$r
    if x gt slow
      let slow = x
    end
  end
  foreach st 8to12_ 12to10_ 10to11_
    let x = settle_$st$r
    if x gt s1200
      let s1200 = x
    end
  end
end
echo "settle_600_max = $&s600"
echo "settle_1200_max = $&s1200"
echo "settle_low_max = $&slow"
.endc
.end
