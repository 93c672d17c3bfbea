* bias unit bench: the core current at each corner, the start-up branch current once running, and
* start-up on a supply ramp of 0 to vdd in 1 ns and in 1 us. Each output drives the gate of an
* nmos_rvt nfin=2 l=42n mirror (5 uA expected) plus 1 fF of wire; the internal pmos gate ibp
* drives a pmos_rvt mirror in the first copy.
.include header.spice
.include cells.spice
.options method=trap
* ramp 1: 1 ns, from 1 ns
vdd1 vdd1 0 pwl(0 0 1n 0 2n {vdd})
xb1 ibn1 vdd1 0 bias
Nmn1 dn1 ibn1 0 0 nmos_rvt nfin=2 l=42n
vmn1 vdd1 dn1 0
Nmp1 dp1 xb1.ibp vdd1 vdd1 pmos_rvt nfin=2 l=42n
vmp1 dp1 0 0
Cn1 ibn1 0 1f
* ramp 2: 1 us, from 1 ns
vdd2 vdd2 0 pwl(0 0 1n 0 1.001u {vdd})
xb2 ibn2 vdd2 0 bias
Nmn2 dn2 ibn2 0 0 nmos_rvt nfin=2 l=42n
vmn2 vdd2 dn2 0
Cn2 ibn2 0 1f
.tran 10p 1.5u 0 1n
.control
save all @n.xb1.nsu1[ids]
run
meas tran in_fast find i(vmn1) at=100n
meas tran ip_fast find i(vmp1) at=100n
meas tran t_fast when i(vmn1)=2.5u rise=1
meas tran in_slow find i(vmn2) at=1.5u
meas tran t_slow when i(vmn2)=2.5u rise=1
meas tran isu find @n.xb1.nsu1[ids] at=1.4u
meas tran idd find i(vdd1) at=1.4u
meas tran in_run find i(vmn1) at=1.4u
meas tran ip_run find i(vmp1) at=1.4u
meas tran vsup find v(vdd1) at=1.4u
let pw = (-idd - in_run - ip_run)*vsup
echo "pbias = $&pw"
.endc
.end
