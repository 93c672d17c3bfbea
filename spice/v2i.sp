* v2i.sp  V-to-I converter of the band current chain
*==============================================================================
* Iline = Ic (1 + g(vc)) with Ic = vk/Rvi. Four staggered nmos pairs in weak inversion, their
* tails copies of Ic, make g(vc) grow about as exp(kappa vc) - 1 with kappa about 3 /V at any
* band. Their reference spacing and tail weights set kappa, not kT/q.
* Only Rvi here and the vhi fraction in dll.sp set the current (Ic(8) = 7.7 uA at
* vhi = 0.25 V, tt).
.subckt v2i vk vc ibn vbn vbp icp vdd vss

*---- op-amp: bias and input pair ----
* The op-amp is a current-mirror OTA whose output vgp is the gate of Npx and of every Ic copy.
* vgp sits a pmos Vsg below VDD, so no Vgs is stacked under the pair, and the pair keeps about
* 0.1 V of drain room at vk = 16 mV and 125 C.
* Offset: the pair, its loads and both mirrors run in weak inversion, so each refers to the input
* one to one: 1.25 mV sigma for the pair, the loads and the nmos mirror (m=64 stacks, 10 mV a
* device) and about 1.8 mV for the pmos mirror (m=32), about 2.8 mV in all, 8.4 mV at 3 sigma.
* The systematic |vx - vk| is 2.3 mV at most (ff, 125 C, 0.665 V) with the self-cascoded Npm
* and Npo.
Nntb   ptd      ibn    ntb_m  vss   nmos_rvt   nfin=2  l=20n  asej=0.918f psej=34n adej=1.35f pdej=104n   $ ibn mirror 1:1, 5 uA tail
Nntbs  ntb_m    ibn    vss    vss   nmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=0.918f pdej=34n   $ its source-side gate
Nptd   ptd      ptd    ptd_m  vdd   pmos_rvt   nfin=2  l=20n  m=4  asej=0.918f psej=34n adej=1.026f pdej=51.5n   $ tail mirror, saturated at 0.1 V
Nptds  ptd_m    ptd    vdd    vdd   pmos_rvt   nfin=2  l=20n  m=4  asej=1.026f psej=51.5n adej=0.918f pdej=34n   $ its source-side gate
Nptl   tl       ptd    ptl_m  vdd   pmos_rvt   nfin=2  l=20n  m=4  asej=0.918f psej=34n adej=1.026f pdej=51.5n   $ tail
Nptls  ptl_m    ptd    vdd    vdd   pmos_rvt   nfin=2  l=20n  m=4  asej=1.026f psej=51.5n adej=0.918f pdej=34n   $ its source-side gate
Nin1   o1       vk     in1_m  vdd   pmos_rvt   nfin=2  l=20n  m=64  asej=0.918f psej=34n adej=0.9247f pdej=35.09n   $ m=64 for offset; rvt: largest Vsg
Nin1s  in1_m    vk     tl     vdd   pmos_rvt   nfin=2  l=20n  m=64  asej=0.9247f psej=35.09n adej=0.918f pdej=34n   $ its source-side gate
Nin2   o2       vx     in2_m  vdd   pmos_rvt   nfin=2  l=20n  m=64  asej=0.918f psej=34n adej=0.9247f pdej=35.09n   $ as Nin1
Nin2s  in2_m    vx     tl     vdd   pmos_rvt   nfin=2  l=20n  m=64  asej=0.9247f psej=35.09n adej=0.918f pdej=34n   $ its source-side gate
Nld1   o1       o1     ld1_m  vss   nmos_slvt  nfin=2  l=20n  m=64  asej=0.918f psej=34n adej=0.9247f pdej=35.09n   $ slvt: drain room at 16 mV vk
Nld1s  ld1_m    o1     vss    vss   nmos_slvt  nfin=2  l=20n  m=64  asej=0.9247f psej=35.09n adej=0.918f pdej=34n   $ its source-side gate
Nld2   o2       o2     ld2_m  vss   nmos_slvt  nfin=2  l=20n  m=64  asej=0.918f psej=34n adej=0.9247f pdej=35.09n   $ as Nld1
Nld2s  ld2_m    o2     vss    vss   nmos_slvt  nfin=2  l=20n  m=64  asej=0.9247f psej=35.09n adej=0.918f pdej=34n   $ its source-side gate

*---- op-amp: current-mirror output ----
Nk1    pm       o1     k1_m   vss   nmos_slvt  nfin=2  l=20n  m=64  asej=0.918f psej=34n adej=0.9247f pdej=35.09n   $ copy of the vk side
Nk1s   k1_m     o1     vss    vss   nmos_slvt  nfin=2  l=20n  m=64  asej=0.9247f psej=35.09n adej=0.918f pdej=34n   $ its source-side gate
Nk2    vgp      o2     k2_m   vss   nmos_slvt  nfin=2  l=20n  m=64  asej=0.918f psej=34n adej=0.9247f pdej=35.09n   $ copy of the vx side
Nk2s   k2_m     o2     vss    vss   nmos_slvt  nfin=2  l=20n  m=64  asej=0.9247f psej=35.09n adej=0.918f pdej=34n   $ its source-side gate
Npm    pmc      pm     pm_m   vdd   pmos_rvt   nfin=2  l=20n  m=32  asej=0.918f psej=34n adej=0.918f pdej=34n   $ pm at mid-band vgp: error centred
Npms   pm_m     pm     vdd    vdd   pmos_rvt   nfin=2  l=20n  m=32  asej=0.9315f psej=36.19n adej=0.918f pdej=34n   $ its source-side gate
Npmc   pm       pm     pmc_m  vdd   pmos_slvt  nfin=2  l=20n  m=32  asej=0.918f psej=34n adej=0.9315f pdej=36.19n   $ slvt over rvt: self cascode
Npmcs  pmc_m    pm     pmc    vdd   pmos_slvt  nfin=2  l=20n  m=32  asej=0.918f psej=34n adej=0.918f pdej=34n   $ its source-side gate
Npo    poc      pm     po_m   vdd   pmos_rvt   nfin=2  l=20n  m=32  asej=0.918f psej=34n adej=0.918f pdej=34n   $ as Npm
Npos   po_m     pm     vdd    vdd   pmos_rvt   nfin=2  l=20n  m=32  asej=0.9315f psej=36.19n adej=0.918f pdej=34n   $ its source-side gate
Npoc   vgp      pm     poc_m  vdd   pmos_slvt  nfin=2  l=20n  m=32  asej=0.918f psej=34n adej=0.9315f pdej=36.19n   $ its cascode
Npocs  poc_m    pm     poc    vdd   pmos_slvt  nfin=2  l=20n  m=32  asej=0.918f psej=34n adej=0.918f pdej=34n   $ its source-side gate

*---- output stage and Ic = vk/Rvi ----
* Npx and each copy of Ic are an rvt device under an slvt device on the same gate, a cascode
* without a bias. Without it the output conductance of the stacks spreads the copies 5-18 % over
* the codes.
Npx    px       vgp    px_m   vdd   pmos_rvt   nfin=2  l=20n  m=16  asej=0.918f psej=34n adej=0.918f pdej=34n   $ Ic into Rvi
Npxs   px_m     vgp    vdd    vdd   pmos_rvt   nfin=2  l=20n  m=16  asej=0.945f psej=38.38n adej=0.918f pdej=34n   $ its source-side gate
Npxc   vx       vgp    pxc_m  vdd   pmos_slvt  nfin=2  l=20n  m=16  asej=0.918f psej=34n adej=0.945f pdej=38.38n   $ its cascode
Npxcs  pxc_m    vgp    px     vdd   pmos_slvt  nfin=2  l=20n  m=16  asej=0.918f psej=34n adej=0.918f pdej=34n   $ its source-side gate
Rvi    vx   vss  {9.1k*rfac}                                $ Ic = vk/Rvi
Cc     vgp  vz   {100f*cfac}                               $ Miller, across Npx
Rz     vz   vx   {10k*rfac}                                $ cancels its right-half-plane zero
Npc    pb       vgp    pc_m   vdd   pmos_rvt   nfin=2  l=20n  m=16  asej=0.918f psej=34n adej=0.918f pdej=34n   $ copy 1: tail reference
Npcs   pc_m     vgp    vdd    vdd   pmos_rvt   nfin=2  l=20n  m=16  asej=0.945f psej=38.38n adej=0.918f pdej=34n   $ its source-side gate
Npcc   vn       vgp    pcc_m  vdd   pmos_slvt  nfin=2  l=20n  m=16  asej=0.918f psej=34n adej=0.945f pdej=38.38n   $ its cascode
Npccs  pcc_m    vgp    pb     vdd   pmos_slvt  nfin=2  l=20n  m=16  asej=0.918f psej=34n adej=0.918f pdej=34n   $ its source-side gate
Npi    pc       vgp    pi_m   vdd   pmos_rvt   nfin=2  l=20n  m=16  asej=0.918f psej=34n adej=0.918f pdej=34n   $ copy 2: the 1 of 1 + g
Npis   pi_m     vgp    vdd    vdd   pmos_rvt   nfin=2  l=20n  m=16  asej=0.945f psej=38.38n adej=0.918f pdej=34n   $ its source-side gate
Npic   vbn      vgp    pic_m  vdd   pmos_slvt  nfin=2  l=20n  m=16  asej=0.918f psej=34n adej=0.945f pdej=38.38n   $ its cascode
Npics  pic_m    vgp    pc     vdd   pmos_slvt  nfin=2  l=20n  m=16  asej=0.918f psej=34n adej=0.918f pdej=34n   $ its source-side gate
Nnd    vn       vn     nd_m   vss   nmos_rvt   nfin=2  l=20n  m=16  asej=0.918f psej=34n adej=0.945f pdej=38.38n   $ tail reference, saturates at 0.1 V
Nnds   nd_m     vn     vss    vss   nmos_rvt   nfin=2  l=20n  m=16  asej=0.945f psej=38.38n adej=0.918f pdej=34n   $ its source-side gate

*---- fine current: four pairs ----
* Tail weights 8, 6, 8 and 14 of 16 keep kappa within +-15 % over g = 0.4-1.5 at -40 to 125 C.
Nnt1   s1       vn     nt1_m  vss   nmos_rvt   nfin=2  l=20n  m=8  asej=0.918f psej=34n adej=0.972f pdej=42.75n   $ weight 8/16
Nnt1s  nt1_m    vn     vss    vss   nmos_rvt   nfin=2  l=20n  m=8  asej=0.972f psej=42.75n adej=0.918f pdej=34n   $ its source-side gate
Nnt2   s2       vn     nt2_m  vss   nmos_rvt   nfin=2  l=20n  m=6  asej=0.918f psej=34n adej=0.99f pdej=45.67n   $ weight 6/16
Nnt2s  nt2_m    vn     vss    vss   nmos_rvt   nfin=2  l=20n  m=6  asej=0.99f psej=45.67n adej=0.918f pdej=34n   $ its source-side gate
Nnt3   s3       vn     nt3_m  vss   nmos_rvt   nfin=2  l=20n  m=8  asej=0.918f psej=34n adej=0.972f pdej=42.75n   $ weight 8/16
Nnt3s  nt3_m    vn     vss    vss   nmos_rvt   nfin=2  l=20n  m=8  asej=0.972f psej=42.75n adej=0.918f pdej=34n   $ its source-side gate
Nnt4   s4       vn     nt4_m  vss   nmos_rvt   nfin=2  l=20n  m=14  asej=0.918f psej=34n adej=0.9489f pdej=39n   $ weight 14/16
Nnt4s  nt4_m    vn     vss    vss   nmos_rvt   nfin=2  l=20n  m=14  asej=0.9489f psej=39n adej=0.918f pdej=34n   $ its source-side gate
Nna1   ps       vc     na1_m  vss   nmos_slvt  nfin=2  l=20n  m=32  asej=0.918f psej=34n adej=0.9315f pdej=36.19n   $ slvt m=32: weak inversion
Nna1s  na1_m    vc     s1     vss   nmos_slvt  nfin=2  l=20n  m=32  asej=0.9315f psej=36.19n adej=0.918f pdej=34n   $ its source-side gate
Nnb1   vdd      r1     nb1_m  vss   nmos_slvt  nfin=2  l=20n  m=32  asej=0.918f psej=34n adej=0.9315f pdej=36.19n   $ reference side to vdd
Nnb1s  nb1_m    r1     s1     vss   nmos_slvt  nfin=2  l=20n  m=32  asej=0.9315f psej=36.19n adej=0.918f pdej=34n   $ its source-side gate
Nna2   ps       vc     na2_m  vss   nmos_slvt  nfin=2  l=20n  m=32  asej=0.918f psej=34n adej=0.9315f pdej=36.19n
Nna2s  na2_m    vc     s2     vss   nmos_slvt  nfin=2  l=20n  m=32  asej=0.9315f psej=36.19n adej=0.918f pdej=34n   $ its source-side gate
Nnb2   vdd      r2     nb2_m  vss   nmos_slvt  nfin=2  l=20n  m=32  asej=0.918f psej=34n adej=0.9315f pdej=36.19n
Nnb2s  nb2_m    r2     s2     vss   nmos_slvt  nfin=2  l=20n  m=32  asej=0.9315f psej=36.19n adej=0.918f pdej=34n   $ its source-side gate
Nna3   ps       vc     na3_m  vss   nmos_slvt  nfin=2  l=20n  m=32  asej=0.918f psej=34n adej=0.9315f pdej=36.19n
Nna3s  na3_m    vc     s3     vss   nmos_slvt  nfin=2  l=20n  m=32  asej=0.9315f psej=36.19n adej=0.918f pdej=34n   $ its source-side gate
Nnb3   vdd      r3     nb3_m  vss   nmos_slvt  nfin=2  l=20n  m=32  asej=0.918f psej=34n adej=0.9315f pdej=36.19n
Nnb3s  nb3_m    r3     s3     vss   nmos_slvt  nfin=2  l=20n  m=32  asej=0.9315f psej=36.19n adej=0.918f pdej=34n   $ its source-side gate
Nna4   ps       vc     na4_m  vss   nmos_slvt  nfin=2  l=20n  m=32  asej=0.918f psej=34n adej=0.9315f pdej=36.19n
Nna4s  na4_m    vc     s4     vss   nmos_slvt  nfin=2  l=20n  m=32  asej=0.9315f psej=36.19n adej=0.918f pdej=34n   $ its source-side gate
Nnb4   vdd      r4     nb4_m  vss   nmos_slvt  nfin=2  l=20n  m=32  asej=0.918f psej=34n adej=0.9315f pdej=36.19n
Nnb4s  nb4_m    r4     s4     vss   nmos_slvt  nfin=2  l=20n  m=32  asej=0.9315f psej=36.19n adej=0.918f pdej=34n   $ its source-side gate

*---- pair references: 0.318-0.707 VDD ----
Rr4    vdd  r4   {117.3k*rfac}                              $ 1.75 uA in all
Rr3    r4   r3   {52.5k*rfac}
Rr2    r3   r2   {46.8k*rfac}
Rr1    r2   r1   {56.2k*rfac}
Rr0    r1   vss  {127.3k*rfac}

*---- sum and outputs ----
Npsum  ps       ps     psum_m vdd   pmos_slvt  nfin=2  l=20n  m=16  asej=0.918f psej=34n adej=0.945f pdej=38.38n   $ slvt: room for the pair drains
Npsums psum_m   ps     vdd    vdd   pmos_slvt  nfin=2  l=20n  m=16  asej=0.945f psej=38.38n adej=0.918f pdej=34n   $ its source-side gate
Npn    vbn      ps     pn_m   vdd   pmos_slvt  nfin=2  l=20n  m=16  asej=0.918f psej=34n adej=0.945f pdej=38.38n   $ pair current into vbn, 1:1
Npns   pn_m     ps     vdd    vdd   pmos_slvt  nfin=2  l=20n  m=16  asej=0.945f psej=38.38n adej=0.918f pdej=34n   $ its source-side gate
Nbn    vbn      vbn    bn_m   vss   nmos_rvt   nfin=2  l=20n  m=4  asej=0.918f psej=34n adej=1.026f pdej=51.5n   $ as a starving nmos of the line
Nbns   bn_m     vbn    vss    vss   nmos_rvt   nfin=2  l=20n  m=4  asej=1.026f psej=51.5n adej=0.918f pdej=34n   $ its source-side gate
Nnp    vbp      vbn    np_m   vss   nmos_rvt   nfin=2  l=20n  m=4  asej=0.918f psej=34n adej=1.026f pdej=51.5n   $ vbn copy into vbp, 1:1
Nnps   np_m     vbn    vss    vss   nmos_rvt   nfin=2  l=20n  m=4  asej=1.026f psej=51.5n adej=0.918f pdej=34n   $ its source-side gate
Nbp    vbp      vbp    bp_m   vdd   pmos_rvt   nfin=2  l=20n  m=4  asej=0.918f psej=34n adej=1.026f pdej=51.5n   $ as a starving pmos of the line
Nbps   bp_m     vbp    vdd    vdd   pmos_rvt   nfin=2  l=20n  m=4  asej=1.026f psej=51.5n adej=0.918f pdej=34n   $ its source-side gate
* The pump's copy repeats Npi and Npn into icp. The pump's input diode is the twin of Nbn, so
* each copy sees its twin's drain voltage at every code.
Nqi    qi       vgp    qi_m   vdd   pmos_rvt   nfin=2  l=20n  m=16  asej=0.918f psej=34n adej=0.918f pdej=34n   $ Ic into the pump, as Npi
Nqis   qi_m     vgp    vdd    vdd   pmos_rvt   nfin=2  l=20n  m=16  asej=0.945f psej=38.38n adej=0.918f pdej=34n   $ its source-side gate
Nqic   icp      vgp    qic_m  vdd   pmos_slvt  nfin=2  l=20n  m=16  asej=0.918f psej=34n adej=0.945f pdej=38.38n   $ its cascode
Nqics  qic_m    vgp    qi     vdd   pmos_slvt  nfin=2  l=20n  m=16  asej=0.918f psej=34n adej=0.918f pdej=34n   $ its source-side gate
Nqn    icp      ps     qn_m   vdd   pmos_slvt  nfin=2  l=20n  m=16  asej=0.918f psej=34n adej=0.945f pdej=38.38n   $ pair current, as Npn
Nqns   qn_m     ps     vdd    vdd   pmos_slvt  nfin=2  l=20n  m=16  asej=0.945f psej=38.38n adej=0.918f pdej=34n   $ its source-side gate

*---- wire load ----
Cw1    ptd  vss  {0.15f*wfac}
Cw2    tl   vss  {0.15f*wfac}
Cw3    o1   vss  {0.15f*wfac}
Cw4    vgp  vss  {0.15f*wfac}
Cw5    vx   vss  {0.15f*wfac}
Cw6    vz   vss  {0.15f*wfac}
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
Cw17   px   vss  {0.15f*wfac}
Cw18   pb   vss  {0.15f*wfac}
Cw19   pc   vss  {0.15f*wfac}
Cw20   o2   vss  {0.15f*wfac}
Cw21   pm   vss  {0.15f*wfac}
Cw22   qi   vss  {0.15f*wfac}
.ends v2i
