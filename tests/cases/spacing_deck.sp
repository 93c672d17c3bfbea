* spacing_deck.sp  Running deck for the spacing read-back tests
.include CASES/wires_header.spice
.include CASES/spacing_cells.sp
.param vcx=0.371234
vdd vdd 0 {vdd}
vc0 c0 0 {vdd}
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 {vdd}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 {vdd}
vpreset preset 0 0
vvc vc 0 {vcx}
x1 a b vdd 0 pair
.control
tran 1p 10p
.endc
.end
