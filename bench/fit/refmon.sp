* refmon.sp  Reference monitor time-out after the last edge
*==============================================================================
.include header.spice
.include cells.spice
.include refdrv.sp

*---- supply and controls ----
vdd    vdd    0    {vdd}
vrun   run    0    {vdd}
vpat   pat    0    0
vrstn  rst_n  0    {vdd}
vhalf  half   0    {vdd/2}

*---- reference: five edges ----
vsrc   src    0    pulse(0 {vdd} 0.3n 30p 30p 470p 1n 5)
xdrv   src ref vdd 0 refdrv
xrb    ref pat run stb ckr ckrb lin linb vdd 0 refbuf
xrm    ckr rst_n lost vdd 0 refmon

*---- loads: the line's lead stages, the divider and wire ----
cl_ckr ckr    0    {1.5f*cfac}
cl_lin lin    0    {1f*cfac}
cl_lb  linb   0    {1f*cfac}
cl_ckb ckrb   0    {1f*cfac}
cw_stb stb    0    {0.15f*wfac}
cw_l   lost   0    {0.15f*wfac}

.nodeset v(xdrv.s2)={vdd} v(xrb.ck1)={vdd} v(xrb.ck)=0
.options klu method=trap rshunt=1e9 abstol=1e-10
.control
tran 1p 14n 0 5p
let vh = v(half)[0]
meas tran lost_run max v(lost) from=2.5n to=4.9n
meas tran tlast when v(ckr)=$&vh rise=5
meas tran tfire when v(lost)=$&vh rise=1 td=4.4n
let tlost = tfire - tlast
let runhigh = lost_run/vh
echo "tlost = $&tlost"
echo "lost_while_running = $&runhigh"
.endc
.end
