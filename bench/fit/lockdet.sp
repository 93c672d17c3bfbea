* lockdet.sp  Lock window swept over tb8 - tb0r
*==============================================================================
* At the n-th edge tb8 - tb0r = start + n step. The sweep runs at 2 GHz to keep it short,
* because the window is set by the chain and the flops, not by the rate.
.include header.spice
.include cells.spice
.include refdrv.sp
.param per=0.5n t0=0.2n start=-72p step=4p

*---- supply ----
vdd    vdd    0    {vdd}

*---- tb0r and tb8 ----
vsr    sr     0    pulse(0 {vdd} {t0} 30p 30p {per/2-30p} {per})
vs8    s8     0    pulse(0 {vdd} {t0+start} 30p 30p {per/2-30p} {per+step})
xdr    sr  rr  vdd 0 refdrv
xd8    s8  r8  vdd 0 refdrv
xtbr   rr  tb0r vdd 0 tapbuf
xtb8   r8  tb8  vdd 0 tapbuf

*---- detector and its loads ----
* the strobe is tied low: the search sampler only recirculates
xld    tb0r tb8 0 early late srch vdd 0 lockdet
cg_r   tb0r   0    {0.85f*cfac}
cw_r   tb0r   0    {1f*wfac}
cg_8   tb8    0    {0.85f*cfac}
cw_8   tb8    0    {1f*wfac}
ce     early  0    {0.15f*wfac}
cl     late   0    {0.15f*wfac}
cs     srch   0    {0.15f*wfac}

.nodeset v(xdr.s2)={vdd} v(xd8.s2)={vdd}
.options klu method=trap rshunt=1e9 abstol=1e-10
.control
set wr_singlescale
set wr_vecnames
tran 1p 19n 0 4p
wrdata lockdet.dat v(tb0r) v(tb8) v(early) v(late)
echo "lockdet_done = 1"
.endc
.end
