* blocks_pwl: a read-back test input (pwl clock at 600 MHz, 60 % duty, x4 then x2)
.include blocks_header.spice
vsrc src 0 pwl(0 0 100p 0 130p {vdd} 1.1e-9 {vdd} 1.13e-9 0 1.7667e-9 0 1.7967e-9 {vdd})
vm4 m4 0 pwl(0 {vdd} 2n {vdd} 2.02n 0)
.end
