* cpump.sp  Unit testbench of the charge pump
*==============================================================================
.include header.spice
.include cells.spice

* Every run starts from 0 V with the supply ramped over 1 ns (tran uic). The operating point of
* these OSDI models fails here at -40 C (NaN at every node), while the power-up transient converges.

*---- sources ----
* Iicp is the line current at lock at 1.2 GHz, the pump's largest: about 17 uA at tt and 20 uA
* at ss_hot (Iline at the preset over the line bench's D(k)).
.param iicp=20u
.param trim=4
.param b2={floor(trim/4)} b1={floor(trim/2) - 2*floor(trim/4)} b0={trim - 2*floor(trim/2)}
vdd   vdd     0    pwl(0 0 1n {vdd})
iicp  0       icp  pwl(0 0 1n {iicp})
vcf   cf      0    {cfac}

*---- switch pattern ----
* Both sources steer into dump until 26.5 ns, then up into vc, and from 58.1 ns dn from vc.
vup   up      0    pwl(0 0 26.5n 0 26.55n {vdd} 58.1n {vdd} 58.15n 0)
vupb  upb     0    pwl(0 0 1n {vdd} 26.5n {vdd} 26.55n 0 58.1n 0 58.15n {vdd})
vdn   dn      0    pwl(0 0 58.1n 0 58.15n {vdd})
vdnb  dnb     0    pwl(0 0 1n {vdd} 58.1n {vdd} 58.15n 0)
vt0   trim0   0    pwl(0 0 1n {vdd*b0})
vt1   trim1   0    pwl(0 0 1n {vdd*b1})
vt2   trim2   0    pwl(0 0 1n {vdd*b2})
vpre  preset  0    0
vst   vstart  0    0.33

*---- vc ----
* Leakage holds at 0.25, 0.345 and 0.44 V (8 ns each), then steps of 10 mV from 0.10 to 0.60 V,
* 0.6 ns each, read at the end of each step, once with up into vc and once with dn from vc.
vvc   vcs     0    pwl(0 0.25 10n 0.25 10.02n 0.345 18n 0.345 18.02n 0.44 26n 0.44 26.02n 0.10
+ 27.00n 0.10 27.58n 0.10 27.60n 0.11 28.18n 0.11 28.20n 0.12 28.78n 0.12 28.80n 0.13
+ 29.38n 0.13 29.40n 0.14 29.98n 0.14 30.00n 0.15 30.58n 0.15 30.60n 0.16 31.18n 0.16
+ 31.20n 0.17 31.78n 0.17 31.80n 0.18 32.38n 0.18 32.40n 0.19 32.98n 0.19 33.00n 0.20
+ 33.58n 0.20 33.60n 0.21 34.18n 0.21 34.20n 0.22 34.78n 0.22 34.80n 0.23 35.38n 0.23
+ 35.40n 0.24 35.98n 0.24 36.00n 0.25 36.58n 0.25 36.60n 0.26 37.18n 0.26 37.20n 0.27
+ 37.78n 0.27 37.80n 0.28 38.38n 0.28 38.40n 0.29 38.98n 0.29 39.00n 0.30 39.58n 0.30
+ 39.60n 0.31 40.18n 0.31 40.20n 0.32 40.78n 0.32 40.80n 0.33 41.38n 0.33 41.40n 0.34
+ 41.98n 0.34 42.00n 0.35 42.58n 0.35 42.60n 0.36 43.18n 0.36 43.20n 0.37 43.78n 0.37
+ 43.80n 0.38 44.38n 0.38 44.40n 0.39 44.98n 0.39 45.00n 0.40 45.58n 0.40 45.60n 0.41
+ 46.18n 0.41 46.20n 0.42 46.78n 0.42 46.80n 0.43 47.38n 0.43 47.40n 0.44 47.98n 0.44
+ 48.00n 0.45 48.58n 0.45 48.60n 0.46 49.18n 0.46 49.20n 0.47 49.78n 0.47 49.80n 0.48
+ 50.38n 0.48 50.40n 0.49 50.98n 0.49 51.00n 0.50 51.58n 0.50 51.60n 0.51 52.18n 0.51
+ 52.20n 0.52 52.78n 0.52 52.80n 0.53 53.38n 0.53 53.40n 0.54 53.98n 0.54 54.00n 0.55
+ 54.58n 0.55 54.60n 0.56 55.18n 0.56 55.20n 0.57 55.78n 0.57 55.80n 0.58 56.38n 0.58
+ 56.40n 0.59 56.98n 0.59 57.00n 0.60 57.58n 0.60 57.62n 0.10 58.58n 0.10 58.60n 0.10
+ 59.18n 0.10 59.20n 0.11 59.78n 0.11 59.80n 0.12 60.38n 0.12 60.40n 0.13 60.98n 0.13
+ 61.00n 0.14 61.58n 0.14 61.60n 0.15 62.18n 0.15 62.20n 0.16 62.78n 0.16 62.80n 0.17
+ 63.38n 0.17 63.40n 0.18 63.98n 0.18 64.00n 0.19 64.58n 0.19 64.60n 0.20 65.18n 0.20
+ 65.20n 0.21 65.78n 0.21 65.80n 0.22 66.38n 0.22 66.40n 0.23 66.98n 0.23 67.00n 0.24
+ 67.58n 0.24 67.60n 0.25 68.18n 0.25 68.20n 0.26 68.78n 0.26 68.80n 0.27 69.38n 0.27
+ 69.40n 0.28 69.98n 0.28 70.00n 0.29 70.58n 0.29 70.60n 0.30 71.18n 0.30 71.20n 0.31
+ 71.78n 0.31 71.80n 0.32 72.38n 0.32 72.40n 0.33 72.98n 0.33 73.00n 0.34 73.58n 0.34
+ 73.60n 0.35 74.18n 0.35 74.20n 0.36 74.78n 0.36 74.80n 0.37 75.38n 0.37 75.40n 0.38
+ 75.98n 0.38 76.00n 0.39 76.58n 0.39 76.60n 0.40 77.18n 0.40 77.20n 0.41 77.78n 0.41
+ 77.80n 0.42 78.38n 0.42 78.40n 0.43 78.98n 0.43 79.00n 0.44 79.58n 0.44 79.60n 0.45
+ 80.18n 0.45 80.20n 0.46 80.78n 0.46 80.80n 0.47 81.38n 0.47 81.40n 0.48 81.98n 0.48
+ 82.00n 0.49 82.58n 0.49 82.60n 0.50 83.18n 0.50 83.20n 0.51 83.78n 0.51 83.80n 0.52
+ 84.38n 0.52 84.40n 0.53 84.98n 0.53 85.00n 0.54 85.58n 0.54 85.60n 0.55 86.18n 0.55
+ 86.20n 0.56 86.78n 0.56 86.80n 0.57 87.38n 0.57 87.40n 0.58 87.98n 0.58 88.00n 0.59
+ 88.58n 0.59 88.60n 0.60 89.18n 0.60 89.22n 0.10)
* 10 ohm: the source's own resistance, a help to the solver (at most 1.1 mV at 110 uA)
rvc   vcs     vc   10

*---- pump under test ----
x1 up upb dn dnb trim0 trim1 trim2 icp preset vstart vc vdd 0 cpump

.options method=trap
.control
set numdgt=6
tran 1p 89.3n 0 2p uic

*---- leakage and power, both sources into dump, preset off ----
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

*---- up and down currents, trim 4 ----
let iu = vector(51)
let id = vector(51)
let k = 0
while k < 51
  let ta = 27.55e-9 + k*0.6e-9
  let tb = ta + 31.6e-9
  meas tran xa find i(vvc) at=$&ta
  meas tran xb find i(vvc) at=$&tb
  let iu[k] = xa
  let id[k] = -xb
  let k = k + 1
end
let mm = 200*(iu - id)/(iu + id)
let mmw = mm[15,34]
let mmax = vecmax(mmw)
let mmin = vecmin(mmw)
let x = 0.5*(iu[25] + id[25])*1e6
echo "icp_t4_ua = $&x"
let x = iu[15]*1e6
echo "iup_t4_v250_ua = $&x"
let x = id[15]*1e6
echo "idn_t4_v250_ua = $&x"
let x = iu[34]*1e6
echo "iup_t4_v440_ua = $&x"
let x = id[34]*1e6
echo "idn_t4_v440_ua = $&x"
echo "mism_t4_max_pct = $&mmax"
echo "mism_t4_min_pct = $&mmin"

*---- compliance, trim 4: the vc range around 0.35 V with |mismatch| <= 4 % ----
let klo = 25
while klo > 0
  let j = klo - 1
  let a = abs(mm[j])
  if a > 4
    break
  end
  let klo = klo - 1
end
let khi = 25
while khi < 50
  let j = khi + 1
  let a = abs(mm[j])
  if a > 4
    break
  end
  let khi = khi + 1
end
let a = abs(mm[25])
if a > 4
  let klo = 25
  let khi = 25
end
let x = 0.10 + 0.01*klo
echo "vclo_t4 = $&x"
let x = 0.10 + 0.01*khi
echo "vchi_t4 = $&x"

alterparam trim=0
reset
tran 1p 89.3n 0 2p uic

*---- up and down currents, trim 0 ----
let iu = vector(51)
let id = vector(51)
let k = 0
while k < 51
  let ta = 27.55e-9 + k*0.6e-9
  let tb = ta + 31.6e-9
  meas tran xa find i(vvc) at=$&ta
  meas tran xb find i(vvc) at=$&tb
  let iu[k] = xa
  let id[k] = -xb
  let k = k + 1
end
let mm = 200*(iu - id)/(iu + id)
let mmw = mm[15,34]
let mmax = vecmax(mmw)
let mmin = vecmin(mmw)
let x = 0.5*(iu[25] + id[25])*1e6
echo "icp_t0_ua = $&x"
let x = iu[15]*1e6
echo "iup_t0_v250_ua = $&x"
let x = id[15]*1e6
echo "idn_t0_v250_ua = $&x"
let x = iu[34]*1e6
echo "iup_t0_v440_ua = $&x"
let x = id[34]*1e6
echo "idn_t0_v440_ua = $&x"
echo "mism_t0_max_pct = $&mmax"
echo "mism_t0_min_pct = $&mmin"

*---- compliance, trim 0: the vc range around 0.35 V with |mismatch| <= 4 % ----
let klo = 25
while klo > 0
  let j = klo - 1
  let a = abs(mm[j])
  if a > 4
    break
  end
  let klo = klo - 1
end
let khi = 25
while khi < 50
  let j = khi + 1
  let a = abs(mm[j])
  if a > 4
    break
  end
  let khi = khi + 1
end
let a = abs(mm[25])
if a > 4
  let klo = 25
  let khi = 25
end
let x = 0.10 + 0.01*klo
echo "vclo_t0 = $&x"
let x = 0.10 + 0.01*khi
echo "vchi_t0 = $&x"

alterparam trim=7
reset
tran 1p 89.3n 0 2p uic

*---- up and down currents, trim 7 ----
let iu = vector(51)
let id = vector(51)
let k = 0
while k < 51
  let ta = 27.55e-9 + k*0.6e-9
  let tb = ta + 31.6e-9
  meas tran xa find i(vvc) at=$&ta
  meas tran xb find i(vvc) at=$&tb
  let iu[k] = xa
  let id[k] = -xb
  let k = k + 1
end
let mm = 200*(iu - id)/(iu + id)
let mmw = mm[15,34]
let mmax = vecmax(mmw)
let mmin = vecmin(mmw)
let x = 0.5*(iu[25] + id[25])*1e6
echo "icp_t7_ua = $&x"
let x = iu[15]*1e6
echo "iup_t7_v250_ua = $&x"
let x = id[15]*1e6
echo "idn_t7_v250_ua = $&x"
let x = iu[34]*1e6
echo "iup_t7_v440_ua = $&x"
let x = id[34]*1e6
echo "idn_t7_v440_ua = $&x"
echo "mism_t7_max_pct = $&mmax"
echo "mism_t7_min_pct = $&mmin"

*---- compliance, trim 7: the vc range around 0.35 V with |mismatch| <= 4 % ----
let klo = 25
while klo > 0
  let j = klo - 1
  let a = abs(mm[j])
  if a > 4
    break
  end
  let klo = klo - 1
end
let khi = 25
while khi < 50
  let j = khi + 1
  let a = abs(mm[j])
  if a > 4
    break
  end
  let khi = khi + 1
end
let a = abs(mm[25])
if a > 4
  let klo = 25
  let khi = 25
end
let x = 0.10 + 0.01*klo
echo "vclo_t7 = $&x"
let x = 0.10 + 0.01*khi
echo "vchi_t7 = $&x"

.endc
.end
