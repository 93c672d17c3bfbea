* pump.sp  Pump up or down current against vc, one trim
*==============================================================================
* scripts/fit.tcl points the includes at the run's files and sets code.
* Each switch pair is held steered and vc is swept by a source, whose current is the pump's.
* One deck a trim and direction; vc stands at the sweep's first point.
.include header.spice
.include cells.spice
.include dll.sp
.param code=8 trim=4 upon=1

*---- supply and logic levels ----
vdd    vdd    0    {vdd}
vc0    c0     0    {vdd*(code-2*floor(code/2))}
vc1    c1     0    {vdd*(floor(code/2)-2*floor(code/4))}
vc2    c2     0    {vdd*(floor(code/4)-2*floor(code/8))}
vc3    c3     0    {vdd*floor(code/8)}
vt0    trim0  0    {vdd*(trim-2*floor(trim/2))}
vt1    trim1  0    {vdd*(floor(trim/2)-2*floor(trim/4))}
vt2    trim2  0    {vdd*floor(trim/4)}
vup    up     0    {vdd*upon}
vupb   upb    0    {vdd*(1-upon)}
vdn    dn     0    {vdd*(1-upon)}
vdnb   dnb    0    {vdd*upon}
vpre   preset 0    0
vvc    vc     0    0.05

*---- band chain ----
rhi1   vdd    vhi     {rhi1*rfac}
rhi2   vhi    0       {rhi2*rfac}
rst1   vdd    vstart  {rst1*rfac}
rst2   vstart 0       {rst2*rfac}
xedac  c0 c1 c2 c3 vhi vk vdd 0 edac
xbias  ibn vdd 0 bias
xv2i   vk vc ibn vbn vbp icp vdd 0 v2i

*---- pump ----
xcp    up upb dn dnb trim0 trim1 trim2 icp preset vstart vc vdd 0 cpump

*---- wire loads ----
cw_vbn vbn    0    {1f*wfac}
cw_vbp vbp    0    {1f*wfac}
cw_vk  vk     0    {1f*wfac}
cw_ibn ibn    0    {1f*wfac}
cw_icp icp    0    {1f*wfac}
cw_vhi vhi    0    {0.15f*wfac}

.options klu method=trap rshunt=1e9 abstol=1e-10
.control
set wr_singlescale
set wr_vecnames
dc vvc 0.05 0.65 0.01
wrdata pump.dat i(vvc)
echo "pump_done = 1"
.endc
.end
