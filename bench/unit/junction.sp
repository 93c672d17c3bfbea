* junction.sp  Drain junction capacitance with and without areas
*==============================================================================
* The kit's cards leave the junction section empty, so the BSIM-CMG defaults apply (cjs
* 5e-4 F/m2, cjsws 5e-10 F/m, cjswgs 0). The areas below take one fin pitch (27 nm) by one
* diffusion length (34 nm) a fin, and the two long edges a fin as perimeter.
.include header.spice
.include cells.spice
vg0  gn   0   0
vg1  gp   0   {vdd}
vdd  vdd  0   {vdd}

*---- nmos drains without and with areas ----
vn0  dn0  0   dc {vdd/2} ac 1
Nn0  dn0  gn  0    0    nmos_rvt  nfin=2  l=21n
vn1  dn1  0   dc {vdd/2} ac 1
Nn1  dn1  gn  0    0    nmos_rvt  nfin=2  l=21n  adej=1.836e-15  pdej=1.36e-7  asej=1.836e-15  psej=1.36e-7

*---- pmos drains without and with areas ----
vp0  dp0  0   dc {vdd/2} ac 1
Np0  dp0  gp  vdd  vdd  pmos_rvt  nfin=2  l=21n
vp1  dp1  0   dc {vdd/2} ac 1
Np1  dp1  gp  vdd  vdd  pmos_rvt  nfin=2  l=21n  adej=1.836e-15  pdej=1.36e-7  asej=1.836e-15  psej=1.36e-7
.control
op
let cj_n_none_af = @nn0[cjdt]*1e18
let cj_n_area_af = @nn1[cjdt]*1e18
let cj_p_none_af = @np0[cjdt]*1e18
let cj_p_area_af = @np1[cjdt]*1e18
echo "cj_n_none_af = $&cj_n_none_af"
echo "cj_n_area_af = $&cj_n_area_af"
echo "cj_p_none_af = $&cj_p_none_af"
echo "cj_p_area_af = $&cj_p_area_af"
ac lin 1 1e9 1e9
let cd_n_none_af = -imag(i(vn0))/(2*pi*1e9)*1e18
let cd_n_area_af = -imag(i(vn1))/(2*pi*1e9)*1e18
let cd_p_none_af = -imag(i(vp0))/(2*pi*1e9)*1e18
let cd_p_area_af = -imag(i(vp1))/(2*pi*1e9)*1e18
echo "cd_n_none_af = $&cd_n_none_af"
echo "cd_n_area_af = $&cd_n_area_af"
echo "cd_p_none_af = $&cd_p_none_af"
echo "cd_p_area_af = $&cd_p_area_af"
.endc
.end
