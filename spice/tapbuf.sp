* tapbuf.sp  Squaring buffer on one delay-line tap
*==============================================================================
* The same cell sits on every tap and, as a dummy, on every complementary output, so that
* every line node sees one load. It is 32 copies, as the line is.
.subckt tapbuf in out vdd vss
Nn1    mid      in     vss    vss   nmos_rvt   nfin=2  l=20n  m=32  asej=1.35f psej=104n adej=1.35f pdej=104n   $ about 0.15 fF a copy on the tap
Np1    mid      in     vdd    vdd   pmos_rvt   nfin=2  l=20n  m=32  asej=1.35f psej=104n adej=1.35f pdej=104n   $ as Nn1: trip point near VDD/2
Nn2    out      mid    vss    vss   nmos_rvt   nfin=2  l=20n  m=32  asej=1.35f psej=104n adej=1.35f pdej=104n   $ about 9 ps into a copy's share of the load
Np2    out      mid    vdd    vdd   pmos_rvt   nfin=2  l=20n  m=32  asej=1.35f psej=104n adej=1.35f pdej=104n   $ as Nn2
Cw   mid  vss  {4.8f*wfac}
.ends tapbuf
