* v2i.sp  V-to-I converter of the band current chain
*==============================================================================
* Iline = Ic (1 + g(vc)) with Ic = vk/Rvi. Four staggered nmos pairs in weak inversion, their
* tails copies of Ic, make g(vc) grow about as exp(kappa vc) - 1 with kappa about 3 /V at any
* band. Their reference spacing and tail weights set kappa, not kT/q.
* Only Rvi here and the vhi fraction in dll.sp set the current (Ic(8) = 7.7 uA at
* vhi = 0.25 V, tt).
.subckt v2i vk vc ibn vbn vbp icp vdd vss

*---- op-amp ----
Nntb   ptd  ibn  vss  vss  nmos_rvt   nfin=2  l=42n         $ ibn mirror 1:1, 5 uA tail
Nptd   ptd  ptd  vdd  vdd  pmos_rvt   nfin=2  l=42n  m=4    $ tail mirror, saturated at 0.1 V
Nptl   tl   ptd  vdd  vdd  pmos_rvt   nfin=2  l=42n  m=4    $ tail
Nin1   o1   vk   tl   vdd  pmos_rvt   nfin=2  l=42n  m=64   $ m=64 for offset; rvt: largest Vsg
Nin2   vgn  vx   tl   vdd  pmos_rvt   nfin=2  l=42n  m=64   $ as Nin1
Nld1   o1   o1   vss  vss  nmos_slvt  nfin=2  l=42n  m=64   $ slvt: drain room at 16 mV vk
Nld2   vgn  o1   vss  vss  nmos_slvt  nfin=2  l=42n  m=64   $ as Nld1

*---- forced current Ic = vk/Rvi ----
Nnf    vpd  vgn  vx   vss  nmos_slvt  nfin=2  l=42n  m=32   $ follower, weak inversion to code 15
Rvi    vx   vss  {9.1k*rfac}                                $ Ic = vk/Rvi
* Each copy of Ic is an rvt device under an slvt device on the same gate, a cascode without a
* bias. Without it the output conductance of the l=42n devices spreads the copies 5-18 % over
* the codes.
Npd    pa   vpd  vdd  vdd  pmos_rvt   nfin=2  l=42n  m=16   $ Ic diode, m=16: weak inversion
Npdc   vpd  vpd  pa   vdd  pmos_slvt  nfin=2  l=42n  m=16   $ slvt over rvt: self cascode
Npc    pb   vpd  vdd  vdd  pmos_rvt   nfin=2  l=42n  m=16   $ copy 1: tail reference
Npcc   vn   vpd  pb   vdd  pmos_slvt  nfin=2  l=42n  m=16   $ its cascode
Npi    pc   vpd  vdd  vdd  pmos_rvt   nfin=2  l=42n  m=16   $ copy 2: the 1 of 1 + g
Npic   vbn  vpd  pc   vdd  pmos_slvt  nfin=2  l=42n  m=16   $ its cascode
Nnd    vn   vn   vss  vss  nmos_rvt   nfin=2  l=42n  m=16   $ tail reference, saturates at 0.1 V

*---- fine current: four pairs ----
* Tail weights 8, 6, 8 and 14 of 16 keep kappa within +-15 % over g = 0.4-1.5 at -40 to 125 C.
Nnt1   s1   vn   vss  vss  nmos_rvt   nfin=2  l=42n  m=8    $ weight 8/16
Nnt2   s2   vn   vss  vss  nmos_rvt   nfin=2  l=42n  m=6    $ weight 6/16
Nnt3   s3   vn   vss  vss  nmos_rvt   nfin=2  l=42n  m=8    $ weight 8/16
Nnt4   s4   vn   vss  vss  nmos_rvt   nfin=2  l=42n  m=14   $ weight 14/16
Nna1   ps   vc   s1   vss  nmos_slvt  nfin=2  l=42n  m=32   $ slvt m=32: weak inversion
Nnb1   vdd  r1   s1   vss  nmos_slvt  nfin=2  l=42n  m=32   $ reference side to vdd
Nna2   ps   vc   s2   vss  nmos_slvt  nfin=2  l=42n  m=32
Nnb2   vdd  r2   s2   vss  nmos_slvt  nfin=2  l=42n  m=32
Nna3   ps   vc   s3   vss  nmos_slvt  nfin=2  l=42n  m=32
Nnb3   vdd  r3   s3   vss  nmos_slvt  nfin=2  l=42n  m=32
Nna4   ps   vc   s4   vss  nmos_slvt  nfin=2  l=42n  m=32
Nnb4   vdd  r4   s4   vss  nmos_slvt  nfin=2  l=42n  m=32

*---- pair references: 0.318-0.707 VDD ----
Rr4    vdd  r4   {117.3k*rfac}                              $ 1.75 uA in all
Rr3    r4   r3   {52.5k*rfac}
Rr2    r3   r2   {46.8k*rfac}
Rr1    r2   r1   {56.2k*rfac}
Rr0    r1   vss  {127.3k*rfac}

*---- sum and outputs ----
Npsum  ps   ps   vdd  vdd  pmos_slvt  nfin=2  l=42n  m=16   $ slvt: room for the pair drains
Npn    vbn  ps   vdd  vdd  pmos_slvt  nfin=2  l=42n  m=16   $ pair current into vbn, 1:1
Nbn    vbn  vbn  vss  vss  nmos_rvt   nfin=2  l=42n  m=4    $ as a starving nmos of the line
Nnp    vbp  vbn  vss  vss  nmos_rvt   nfin=2  l=42n  m=4    $ vbn copy into vbp, 1:1
Nbp    vbp  vbp  vdd  vdd  pmos_rvt   nfin=2  l=42n  m=4    $ as a starving pmos of the line
Nicp   icp  vbp  vdd  vdd  pmos_rvt   nfin=2  l=42n  m=4    $ Iline into the pump

*---- wire load ----
Cw1    ptd  vss  {0.15f*wfac}
Cw2    tl   vss  {0.15f*wfac}
Cw3    o1   vss  {0.15f*wfac}
Cw4    vgn  vss  {0.15f*wfac}
Cw5    vx   vss  {0.15f*wfac}
Cw6    vpd  vss  {0.15f*wfac}
Cw7    vn   vss  {0.15f*wfac}
Cw8    ps   vss  {0.15f*wfac}
Cw9    s1   vss  {0.15f*wfac}
Cw10   s2   vss  {0.15f*wfac}
Cw11   s3   vss  {0.15f*wfac}
Cw12   s4   vss  {0.15f*wfac}
Cw13   r1   vss  {0.15f*wfac}
Cw14   r2   vss  {0.15f*wfac}
Cw15   r3   vss  {0.15f*wfac}
Cw16   r4   vss  {0.15f*wfac}
Cw17   pa   vss  {0.15f*wfac}
Cw18   pb   vss  {0.15f*wfac}
Cw19   pc   vss  {0.15f*wfac}
.ends v2i
