* refmon.sp  Unit testbench of the reference monitor
*==============================================================================
.include header.spice
.include cells.spice
.options method=trap rshunt=1e9
vdd   vdd    0   {vdd}
vrst  rst_n  0   pwl(0 0 1n 0 1.02n {vdd} 65n {vdd} 65.02n 0 66n 0 66.02n {vdd})

*---- reference: sources in series, one active at a time ----
* 600 MHz from 1.5 ns, 250 MHz from 30 ns, 1.2 GHz from 60 ns, then one edge at 70 ns
v1    c1     0   pulse(0 {vdd} 1.5n 15p 15p 0.8333n 1.6667n 12)
v2    c2     c1  pulse(0 {vdd} 30n 15p 15p 2n 4n 6)
v3    c3     c2  pulse(0 {vdd} 60n 15p 15p 0.4167n 0.8333n 12)
v4    ckr    c3  pwl(0 0 70n 0 70.015n {vdd})

*---- monitor and load ----
x1 ckr rst_n lost vdd 0 refmon
Cl    lost   0   1f
.tran 1p 80n
.meas tran lost_rst_v find v(lost) at=0.9n
.meas tran lost_max600_v max v(lost) from=10n to=19.9n
.meas tran fire600_s trig v(ckr) val={vdd/2} rise=12 targ v(lost) val={vdd/2} rise=1 td=19.9n
.meas tran lost_max250_v max v(lost) from=34.5n to=52n
.meas tran lost_max1200_v max v(lost) from=62n to=64.9n
.meas tran lost_rstrun_v find v(lost) at=65.8n
.meas tran firehigh_s trig v(ckr) val={vdd/2} rise=1 td=69.9n targ v(lost) val={vdd/2} rise=1 td=70n
.meas tran ivdd600 avg i(vdd) from=10n to=19.8n
.meas tran refmon_fire600_ns param='fire600_s*1e9'
.meas tran refmon_firehigh_ns param='firehigh_s*1e9'
.meas tran refmon_lost_rst param='lost_rst_v/vdd'
.meas tran refmon_lost_rstrun param='lost_rstrun_v/vdd'
.meas tran refmon_max600 param='lost_max600_v/vdd'
.meas tran refmon_max1200 param='lost_max1200_v/vdd'
.meas tran refmon_max250 param='lost_max250_v/vdd'
.meas tran refmon_p600_uw param='-ivdd600*vdd*1e6'
.end
