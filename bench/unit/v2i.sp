* v2i.sp  Unit testbench of the band current chain
*==============================================================================
.include header.spice
.include cells.spice

* vhi is an ideal fraction fhi of VDD and vc a source at vstart = 0.56 VDD, as the dividers of
* dll.sp give them.
* Every bit of code 8 turns at once, so each sweep point gets more iterations.
.options method=trap itl2=400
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
.nodeset v(ibn)=0.38 v(xb.ibp)=0.3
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

*---- codes 0..15, offsets 0 and +-3 mV ----
* four points a code, every fourth kept
alter vos dc = 0
dc vcode 0 15 0.25
let ilq = 4*@n.xv.nbn[ids]
let icq = @r.xv.rvi[i]
let icpq = i(vicp)
let vkq = v(vk)
let vkeq = v(vke)
let vxq = v(xv.vx)
let il = vector(16)
let ic = vector(16)
let icp = vector(16)
let vk = vector(16)
let vke = vector(16)
let vx = vector(16)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let j = 4*$k
  let il[$k] = ilq[j]
  let ic[$k] = icq[j]
  let icp[$k] = icpq[j]
  let vk[$k] = vkq[j]
  let vke[$k] = vkeq[j]
  let vx[$k] = vxq[j]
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
dc vcode 0 15 0.25
let ilq = 4*@n.xv.nbn[ids]
let il = vector(16)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let j = 4*$k
  let il[$k] = ilq[j]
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
dc vcode 0 15 0.25
let ilq = 4*@n.xv.nbn[ids]
let il = vector(16)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let j = 4*$k
  let il[$k] = ilq[j]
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
alter vos dc = 0
foreach cd 2 8 13
  alter vcode dc = $cd
  dc vc 0.15 0.5 0.002
  let il = 4*@n.xv.nbn[ids]
  let g = il/@r.xv.rvi[i] - 1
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
    let vcv = v(vc)
    let kk = kap
    print vcv[25,175,10] g[25,175,10] kk[25,175,10]
  end
end

*---- supply current at codes 8 and 15 ----
alter vcode dc = 8
op
let ptot = -i(vdd)*v(vdd)
let plad = -i(ehi)*v(vhi)
let iv8 = i(viv) + i(vicp)
echo "p_bias_v2i = $&ptot"
echo "p_ladder = $&plad"
echo "idd_v2i_k8 = $&iv8"
alter vcode dc = 15
op
let iv15 = i(viv) + i(vicp)
echo "idd_v2i_k15 = $&iv15"

*---- settling of code steps to 1 % ----
* Iline on the nmos rail (Nbn) and on the pmos rail (Nbp) after codes 2 to 0 and 0 to 2, the
* lowest band, and 8 to 4 and 4 to 8
alter vcode dc = 2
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
