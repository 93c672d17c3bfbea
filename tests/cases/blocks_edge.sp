* blocks_edge: a read-back test input (one reference edge, code 8 at the preset)
.include blocks_header.spice
vsrc refsrc 0 pwl(0 0 100p 0 130p {vdd} 132p {vdd} 134p {vdd})
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 {vdd}
vvc vc 0 0.3724
vm4 m4 0 {vdd}
.end
