* loop_behav.sp  Behavioural loop at 1.0 GHz, x4
*==============================================================================
* The line is an XSPICE analog delay with D(vc) = Dp exp(-kappa (vc - vstart)), the PFD two
* XSPICE flip-flops with a delayed AND reset, and the pump +-Icp into Cloop.

*---- loop values ----
.param T=1n vdd=0.7 vstart=0.329
* line at the preset: D/T = 0.83, kappa = 2.75 /V
.param dp={0.83*T} kap=2.75
* pump and loop capacitor: beta = 0.25
.param icp=30u cloop={icp*kap*T/0.25}
* start at +-90 degrees, D0 = T (1 +- 0.25)
.param phase=0.25
.param dstart={(1+phase)*T}
.param vc0={vstart - ln(dstart/dp)/kap}
.param dmin=0.2n dmax=3n

*---- reference and line ----
vref   ref   0   pulse(0 {vdd} {T} 20p 20p {T/2-20p} {T})
* control 0..1 maps dmin..dmax
bctl   ctl   0   v = max(0, min(1, ({dp}*exp(-{kap}*(v(vc)-{vstart})) - {dmin})/({dmax}-{dmin})))
bctlh  ctlh  0   v = max(0, min(1, (0.5*{dp}*exp(-{kap}*(v(vc)-{vstart})) - {dmin})/({dmax}-{dmin})))
aline ref t8 ctl linedel
atap4 ref t4 ctlh linedel
.model linedel delay(delmin={dmin} delmax={dmax} has_delay_cnt=TRUE)

*---- PFD ----
abr [ref t8 t4] [refd t8d t4d] abridge
.model abridge adc_bridge(in_low={vdd/2-0.01} in_high={vdd/2+0.01} rise_delay=1p fall_delay=1p)
* release: rq falls at 5 ns, retimed on tb4
vrq    rq    0   pwl(0 {vdd} 5n {vdd} 5.02n 0)
abr2 [rq] [rqd] abridge
ahi one pull1
.model pull1 d_pullup(load=0)
alo zero pull0
.model pull0 d_pulldown(load=0)
arel rqd t4d rqd zero rstpd nrstpd dff1
* up on ref, dn on fb, reset 30 ps after both
aup one refd zero rpfd up nup dff1
adn one t8d zero rpfd dn ndn dff1
.model dff1 d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p ic=0)
aand [up dn] both and1
.model and1 d_and(rise_delay=30p fall_delay=5p)
aor [both rstpd] rpfd or1
.model or1 d_or(rise_delay=1p fall_delay=1p)
adac [up dn] [upa dna] dbridge
.model dbridge dac_bridge(out_low=0 out_high={vdd} t_rise=5p t_fall=5p)

*---- pump into Cloop ----
bcp    0     vc  i = {icp}*(v(upa)-v(dna))/{vdd}
cloop  vc    0   {cloop}
.ic v(vc)={vc0}

.options method=trap
*---- phase error D - T, start and end ----
.meas tran d_start trig v(ref) val={vdd/2} rise=6 targ v(t8) val={vdd/2} rise=6
.meas tran d_end trig v(ref) val={vdd/2} rise=190 targ v(t8) val={vdd/2} rise=190
.meas tran vc_end find v(vc) at=199n
.meas tran err_start_ps param='(d_start-T)*1e12'
.meas tran err_end_ps param='(d_end-T)*1e12'
.control
foreach ph 0.25 -0.25
  alterparam phase=$ph
  reset
  tran 1p 200n 0 2p
  echo "start phase error = $ph T; the measures above are of this run"
end
.endc
.end
