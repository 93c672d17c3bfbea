* blocks_badcode: a garbled read-back input (a code bit at mid-supply)
.include blocks_header.spice
vsrc refsrc 0 pulse(0 {vdd} 100p 30p 30p 3.033333e-10 8.333333e-10)
vc0 c0 0 {vdd}
vc1 c1 0 0.35
vc2 c2 0 0
vc3 c3 0 {vdd}
.end
