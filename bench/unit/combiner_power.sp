* combiner_power.sp  Combiner and output buffer power at 4 GHz
*==============================================================================
* The tap sources' own power belongs to the tap buffers and is not counted here.
.include header.spice
.include cells.spice
.param T=1n t0=100p tr=12p

*---- supplies and ideal taps at 1.0 GHz ----
vddc  vddc  0  {vdd}
vddo  vddo  0  {vdd}
vt0   tb0   0  pulse(0 {vdd} {t0+0*T/8} {tr} {tr} {T/2-tr} {T})
vt1   tb1   0  pulse(0 {vdd} {t0+1*T/8} {tr} {tr} {T/2-tr} {T})
vt2   tb2   0  pulse(0 {vdd} {t0+2*T/8} {tr} {tr} {T/2-tr} {T})
vt3   tb3   0  pulse(0 {vdd} {t0+3*T/8} {tr} {tr} {T/2-tr} {T})
vt4   tb4   0  pulse(0 {vdd} {t0+4*T/8} {tr} {tr} {T/2-tr} {T})
vt5   tb5   0  pulse(0 {vdd} {t0+5*T/8} {tr} {tr} {T/2-tr} {T})
vt6   tb6   0  pulse(0 {vdd} {t0+6*T/8} {tr} {tr} {T/2-tr} {T})
vt7   tb7   0  pulse(0 {vdd} {t0+7*T/8} {tr} {tr} {T/2-tr} {T})

*---- controls: x4, en on from the start ----
vrq   rq    0  pwl(0 {vdd} {t0+0.3*T} {vdd} {t0+0.3*T+20p} 0)
ven   en    0  {vdd}
vm4   m4    0  {vdd}

*---- combiner into outbuf and 20 fF ----
xc tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 m4 en rq clk rst vddc 0 combiner
xo clk out vddo 0 outbuf
cw    clk   0  {0.15f*wfac}
crst  rst   0  {1f*wfac}
cl    out   0  20f
.options method=trap
.tran 1p {t0+7*T} uic
.meas tran nclk trig v(clk) val={vdd/2} rise=5 targ v(clk) val={vdd/2} rise=13
.meas tran clk_period_ps param='nclk/8*1e12'
.meas tran ic avg i(vddc) from={t0+3*T} to={t0+7*T}
.meas tran io avg i(vddo) from={t0+3*T} to={t0+7*T}
.meas tran power_combiner_uw param='-ic*vdd*1e6'
.meas tran power_outbuf_uw param='-io*vdd*1e6'
.end
