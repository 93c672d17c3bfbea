* bias.sp  Unit testbench of the bias block
*==============================================================================
.include header.spice
.include cells.spice
.options method=trap

*---- supply ramp of 1 ns, mirrors on ibn and ibp ----
vdd1  vdd1  0        pwl(0 0 1n 0 2n {vdd})
xb1 ibn1 vdd1 0 bias
Nmn1   dn1      ibn1   mn1_m  0     nmos_rvt   nfin=2  l=20n  asej=0.918f psej=34n adej=1.35f pdej=104n   $ 5 uA expected
Nmn1s  mn1_m    ibn1   0      0     nmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=0.918f pdej=34n   $ its source-side gate
vmn1  vdd1  dn1      0
Nmp1   dp1      xb1.ibp mp1_m  vdd1  pmos_rvt   nfin=2  l=20n  asej=0.918f psej=34n adej=1.35f pdej=104n   $ mirror on the internal ibp
Nmp1s  mp1_m    xb1.ibp vdd1   vdd1  pmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=0.918f pdej=34n   $ its source-side gate
vmp1  dp1   0        0
Cn1   ibn1  0        1f                                    $ wire

*---- supply ramp of 1 us ----
vdd2  vdd2  0        pwl(0 0 1n 0 1.001u {vdd})
xb2 ibn2 vdd2 0 bias
Nmn2   dn2      ibn2   mn2_m  0     nmos_rvt   nfin=2  l=20n  asej=0.918f psej=34n adej=1.35f pdej=104n
Nmn2s  mn2_m    ibn2   0      0     nmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=0.918f pdej=34n   $ its source-side gate
vmn2  vdd2  dn2      0
Cn2   ibn2  0        1f

*---- run ----
.tran 10p 1.5u 0 1n
.control
save all @n.xb1.nsu[ids]
run
meas tran in_fast find i(vmn1) at=100n
meas tran ip_fast find i(vmp1) at=100n
meas tran t_fast when i(vmn1)=2.5u rise=1
meas tran in_slow find i(vmn2) at=1.5u
meas tran t_slow when i(vmn2)=2.5u rise=1
meas tran isu find @n.xb1.nsu[ids] at=1.4u
meas tran idd find i(vdd1) at=1.4u
meas tran in_run find i(vmn1) at=1.4u
meas tran ip_run find i(vmp1) at=1.4u
meas tran vsup find v(vdd1) at=1.4u
let pw = (-idd - in_run - ip_run)*vsup
echo "pbias = $&pw"
.endc
.end
