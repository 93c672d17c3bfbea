* pfd.sp  Unit testbench of the PFD driving the pump
*==============================================================================
* Run:  tclsh scripts/unit.tcl bench/unit/pfd.sp CORNER
* Every run starts from 0 V with the supply ramped over 1 ns (tran uic). The operating point of
* these OSDI models fails here at -40 C (NaN at every node, gmin and source stepping too),
* while the power-up transient converges.
* fb lags ref by dly, so dly > 0 widens up. wup_1g_z0 is the reset overlap.
.include header.spice
.include cells.spice
.param per=1n dly=0 tr=12p
vdd   vdd     0    pwl(0 0 1n {vdd})
* the pfd has a supply of its own, for its power
vddp  vddp    0    pwl(0 0 1n {vdd})
vref  ref     0    pulse(0 {vdd} 2n {tr} {tr} {per/2-tr} {per})
vfb   fb      0    pulse(0 {vdd} {2n+dly} {tr} {tr} {per/2-tr} {per})
vrst  rst     0    pwl(0 0 1n {vdd} 1.5n {vdd} 1.52n 0)
xp ref fb rst up upb dn dnb vddp 0 pfd
cw1   up      0    {0.15f*wfac}
cw2   upb     0    {0.15f*wfac}
cw3   dn      0    {0.15f*wfac}
cw4   dnb     0    {0.15f*wfac}
iicp  0       icp  pwl(0 0 1n 7u)
vt0   trim0   0    0
vt1   trim1   0    0
vt2   trim2   0    pwl(0 0 1n {vdd})
vpre  preset  0    0
vst   vstart  0    0.345
vvc   vcs     0    0.345
* 10 ohm of source resistance helps the solver and costs 0.3 mV at 28 uA.
rvc   vcs     vc   10
xc up upb dn dnb trim0 trim1 trim2 icp preset vstart vc vdd 0 cpump
.options method=trap
.control
set numdgt=6
alterparam per=1.0n
alterparam dly=-300p
reset
tran 1p 5.600n 0 1p uic
meas tran vh find v(vdd) at=1.5n
let vh = 0.5*vh
meas tran wup trig v(up) val=$&vh rise=4 targ v(up) val=$&vh fall=4
meas tran wdn trig v(dn) val=$&vh rise=4 targ v(dn) val=$&vh fall=4
meas tran q integ i(vvc) from=4.5000n to=5.5000n
let x = wup*1e12
echo "wup_1g_m300 = $&x"
let x = wdn*1e12
echo "wdn_1g_m300 = $&x"
let x = q*1e15
echo "q_1g_m300_fc = $&x"
alterparam per=1.0n
alterparam dly=-200p
reset
tran 1p 5.600n 0 1p uic
meas tran vh find v(vdd) at=1.5n
let vh = 0.5*vh
meas tran wup trig v(up) val=$&vh rise=4 targ v(up) val=$&vh fall=4
meas tran wdn trig v(dn) val=$&vh rise=4 targ v(dn) val=$&vh fall=4
meas tran q integ i(vvc) from=4.5000n to=5.5000n
let x = wup*1e12
echo "wup_1g_m200 = $&x"
let x = wdn*1e12
echo "wdn_1g_m200 = $&x"
let x = q*1e15
echo "q_1g_m200_fc = $&x"
alterparam per=1.0n
alterparam dly=-100p
reset
tran 1p 5.600n 0 1p uic
meas tran vh find v(vdd) at=1.5n
let vh = 0.5*vh
meas tran wup trig v(up) val=$&vh rise=4 targ v(up) val=$&vh fall=4
meas tran wdn trig v(dn) val=$&vh rise=4 targ v(dn) val=$&vh fall=4
meas tran q integ i(vvc) from=4.5000n to=5.5000n
let x = wup*1e12
echo "wup_1g_m100 = $&x"
let x = wdn*1e12
echo "wdn_1g_m100 = $&x"
let x = q*1e15
echo "q_1g_m100_fc = $&x"
alterparam per=1.0n
alterparam dly=-50p
reset
tran 1p 5.600n 0 1p uic
meas tran vh find v(vdd) at=1.5n
let vh = 0.5*vh
meas tran wup trig v(up) val=$&vh rise=4 targ v(up) val=$&vh fall=4
meas tran wdn trig v(dn) val=$&vh rise=4 targ v(dn) val=$&vh fall=4
meas tran q integ i(vvc) from=4.5000n to=5.5000n
let x = wup*1e12
echo "wup_1g_m50 = $&x"
let x = wdn*1e12
echo "wdn_1g_m50 = $&x"
let x = q*1e15
echo "q_1g_m50_fc = $&x"
alterparam per=1.0n
alterparam dly=-20p
reset
tran 1p 5.600n 0 1p uic
meas tran vh find v(vdd) at=1.5n
let vh = 0.5*vh
meas tran wup trig v(up) val=$&vh rise=4 targ v(up) val=$&vh fall=4
meas tran wdn trig v(dn) val=$&vh rise=4 targ v(dn) val=$&vh fall=4
meas tran q integ i(vvc) from=4.5000n to=5.5000n
let x = wup*1e12
echo "wup_1g_m20 = $&x"
let x = wdn*1e12
echo "wdn_1g_m20 = $&x"
let x = q*1e15
echo "q_1g_m20_fc = $&x"
alterparam per=1.0n
alterparam dly=-10p
reset
tran 1p 5.600n 0 1p uic
meas tran vh find v(vdd) at=1.5n
let vh = 0.5*vh
meas tran wup trig v(up) val=$&vh rise=4 targ v(up) val=$&vh fall=4
meas tran wdn trig v(dn) val=$&vh rise=4 targ v(dn) val=$&vh fall=4
meas tran q integ i(vvc) from=4.5000n to=5.5000n
let x = wup*1e12
echo "wup_1g_m10 = $&x"
let x = wdn*1e12
echo "wdn_1g_m10 = $&x"
let x = q*1e15
echo "q_1g_m10_fc = $&x"
alterparam per=1.0n
alterparam dly=-5p
reset
tran 1p 5.600n 0 1p uic
meas tran vh find v(vdd) at=1.5n
let vh = 0.5*vh
meas tran wup trig v(up) val=$&vh rise=4 targ v(up) val=$&vh fall=4
meas tran wdn trig v(dn) val=$&vh rise=4 targ v(dn) val=$&vh fall=4
meas tran q integ i(vvc) from=4.5000n to=5.5000n
let x = wup*1e12
echo "wup_1g_m5 = $&x"
let x = wdn*1e12
echo "wdn_1g_m5 = $&x"
let x = q*1e15
echo "q_1g_m5_fc = $&x"
alterparam per=1.0n
alterparam dly=0p
reset
tran 1p 5.600n 0 1p uic
meas tran vh find v(vdd) at=1.5n
let vh = 0.5*vh
meas tran wup trig v(up) val=$&vh rise=4 targ v(up) val=$&vh fall=4
meas tran wdn trig v(dn) val=$&vh rise=4 targ v(dn) val=$&vh fall=4
meas tran q integ i(vvc) from=4.5000n to=5.5000n
let x = wup*1e12
echo "wup_1g_z0 = $&x"
let x = wdn*1e12
echo "wdn_1g_z0 = $&x"
let x = q*1e15
echo "q_1g_z0_fc = $&x"
meas tran sur trig v(up) val=$&vh rise=1 td=4.9n targ v(upb) val=$&vh fall=1 td=4.9n
meas tran suf trig v(up) val=$&vh fall=1 td=4.9n targ v(upb) val=$&vh rise=1 td=4.9n
meas tran sdr trig v(dn) val=$&vh rise=1 td=4.9n targ v(dnb) val=$&vh fall=1 td=4.9n
meas tran sdf trig v(dn) val=$&vh fall=1 td=4.9n targ v(dnb) val=$&vh rise=1 td=4.9n
meas tran tdu trig v(ref) val=$&vh rise=1 td=4.9n targ v(up) val=$&vh rise=1 td=4.9n
meas tran tru trig v(up) val=0.1 rise=1 td=4.9n targ v(up) val=0.6 rise=1 td=4.9n
meas tran ipfd avg i(vddp) from=4n to=5n
let x = max(max(abs(sur), abs(suf)), max(abs(sdr), abs(sdf)))*1e12
echo "skew_compl_max_ps = $&x"
let x = tdu*1e12
echo "delay_ref_up_ps = $&x"
let x = tru*1e12
echo "up_rise_0p1_0p6_ps = $&x"
let x = -ipfd*2*vh*1e6
echo "pfd_power_1g_uw = $&x"
alterparam per=1.0n
alterparam dly=5p
reset
tran 1p 5.600n 0 1p uic
meas tran vh find v(vdd) at=1.5n
let vh = 0.5*vh
meas tran wup trig v(up) val=$&vh rise=4 targ v(up) val=$&vh fall=4
meas tran wdn trig v(dn) val=$&vh rise=4 targ v(dn) val=$&vh fall=4
meas tran q integ i(vvc) from=4.5000n to=5.5000n
let x = wup*1e12
echo "wup_1g_p5 = $&x"
let x = wdn*1e12
echo "wdn_1g_p5 = $&x"
let x = q*1e15
echo "q_1g_p5_fc = $&x"
alterparam per=1.0n
alterparam dly=10p
reset
tran 1p 5.600n 0 1p uic
meas tran vh find v(vdd) at=1.5n
let vh = 0.5*vh
meas tran wup trig v(up) val=$&vh rise=4 targ v(up) val=$&vh fall=4
meas tran wdn trig v(dn) val=$&vh rise=4 targ v(dn) val=$&vh fall=4
meas tran q integ i(vvc) from=4.5000n to=5.5000n
let x = wup*1e12
echo "wup_1g_p10 = $&x"
let x = wdn*1e12
echo "wdn_1g_p10 = $&x"
let x = q*1e15
echo "q_1g_p10_fc = $&x"
alterparam per=1.0n
alterparam dly=20p
reset
tran 1p 5.600n 0 1p uic
meas tran vh find v(vdd) at=1.5n
let vh = 0.5*vh
meas tran wup trig v(up) val=$&vh rise=4 targ v(up) val=$&vh fall=4
meas tran wdn trig v(dn) val=$&vh rise=4 targ v(dn) val=$&vh fall=4
meas tran q integ i(vvc) from=4.5000n to=5.5000n
let x = wup*1e12
echo "wup_1g_p20 = $&x"
let x = wdn*1e12
echo "wdn_1g_p20 = $&x"
let x = q*1e15
echo "q_1g_p20_fc = $&x"
alterparam per=1.0n
alterparam dly=50p
reset
tran 1p 5.600n 0 1p uic
meas tran vh find v(vdd) at=1.5n
let vh = 0.5*vh
meas tran wup trig v(up) val=$&vh rise=4 targ v(up) val=$&vh fall=4
meas tran wdn trig v(dn) val=$&vh rise=4 targ v(dn) val=$&vh fall=4
meas tran q integ i(vvc) from=4.5000n to=5.5000n
let x = wup*1e12
echo "wup_1g_p50 = $&x"
let x = wdn*1e12
echo "wdn_1g_p50 = $&x"
let x = q*1e15
echo "q_1g_p50_fc = $&x"
alterparam per=1.0n
alterparam dly=100p
reset
tran 1p 5.600n 0 1p uic
meas tran vh find v(vdd) at=1.5n
let vh = 0.5*vh
meas tran wup trig v(up) val=$&vh rise=4 targ v(up) val=$&vh fall=4
meas tran wdn trig v(dn) val=$&vh rise=4 targ v(dn) val=$&vh fall=4
meas tran q integ i(vvc) from=4.5000n to=5.5000n
let x = wup*1e12
echo "wup_1g_p100 = $&x"
let x = wdn*1e12
echo "wdn_1g_p100 = $&x"
let x = q*1e15
echo "q_1g_p100_fc = $&x"
alterparam per=1.0n
alterparam dly=200p
reset
tran 1p 5.600n 0 1p uic
meas tran vh find v(vdd) at=1.5n
let vh = 0.5*vh
meas tran wup trig v(up) val=$&vh rise=4 targ v(up) val=$&vh fall=4
meas tran wdn trig v(dn) val=$&vh rise=4 targ v(dn) val=$&vh fall=4
meas tran q integ i(vvc) from=4.5000n to=5.5000n
let x = wup*1e12
echo "wup_1g_p200 = $&x"
let x = wdn*1e12
echo "wdn_1g_p200 = $&x"
let x = q*1e15
echo "q_1g_p200_fc = $&x"
alterparam per=1.0n
alterparam dly=300p
reset
tran 1p 5.600n 0 1p uic
meas tran vh find v(vdd) at=1.5n
let vh = 0.5*vh
meas tran wup trig v(up) val=$&vh rise=4 targ v(up) val=$&vh fall=4
meas tran wdn trig v(dn) val=$&vh rise=4 targ v(dn) val=$&vh fall=4
meas tran q integ i(vvc) from=4.5000n to=5.5000n
let x = wup*1e12
echo "wup_1g_p300 = $&x"
let x = wdn*1e12
echo "wdn_1g_p300 = $&x"
let x = q*1e15
echo "q_1g_p300_fc = $&x"
alterparam per=0.8333n
alterparam dly=-100p
reset
tran 1p 5.000n 0 1p uic
meas tran vh find v(vdd) at=1.5n
let vh = 0.5*vh
meas tran wup trig v(up) val=$&vh rise=4 targ v(up) val=$&vh fall=4
meas tran wdn trig v(dn) val=$&vh rise=4 targ v(dn) val=$&vh fall=4
meas tran q integ i(vvc) from=4.0833n to=4.9165n
let x = wup*1e12
echo "wup_1g2_m100 = $&x"
let x = wdn*1e12
echo "wdn_1g2_m100 = $&x"
let x = q*1e15
echo "q_1g2_m100_fc = $&x"
alterparam per=0.8333n
alterparam dly=0p
reset
tran 1p 5.000n 0 1p uic
meas tran vh find v(vdd) at=1.5n
let vh = 0.5*vh
meas tran wup trig v(up) val=$&vh rise=4 targ v(up) val=$&vh fall=4
meas tran wdn trig v(dn) val=$&vh rise=4 targ v(dn) val=$&vh fall=4
meas tran q integ i(vvc) from=4.0833n to=4.9165n
let x = wup*1e12
echo "wup_1g2_z0 = $&x"
let x = wdn*1e12
echo "wdn_1g2_z0 = $&x"
let x = q*1e15
echo "q_1g2_z0_fc = $&x"
alterparam per=0.8333n
alterparam dly=100p
reset
tran 1p 5.000n 0 1p uic
meas tran vh find v(vdd) at=1.5n
let vh = 0.5*vh
meas tran wup trig v(up) val=$&vh rise=4 targ v(up) val=$&vh fall=4
meas tran wdn trig v(dn) val=$&vh rise=4 targ v(dn) val=$&vh fall=4
meas tran q integ i(vvc) from=4.0833n to=4.9165n
let x = wup*1e12
echo "wup_1g2_p100 = $&x"
let x = wdn*1e12
echo "wdn_1g2_p100 = $&x"
let x = q*1e15
echo "q_1g2_p100_fc = $&x"
alterparam per=1.6667n
alterparam dly=-100p
reset
tran 1p 8.000n 0 1p uic
meas tran vh find v(vdd) at=1.5n
let vh = 0.5*vh
meas tran wup trig v(up) val=$&vh rise=4 targ v(up) val=$&vh fall=4
meas tran wdn trig v(dn) val=$&vh rise=4 targ v(dn) val=$&vh fall=4
meas tran q integ i(vvc) from=6.1667n to=7.8335n
let x = wup*1e12
echo "wup_600m_m100 = $&x"
let x = wdn*1e12
echo "wdn_600m_m100 = $&x"
let x = q*1e15
echo "q_600m_m100_fc = $&x"
alterparam per=1.6667n
alterparam dly=0p
reset
tran 1p 8.000n 0 1p uic
meas tran vh find v(vdd) at=1.5n
let vh = 0.5*vh
meas tran wup trig v(up) val=$&vh rise=4 targ v(up) val=$&vh fall=4
meas tran wdn trig v(dn) val=$&vh rise=4 targ v(dn) val=$&vh fall=4
meas tran q integ i(vvc) from=6.1667n to=7.8335n
let x = wup*1e12
echo "wup_600m_z0 = $&x"
let x = wdn*1e12
echo "wdn_600m_z0 = $&x"
let x = q*1e15
echo "q_600m_z0_fc = $&x"
alterparam per=1.6667n
alterparam dly=100p
reset
tran 1p 8.000n 0 1p uic
meas tran vh find v(vdd) at=1.5n
let vh = 0.5*vh
meas tran wup trig v(up) val=$&vh rise=4 targ v(up) val=$&vh fall=4
meas tran wdn trig v(dn) val=$&vh rise=4 targ v(dn) val=$&vh fall=4
meas tran q integ i(vvc) from=6.1667n to=7.8335n
let x = wup*1e12
echo "wup_600m_p100 = $&x"
let x = wdn*1e12
echo "wdn_600m_p100 = $&x"
let x = q*1e15
echo "q_600m_p100_fc = $&x"
.endc
.end
