* cpump.sp  Cascoded current-steering charge pump
*==============================================================================
* Icp = Iicp (4 + trim)/2 for up and dn alike, with trim = 4 trim2 + 2 trim1 + trim0. The trim
* is made once, in the nmos mirror that feeds the pmos reference.
* Each source is an rvt device under an slvt cascode on the same gate. The Vt step, about
* 0.13 V at tt, holds the rvt drain. dump is held at vc by a unity-gain follower, so su and sd
* stay at vc in both states and share little charge when the current changes path.
* The composites are sized for Iicp up to 20 uA (ss_hot, 1.2 GHz). Wide devices keep them in
* weak inversion, which keeps up and dn within 4 % over the widest vc range. The pmos side is
* wider still, because up has the least headroom.
.subckt cpump up upb dn dnb trim0 trim1 trim2 icp preset vstart vc vdd vss

*---- input and trim: It = Iicp (8 + 2 trim0 + 4 trim1 + 8 trim2)/4 ----
Nicp   icp      icp    icp_m  vss   nmos_rvt   nfin=2  l=20n  m=4  asej=0.918f psej=34n adej=1.026f pdej=51.5n   $ input diode, takes Iicp
Nicps  icp_m    icp    vss    vss   nmos_rvt   nfin=2  l=20n  m=4  asej=1.026f psej=51.5n adej=0.918f pdej=34n   $ its source-side gate
Nm0    tm0      icp    m0_m   vss   nmos_rvt   nfin=2  l=20n  m=8  asej=0.918f psej=34n adej=0.972f pdej=42.75n   $ fixed 2 Iicp
Nm0s   m0_m     icp    vss    vss   nmos_rvt   nfin=2  l=20n  m=8  asej=0.972f psej=42.75n adej=0.918f pdej=34n   $ its source-side gate
Nm1    tm1      icp    m1_m   vss   nmos_rvt   nfin=2  l=20n  m=2  asej=0.918f psej=34n adej=0.918f pdej=34n   $ trim0 weight: Iicp/2
Nm1s   m1_m     icp    vss    vss   nmos_rvt   nfin=2  l=20n  m=2  asej=1.134f psej=69n adej=0.918f pdej=34n   $ its source-side gate
Nm2    tm2      icp    m2_m   vss   nmos_rvt   nfin=2  l=20n  m=4  asej=0.918f psej=34n adej=1.026f pdej=51.5n   $ trim1 weight: Iicp
Nm2s   m2_m     icp    vss    vss   nmos_rvt   nfin=2  l=20n  m=4  asej=1.026f psej=51.5n adej=0.918f pdej=34n   $ its source-side gate
Nm3    tm3      icp    m3_m   vss   nmos_rvt   nfin=2  l=20n  m=8  asej=0.918f psej=34n adej=0.972f pdej=42.75n   $ trim2 weight: 2 Iicp
Nm3s   m3_m     icp    vss    vss   nmos_rvt   nfin=2  l=20n  m=8  asej=0.972f psej=42.75n adej=0.918f pdej=34n   $ its source-side gate
Ns0    pref     vdd    tm0    vss   nmos_lvt   nfin=2  l=20n  m=2  asej=1.134f psej=69n adej=1.134f pdej=69n   $ always on: drop as the switches
Ns1    pref     trim0  tm1    vss   nmos_lvt   nfin=2  l=20n  m=2  asej=0.918f psej=34n adej=1.134f pdej=69n   $ trim0 switch, small drop
Ns2    pref     trim1  tm2    vss   nmos_lvt   nfin=2  l=20n  m=2  asej=1.134f psej=69n adej=1.134f pdej=69n   $ trim1 switch
Ns3    pref     trim2  tm3    vss   nmos_lvt   nfin=2  l=20n  m=2  asej=1.134f psej=69n adej=1.134f pdej=69n   $ trim2 switch

*---- pmos reference, carries It ----
Nprs   prs      pref   prs_m  vdd   pmos_rvt   nfin=2  l=20n  m=100  asej=0.918f psej=34n adej=0.9223f pdej=34.7n   $ about 1.1 uA a device at 20 uA
Nprss  prs_m    pref   vdd    vdd   pmos_rvt   nfin=2  l=20n  m=100  asej=0.9223f psej=34.7n adej=0.918f pdej=34n   $ its source-side gate
Nprc   pref     pref   prc_m  vdd   pmos_slvt  nfin=2  l=20n  m=200  asej=0.918f psej=34n adej=0.9202f pdej=34.35n   $ slvt cascode, 2x wide
Nprcs  prc_m    pref   prs    vdd   pmos_slvt  nfin=2  l=20n  m=200  asej=0.9202f psej=34.35n adej=0.918f pdej=34n   $ its source-side gate

*---- pmos copy of It into the nmos reference ----
Npns   pns      pref   pns_m  vdd   pmos_rvt   nfin=2  l=20n  m=100  asej=0.918f psej=34n adej=0.9223f pdej=34.7n   $ as Nprs
Npnss  pns_m    pref   vdd    vdd   pmos_rvt   nfin=2  l=20n  m=100  asej=0.9223f psej=34.7n adej=0.918f pdej=34n   $ its source-side gate
Npnc   nref     pref   pnc_m  vdd   pmos_slvt  nfin=2  l=20n  m=200  asej=0.918f psej=34n adej=0.9202f pdej=34.35n   $ as Nprc
Npncs  pnc_m    pref   pns    vdd   pmos_slvt  nfin=2  l=20n  m=200  asej=0.9202f psej=34.35n adej=0.918f pdej=34n   $ its source-side gate

*---- nmos reference, carries It ----
Nnrc   nref     nref   nrc_m  vss   nmos_slvt  nfin=2  l=20n  m=120  asej=0.918f psej=34n adej=0.9216f pdej=34.58n   $ cascode: slvt on the same gate, 2x wide
Nnrcs  nrc_m    nref   nrs    vss   nmos_slvt  nfin=2  l=20n  m=120  asej=0.9216f psej=34.58n adej=0.918f pdej=34n   $ its source-side gate
Nnrs   nrs      nref   nrs_m  vss   nmos_rvt   nfin=2  l=20n  m=60  asej=0.918f psej=34n adej=0.9252f pdej=35.17n   $ about 1.8 uA a device at 20 uA
Nnrss  nrs_m    nref   vss    vss   nmos_rvt   nfin=2  l=20n  m=60  asej=0.9252f psej=35.17n adej=0.918f pdej=34n   $ its source-side gate

*---- up source and steering gates ----
Nus    us       pref   us_m   vdd   pmos_rvt   nfin=2  l=20n  m=100  asej=0.918f psej=34n adej=0.9223f pdej=34.7n   $ up source, copy of Nprs: Icp
Nuss   us_m     pref   vdd    vdd   pmos_rvt   nfin=2  l=20n  m=100  asej=0.9223f psej=34.7n adej=0.918f pdej=34n   $ its source-side gate
Nuc    su       pref   uc_m   vdd   pmos_slvt  nfin=2  l=20n  m=200  asej=0.918f psej=34n adej=0.9202f pdej=34.35n   $ up cascode, copy of Nprc
Nucs   uc_m     pref   us     vdd   pmos_slvt  nfin=2  l=20n  m=200  asej=0.9202f psej=34.35n adej=0.918f pdej=34n   $ its source-side gate
Nuvp   vc       upb    su     vdd   pmos_slvt  nfin=2  l=20n  m=6  asej=0.99f psej=45.67n adej=0.99f pdej=45.67n   $ su to vc: pmos half
Nuvn   vc       up     su     vss   nmos_slvt  nfin=2  l=20n  m=6  asej=0.99f psej=45.67n adej=0.99f pdej=45.67n   $ su to vc: nmos half
Nudp   dump     up     su     vdd   pmos_slvt  nfin=2  l=20n  m=6  asej=0.99f psej=45.67n adej=0.99f pdej=45.67n   $ su to dump while not up
Nudn   dump     upb    su     vss   nmos_slvt  nfin=2  l=20n  m=6  asej=0.99f psej=45.67n adej=0.99f pdej=45.67n   $ su to dump while not up

*---- dn source and steering gates ----
Nds    ds       nref   ds_m   vss   nmos_rvt   nfin=2  l=20n  m=60  asej=0.918f psej=34n adej=0.9252f pdej=35.17n   $ dn source, copy of Nnrs: Icp
Ndss   ds_m     nref   vss    vss   nmos_rvt   nfin=2  l=20n  m=60  asej=0.9252f psej=35.17n adej=0.918f pdej=34n   $ its source-side gate
Ndc    sd       nref   dc_m   vss   nmos_slvt  nfin=2  l=20n  m=120  asej=0.918f psej=34n adej=0.9216f pdej=34.58n   $ dn cascode, copy of Nnrc
Ndcs   dc_m     nref   ds     vss   nmos_slvt  nfin=2  l=20n  m=120  asej=0.9216f psej=34.58n adej=0.918f pdej=34n   $ its source-side gate
Ndvn   vc       dn     sd     vss   nmos_slvt  nfin=2  l=20n  m=6  asej=0.99f psej=45.67n adej=0.99f pdej=45.67n   $ vc to sd: nmos half
Ndvp   vc       dnb    sd     vdd   pmos_slvt  nfin=2  l=20n  m=6  asej=0.99f psej=45.67n adej=0.99f pdej=45.67n   $ vc to sd: pmos half
Nddn   dump     dnb    sd     vss   nmos_slvt  nfin=2  l=20n  m=6  asej=0.99f psej=45.67n adej=0.99f pdej=45.67n   $ dump to sd while not dn
Nddp   dump     dn     sd     vdd   pmos_slvt  nfin=2  l=20n  m=6  asej=0.99f psej=45.67n adej=0.99f pdej=45.67n   $ dump to sd while not dn

*---- dump follower of vc ----
Nbt    bt       icp    bt_m   vss   nmos_rvt   nfin=2  l=20n  m=8  asej=0.918f psej=34n adej=0.972f pdej=42.75n   $ tail 2 Iicp
Nbts   bt_m     icp    vss    vss   nmos_rvt   nfin=2  l=20n  m=8  asej=0.972f psej=42.75n adej=0.918f pdej=34n   $ its source-side gate
Nb1    bx       vc     b1_m   vss   nmos_slvt  nfin=2  l=20n  m=8  asej=0.918f psej=34n adej=0.972f pdej=42.75n   $ slvt: tail room at vc = 0.25 V
Nb1s   b1_m     vc     bt     vss   nmos_slvt  nfin=2  l=20n  m=8  asej=0.972f psej=42.75n adej=0.918f pdej=34n   $ its source-side gate
Nb2    dump     dump   b2_m   vss   nmos_slvt  nfin=2  l=20n  m=8  asej=0.918f psej=34n adej=0.972f pdej=42.75n   $ input tied to dump
Nb2s   b2_m     dump   bt     vss   nmos_slvt  nfin=2  l=20n  m=8  asej=0.972f psej=42.75n adej=0.918f pdej=34n   $ its source-side gate
Nb3    b3       bx     b3_m   vdd   pmos_rvt   nfin=2  l=20n  m=8  asej=0.918f psej=34n adej=0.972f pdej=42.75n   $ mirror load, diode side
Nb3s   b3_m     bx     vdd    vdd   pmos_rvt   nfin=2  l=20n  m=8  asej=0.972f psej=42.75n adej=0.918f pdej=34n   $ its source-side gate
Nb3c   bx       bx     b3c_m  vdd   pmos_slvt  nfin=2  l=20n  m=16  asej=0.918f psej=34n adej=0.945f pdej=38.38n   $ cascode: gain, dump follows vc
Nb3cs  b3c_m    bx     b3     vdd   pmos_slvt  nfin=2  l=20n  m=16  asej=0.945f psej=38.38n adej=0.918f pdej=34n   $ its source-side gate
Nb4    b4       bx     b4_m   vdd   pmos_rvt   nfin=2  l=20n  m=8  asej=0.918f psej=34n adej=0.972f pdej=42.75n   $ mirror load, output side
Nb4s   b4_m     bx     vdd    vdd   pmos_rvt   nfin=2  l=20n  m=8  asej=0.972f psej=42.75n adej=0.918f pdej=34n   $ its source-side gate
Nb4c   dump     bx     b4c_m  vdd   pmos_slvt  nfin=2  l=20n  m=16  asej=0.918f psej=34n adej=0.945f pdej=38.38n   $ its cascode
Nb4cs  b4c_m    bx     b4     vdd   pmos_slvt  nfin=2  l=20n  m=16  asej=0.945f psej=38.38n adej=0.918f pdej=34n   $ its source-side gate
Cd    dump     vss      {50f*cfac}                                     $ takes the steered charge

*---- preset gate to vstart ----
Ntgn   vc       preset vstart vss   nmos_lvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ lvt: on at mid-rail, low leakage
Ntgp   vc       presetb vstart vdd   pmos_lvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ pmos half of the gate
Nipn   presetb  preset vss    vss   nmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ preset inverter
Nipp   presetb  preset vdd    vdd   pmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ preset inverter

*---- wire load ----
Cw1   tm0      vss      {0.15f*wfac}
Cw2   tm1      vss      {0.15f*wfac}
Cw3   tm2      vss      {0.15f*wfac}
Cw4   tm3      vss      {0.15f*wfac}
Cw5   pref     vss      {0.15f*wfac}
Cw6   prs      vss      {0.15f*wfac}
Cw7   pns      vss      {0.15f*wfac}
Cw8   nref     vss      {0.15f*wfac}
Cw9   nrs      vss      {0.15f*wfac}
Cw10  us       vss      {0.15f*wfac}
Cw11  su       vss      {0.15f*wfac}
Cw12  ds       vss      {0.15f*wfac}
Cw13  sd       vss      {0.15f*wfac}
Cw14  bt       vss      {0.15f*wfac}
Cw15  bx       vss      {0.15f*wfac}
Cw16  dump     vss      {0.15f*wfac}
Cw17  presetb  vss      {0.15f*wfac}
Cw18  b3       vss      {0.15f*wfac}
Cw19  b4       vss      {0.15f*wfac}
.ends cpump
