* outpath.sp  Tap buffer to clk_out delay through combiner and outbuf
*==============================================================================
* Every tap is an ideal edge through the reference driver and a tap buffer.
.include header.spice
.include cells.spice
.include refdrv.sp
.param per=1n t0=0.2n

*---- supply and controls ----
vdd    vdd    0    {vdd}
vm4    m4     0    {vdd}
ven    en     0    {vdd}
vrq    rq     0    pwl(0 {vdd} 0.3n {vdd} 0.32n 0)
vhalf  half   0    {vdd/2}

*---- taps ----
vs0    s0     0    pulse(0 {vdd} {t0+0*per/8} 30p 30p {per/2-30p} {per})
vs1    s1     0    pulse(0 {vdd} {t0+1*per/8} 30p 30p {per/2-30p} {per})
vs2    s2     0    pulse(0 {vdd} {t0+2*per/8} 30p 30p {per/2-30p} {per})
vs3    s3     0    pulse(0 {vdd} {t0+3*per/8} 30p 30p {per/2-30p} {per})
vs4    s4     0    pulse(0 {vdd} {t0+4*per/8} 30p 30p {per/2-30p} {per})
vs5    s5     0    pulse(0 {vdd} {t0+5*per/8} 30p 30p {per/2-30p} {per})
vs6    s6     0    pulse(0 {vdd} {t0+6*per/8} 30p 30p {per/2-30p} {per})
vs7    s7     0    pulse(0 {vdd} {t0+7*per/8} 30p 30p {per/2-30p} {per})
xd0    s0  r0  vdd 0 refdrv
xd1    s1  r1  vdd 0 refdrv
xd2    s2  r2  vdd 0 refdrv
xd3    s3  r3  vdd 0 refdrv
xd4    s4  r4  vdd 0 refdrv
xd5    s5  r5  vdd 0 refdrv
xd6    s6  r6  vdd 0 refdrv
xd7    s7  r7  vdd 0 refdrv
xt0    r0  tb0 vdd 0 tapbuf
xt1    r1  tb1 vdd 0 tapbuf
xt2    r2  tb2 vdd 0 tapbuf
xt3    r3  tb3 vdd 0 tapbuf
xt4    r4  tb4 vdd 0 tapbuf
xt5    r5  tb5 vdd 0 tapbuf
xt6    r6  tb6 vdd 0 tapbuf
xt7    r7  tb7 vdd 0 tapbuf

*---- combiner, output buffer, serializer input ----
xcomb  tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 m4 en rq clk rst vdd 0 combiner
xob    clk clk_out vdd 0 outbuf
cser   clk_out 0   20f
cw_clk clk    0    {0.15f*wfac}
cw_rst rst    0    {0.15f*wfac}
cw_0   tb0    0    {1f*wfac}
cw_1   tb1    0    {1f*wfac}
cw_2   tb2    0    {1f*wfac}
cw_3   tb3    0    {1f*wfac}
cw_4   tb4    0    {1f*wfac}
cw_5   tb5    0    {1f*wfac}
cw_6   tb6    0    {1f*wfac}
cw_7   tb7    0    {1f*wfac}

.nodeset v(xd0.s2)={vdd} v(xd1.s2)={vdd} v(xd2.s2)={vdd} v(xd3.s2)={vdd}
.nodeset v(xd4.s2)={vdd} v(xd5.s2)={vdd} v(xd6.s2)={vdd} v(xd7.s2)={vdd}
.options klu method=trap rshunt=1e9 abstol=1e-10
.control
tran 1p 3.5n 0 2p
let vh = v(half)[0]
* Take each output edge as the first after its tap's edge, because at the slow corners the
* previous set pulse's edge can still come after the tap's ideal time.
meas tran t0r when v(tb0)=$&vh rise=1 td=2.1n
meas tran t1r when v(tb1)=$&vh rise=1 td=2.2n
meas tran tor when v(clk_out)=$&vh rise=1 td=$&t0r
meas tran tof when v(clk_out)=$&vh fall=1 td=$&t1r
let dout = tor - t0r
let dout_fall = tof - t1r
echo "dout = $&dout"
echo "dout_fall = $&dout_fall"

.endc
.end
