* outbuf.sp  Tapered output buffer into the serializer
*==============================================================================
* The serializer input is taken as 20 fF. Four stages, tapered 2.25-3.2x, keep edges under
* 20 ps at 4.8 GHz.
.subckt outbuf in out vdd vss
Nn1    a        in     vss    vss   nmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ light load on clk
Np1    a        in     vdd    vdd   pmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ stage 1
Nn2    b        a      vss    vss   nmos_rvt   nfin=5  l=20n  asej=3.375f psej=185n adej=3.375f pdej=185n   $ x2.5
Np2    b        a      vdd    vdd   pmos_rvt   nfin=5  l=20n  asej=3.375f psej=185n adej=3.375f pdej=185n   $ stage 2
Nn3    c        b      vss    vss   nmos_rvt   nfin=4  l=20n  m=4  asej=2.052f psej=65n adej=2.052f pdej=65n   $ 16 fins, x3.2
Np3    c        b      vdd    vdd   pmos_rvt   nfin=4  l=20n  m=4  asej=2.052f psej=65n adej=2.052f pdej=65n   $ stage 3
Nn4    out      c      vss    vss   nmos_rvt   nfin=4  l=20n  m=9  asej=1.932f psej=47.78n adej=1.932f pdej=47.78n   $ 36 fins, x2.25: under 20 ps
Np4    out      c      vdd    vdd   pmos_rvt   nfin=4  l=20n  m=9  asej=1.932f psej=47.78n adej=1.932f pdej=47.78n   $ stage 4

*---- wire load ----
Cw1  a    vss  {0.15f*wfac}
Cw2  b    vss  {0.15f*wfac}
Cw3  c    vss  {0.15f*wfac}
.ends outbuf
