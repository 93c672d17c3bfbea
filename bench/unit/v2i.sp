* v2i.sp  Unit testbench of the band current chain
*==============================================================================
.include header.spice
.include cells.spice

* vhi is an ideal fraction fhi of VDD and vc a source at vstart = 0.56 VDD, as the dividers of
* dll.sp give them.
.options method=trap
.param fhi=0.357
vdd    vdd   0     {vdd}
ehi    vhi   0     vdd  0  {fhi}
vc     vc    0     {0.56*vdd}
* band code from one swept source: code = 8 c3 + 4 c2 + 2 c1 + c0
vcode  code  0     dc 8 pwl(0 8 2n 8 2.02n 4 12n 4 12.02n 12)
bb0    c0    0     v = {vdd}*(floor(v(code)+0.01) - 2*floor(v(code)/2+0.01))
bb1    c1    0     v = {vdd}*(floor(v(code)/2+0.01) - 2*floor(v(code)/4+0.01))
bb2    c2    0     v = {vdd}*(floor(v(code)/4+0.01) - 2*floor(v(code)/8+0.01))
bb3    c3    0     v = {vdd}*floor(v(code)/8+0.01)
xb ibn vdd 0 bias
* The beta multiplier has a zero-current state. Start the dc sweeps from the running one.
.nodeset v(ibn)=0.38 v(xb.ibp)=0.3
xe c0 c1 c2 c3 vhi vke vdd 0 edac
* input offset of the op-amp, set from the control block
vos    vk    vke   0
xv vk vc ibn vbn vbp icp vdd 0 v2i
* loads: 40 starving devices on each bias line, 1 fF of wire each
Nln    0     vbn   0    0    nmos_rvt  nfin=2  l=42n  m=160
Nlp    vdd   vbp   vdd  vdd  pmos_rvt  nfin=2  l=42n  m=160
Cln    vbn   0     1f
Clp    vbp   0     1f
* the pump's icp input: an nmos diode
vicp   icp   icpd  0
Nicp   icpd  icpd  0    0    nmos_rvt  nfin=2  l=42n  m=4
.control
save all @n.xv.nbn[ids] @r.xv.rvi[i] @n.xv.nbp[ids] i(vdd) i(ehi)
*---- codes 0..15, offsets 0 and +-3 mV ----
alter vos dc = 0
dc vcode 0 15 1
let il = 4*@n.xv.nbn[ids]
let st = il[1,15]/il[0,14]
let lo = st[0]
let lo2 = st[1]
let smax = vecmax(st)
let smin = vecmin(st)
echo "low_step_nom = $&lo"
echo "step2_nom = $&lo2"
echo "step_max_nom = $&smax"
echo "step_min_nom = $&smin"
let ic = @r.xv.rvi[i]
let rr = i(vicp)/il
let ee = (v(xv.vx) - v(vk))*1000
let gg = il/ic - 1
let vke = v(vke)
print vke ee ic il gg rr st
let i8 = il[8]
let r8 = rr[8]
let rmin = vecmin(rr)
let rmax = vecmax(rr)
echo "iline_k8 = $&i8"
echo "icp_ratio_k8 = $&r8"
echo "icp_ratio_min = $&rmin"
echo "icp_ratio_max = $&rmax"
alter vos dc = -3m
dc vcode 0 15 1
let il = 4*@n.xv.nbn[ids]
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
dc vcode 0 15 1
let il = 4*@n.xv.nbn[ids]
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
  dc vc 0.2 0.5 0.002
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
    print vcv[0,150,10] g[0,150,10] kk[0,150,10]
  end
end
*---- power at code 8 ----
alter vcode dc = 8
op
let ptot = -i(vdd)*v(vdd)
let plad = -i(ehi)*v(vhi)
echo "p_bias_v2i = $&ptot"
echo "p_ladder = $&plad"
*---- settling of code steps to 1 % ----
tran 2p 22n
let ibn = 4*@n.xv.nbn[ids]
let ibp = 4*@n.xv.nbp[ids]
meas tran fin4 find ibn at=11.9n
meas tran fin12 find ibn at=21.9n
meas tran fin4p find ibp at=11.9n
meas tran fin12p find ibp at=21.9n
let en4 = abs(ibn/fin4 - 1)
let en12 = abs(ibn/fin12 - 1)
let ep4 = abs(ibp/fin4p - 1)
let ep12 = abs(ibp/fin12p - 1)
meas tran tn4 when en4=0.01 fall=last from=2n to=11.9n
meas tran tp4 when ep4=0.01 fall=last from=2n to=11.9n
meas tran tn12 when en12=0.01 fall=last from=12n to=21.9n
meas tran tp12 when ep12=0.01 fall=last from=12n to=21.9n
let s84n = tn4 - 2n
let s84p = tp4 - 2n
let s412n = tn12 - 12n
let s412p = tp12 - 12n
echo "settle_8to4_vbn = $&s84n"
echo "settle_8to4_vbp = $&s84p"
echo "settle_4to12_vbn = $&s412n"
echo "settle_4to12_vbp = $&s412p"
.endc
.end
