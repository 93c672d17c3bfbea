* outbuf.sp  Unit testbench of the output buffer at 4.8 GHz
*==============================================================================
* The 20 fF load stands for the serializer input, which is assumed.
.include header.spice
.include cells.spice
.param fo=4.8e9
.param To={1/fo}
vdd  vdd  0  {vdd}
vin  in   0  pulse(0 {vdd} 100p 15p 15p {To/2-15p} {To})
xo in out vdd 0 outbuf
cl   out  0  20f
.options method=trap
.tran 0.5p {100p+12*To}
.meas tran tr20 when v(out)={0.2*vdd} rise=8
.meas tran tr80 when v(out)={0.8*vdd} rise=8
.meas tran tf80 when v(out)={0.8*vdd} fall=8
.meas tran tf20 when v(out)={0.2*vdd} fall=8
.meas tran rise_ps param='(tr80-tr20)*1e12'
.meas tran fall_ps param='(tf20-tf80)*1e12'
.meas tran tdr trig v(in) val={vdd/2} rise=8 targ v(out) val={vdd/2} rise=8
.meas tran tdf trig v(in) val={vdd/2} fall=8 targ v(out) val={vdd/2} fall=8
.meas tran delay_rise_ps param='tdr*1e12'
.meas tran delay_fall_ps param='tdf*1e12'
.meas tran thi trig v(out) val={vdd/2} rise=8 targ v(out) val={vdd/2} fall=8
.meas tran duty_pct param='thi*fo*100'
.meas tran iavg avg i(vdd) from={100p+4*To} to={100p+12*To}
.meas tran power_uw param='-iavg*vdd*1e6'
.end
