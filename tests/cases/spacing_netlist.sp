* spacing_netlist.sp: a small hierarchy for the flattening tests
.include spacing_cells.sp
.param wfac=1
vdd vdd 0 0.7
x1 a b vdd 0 pair
n9 b a 0 0 nmos_rvt nfin=2 l=21n
.control
tran 1p 10p
echo $&x ; n this line starts with n inside a control block
.endc
.end
