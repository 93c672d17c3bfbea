* tapbuf.sp  Squaring buffer on one delay-line tap
*==============================================================================
* The same cell sits on every tap and, as a dummy, on every complementary output, so that
* every line node sees one load.
.subckt tapbuf in out vdd vss
Nn1    mid      in     vss    vss   nmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ about 0.15 fF on the tap
Np1    mid      in     vdd    vdd   pmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ as Nn1: trip point near VDD/2
Nn2    out      mid    vss    vss   nmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ about 9 ps into 1 fF
Np2    out      mid    vdd    vdd   pmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ as Nn2
Cw   mid  vss  {0.15f*wfac}
.ends tapbuf
