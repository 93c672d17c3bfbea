* spacing_cells.sp: cells of the flattening tests
.subckt inv in out vdd vss
Nn out in vss vss nmos_rvt nfin=2 l=42n m=4   $ four in parallel
Np out in vdd vdd pmos_rvt nfin=2 l=42n
+ m=2
Cw out vss {0.15f*wfac}
.ends inv
.subckt pair a b vdd vss
xi1 a mid vdd vss inv
xi2 mid b vdd vss inv
R1 mid 0 1k
.ends pair
