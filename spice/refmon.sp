* refmon.sp  Retriggerable one-shot reference monitor
*==============================================================================
* Every ckr rise recharges vt to vdd, and Rt discharges it. With no edge for about 4 ns vt
* crosses the detector threshold and ref_lost rises. rst_n = 0 forces ref_lost high.
* Half the timing charge sits on the MOS capacitor Ncm, which does not follow cfac, so the
* time-out spreads 1.5x over the corners instead of 2.25x.
.subckt refmon ckr rst_n ref_lost vdd vss

*---- edge pulse ----
Nd1p  d1        ckr    vdd  vdd  pmos_rvt  nfin=1  l=21n    $ one small gate on ckr
Nd1n  d1        ckr    vss  vss  nmos_rvt  nfin=1  l=21n    $ minimum
Nd2p  d2        d1     vdd  vdd  pmos_rvt  nfin=1  l=42n    $ long: delay element
Nd2n  d2        d1     vss  vss  nmos_rvt  nfin=1  l=42n    $ delay element
Nd3p  d3        d2     vdd  vdd  pmos_rvt  nfin=1  l=42n    $ delay element
Nd3n  d3        d2     vss  vss  nmos_rvt  nfin=1  l=42n    $ delay element
Nd4p  d4        d3     vdd  vdd  pmos_rvt  nfin=1  l=42n    $ delay element
Nd4n  d4        d3     vss  vss  nmos_rvt  nfin=1  l=42n    $ delay element
Nd5p  d5        d4     vdd  vdd  pmos_rvt  nfin=1  l=42n    $ delay element
Nd5n  d5        d4     vss  vss  nmos_rvt  nfin=1  l=42n    $ delay element
Ngp1  pb        ckr    vdd  vdd  pmos_rvt  nfin=1  l=21n    $ nand pull-up
Ngp2  pb        d5     vdd  vdd  pmos_rvt  nfin=1  l=21n    $ nand pull-up
Ngn1  pb        ckr    gx   vss  nmos_rvt  nfin=2  l=21n    $ 2 fins: fast pb fall
Ngn2  gx        d5     vss  vss  nmos_rvt  nfin=2  l=21n    $ as Ngn1

*---- timing node ----
Nchg  vt        pb     vdd  vdd  pmos_rvt  nfin=8  l=21n    $ full recharge within the pulse
Rt    vt        vss    {680k*rfac}                          $ sets the 4 ns time-out
Ct    vt        vss    {4f*cfac}                            $ half the timing charge
Ncm   vss       vt     vss  vss  nmos_rvt  nfin=8  l=210n   $ MOS capacitor, about Ct

*---- detector, threshold near VDD/2 ----
Ns1p  sb        vt     vdd  vdd  pmos_rvt  nfin=1  l=42n    $ long: low crowbar current
Ns1n  sb        vt     vss  vss  nmos_rvt  nfin=1  l=42n    $ long
Ns2p  s         sb     vdd  vdd  pmos_rvt  nfin=1  l=21n    $ square-up
Ns2n  s         sb     vss  vss  nmos_rvt  nfin=1  l=21n    $ square-up

*---- ref_lost = not (s and rst_n) ----
Nop1  ref_lost  s      vdd  vdd  pmos_rvt  nfin=2  l=21n    $ drives logic input and wire
Nop2  ref_lost  rst_n  vdd  vdd  pmos_rvt  nfin=2  l=21n    $ 2 fins
Non1  ref_lost  s      ox   vss  nmos_rvt  nfin=2  l=21n    $ 2 fins
Non2  ox        rst_n  vss  vss  nmos_rvt  nfin=2  l=21n    $ 2 fins

*---- wire load ----
Cw1   d1        vss    {0.15f*wfac}
Cw2   d2        vss    {0.15f*wfac}
Cw3   d3        vss    {0.15f*wfac}
Cw3a  d4        vss    {0.15f*wfac}
Cw3b  d5        vss    {0.15f*wfac}
Cw4   pb        vss    {0.15f*wfac}
Cw5   gx        vss    {0.15f*wfac}
Cw6   vt        vss    {0.15f*wfac}
Cw7   sb        vss    {0.15f*wfac}
Cw8   s         vss    {0.15f*wfac}
Cw9   ox        vss    {0.15f*wfac}
.ends
