* fit_deck_ok.sp  Deck sources for the read-back test
*==============================================================================
.include tests/cases/readback_header.spice
vdd vdd 0 {vdd}
vc0 c0 0 {vdd}
vc1 c1 0 0
vc2 c2 0 {vdd}
vc3 c3 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 {vdd}
vtrim2 trim2 0 {vdd}
vpreset preset 0 0
vvc vc 0 0.5
.ic v(vc)=0.36512
.end
