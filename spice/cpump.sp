* cpump.sp  Cascoded current-steering charge pump
*==============================================================================
* Icp (up and down alike) = Iicp (4 + trim)/2, trim = 4 trim2 + 2 trim1 + trim0. The trim is made
* once, in the nmos mirror that feeds the pmos reference, so up and dn each need one fixed source.
* Each source is an rvt device (l=42n) under a self-biased slvt cascode on the same gate (the Vt
* step, about 0.13 V at tt, holds the rvt device's drain); every reference is the same composite,
* diode-connected. The cascode's drain (su, sd) goes through one of two transmission gates, into
* vc or into dump. dump is held at vc by a unity-gain one-stage op-amp and 50 fF, so su and sd
* stay at vc in both states and share little charge when the current changes path.
* The composites are sized for Iicp up to 20 uA (the line current at lock at 1.2 GHz, ss_hot):
* wide devices keep the sources in weak inversion, which keeps up and down within 4 % over the
* widest vc range. The pmos side is wider still, because up has the least headroom.
* preset = 1 ties vc to vstart through a transmission gate.
.subckt cpump up upb dn dnb trim0 trim1 trim2 icp preset vstart vc vdd vss
* ---- input and trim: It = Iicp (8 + 2 trim0 + 4 trim1 + 8 trim2)/4 into the pmos reference ----
Nicp icp icp vss vss nmos_rvt nfin=2 l=42n m=4       $ input diode (contract): takes Iicp from v2i
Nm0 tm0 icp vss vss nmos_rvt nfin=2 l=42n m=8        $ fixed 2 Iicp (trim = 0 gives 2 Iicp)
Nm1 tm1 icp vss vss nmos_rvt nfin=2 l=42n m=2        $ trim0 weight: Iicp/2
Nm2 tm2 icp vss vss nmos_rvt nfin=2 l=42n m=4        $ trim1 weight: Iicp
Nm3 tm3 icp vss vss nmos_rvt nfin=2 l=42n m=8        $ trim2 weight: 2 Iicp
Ns0 pref vdd tm0 vss nmos_lvt nfin=2 l=21n m=2       $ always on: the same drop as the trim switches
Ns1 pref trim0 tm1 vss nmos_lvt nfin=2 l=21n m=2     $ trim0 switch (at most 2 Iicp: small drop)
Ns2 pref trim1 tm2 vss nmos_lvt nfin=2 l=21n m=2     $ trim1 switch
Ns3 pref trim2 tm3 vss nmos_lvt nfin=2 l=21n m=2     $ trim2 switch
* ---- pmos reference composite (diode on pref), carries It ----
Nprs prs pref vdd vdd pmos_rvt nfin=2 l=42n m=100    $ source: about 1.1 uA a device at trim 7, 20 uA in (headroom)
Nprc pref pref prs vdd pmos_slvt nfin=2 l=42n m=200  $ cascode: slvt on the same gate, 2x wide
* ---- pmos copy of It into the nmos reference ----
Npns pns pref vdd vdd pmos_rvt nfin=2 l=42n m=100    $ as Nprs
Npnc nref pref pns vdd pmos_slvt nfin=2 l=42n m=200  $ as Nprc
* ---- nmos reference composite (diode on nref), carries It ----
Nnrc nref nref nrs vss nmos_slvt nfin=2 l=42n m=120  $ cascode: slvt on the same gate, 2x wide
Nnrs nrs nref vss vss nmos_rvt nfin=2 l=42n m=60     $ source: about 1.8 uA a device at trim 7, 20 uA in
* ---- up: composite source, then the steering pair of transmission gates ----
Nus us pref vdd vdd pmos_rvt nfin=2 l=42n m=100      $ up source, copy of Nprs: Icp
Nuc su pref us vdd pmos_slvt nfin=2 l=42n m=200      $ up cascode, copy of Nprc
Nuvp vc upb su vdd pmos_slvt nfin=2 l=21n m=6        $ su -> vc while up: pmos half (strong at high vc)
Nuvn vc up su vss nmos_slvt nfin=2 l=21n m=6         $ su -> vc while up: nmos half (strong at low vc)
Nudp dump up su vdd pmos_slvt nfin=2 l=21n m=6       $ su -> dump while not up
Nudn dump upb su vss nmos_slvt nfin=2 l=21n m=6      $ su -> dump while not up
* ---- dn: the same in nmos ----
Nds ds nref vss vss nmos_rvt nfin=2 l=42n m=60       $ dn source, copy of Nnrs: Icp
Ndc sd nref ds vss nmos_slvt nfin=2 l=42n m=120      $ dn cascode, copy of Nnrc
Ndvn vc dn sd vss nmos_slvt nfin=2 l=21n m=6         $ vc -> sd while dn: nmos half
Ndvp vc dnb sd vdd pmos_slvt nfin=2 l=21n m=6        $ vc -> sd while dn: pmos half
Nddn dump dnb sd vss nmos_slvt nfin=2 l=21n m=6      $ dump -> sd while not dn
Nddp dump dn sd vdd pmos_slvt nfin=2 l=21n m=6       $ dump -> sd while not dn
* ---- dump buffer: one-stage op-amp as a unity-gain follower of vc ----
Nbt bt icp vss vss nmos_rvt nfin=2 l=42n m=8         $ tail 2 Iicp
Nb1 bx vc bt vss nmos_slvt nfin=2 l=42n m=8          $ + input (vc); slvt, wide: the tail keeps headroom at vc = 0.25 V
Nb2 dump dump bt vss nmos_slvt nfin=2 l=42n m=8      $ - input tied to the output (follower)
Nb3 b3 bx vdd vdd pmos_rvt nfin=2 l=42n m=8          $ mirror load, diode side: composite as the pump's,
Nb3c bx bx b3 vdd pmos_slvt nfin=2 l=42n m=16        $ its cascode (output resistance: gain, so dump follows vc)
Nb4 b4 bx vdd vdd pmos_rvt nfin=2 l=42n m=8          $ mirror load, output side
Nb4c dump bx b4 vdd pmos_slvt nfin=2 l=42n m=16      $ its cascode
Cd dump vss {50f*cfac}                               $ takes the steered charge of a pulse
* ---- preset: transmission gate vc - vstart ----
Ntgn vc preset vstart vss nmos_lvt nfin=2 l=21n      $ lvt: on at mid-rail, off leakage well below 1 nA
Ntgp vc presetb vstart vdd pmos_lvt nfin=2 l=21n     $ pmos half of the gate
Nipn presetb preset vss vss nmos_rvt nfin=2 l=21n    $ preset inverter
Nipp presetb preset vdd vdd pmos_rvt nfin=2 l=21n    $ preset inverter
* ---- wire load of the internal nets ----
Cw1 tm0 vss {0.15f*wfac}
Cw2 tm1 vss {0.15f*wfac}
Cw3 tm2 vss {0.15f*wfac}
Cw4 tm3 vss {0.15f*wfac}
Cw5 pref vss {0.15f*wfac}
Cw6 prs vss {0.15f*wfac}
Cw7 pns vss {0.15f*wfac}
Cw8 nref vss {0.15f*wfac}
Cw9 nrs vss {0.15f*wfac}
Cw10 us vss {0.15f*wfac}
Cw11 su vss {0.15f*wfac}
Cw12 ds vss {0.15f*wfac}
Cw13 sd vss {0.15f*wfac}
Cw14 bt vss {0.15f*wfac}
Cw15 bx vss {0.15f*wfac}
Cw16 dump vss {0.15f*wfac}
Cw17 presetb vss {0.15f*wfac}
Cw18 b3 vss {0.15f*wfac}
Cw19 b4 vss {0.15f*wfac}
.ends cpump
