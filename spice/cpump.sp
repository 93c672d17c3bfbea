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
Nicp  icp      icp      vss     vss  nmos_rvt   nfin=2  l=42n  m=4     $ input diode, takes Iicp
Nm0   tm0      icp      vss     vss  nmos_rvt   nfin=2  l=42n  m=8     $ fixed 2 Iicp
Nm1   tm1      icp      vss     vss  nmos_rvt   nfin=2  l=42n  m=2     $ trim0 weight: Iicp/2
Nm2   tm2      icp      vss     vss  nmos_rvt   nfin=2  l=42n  m=4     $ trim1 weight: Iicp
Nm3   tm3      icp      vss     vss  nmos_rvt   nfin=2  l=42n  m=8     $ trim2 weight: 2 Iicp
Ns0   pref     vdd      tm0     vss  nmos_lvt   nfin=2  l=21n  m=2     $ always on: drop as the switches
Ns1   pref     trim0    tm1     vss  nmos_lvt   nfin=2  l=21n  m=2     $ trim0 switch, small drop
Ns2   pref     trim1    tm2     vss  nmos_lvt   nfin=2  l=21n  m=2     $ trim1 switch
Ns3   pref     trim2    tm3     vss  nmos_lvt   nfin=2  l=21n  m=2     $ trim2 switch

*---- pmos reference, carries It ----
Nprs  prs      pref     vdd     vdd  pmos_rvt   nfin=2  l=42n  m=100   $ about 1.1 uA a device at 20 uA
Nprc  pref     pref     prs     vdd  pmos_slvt  nfin=2  l=42n  m=200   $ slvt cascode, 2x wide

*---- pmos copy of It into the nmos reference ----
Npns  pns      pref     vdd     vdd  pmos_rvt   nfin=2  l=42n  m=100   $ as Nprs
Npnc  nref     pref     pns     vdd  pmos_slvt  nfin=2  l=42n  m=200   $ as Nprc

*---- nmos reference, carries It ----
Nnrc  nref     nref     nrs     vss  nmos_slvt  nfin=2  l=42n  m=120   $ cascode: slvt on the same gate, 2x wide
Nnrs  nrs      nref     vss     vss  nmos_rvt   nfin=2  l=42n  m=60    $ about 1.8 uA a device at 20 uA

*---- up source and steering gates ----
Nus   us       pref     vdd     vdd  pmos_rvt   nfin=2  l=42n  m=100   $ up source, copy of Nprs: Icp
Nuc   su       pref     us      vdd  pmos_slvt  nfin=2  l=42n  m=200   $ up cascode, copy of Nprc
Nuvp  vc       upb      su      vdd  pmos_slvt  nfin=2  l=21n  m=6     $ su to vc: pmos half
Nuvn  vc       up       su      vss  nmos_slvt  nfin=2  l=21n  m=6     $ su to vc: nmos half
Nudp  dump     up       su      vdd  pmos_slvt  nfin=2  l=21n  m=6     $ su to dump while not up
Nudn  dump     upb      su      vss  nmos_slvt  nfin=2  l=21n  m=6     $ su to dump while not up

*---- dn source and steering gates ----
Nds   ds       nref     vss     vss  nmos_rvt   nfin=2  l=42n  m=60    $ dn source, copy of Nnrs: Icp
Ndc   sd       nref     ds      vss  nmos_slvt  nfin=2  l=42n  m=120   $ dn cascode, copy of Nnrc
Ndvn  vc       dn       sd      vss  nmos_slvt  nfin=2  l=21n  m=6     $ vc to sd: nmos half
Ndvp  vc       dnb      sd      vdd  pmos_slvt  nfin=2  l=21n  m=6     $ vc to sd: pmos half
Nddn  dump     dnb      sd      vss  nmos_slvt  nfin=2  l=21n  m=6     $ dump to sd while not dn
Nddp  dump     dn       sd      vdd  pmos_slvt  nfin=2  l=21n  m=6     $ dump to sd while not dn

*---- dump follower of vc ----
Nbt   bt       icp      vss     vss  nmos_rvt   nfin=2  l=42n  m=8     $ tail 2 Iicp
Nb1   bx       vc       bt      vss  nmos_slvt  nfin=2  l=42n  m=8     $ slvt: tail room at vc = 0.25 V
Nb2   dump     dump     bt      vss  nmos_slvt  nfin=2  l=42n  m=8     $ input tied to dump
Nb3   b3       bx       vdd     vdd  pmos_rvt   nfin=2  l=42n  m=8     $ mirror load, diode side
Nb3c  bx       bx       b3      vdd  pmos_slvt  nfin=2  l=42n  m=16    $ cascode: gain, dump follows vc
Nb4   b4       bx       vdd     vdd  pmos_rvt   nfin=2  l=42n  m=8     $ mirror load, output side
Nb4c  dump     bx       b4      vdd  pmos_slvt  nfin=2  l=42n  m=16    $ its cascode
Cd    dump     vss      {50f*cfac}                                     $ takes the steered charge

*---- preset gate to vstart ----
Ntgn  vc       preset   vstart  vss  nmos_lvt   nfin=2  l=21n          $ lvt: on at mid-rail, low leakage
Ntgp  vc       presetb  vstart  vdd  pmos_lvt   nfin=2  l=21n          $ pmos half of the gate
Nipn  presetb  preset   vss     vss  nmos_rvt   nfin=2  l=21n          $ preset inverter
Nipp  presetb  preset   vdd     vdd  pmos_rvt   nfin=2  l=21n          $ preset inverter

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
