* refbuf.sp  Unit testbench of the reference buffer
*==============================================================================
* Three copies run at 40, 50 and 60 % duty with run = 1. One copy searches (run = 0) with pat
* from 3.3 ns to 8.6 ns, not aligned to ref. lin must then give one pulse from the ckr edge at
* 4 ns to the one at 9 ns, and stb must be high around the edge at 5 ns only.
.include header.spice
.include cells.spice
.options method=trap rshunt=1e10 minbreak=1e-15
.subckt ldin a vdd vss
Np     y        a      vdd    vdd   pmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n
Nn     y        a      vss    vss   nmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n
Cw  a  vss  {0.15f*wfac}
.ends
.subckt ldclk a vdd vss
Np     y        a      vdd    vdd   pmos_rvt   nfin=6  l=20n  asej=4.05f psej=212n adej=4.05f pdej=212n
Nn     y        a      vss    vss   nmos_rvt   nfin=9  l=20n  asej=6.075f psej=293n adej=6.075f pdej=293n
.ends
.subckt rbx ref pat run stb ckr ckrb lin linb vdd vss
x1 ref pat run stb ckr ckrb lin linb vdd vss refbuf
x2  lin   vdd  vss  ldin
x3  linb  vdd  vss  ldin
x4  ckr   vdd  vss  ldin
x5  ckrb  vdd  vss  ldin
x6 ckr vdd vss ldclk
x7 stb vdd vss ldin
.ends
vdd   vdd   0  {vdd}
v40   vd40  0  {vdd}
v50   vd50  0  {vdd}
v60   vd60  0  {vdd}
vr40  r40   0  pulse(0 {vdd} 1n 30p 30p 370p 1n)
vr50  r50   0  pulse(0 {vdd} 1n 30p 30p 470p 1n)
vr60  r60   0  pulse(0 {vdd} 1n 30p 30p 570p 1n)
x40  r40  0  vdd  s40  c40  cb40  l40  lb40  vd40  0  rbx
x50  r50  0  vdd  s50  c50  cb50  l50  lb50  vd50  0  rbx
x60  r60  0  vdd  s60  c60  cb60  l60  lb60  vd60  0  rbx
vpat  pat   0  pwl(0 0 3.3n 0 3.33n {vdd} 8.6n {vdd} 8.63n 0)
xs r50 pat 0 ss cs cbs ls lbs vdd 0 rbx
.tran 1p 12n
.control
run
let vddv = v(vdd)
let h = vddv[5]/2
* run mode: the edges at 3 ns
meas tran tc40 when v(c40)=h rise=3
meas tran tl40 when v(l40)=h rise=3
meas tran tc50 when v(c50)=h rise=3
meas tran tl50 when v(l50)=h rise=3
meas tran tlb50 when v(lb50)=h fall=3
meas tran tcb50 when v(cb50)=h fall=3
meas tran tc60 when v(c60)=h rise=3
meas tran tl60 when v(l60)=h rise=3
meas tran tcf50 when v(c50)=h fall=3
meas tran tlf50 when v(l50)=h fall=3
meas tran i50 avg i(v50) from=2n to=10n
let skew40_ps = (tl40 - tc40)*1e12
let skew50_ps = (tl50 - tc50)*1e12
let skew60_ps = (tl60 - tc60)*1e12
let skewfall50_ps = (tlf50 - tcf50)*1e12
let linb_cross_ps = (tlb50 - tl50)*1e12
let ckrb_cross_ps = (tcb50 - tc50)*1e12
let ref_ckr_ps = (tc50 - 3.015e-9)*1e12
let p_uw = -i50*vddv[5]*1e6
echo "refbuf_skew40_ps = $&skew40_ps"
echo "refbuf_skew50_ps = $&skew50_ps"
echo "refbuf_skew60_ps = $&skew60_ps"
echo "refbuf_skewfall50_ps = $&skewfall50_ps"
echo "refbuf_linb_cross_ps = $&linb_cross_ps"
echo "refbuf_ckrb_cross_ps = $&ckrb_cross_ps"
echo "refbuf_ref_ckr_ps = $&ref_ckr_ps"
echo "refbuf_p1g_uw = $&p_uw"
* Search mode: ckr edges at 4, 5 and 9 ns are the 4th, 5th and 9th. Check lin from 1.5 ns,
* because the latches hold their power-up state until the first edge at 1 ns.
meas tran tc4 when v(cs)=h rise=4
meas tran tc5 when v(cs)=h rise=5
meas tran tc9 when v(cs)=h rise=9
meas tran tlr when v(ls)=h rise=1 td=3.9n
meas tran tlf when v(ls)=h fall=1 td=4.5n
meas tran lmin min v(ls) from=4.3n to=8.9n
meas tran lmax0 max v(ls) from=1.5n to=3.9n
meas tran lmax1 max v(ls) from=9.4n to=12n
meas tran tsr when v(ss)=h rise=1 td=1.5n
meas tran tsf when v(ss)=h fall=1 td=1.5n
meas tran smax1 max v(ss) from=6.2n to=12n
let search_lin_rise_ps = (tlr - tc4)*1e12
let search_lin_fall_ps = (tlf - tc9)*1e12
let search_lin_low_in = lmin/vddv[5]
let search_lin_outside = max(lmax0, lmax1)/vddv[5]
let stb_rise_ps = (tsr - tc5)*1e12
let stb_fall_ps = (tsf - tc5)*1e12
let stb_after = smax1/vddv[5]
echo "refbuf_search_lin_rise_ps = $&search_lin_rise_ps"
echo "refbuf_search_lin_fall_ps = $&search_lin_fall_ps"
echo "refbuf_search_lin_min = $&search_lin_low_in"
echo "refbuf_search_lin_outside = $&search_lin_outside"
echo "refbuf_stb_rise_ps = $&stb_rise_ps"
echo "refbuf_stb_fall_ps = $&stb_fall_ps"
echo "refbuf_stb_after = $&stb_after"
.endc
.end
