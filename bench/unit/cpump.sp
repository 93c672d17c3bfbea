* cpump unit deck: up and down currents against vc (switches held), mismatch, leakage, power.
* Iicp = 7 uA from an ideal source; trims 4, 0, 7 (trim = 4 trim2 + 2 trim1 + trim0).
* Every run starts from 0 V with the supply ramped over 1 ns (tran uic): at -40 C the operating
* point of these OSDI models failed here (NaN at every node, gmin and source stepping failing too),
* while the power-up transient converges.
* Leakage: both switches off (both sources steered into dump), preset = 0, vc held at 0.25, 0.345
* and 0.44 V for 8 ns each; the current into vc at the end of each hold, over the loop capacitor
* 350 fF x cfac, in mV/us; power from the supply in the same state.
* Currents: vc is then stepped 0.20 .. 0.50 V in 10 mV steps held 0.6 ns each (read at the end of
* each step, free of the displacement current of a ramp), twice: up steered into vc (dn into
* dump), then dn steered from vc (up into dump).
* Run:  tclsh scripts/unit.tcl bench/unit/cpump.sp CORNER
.include header.spice
.include cells.spice
.param trim=4
.param b2={floor(trim/4)} b1={floor(trim/2) - 2*floor(trim/4)} b0={trim - 2*floor(trim/2)}
vdd vdd 0 pwl(0 0 1n {vdd})
iicp 0 icp pwl(0 0 1n 7u)
vcf cf 0 {cfac}
* both into dump until 26.5 ns; then up into vc; from 46.1 ns dn from vc
vup up 0 pwl(0 0 26.5n 0 26.55n {vdd} 46.1n {vdd} 46.15n 0)
vupb upb 0 pwl(0 0 1n {vdd} 26.5n {vdd} 26.55n 0 46.1n 0 46.15n {vdd})
vdn dn 0 pwl(0 0 46.1n 0 46.15n {vdd})
vdnb dnb 0 pwl(0 0 1n {vdd} 46.1n {vdd} 46.15n 0)
vt0 trim0 0 pwl(0 0 1n {vdd*b0})
vt1 trim1 0 pwl(0 0 1n {vdd*b1})
vt2 trim2 0 pwl(0 0 1n {vdd*b2})
vpre preset 0 0
vst vstart 0 0.33
vvc vcs 0 pwl(0 0.25 10n 0.25 10.02n 0.345 18n 0.345 18.02n 0.44 26n 0.44 26.02n 0.2 
+ 27.00n 0.20 27.58n 0.20 27.60n 0.21 28.18n 0.21 28.20n 0.22 28.78n 0.22 28.80n 0.23 
+ 29.38n 0.23 29.40n 0.24 29.98n 0.24 30.00n 0.25 30.58n 0.25 30.60n 0.26 31.18n 0.26 
+ 31.20n 0.27 31.78n 0.27 31.80n 0.28 32.38n 0.28 32.40n 0.29 32.98n 0.29 33.00n 0.30 
+ 33.58n 0.30 33.60n 0.31 34.18n 0.31 34.20n 0.32 34.78n 0.32 34.80n 0.33 35.38n 0.33 
+ 35.40n 0.34 35.98n 0.34 36.00n 0.35 36.58n 0.35 36.60n 0.36 37.18n 0.36 37.20n 0.37 
+ 37.78n 0.37 37.80n 0.38 38.38n 0.38 38.40n 0.39 38.98n 0.39 39.00n 0.40 39.58n 0.40 
+ 39.60n 0.41 40.18n 0.41 40.20n 0.42 40.78n 0.42 40.80n 0.43 41.38n 0.43 41.40n 0.44 
+ 41.98n 0.44 42.00n 0.45 42.58n 0.45 42.60n 0.46 43.18n 0.46 43.20n 0.47 43.78n 0.47 
+ 43.80n 0.48 44.38n 0.48 44.40n 0.49 44.98n 0.49 45.00n 0.50 45.58n 0.50 45.60n 0.2 
+ 46.58n 0.2 46.60n 0.20 47.18n 0.20 47.20n 0.21 47.78n 0.21 47.80n 0.22 48.38n 0.22 
+ 48.40n 0.23 48.98n 0.23 49.00n 0.24 49.58n 0.24 49.60n 0.25 50.18n 0.25 50.20n 0.26 
+ 50.78n 0.26 50.80n 0.27 51.38n 0.27 51.40n 0.28 51.98n 0.28 52.00n 0.29 52.58n 0.29 
+ 52.60n 0.30 53.18n 0.30 53.20n 0.31 53.78n 0.31 53.80n 0.32 54.38n 0.32 54.40n 0.33 
+ 54.98n 0.33 55.00n 0.34 55.58n 0.34 55.60n 0.35 56.18n 0.35 56.20n 0.36 56.78n 0.36 
+ 56.80n 0.37 57.38n 0.37 57.40n 0.38 57.98n 0.38 58.00n 0.39 58.58n 0.39 58.60n 0.40 
+ 59.18n 0.40 59.20n 0.41 59.78n 0.41 59.80n 0.42 60.38n 0.42 60.40n 0.43 60.98n 0.43 
+ 61.00n 0.44 61.58n 0.44 61.60n 0.45 62.18n 0.45 62.20n 0.46 62.78n 0.46 62.80n 0.47 
+ 63.38n 0.47 63.40n 0.48 63.98n 0.48 64.00n 0.49 64.58n 0.49 64.60n 0.50 65.18n 0.50 
+ 65.20n 0.2 66.18n 0.2)
* 10 ohm: the source's own resistance, a help to the solver (at most 0.4 mV at 38 uA)
rvc vcs vc 10
x1 up upb dn dnb trim0 trim1 trim2 icp preset vstart vc vdd 0 cpump
.options method=trap
.control
set numdgt=6
tran 1p 66.2n 0 2p uic
* leakage of vc and power, both switches off, preset = 0: the end of each hold
meas tran la find i(vvc) at=9.9n
meas tran lb find i(vvc) at=17.9n
meas tran lc find i(vvc) at=25.9n
meas tran da find v(x1.dump) at=9.9n
meas tran db find v(x1.dump) at=17.9n
meas tran dc find v(x1.dump) at=25.9n
meas tran ivdd avg i(vdd) from=14n to=17.9n
meas tran vsup find v(vdd) at=17.9n
meas tran cf find v(cf) at=17.9n
let leak = max(max(abs(la), abs(lb)), abs(lc))
let de = max(max(abs(da - 0.25), abs(db - 0.345)), abs(dc - 0.44))
let x = leak*1e9
echo "leak_na = $&x"
let x = leak/(350e-15*cf)*1e-3
echo "leak_mv_per_us = $&x"
let x = de*1e3
echo "dump_err_max_mv = $&x"
let x = -ivdd*vsup*1e6
echo "power_uw = $&x"
* currents: samples at the end of each 10 mV step, up phase from 27.0 ns, dn phase from 46.6 ns
let iu = vector(31)
let id = vector(31)
let k = 0
while k < 31
  let ta = 27.55e-9 + k*0.6e-9
  let tb = ta + 19.6e-9
  meas tran xa find i(vvc) at=$&ta
  meas tran xb find i(vvc) at=$&tb
  let iu[k] = xa
  let id[k] = -xb
  let k = k + 1
end
* mismatch over vc = 0.25 .. 0.44 V (samples 5 .. 24), in % of the mean of up and down
let mm = 200*(iu - id)/(iu + id)
let mmw = mm[5,24]
let mmax = vecmax(mmw)
let mmin = vecmin(mmw)
let x = 0.5*(iu[15] + id[15])*1e6
echo "icp_t4_ua = $&x"
let x = iu[5]*1e6
echo "iup_t4_v250_ua = $&x"
let x = id[5]*1e6
echo "idn_t4_v250_ua = $&x"
let x = iu[15]*1e6
echo "iup_t4_v350_ua = $&x"
let x = id[15]*1e6
echo "idn_t4_v350_ua = $&x"
let x = iu[24]*1e6
echo "iup_t4_v440_ua = $&x"
let x = id[24]*1e6
echo "idn_t4_v440_ua = $&x"
echo "mism_t4_max_pct = $&mmax"
echo "mism_t4_min_pct = $&mmin"

alterparam trim=0
reset
tran 1p 66.2n 0 2p uic
* currents: samples at the end of each 10 mV step, up phase from 27.0 ns, dn phase from 46.6 ns
let iu = vector(31)
let id = vector(31)
let k = 0
while k < 31
  let ta = 27.55e-9 + k*0.6e-9
  let tb = ta + 19.6e-9
  meas tran xa find i(vvc) at=$&ta
  meas tran xb find i(vvc) at=$&tb
  let iu[k] = xa
  let id[k] = -xb
  let k = k + 1
end
* mismatch over vc = 0.25 .. 0.44 V (samples 5 .. 24), in % of the mean of up and down
let mm = 200*(iu - id)/(iu + id)
let mmw = mm[5,24]
let mmax = vecmax(mmw)
let mmin = vecmin(mmw)
let x = 0.5*(iu[15] + id[15])*1e6
echo "icp_t0_ua = $&x"
let x = iu[5]*1e6
echo "iup_t0_v250_ua = $&x"
let x = id[5]*1e6
echo "idn_t0_v250_ua = $&x"
let x = iu[15]*1e6
echo "iup_t0_v350_ua = $&x"
let x = id[15]*1e6
echo "idn_t0_v350_ua = $&x"
let x = iu[24]*1e6
echo "iup_t0_v440_ua = $&x"
let x = id[24]*1e6
echo "idn_t0_v440_ua = $&x"
echo "mism_t0_max_pct = $&mmax"
echo "mism_t0_min_pct = $&mmin"

alterparam trim=7
reset
tran 1p 66.2n 0 2p uic
* currents: samples at the end of each 10 mV step, up phase from 27.0 ns, dn phase from 46.6 ns
let iu = vector(31)
let id = vector(31)
let k = 0
while k < 31
  let ta = 27.55e-9 + k*0.6e-9
  let tb = ta + 19.6e-9
  meas tran xa find i(vvc) at=$&ta
  meas tran xb find i(vvc) at=$&tb
  let iu[k] = xa
  let id[k] = -xb
  let k = k + 1
end
* mismatch over vc = 0.25 .. 0.44 V (samples 5 .. 24), in % of the mean of up and down
let mm = 200*(iu - id)/(iu + id)
let mmw = mm[5,24]
let mmax = vecmax(mmw)
let mmin = vecmin(mmw)
let x = 0.5*(iu[15] + id[15])*1e6
echo "icp_t7_ua = $&x"
let x = iu[5]*1e6
echo "iup_t7_v250_ua = $&x"
let x = id[5]*1e6
echo "idn_t7_v250_ua = $&x"
let x = iu[15]*1e6
echo "iup_t7_v350_ua = $&x"
let x = id[15]*1e6
echo "idn_t7_v350_ua = $&x"
let x = iu[24]*1e6
echo "iup_t7_v440_ua = $&x"
let x = id[24]*1e6
echo "idn_t7_v440_ua = $&x"
echo "mism_t7_max_pct = $&mmax"
echo "mism_t7_min_pct = $&mmin"

.endc
.end
