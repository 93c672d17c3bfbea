* edac.sp  Unit testbench of the band DAC
*==============================================================================
* vhi = fhi VDD as dll.sp makes it (0.25 V at 0.70 V). vk drives one pmos_rvt nfin=2 stack,
* m=64 gate, the v2i input pair.
.include header.spice
.include cells.spice
.options method=trap
.param fhi=0.357
vdd    vdd   0   {vdd}
ehi    vhi   0   vdd  0  {fhi}
* band code from one swept source: code = 8 c3 + 4 c2 + 2 c1 + c0
vcode  code  0   dc 8 pwl(0 8 1n 8 1.02n 4)
bb0    c0    0   v = {vdd}*(floor(v(code)+0.01) - 2*floor(v(code)/2+0.01))
bb1    c1    0   v = {vdd}*(floor(v(code)/2+0.01) - 2*floor(v(code)/4+0.01))
bb2    c2    0   v = {vdd}*(floor(v(code)/4+0.01) - 2*floor(v(code)/8+0.01))
bb3    c3    0   v = {vdd}*floor(v(code)/8+0.01)

*---- DAC into the op-amp input load ----
xe c0 c1 c2 c3 vhi vk vdd 0 edac
Nload  0        vk     load_m vdd   pmos_rvt   nfin=2  l=20n  m=64  asej=0.918f psej=34n adej=0.9247f pdej=35.09n
Nloads load_m   vk     tl     vdd   pmos_rvt   nfin=2  l=20n  m=64  asej=0.9247f psej=35.09n adej=0.918f pdej=34n   $ its source-side gate
vtl    tl    0   0.3
.control
save all i(ehi)
dc vcode 0 15 1
let v = v(vk)
let st = v[1,15]/v[0,14]
let smin = vecmin(st)
let smax = vecmax(st)
let v0 = v[0]
let v15 = v[15]
echo "vk_0 = $&v0"
echo "vk_15 = $&v15"
echo "vk_step_min = $&smin"
echo "vk_step_max = $&smax"
print v st
let pl = -i(ehi)*v(vhi)
let plmax = vecmax(pl)
echo "p_ladder = $&plmax"
tran 1p 4n
let e = abs(v(vk)/v(vk)[length(v(vk))-1] - 1)
meas tran tset when e=0.01 fall=last from=1n
let ts = tset - 1n
echo "settle_8to4 = $&ts"
.endc
.end
