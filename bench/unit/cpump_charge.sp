* cpump_charge.sp  Charge pump net charge, pulse currents and preset
*==============================================================================
* Run:  tclsh scripts/unit.tcl bench/unit/cpump_charge.sp CORNER
* Every run starts from 0 V with the supply ramped over 1 ns (tran uic). The operating point of
* these OSDI models fails here at -40 C (NaN at every node, gmin and source stepping too),
* while the power-up transient converges.
* static_err is the net charge per cycle over Icp, the phase error that would cancel it.
.include header.spice
.include cells.spice
.param v0=0.345
vdd   vdd     0    pwl(0 0 1n {vdd})
iicp  0       icp  pwl(0 0 1n 7u)
vcf   cf      0    {cfac}
vt0   trim0   0    0
vt1   trim1   0    0
vt2   trim2   0    pwl(0 0 1n {vdd})
vpre  preset  0    pwl(0 0 1n {vdd} 15n {vdd} 15.02n 0)
vst   vstart  0    pwl(0 {v0-0.05} 3n {v0-0.05} 3.02n {v0})
vup   up      0    pwl(0 0 16.5000n 0 16.5120n {vdd} 16.5230n {vdd} 16.5350n 0 17.5000n 0
+ 17.5120n {vdd} 17.5230n {vdd} 17.5350n 0 18.5000n 0 18.5120n {vdd} 18.5230n {vdd}
+ 18.5350n 0 19.5000n 0 19.5120n {vdd} 19.5230n {vdd} 19.5350n 0 20.5000n 0 20.5120n {vdd}
+ 20.5230n {vdd} 20.5350n 0 21.5000n 0 21.5120n {vdd} 21.5230n {vdd} 21.5350n 0 22.5000n 0
+ 22.5120n {vdd} 22.5230n {vdd} 22.5350n 0 23.5000n 0 23.5120n {vdd} 23.5230n {vdd}
+ 23.5350n 0 24.5000n 0 24.5120n {vdd} 24.5230n {vdd} 24.5350n 0 25.5000n 0 25.5120n {vdd}
+ 25.5230n {vdd} 25.5350n 0 26.5000n 0 26.5120n {vdd} 26.5230n {vdd} 26.5350n 0 27.5000n 0
+ 27.5120n {vdd} 27.5230n {vdd} 27.5350n 0 28.5000n 0 28.5120n {vdd} 28.5230n {vdd}
+ 28.5350n 0 29.5000n 0 29.5120n {vdd} 29.5230n {vdd} 29.5350n 0 30.5000n 0 30.5120n {vdd}
+ 30.5230n {vdd} 30.5350n 0 31.5000n 0 31.5120n {vdd} 31.5230n {vdd} 31.5350n 0 32.5000n 0
+ 32.5120n {vdd} 32.5230n {vdd} 32.5350n 0 33.5000n 0 33.5120n {vdd} 33.5230n {vdd}
+ 33.5350n 0 34.5000n 0 34.5120n {vdd} 34.5230n {vdd} 34.5350n 0 35.5000n 0 35.5120n {vdd}
+ 35.5230n {vdd} 35.5350n 0 37.5000n 0 37.5120n {vdd} 37.9880n {vdd} 38.0000n 0)
vupb  upb     0    pwl(0 0 1n {vdd} 16.5000n {vdd} 16.5120n 0 16.5230n 0 16.5350n {vdd}
+ 17.5000n {vdd} 17.5120n 0 17.5230n 0 17.5350n {vdd} 18.5000n {vdd} 18.5120n 0 18.5230n 0
+ 18.5350n {vdd} 19.5000n {vdd} 19.5120n 0 19.5230n 0 19.5350n {vdd} 20.5000n {vdd}
+ 20.5120n 0 20.5230n 0 20.5350n {vdd} 21.5000n {vdd} 21.5120n 0 21.5230n 0 21.5350n {vdd}
+ 22.5000n {vdd} 22.5120n 0 22.5230n 0 22.5350n {vdd} 23.5000n {vdd} 23.5120n 0 23.5230n 0
+ 23.5350n {vdd} 24.5000n {vdd} 24.5120n 0 24.5230n 0 24.5350n {vdd} 25.5000n {vdd}
+ 25.5120n 0 25.5230n 0 25.5350n {vdd} 26.5000n {vdd} 26.5120n 0 26.5230n 0 26.5350n {vdd}
+ 27.5000n {vdd} 27.5120n 0 27.5230n 0 27.5350n {vdd} 28.5000n {vdd} 28.5120n 0 28.5230n 0
+ 28.5350n {vdd} 29.5000n {vdd} 29.5120n 0 29.5230n 0 29.5350n {vdd} 30.5000n {vdd}
+ 30.5120n 0 30.5230n 0 30.5350n {vdd} 31.5000n {vdd} 31.5120n 0 31.5230n 0 31.5350n {vdd}
+ 32.5000n {vdd} 32.5120n 0 32.5230n 0 32.5350n {vdd} 33.5000n {vdd} 33.5120n 0 33.5230n 0
+ 33.5350n {vdd} 34.5000n {vdd} 34.5120n 0 34.5230n 0 34.5350n {vdd} 35.5000n {vdd}
+ 35.5120n 0 35.5230n 0 35.5350n {vdd} 37.5000n {vdd} 37.5120n 0 37.9880n 0 38.0000n {vdd})
vdn   dn      0    pwl(0 0 16.5000n 0 16.5120n {vdd} 16.5230n {vdd} 16.5350n 0 17.5000n 0
+ 17.5120n {vdd} 17.5230n {vdd} 17.5350n 0 18.5000n 0 18.5120n {vdd} 18.5230n {vdd}
+ 18.5350n 0 19.5000n 0 19.5120n {vdd} 19.5230n {vdd} 19.5350n 0 20.5000n 0 20.5120n {vdd}
+ 20.5230n {vdd} 20.5350n 0 21.5000n 0 21.5120n {vdd} 21.5230n {vdd} 21.5350n 0 22.5000n 0
+ 22.5120n {vdd} 22.5230n {vdd} 22.5350n 0 23.5000n 0 23.5120n {vdd} 23.5230n {vdd}
+ 23.5350n 0 24.5000n 0 24.5120n {vdd} 24.5230n {vdd} 24.5350n 0 25.5000n 0 25.5120n {vdd}
+ 25.5230n {vdd} 25.5350n 0 26.5000n 0 26.5120n {vdd} 26.5230n {vdd} 26.5350n 0 27.5000n 0
+ 27.5120n {vdd} 27.5230n {vdd} 27.5350n 0 28.5000n 0 28.5120n {vdd} 28.5230n {vdd}
+ 28.5350n 0 29.5000n 0 29.5120n {vdd} 29.5230n {vdd} 29.5350n 0 30.5000n 0 30.5120n {vdd}
+ 30.5230n {vdd} 30.5350n 0 31.5000n 0 31.5120n {vdd} 31.5230n {vdd} 31.5350n 0 32.5000n 0
+ 32.5120n {vdd} 32.5230n {vdd} 32.5350n 0 33.5000n 0 33.5120n {vdd} 33.5230n {vdd}
+ 33.5350n 0 34.5000n 0 34.5120n {vdd} 34.5230n {vdd} 34.5350n 0 35.5000n 0 35.5120n {vdd}
+ 35.5230n {vdd} 35.5350n 0 39.5000n 0 39.5120n {vdd} 39.9880n {vdd} 40.0000n 0)
vdnb  dnb     0    pwl(0 0 1n {vdd} 16.5000n {vdd} 16.5120n 0 16.5230n 0 16.5350n {vdd}
+ 17.5000n {vdd} 17.5120n 0 17.5230n 0 17.5350n {vdd} 18.5000n {vdd} 18.5120n 0 18.5230n 0
+ 18.5350n {vdd} 19.5000n {vdd} 19.5120n 0 19.5230n 0 19.5350n {vdd} 20.5000n {vdd}
+ 20.5120n 0 20.5230n 0 20.5350n {vdd} 21.5000n {vdd} 21.5120n 0 21.5230n 0 21.5350n {vdd}
+ 22.5000n {vdd} 22.5120n 0 22.5230n 0 22.5350n {vdd} 23.5000n {vdd} 23.5120n 0 23.5230n 0
+ 23.5350n {vdd} 24.5000n {vdd} 24.5120n 0 24.5230n 0 24.5350n {vdd} 25.5000n {vdd}
+ 25.5120n 0 25.5230n 0 25.5350n {vdd} 26.5000n {vdd} 26.5120n 0 26.5230n 0 26.5350n {vdd}
+ 27.5000n {vdd} 27.5120n 0 27.5230n 0 27.5350n {vdd} 28.5000n {vdd} 28.5120n 0 28.5230n 0
+ 28.5350n {vdd} 29.5000n {vdd} 29.5120n 0 29.5230n 0 29.5350n {vdd} 30.5000n {vdd}
+ 30.5120n 0 30.5230n 0 30.5350n {vdd} 31.5000n {vdd} 31.5120n 0 31.5230n 0 31.5350n {vdd}
+ 32.5000n {vdd} 32.5120n 0 32.5230n 0 32.5350n {vdd} 33.5000n {vdd} 33.5120n 0 33.5230n 0
+ 33.5350n {vdd} 34.5000n {vdd} 34.5120n 0 34.5230n 0 34.5350n {vdd} 35.5000n {vdd}
+ 35.5120n 0 35.5230n 0 35.5350n {vdd} 39.5000n {vdd} 39.5120n 0 39.9880n 0 40.0000n {vdd})
x1 up upb dn dnb trim0 trim1 trim2 icp preset vstart vc vdd 0 cpump
cl    vc      0    {350f*cfac}
.ic v(vc)={v0-0.05}
.options method=trap
.control
set numdgt=6
tran 1p 41.5n 0 1p uic
meas tran v0 find v(vc) at=14n
meas tran t10 when v(vc)=v0-0.045 cross=1
meas tran t90 when v(vc)=v0-0.005 cross=1
meas tran va find v(vc) at=20.4n
meas tran vb find v(vc) at=36.4n
meas tran vu0 find v(vc) at=37.4n
meas tran vu1 find v(vc) at=38.4n
meas tran vd0 find v(vc) at=39.4n
meas tran vd1 find v(vc) at=40.4n
meas tran cf find v(cf) at=1n
let cl = 350e-15*cf
let iup = (vu1 - vu0)*cl/500e-12
let idn = (vd0 - vd1)*cl/500e-12
let icp = 0.5*(iup + idn)
let q = (vb - va)*cl/16
let x = q*1e18
echo "qnet_v345_ac_per_cycle = $&x"
let x = q/icp*1e12
echo "static_err_v345_ps = $&x"
let x = icp*1e6
echo "icp_pulse_v345_ua = $&x"
let x = 200*(iup - idn)/(iup + idn)
echo "mism_pulse_v345_pct = $&x"
let x = (t90 - t10)*1e9
echo "preset_settle_v345_ns = $&x"

alterparam v0=0.25
reset
tran 1p 41.5n 0 1p uic
meas tran v0 find v(vc) at=14n
meas tran t10 when v(vc)=v0-0.045 cross=1
meas tran t90 when v(vc)=v0-0.005 cross=1
meas tran va find v(vc) at=20.4n
meas tran vb find v(vc) at=36.4n
meas tran vu0 find v(vc) at=37.4n
meas tran vu1 find v(vc) at=38.4n
meas tran vd0 find v(vc) at=39.4n
meas tran vd1 find v(vc) at=40.4n
meas tran cf find v(cf) at=1n
let cl = 350e-15*cf
let iup = (vu1 - vu0)*cl/500e-12
let idn = (vd0 - vd1)*cl/500e-12
let icp = 0.5*(iup + idn)
let q = (vb - va)*cl/16
let x = q*1e18
echo "qnet_v250_ac_per_cycle = $&x"
let x = q/icp*1e12
echo "static_err_v250_ps = $&x"
let x = icp*1e6
echo "icp_pulse_v250_ua = $&x"
let x = 200*(iup - idn)/(iup + idn)
echo "mism_pulse_v250_pct = $&x"
let x = (t90 - t10)*1e9
echo "preset_settle_v250_ns = $&x"

alterparam v0=0.44
reset
tran 1p 41.5n 0 1p uic
meas tran v0 find v(vc) at=14n
meas tran t10 when v(vc)=v0-0.045 cross=1
meas tran t90 when v(vc)=v0-0.005 cross=1
meas tran va find v(vc) at=20.4n
meas tran vb find v(vc) at=36.4n
meas tran vu0 find v(vc) at=37.4n
meas tran vu1 find v(vc) at=38.4n
meas tran vd0 find v(vc) at=39.4n
meas tran vd1 find v(vc) at=40.4n
meas tran cf find v(cf) at=1n
let cl = 350e-15*cf
let iup = (vu1 - vu0)*cl/500e-12
let idn = (vd0 - vd1)*cl/500e-12
let icp = 0.5*(iup + idn)
let q = (vb - va)*cl/16
let x = q*1e18
echo "qnet_v440_ac_per_cycle = $&x"
let x = q/icp*1e12
echo "static_err_v440_ps = $&x"
let x = icp*1e6
echo "icp_pulse_v440_ua = $&x"
let x = 200*(iup - idn)/(iup + idn)
echo "mism_pulse_v440_pct = $&x"
let x = (t90 - t10)*1e9
echo "preset_settle_v440_ns = $&x"

.endc
.end
