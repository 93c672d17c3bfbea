* v2i.sp  Unit testbench of the band current chain
*==============================================================================
.include header.spice
.include cells.spice

* vhi is an ideal fraction fhi of VDD and vc a source at vstart = 0.56 VDD, as the dividers of
* dll.sp give them.
* Every bit of code 8 turns at once, so each sweep point gets more iterations. rshunt is 1 nS,
* as in the whole-dll decks: at ff_cold code 2's vc sweep does not converge without it.
.options method=trap itl2=400 rshunt=1e9
.param fhi=0.357
vdd    vdd   0     {vdd}
ehi    vhi   0     vdd  0  {fhi}
vc     vc    0     {0.56*vdd}
* band code from one swept source: code = 8 c3 + 4 c2 + 2 c1 + c0
* The settling run adds vstep to code 2. vstep is 0 at time 0, so that an operating point found
* by the transient fallback is at the swept code.
vcode  code  codes dc 8
vstep  codes 0     dc 0 pwl(0 0 1n 0 1.02n -2 41n -2 41.02n 0 81n 0 81.02n 6 121n 6 121.02n 2 161n 2 161.02n 6)
* Each bit turns over a quarter code between two codes, so that the dc sweeps can step in
* quarter codes and keep the operating point between codes.
bb0    c0    0     v = {vdd}*min(1, max(0, 0.5 - 2*(0.5 - abs((v(code)+0.5)/1 + 0.5 - 2*floor(((v(code)+0.5)/1 + 0.5)/2) - 1))))
bb1    c1    0     v = {vdd}*min(1, max(0, 0.5 - 4*(0.5 - abs((v(code)+0.5)/2 + 0.5 - 2*floor(((v(code)+0.5)/2 + 0.5)/2) - 1))))
bb2    c2    0     v = {vdd}*min(1, max(0, 0.5 - 8*(0.5 - abs((v(code)+0.5)/4 + 0.5 - 2*floor(((v(code)+0.5)/4 + 0.5)/2) - 1))))
bb3    c3    0     v = {vdd}*min(1, max(0, 0.5 - 16*(0.5 - abs((v(code)+0.5)/8 + 0.5 - 2*floor(((v(code)+0.5)/8 + 0.5)/2) - 1))))
xb ibn vdd 0 bias
* The beta multiplier has a zero-current state. Start the dc sweeps from the running one.
* Below 0 C the settling run's operating point does not converge from these two alone: there the
* control block sets ns1..ns109 to the run's own operating point, carried in temperature (the
* order of the nodes here is that of its foreach list), sets coldns and resets.
.param coldns=0 ns1=0 ns2=0 ns3=0 ns4=0 ns5=0 ns6=0 ns7=0 ns8=0 ns9=0 ns10=0 ns11=0 ns12=0 ns13=0
+ ns14=0 ns15=0 ns16=0 ns17=0 ns18=0 ns19=0 ns20=0 ns21=0 ns22=0 ns23=0 ns24=0 ns25=0 ns26=0 ns27=0
+ ns28=0 ns29=0 ns30=0 ns31=0 ns32=0 ns33=0 ns34=0 ns35=0 ns36=0 ns37=0 ns38=0 ns39=0 ns40=0 ns41=0
+ ns42=0 ns43=0 ns44=0 ns45=0 ns46=0 ns47=0 ns48=0 ns49=0 ns50=0 ns51=0 ns52=0 ns53=0 ns54=0 ns55=0
+ ns56=0 ns57=0 ns58=0 ns59=0 ns60=0 ns61=0 ns62=0 ns63=0 ns64=0 ns65=0 ns66=0 ns67=0 ns68=0 ns69=0
+ ns70=0 ns71=0 ns72=0 ns73=0 ns74=0 ns75=0 ns76=0 ns77=0 ns78=0 ns79=0 ns80=0 ns81=0 ns82=0 ns83=0
+ ns84=0 ns85=0 ns86=0 ns87=0 ns88=0 ns89=0 ns90=0 ns91=0 ns92=0 ns93=0 ns94=0 ns95=0 ns96=0 ns97=0
+ ns98=0 ns99=0 ns100=0 ns101=0 ns102=0 ns103=0 ns104=0 ns105=0 ns106=0 ns107=0 ns108=0 ns109=0
.if (coldns == 1)
.nodeset v(ibn)={ns1} v(xb.n1_m)={ns2} v(xb.ibp)={ns3} v(xb.n2_m)={ns4} v(xb.ns)={ns5}
+ v(xb.p1_m)={ns6} v(xb.p2_m)={ns7} v(xe.n14)={ns8} v(xe.n13)={ns9} v(xe.n12)={ns10}
+ v(xe.n11)={ns11} v(xe.n10)={ns12} v(xe.n9)={ns13} v(xe.n8)={ns14} v(xe.n7)={ns15} v(xe.n6)={ns16}
+ v(xe.n5)={ns17} v(xe.n4)={ns18} v(xe.n3)={ns19} v(xe.n2)={ns20} v(xe.n1)={ns21} v(xe.n0)={ns22}
+ v(xe.c0b)={ns23} v(xe.c1b)={ns24} v(xe.c2b)={ns25} v(xe.c3b)={ns26} v(xe.l0_0)={ns27}
+ v(xe.l0_1)={ns28} v(xe.l0_2)={ns29} v(xe.l0_3)={ns30} v(xe.l0_4)={ns31} v(xe.l0_5)={ns32}
+ v(xe.l0_6)={ns33} v(xe.l0_7)={ns34} v(xe.l1_0)={ns35} v(xe.l1_1)={ns36} v(xe.l1_2)={ns37}
+ v(xe.l1_3)={ns38} v(xe.l2_0)={ns39} v(xe.l2_1)={ns40} v(vke)={ns41} v(xv.ptd)={ns42}
+ v(xv.ntb_m)={ns43} v(xv.ptd_m)={ns44} v(xv.tl)={ns45} v(xv.ptl_m)={ns46} v(xv.o1)={ns47}
+ v(xv.in1_m)={ns48} v(xv.o2)={ns49} v(xv.vx)={ns50} v(xv.in2_m)={ns51} v(xv.ld1_m)={ns52}
+ v(xv.ld2_m)={ns53} v(xv.pm)={ns54} v(xv.k1_m)={ns55} v(xv.vgp)={ns56} v(xv.k2_m)={ns57}
+ v(xv.pmc)={ns58} v(xv.pm_m)={ns59} v(xv.pmc_m)={ns60} v(xv.poc)={ns61} v(xv.po_m)={ns62}
+ v(xv.poc_m)={ns63} v(xv.px)={ns64} v(xv.px_m)={ns65} v(xv.pxc_m)={ns66} v(xv.vz)={ns67}
+ v(xv.pb)={ns68} v(xv.pc_m)={ns69} v(xv.vn)={ns70} v(xv.pcc_m)={ns71} v(xv.pc)={ns72}
+ v(xv.pi_m)={ns73} v(vbn)={ns74} v(xv.pic_m)={ns75} v(xv.nd_m)={ns76} v(xv.s1)={ns77}
+ v(xv.nt1_m)={ns78} v(xv.s2)={ns79} v(xv.nt2_m)={ns80} v(xv.s3)={ns81} v(xv.nt3_m)={ns82}
+ v(xv.s4)={ns83} v(xv.nt4_m)={ns84} v(xv.ps)={ns85} v(xv.na1_m)={ns86} v(xv.r1)={ns87}
+ v(xv.nb1_m)={ns88} v(xv.na2_m)={ns89} v(xv.r2)={ns90} v(xv.nb2_m)={ns91} v(xv.na3_m)={ns92}
+ v(xv.r3)={ns93} v(xv.nb3_m)={ns94} v(xv.na4_m)={ns95} v(xv.r4)={ns96} v(xv.nb4_m)={ns97}
+ v(xv.psum_m)={ns98} v(xv.pn_m)={ns99} v(xv.bn_m)={ns100} v(vbp)={ns101} v(xv.np_m)={ns102}
+ v(xv.bp_m)={ns103} v(xv.qi)={ns104} v(xv.qi_m)={ns105} v(xv.qic_m)={ns106} v(xv.qn_m)={ns107}
+ v(icpd)={ns108} v(icp_m)={ns109}
.else
.nodeset v(ibn)=0.38 v(xb.ibp)=0.3
.endif
xe c0 c1 c2 c3 vhi vke vdd 0 edac
* input offset of the op-amp, set from the control block
vos    vk    vke   0
* v2i's own supply current is its ground current plus Icp
viv    vssv  0     0
xv vk vc ibn vbn vbp icp vdd vssv v2i

*---- line load on vbn and vbp ----
* 40 starving devices on each bias line, the line's decoupling as dline.sp writes it, and the
* wire of dll.sp. The load devices have every terminal on their rail, so that no stack node floats.
Nln    0        vbn    0      0     nmos_rvt   nfin=2  l=20n  m=160  asej=0.918f psej=34n adej=0.9207f pdej=34.44n
Nlns   0        vbn    0      0     nmos_rvt   nfin=2  l=20n  m=160  asej=0.9207f psej=34.44n adej=0.918f pdej=34n   $ its source-side gate
Nlp    vdd      vbp    vdd    vdd   pmos_rvt   nfin=2  l=20n  m=160  asej=0.918f psej=34n adej=0.9207f pdej=34.44n
Nlps   vdd      vbp    vdd    vdd   pmos_rvt   nfin=2  l=20n  m=160  asej=0.9207f psej=34.44n adej=0.918f pdej=34n   $ its source-side gate
Cdn    vbn   0     {300f*cfac}
Cdp    vbp   vdd   {300f*cfac}
Cln    vbn   0     {1f*wfac}
Clp    vbp   0     {1f*wfac}

* the pump's icp input: an nmos diode
vicp   icp   icpd  0
Nicp   icpd     icpd   icp_m  0     nmos_rvt   nfin=2  l=20n  m=4  asej=0.918f psej=34n adej=1.026f pdej=51.5n
Nicps  icp_m    icpd   0      0     nmos_rvt   nfin=2  l=20n  m=4  asej=1.026f psej=51.5n adej=0.918f pdej=34n   $ its source-side gate
.control
save all @n.xv.nbn[ids] @r.xv.rvi[i] @n.xv.nbp[ids] i(vdd) i(ehi) i(viv) i(vicp)

*---- where the operating points come from ----
* Below 0 C a point of this deck does not converge from its neighbour in code or vc, nor alone,
* and at tt the code sweep failed between neighbouring codes. So below 75 C every point of a
* sweep, and each operating point, is carried to the deck's temperature tdeck from t0 (25 C
* below 0 C, 125 C at 0-75 C, as scripts/lib.tcl carries and retries operating points) by an
* inner dc sweep of the temperature in steps of at most 5 C, and only its last row, at tdeck, is
* kept. At 75 C and above (nt = 1) the sweeps run at tdeck as they are. A kept row at another
* temperature or code, or a sweep of another length, stops the deck (ERROR, no figure).
let tdeck = $temp
let t0 = tdeck
if tdeck lt 75
  let t0 = 125
end
if tdeck lt 0
  let t0 = 25
end
let nst = ceil(abs(tdeck - t0)/5)
let nt = nst + 1
let tstep = 1
if nst gt 0
  let tstep = (tdeck - t0)/nst
end
let lr = nt - 1
* start of the vc sweeps (below), their number of points, and the printed rows from 0.2 V
let vclo = 0.15
if tdeck lt 0
  let vclo = 0.19
end
let npv = floor((0.5 - vclo)/0.002 + 0.5) + 1
let pa = floor((0.2 - vclo)/0.002 + 0.5)
let pb = npv - 1
echo "temperature path: from $&t0 C to $&tdeck C, $&nt points"

*---- codes 0..15, offsets 0 and +-3 mV ----
* four points a code, every fourth kept
alter vos dc = 0
if nt gt 1
  dc temp $&t0 $&tdeck $&tstep vcode 0 15 0.25
else
  dc vcode 0 15 0.25
end
let ilq = 4*@n.xv.nbn[ids]
let icq = @r.xv.rvi[i]
let icpq = i(vicp)
let vkq = v(vk)
let vkeq = v(vke)
let vxq = v(xv.vx)
let cq = v(code)
let tq = cq*0 + tdeck
if nt gt 1
  let tq = "temp-sweep"
end
let bad = abs(length(ilq) - 61*nt) gt 0.5
let il = vector(16)
let ic = vector(16)
let icp = vector(16)
let vk = vector(16)
let vke = vector(16)
let vx = vector(16)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let j = 4*$k*nt + lr
  let bad = bad + (abs(tq[j] - tdeck) gt 1e-6) + (abs(cq[j] - $k) gt 1e-6)
  let il[$k] = ilq[j]
  let ic[$k] = icq[j]
  let icp[$k] = icpq[j]
  let vk[$k] = vkq[j]
  let vke[$k] = vkeq[j]
  let vx[$k] = vxq[j]
end
if bad gt 0
  echo "ERROR: code sweep (vos 0): a kept row is not at its code and at $&tdeck C: failed!"
  setscale v2i_code_sweep_rows_failed
end
let st = il[1,15]/il[0,14]
let lo = st[0]
let lo2 = st[1]
let smax = vecmax(st)
let smin = vecmin(st)
echo "low_step_nom = $&lo"
echo "step2_nom = $&lo2"
echo "step_max_nom = $&smax"
echo "step_min_nom = $&smin"
let rr = icp/il
let ee = (vx - vk)*1000
let gg = il/ic - 1
print vke ee ic il gg rr st
* A point that missed its code shows as a ladder step away from 1.2.
let kst = vke[1,15]/vke[0,14]
let kstmin = vecmin(kst)
let kstmax = vecmax(kst)
echo "vk_step_min = $&kstmin"
echo "vk_step_max = $&kstmax"
let i8 = il[8]
let r8 = rr[8]
let rmin = vecmin(rr)
let rmax = vecmax(rr)
let rdev = vecmax(abs(rr - 1))
echo "iline_k8 = $&i8"
echo "icp_ratio_k8 = $&r8"
echo "icp_ratio_min = $&rmin"
echo "icp_ratio_max = $&rmax"
echo "icp_ratio_dev = $&rdev"
* op-amp error and Ic steps; the ladder's own step is 1.2
let vxk = abs(vx/vk - 1)
let vxkmax = vecmax(vxk)
let vxkmv = vecmax(abs(ee))
let ist = ic[1,15]/ic[0,14]
let istmin = vecmin(ist)
let istmax = vecmax(ist)
echo "vx_err_max = $&vxkmax"
echo "vx_err_max_mv = $&vxkmv"
echo "ic_step_min = $&istmin"
echo "ic_step_max = $&istmax"
alter vos dc = -3m
if nt gt 1
  dc temp $&t0 $&tdeck $&tstep vcode 0 15 0.25
else
  dc vcode 0 15 0.25
end
let ilq = 4*@n.xv.nbn[ids]
let cq = v(code)
let tq = cq*0 + tdeck
if nt gt 1
  let tq = "temp-sweep"
end
let bad = abs(length(ilq) - 61*nt) gt 0.5
let il = vector(16)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let j = 4*$k*nt + lr
  let bad = bad + (abs(tq[j] - tdeck) gt 1e-6) + (abs(cq[j] - $k) gt 1e-6)
  let il[$k] = ilq[j]
end
if bad gt 0
  echo "ERROR: code sweep (vos -3m): a kept row is not at its code and at $&tdeck C: failed!"
  setscale v2i_code_sweep_rows_failed
end
let st = il[1,15]/il[0,14]
let lo = st[0]
let lo2 = st[1]
let smax = vecmax(st)
let smin = vecmin(st)
echo "low_step_osm3 = $&lo"
echo "step2_osm3 = $&lo2"
echo "step_max_osm3 = $&smax"
echo "step_min_osm3 = $&smin"
alter vos dc = 3m
if nt gt 1
  dc temp $&t0 $&tdeck $&tstep vcode 0 15 0.25
else
  dc vcode 0 15 0.25
end
let ilq = 4*@n.xv.nbn[ids]
let cq = v(code)
let tq = cq*0 + tdeck
if nt gt 1
  let tq = "temp-sweep"
end
let bad = abs(length(ilq) - 61*nt) gt 0.5
let il = vector(16)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let j = 4*$k*nt + lr
  let bad = bad + (abs(tq[j] - tdeck) gt 1e-6) + (abs(cq[j] - $k) gt 1e-6)
  let il[$k] = ilq[j]
end
if bad gt 0
  echo "ERROR: code sweep (vos 3m): a kept row is not at its code and at $&tdeck C: failed!"
  setscale v2i_code_sweep_rows_failed
end
let st = il[1,15]/il[0,14]
let lo = st[0]
let lo2 = st[1]
let smax = vecmax(st)
let smin = vecmin(st)
echo "low_step_osp3 = $&lo"
echo "step2_osp3 = $&lo2"
echo "step_max_osp3 = $&smax"
echo "step_min_osp3 = $&smin"

*---- g(vc) and kappa(vc) at codes 2, 8, 13 ----
* Below 0 C the sweep starts at vc = 0.19 V: at code 2 the points under 0.17 V, where the fine
* pairs carry next to nothing, did not converge at -20 to -40 C even carried in temperature in
* 1 C steps (ss_cold, ff_cold). No figure reads g below vc_g04 (a crossing outside the sweep is a
* failed measure). At 0 C and above it starts at 0.15 V.
alter vos dc = 0
foreach cd 2 8 13
  alter vcode dc = $cd
  if nt gt 1
    * npv points of vc from 0.5 V down (the lowest, hardest, last), each carried in
    * temperature: the rows at tdeck, in rising vc, become the plot's vectors over the scale vcv
    dc temp $&t0 $&tdeck $&tstep vc 0.5 $&vclo -0.002
    let vcq = v(vc)
    let ilq = 4*@n.xv.nbn[ids]
    let icq = @r.xv.rvi[i]
    let tq = "temp-sweep"
    let bad = abs(length(vcq) - npv*nt) gt 0.5
    let vcv = vector(npv)
    let ilv = vector(npv)
    let icv = vector(npv)
    let pt = 0
    while pt lt npv
      let j = (npv - 1 - pt)*nt + lr
      let bad = bad + (abs(tq[j] - tdeck) gt 1e-6) + (abs(vcq[j] - vclo - 0.002*pt) gt 1e-9)
      let vcv[pt] = vcq[j]
      let ilv[pt] = ilq[j]
      let icv[pt] = icq[j]
      let pt = pt + 1
    end
    if bad gt 0
      echo "ERROR: vc sweep at code $cd: a kept row is not at its vc and at $&tdeck C: failed!"
      setscale v2i_vc_sweep_rows_failed
    end
    setscale vcv
    let il = ilv
    let g = il/icv - 1
  else
    dc vc 0.15 0.5 0.002
    let il = 4*@n.xv.nbn[ids]
    let g = il/@r.xv.rvi[i] - 1
    let vcv = v(vc)
  end
  let kap = deriv(ln(il))
  meas dc vc_g04_c$cd when g=0.4
  meas dc vc_g15_c$cd when g=1.5
  meas dc kmax_c$cd max kap from=vc_g04_c$cd to=vc_g15_c$cd
  meas dc kmin_c$cd min kap from=vc_g04_c$cd to=vc_g15_c$cd
  let kav = ln(2.5/1.4)/(vc_g15_c$cd - vc_g04_c$cd)
  echo "kavg_c$cd = $&kav"
  meas dc g020_c$cd find g at=0.2
  meas dc g050_c$cd find g at=0.5
  let vs = v(vdd)[0]*0.56
  meas dc gstart_c$cd find g at=$&vs
  meas dc vc_g115_c$cd when g=1.15
  if $cd = 8
    let kk = kap
    print vcv[$&pa,$&pb,10] g[$&pa,$&pb,10] kk[$&pa,$&pb,10]
  end
end

*---- supply current at codes 8 and 15 ----
* below 75 C each an operating point carried in temperature: its last row, at tdeck
alter vcode dc = 8
if nt gt 1
  dc temp $&t0 $&tdeck $&tstep
  let tq = "temp-sweep"
  let bad = (abs(length(tq) - nt) gt 0.5) + (abs(tq[lr] - tdeck) gt 1e-6)
  if bad gt 0
    echo "ERROR: operating point at code 8 not at $&tdeck C: failed!"
    setscale v2i_op_row_failed
  end
  let ivdd = i(vdd)[lr]
  let vvdd = v(vdd)[lr]
  let iehi = i(ehi)[lr]
  let vvhi = v(vhi)[lr]
  let iviv = i(viv)[lr]
  let iicp = i(vicp)[lr]
else
  op
  let ivdd = i(vdd)
  let vvdd = v(vdd)
  let iehi = i(ehi)
  let vvhi = v(vhi)
  let iviv = i(viv)
  let iicp = i(vicp)
end
let ptot = -ivdd*vvdd
let plad = -iehi*vvhi
let iv8 = iviv + iicp
echo "p_bias_v2i = $&ptot"
echo "p_ladder = $&plad"
echo "idd_v2i_k8 = $&iv8"
alter vcode dc = 15
if nt gt 1
  dc temp $&t0 $&tdeck $&tstep
  let tq = "temp-sweep"
  let bad = (abs(length(tq) - nt) gt 0.5) + (abs(tq[lr] - tdeck) gt 1e-6)
  if bad gt 0
    echo "ERROR: operating point at code 15 not at $&tdeck C: failed!"
    setscale v2i_op_row_failed
  end
  let iviv = i(viv)[lr]
  let iicp = i(vicp)[lr]
else
  op
  let iviv = i(viv)
  let iicp = i(vicp)
end
let iv15 = iviv + iicp
echo "idd_v2i_k15 = $&iv15"

*---- settling of code steps to 1 % ----
* Iline on the nmos rail (Nbn) and on the pmos rail (Nbp) after codes 2 to 0 and 0 to 2, the
* lowest band, and 8 to 4 and 4 to 8
alter vcode dc = 2
if nt gt 1
  * The run's operating point (code 2, vos 0, vstep 0) carried in temperature becomes the
  * nodesets of every node but the sources', and the circuit is reset (which drops the alters).
  dc temp $&t0 $&tdeck $&tstep
  let tq = "temp-sweep"
  let bad = (abs(length(tq) - nt) gt 0.5) + (abs(tq[lr] - tdeck) gt 1e-6)
  if bad gt 0
    echo "ERROR: settling run's operating point not at $&tdeck C: failed!"
    setscale v2i_op_row_failed
  end
  let nns = 0
  foreach nd ibn xb.n1_m xb.ibp xb.n2_m xb.ns xb.p1_m xb.p2_m xe.n14 xe.n13 xe.n12 xe.n11 xe.n10
+ xe.n9 xe.n8 xe.n7 xe.n6 xe.n5 xe.n4 xe.n3 xe.n2 xe.n1 xe.n0 xe.c0b xe.c1b xe.c2b xe.c3b xe.l0_0
+ xe.l0_1 xe.l0_2 xe.l0_3 xe.l0_4 xe.l0_5 xe.l0_6 xe.l0_7 xe.l1_0 xe.l1_1 xe.l1_2 xe.l1_3 xe.l2_0
+ xe.l2_1 vke xv.ptd xv.ntb_m xv.ptd_m xv.tl xv.ptl_m xv.o1 xv.in1_m xv.o2 xv.vx xv.in2_m xv.ld1_m
+ xv.ld2_m xv.pm xv.k1_m xv.vgp xv.k2_m xv.pmc xv.pm_m xv.pmc_m xv.poc xv.po_m xv.poc_m xv.px
+ xv.px_m xv.pxc_m xv.vz xv.pb xv.pc_m xv.vn xv.pcc_m xv.pc xv.pi_m vbn xv.pic_m xv.nd_m xv.s1
+ xv.nt1_m xv.s2 xv.nt2_m xv.s3 xv.nt3_m xv.s4 xv.nt4_m xv.ps xv.na1_m xv.r1 xv.nb1_m xv.na2_m
+ xv.r2 xv.nb2_m xv.na3_m xv.r3 xv.nb3_m xv.na4_m xv.r4 xv.nb4_m xv.psum_m xv.pn_m xv.bn_m vbp
+ xv.np_m xv.bp_m xv.qi xv.qi_m xv.qic_m xv.qn_m icpd icp_m
    let nns = nns + 1
    let x = v($nd)[lr]
    alterparam ns$&nns = $&x
  end
  if nns ne 109
    echo "ERROR: $&nns nodesets, not 109: failed!"
    setscale v2i_nodesets_failed
  end
  alterparam coldns = 1
  reset
  save all @n.xv.nbn[ids] @r.xv.rvi[i] @n.xv.nbp[ids] i(vdd) i(ehi) i(viv) i(vicp)
  alter vos dc = 0
  alter vcode dc = 2
end
tran 5p 201n
let ibn = 4*@n.xv.nbn[ids]
let ibp = 4*@n.xv.nbp[ids]
meas tran fn_low_down find ibn at=40.9n
meas tran fp_low_down find ibp at=40.9n
let en = abs(ibn/fn_low_down - 1)
let ep = abs(ibp/fp_low_down - 1)
meas tran tn_low_down when en=0.01 fall=last from=1n to=40.9n
meas tran tp_low_down when ep=0.01 fall=last from=1n to=40.9n
let sn = tn_low_down - 1n
let sp = tp_low_down - 1n
echo "settle_low_down_n = $&sn"
echo "settle_low_down_p = $&sp"
meas tran fn_low_up find ibn at=80.9n
meas tran fp_low_up find ibp at=80.9n
let en = abs(ibn/fn_low_up - 1)
let ep = abs(ibp/fp_low_up - 1)
meas tran tn_low_up when en=0.01 fall=last from=41n to=80.9n
meas tran tp_low_up when ep=0.01 fall=last from=41n to=80.9n
let sn = tn_low_up - 41n
let sp = tp_low_up - 41n
echo "settle_low_up_n = $&sn"
echo "settle_low_up_p = $&sp"
meas tran fn_k8_down find ibn at=160.9n
meas tran fp_k8_down find ibp at=160.9n
let en = abs(ibn/fn_k8_down - 1)
let ep = abs(ibp/fp_k8_down - 1)
meas tran tn_k8_down when en=0.01 fall=last from=121n to=160.9n
meas tran tp_k8_down when ep=0.01 fall=last from=121n to=160.9n
let sn = tn_k8_down - 121n
let sp = tp_k8_down - 121n
echo "settle_k8_down_n = $&sn"
echo "settle_k8_down_p = $&sp"
meas tran fn_k8_up find ibn at=200.9n
meas tran fp_k8_up find ibp at=200.9n
let en = abs(ibn/fn_k8_up - 1)
let ep = abs(ibp/fp_k8_up - 1)
meas tran tn_k8_up when en=0.01 fall=last from=161n to=200.9n
meas tran tp_k8_up when ep=0.01 fall=last from=161n to=200.9n
let sn = tn_k8_up - 161n
let sp = tp_k8_up - 161n
echo "settle_k8_up_n = $&sn"
echo "settle_k8_up_p = $&sp"
.endc
.end
