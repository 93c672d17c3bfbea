* blocks_line: a read-back test input (line deck at 1.2 GHz, 40 % duty)
.include blocks_header.spice
.include cells.spice
vdd vdd 0 {vdd}
vsrc refsrc 0 pulse(0 {vdd} 100p 30p 30p 3.033333e-10 8.333333e-10)
vc0 c0 0 {vdd}
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 {vdd}
vvc vc 0 0.36714
.end
