* blocks_halfclock: a garbled read-back input (a pwl with one rise and one fall)
.include blocks_header.spice
vsrc src 0 pwl(0 0 100p 0 130p {vdd} 1.1e-9 {vdd} 1.13e-9 0)
.end
