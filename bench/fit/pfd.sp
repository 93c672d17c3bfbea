* pfd.sp  Phase detector reset pulse and pump offset at lock
*==============================================================================
* scripts/fit.tcl points the includes at the run's files and sets the params.
* vc is held at vlock by a source, so the charge into vc over one cycle is read directly.
.include header.spice
.include cells.spice
.include dll.sp
.include refdrv.sp
.param code=8 vlock=0.35 dly=0 per=1n t0=0.1n

*---- supply, code, trim 4 ----
vdd    vdd    0    {vdd}
vc0    c0     0    {vdd*(code-2*floor(code/2))}
vc1    c1     0    {vdd*(floor(code/2)-2*floor(code/4))}
vc2    c2     0    {vdd*(floor(code/4)-2*floor(code/8))}
vc3    c3     0    {vdd*floor(code/8)}
vt0    trim0  0    0
vt1    trim1  0    0
vt2    trim2  0    {vdd}
vpre   preset 0    0
vhalf  half   0    {vdd/2}
vrst   rst    0    pwl(0 {vdd} 0.6n {vdd} 0.62n 0)

*---- ref and fb edges ----
vsr    sr     0    pulse(0 {vdd} {t0} 30p 30p {per/2-30p} {per})
vsf    sf     0    pulse(0 {vdd} {t0+dly} 30p 30p {per/2-30p} {per})
xdr    sr  rr  vdd 0 refdrv
xdf    sf  ff  vdd 0 refdrv
xtbr   rr  tb0r vdd 0 tapbuf
xtb8   ff  tb8  vdd 0 tapbuf

*---- detector and pump ----
xpfd   tb0r tb8 rst up upb dn dnb vdd 0 pfd
rhi1   vdd    vhi     {rhi1*rfac}
rhi2   vhi    0       {rhi2*rfac}
rst1   vdd    vstart  {rst1*rfac}
rst2   vstart 0       {rst2*rfac}
xedac  c0 c1 c2 c3 vhi vk vdd 0 edac
xbias  ibn vdd 0 bias
xv2i   vk vc ibn vbn vbp icp vdd 0 v2i
xcp    up upb dn dnb trim0 trim1 trim2 icp preset vstart vc vdd 0 cpump
* 10 ohm of source resistance helps the solver
vvc    vcs    0    {vlock}
rvc    vcs    vc   10

*---- loads: lockdet's input gate and wire on the taps ----
cg_r   tb0r   0    {0.85f*cfac}
cw_r   tb0r   0    {1f*wfac}
cg_8   tb8    0    {0.85f*cfac}
cw_8   tb8    0    {1f*wfac}
cw_up  up     0    {0.15f*wfac}
cw_upb upb    0    {0.15f*wfac}
cw_dn  dn     0    {0.15f*wfac}
cw_dnb dnb    0    {0.15f*wfac}
cw_vbn vbn    0    {1f*wfac}
cw_vbp vbp    0    {1f*wfac}
cw_vk  vk     0    {1f*wfac}
cw_ibn ibn    0    {1f*wfac}
cw_icp icp    0    {1f*wfac}
cw_vhi vhi    0    {0.15f*wfac}

.nodeset v(xdr.s2)={vdd} v(xdf.s2)={vdd}
.options klu method=trap rshunt=1e9 abstol=1e-10
.control
* third cycle after release: its pulses and the charge of the cycle
foreach d 0 20p
  alterparam dly=$d
  reset
  tran 1p 4.0n 0 3p
  let vh = v(half)[0]
  meas tran wup_$d trig v(up) val=$&vh rise=1 td=3.0n targ v(up) val=$&vh fall=1 td=3.0n
  meas tran wdn_$d trig v(dn) val=$&vh rise=1 td=3.0n targ v(dn) val=$&vh fall=1 td=3.0n
  meas tran q_$d integ i(vvc) from=2.9n to=3.9n
end
echo "pfd_done = 1"
.endc
.end
