* refmon.sp  Retriggerable one-shot reference monitor
*==============================================================================
* Every ckr rise recharges vt to vdd, and Rt discharges it. With no edge for about 4 ns vt
* crosses the detector threshold and ref_lost rises. rst_n = 0 forces ref_lost high.
* Half the timing charge sits on the MOS capacitor Ncm, which does not follow cfac, so the
* time-out spreads 1.5x over the corners instead of 2.25x.
.subckt refmon ckr rst_n ref_lost vdd vss

*---- edge pulse ----
Nd1p   d1       ckr    vdd    vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ one small gate on ckr
Nd1n   d1       ckr    vss    vss   nmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ minimum
Nd2p   d2       d1     d2p_m  vdd   pmos_rvt   nfin=1  l=20n  asej=0.459f psej=34n adej=0.675f pdej=77n   $ long: delay element
Nd2ps  d2p_m    d1     vdd    vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.459f pdej=34n   $ its source-side gate
Nd2n   d2       d1     d2n_m  vss   nmos_rvt   nfin=1  l=20n  asej=0.459f psej=34n adej=0.675f pdej=77n   $ delay element
Nd2ns  d2n_m    d1     vss    vss   nmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.459f pdej=34n   $ its source-side gate
Nd3p   d3       d2     d3p_m  vdd   pmos_rvt   nfin=1  l=20n  asej=0.459f psej=34n adej=0.675f pdej=77n   $ delay element
Nd3ps  d3p_m    d2     vdd    vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.459f pdej=34n   $ its source-side gate
Nd3n   d3       d2     d3n_m  vss   nmos_rvt   nfin=1  l=20n  asej=0.459f psej=34n adej=0.675f pdej=77n   $ delay element
Nd3ns  d3n_m    d2     vss    vss   nmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.459f pdej=34n   $ its source-side gate
Nd4p   d4       d3     d4p_m  vdd   pmos_rvt   nfin=1  l=20n  asej=0.459f psej=34n adej=0.675f pdej=77n   $ delay element
Nd4ps  d4p_m    d3     vdd    vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.459f pdej=34n   $ its source-side gate
Nd4n   d4       d3     d4n_m  vss   nmos_rvt   nfin=1  l=20n  asej=0.459f psej=34n adej=0.675f pdej=77n   $ delay element
Nd4ns  d4n_m    d3     vss    vss   nmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.459f pdej=34n   $ its source-side gate
Nd5p   d5       d4     d5p_m  vdd   pmos_rvt   nfin=1  l=20n  asej=0.459f psej=34n adej=0.675f pdej=77n   $ delay element
Nd5ps  d5p_m    d4     vdd    vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.459f pdej=34n   $ its source-side gate
Nd5n   d5       d4     d5n_m  vss   nmos_rvt   nfin=1  l=20n  asej=0.459f psej=34n adej=0.675f pdej=77n   $ delay element
Nd5ns  d5n_m    d4     vss    vss   nmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.459f pdej=34n   $ its source-side gate
Ngp1   pb       ckr    vdd    vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ nand pull-up
Ngp2   pb       d5     vdd    vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ nand pull-up
Ngn1   pb       ckr    gx     vss   nmos_rvt   nfin=2  l=20n  asej=0.918f psej=34n adej=1.35f pdej=104n   $ 2 fins: fast pb fall
Ngn2   gx       d5     vss    vss   nmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=0.918f pdej=34n   $ as Ngn1

*---- timing node ----
Nchg   vt       pb     vdd    vdd   pmos_rvt   nfin=8  l=20n  asej=5.4f psej=266n adej=5.4f pdej=266n   $ full recharge within the pulse
Rt    vt        vss    {600k*rfac}                          $ sets the time-out, 3.5-5.3 ns over the corners
Ct    vt        vss    {4f*cfac}                            $ half the timing charge
Ncm    vss      vt     vss    vss   nmos_rvt   nfin=8  l=20n  m=10  asej=3.845f psej=57.2n adej=3.845f pdej=57.2n   $ MOS capacitor of ten minimum gates, about Ct

*---- detector, threshold near VDD/2 ----
Ns1p   sb       vt     s1p_m  vdd   pmos_rvt   nfin=1  l=20n  asej=0.459f psej=34n adej=0.675f pdej=77n   $ long: low crowbar current
Ns1ps  s1p_m    vt     vdd    vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.459f pdej=34n   $ its source-side gate
Ns1n   sb       vt     s1n_m  vss   nmos_rvt   nfin=1  l=20n  asej=0.459f psej=34n adej=0.675f pdej=77n   $ long
Ns1ns  s1n_m    vt     vss    vss   nmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.459f pdej=34n   $ its source-side gate
Ns2p   s        sb     vdd    vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ square-up
Ns2n   s        sb     vss    vss   nmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ square-up

*---- ref_lost = not (s and rst_n) ----
Nop1   ref_lost s      vdd    vdd   pmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ drives logic input and wire
Nop2   ref_lost rst_n  vdd    vdd   pmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ 2 fins
Non1   ref_lost s      ox     vss   nmos_rvt   nfin=2  l=20n  asej=0.918f psej=34n adej=1.35f pdej=104n   $ 2 fins
Non2   ox       rst_n  vss    vss   nmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=0.918f pdej=34n   $ 2 fins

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
