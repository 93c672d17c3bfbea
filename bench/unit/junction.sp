* junction.sp  Drain junction capacitance of end and shared diffusion
*==============================================================================
* The kit's cards leave the junction section empty, so the BSIM-CMG defaults apply (cjs
* 5e-4 F/m2, cjsws 5e-10 F/m, cjswgs 0), and the areas decide. Two 2-fin devices, drain at
* vdd/2, gate off: one drain at the end of an active area (54 nm by 25 nm, three edges), one
* in the middle of a stack (half of 54 nm by 34 nm, its two free edges halved).
.include header.spice
.include cells.spice
vg0  gn   0   0
vg1  gp   0   {vdd}
vdd  vdd  0   {vdd}

*---- nmos drains: end and shared ----
vn0  dn0  0   dc {vdd/2} ac 1
Nn0  dn0  gn  0    0    nmos_rvt  nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n
vn1  dn1  0   dc {vdd/2} ac 1
Nn1  dn1  gn  0    0    nmos_rvt  nfin=2  l=20n  asej=1.35f psej=104n adej=0.918f pdej=34n

*---- pmos drains: end and shared ----
vp0  dp0  0   dc {vdd/2} ac 1
Np0  dp0  gp  vdd  vdd  pmos_rvt  nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n
vp1  dp1  0   dc {vdd/2} ac 1
Np1  dp1  gp  vdd  vdd  pmos_rvt  nfin=2  l=20n  asej=1.35f psej=104n adej=0.918f pdej=34n
.control
op
let cj_n_end_af = @nn0[cjdt]*1e18
let cj_n_shared_af = @nn1[cjdt]*1e18
let cj_p_end_af = @np0[cjdt]*1e18
let cj_p_shared_af = @np1[cjdt]*1e18
echo "cj_n_end_af = $&cj_n_end_af"
echo "cj_n_shared_af = $&cj_n_shared_af"
echo "cj_p_end_af = $&cj_p_end_af"
echo "cj_p_shared_af = $&cj_p_shared_af"
ac lin 1 1e9 1e9
let cd_n_end_af = -imag(i(vn0))/(2*pi*1e9)*1e18
let cd_n_shared_af = -imag(i(vn1))/(2*pi*1e9)*1e18
let cd_p_end_af = -imag(i(vp0))/(2*pi*1e9)*1e18
let cd_p_shared_af = -imag(i(vp1))/(2*pi*1e9)*1e18
echo "cd_n_end_af = $&cd_n_end_af"
echo "cd_n_shared_af = $&cd_n_shared_af"
echo "cd_p_end_af = $&cd_p_end_af"
echo "cd_p_shared_af = $&cd_p_shared_af"
.endc
.end
