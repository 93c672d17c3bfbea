* blocks_noheader: a garbled read-back input (no corner header)
.include cells.spice
vsrc refsrc 0 pulse(0 {vdd} 100p 30p 30p 3.033333e-10 8.333333e-10)
.end
