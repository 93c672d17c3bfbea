* dll_model.sp  Behavioural delay-locked multiplier for ngspice
*==============================================================================
* The including deck gives vdd, cfac, cloop and a fit file's parameters. Run
* the transient with its maximum step equal to its print step, because the
* line's delay elements store one sample a step (1p gives 1 ps resolution).

* logic level of an analog pin
.func bit(volts) {u(volts - vdd/2)}
.func clip(value) {max(0, min(1, value))}

.subckt dll_model ref c0 c1 c2 c3 trim0 trim1 trim2 preset run pat rq m4 en rst_n
+ clk_out clk_lgc early late srch ref_lost vc vdd vss

*---- logic levels in ----
ain     [ref pat run rq m4 en rst_n]  [refd patd rund rqd m4d end rstnd]  m_in
.model  m_in   adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
ahi     one    m_one
alo     zero   m_zero
.model  m_one  d_pullup(load=0)
.model  m_zero d_pulldown(load=0)

*---- reference buffer ----
* ckr carries the whole fixed path dref (buffer, lead stage, tap buffer), so
* that tb0r = ckr and, with run = 1, tb0 = ckr.
abuf    refd   ckr    m_dref
.model  m_dref d_buffer(rise_delay={dref} fall_delay={dref})
ainv    ckr    ckrb   m_gate
ainv2   rund   runb   m_gate
.model  m_gate d_inverter(rise_delay=1p fall_delay=1p)

* search pattern retimed on ckr; stb high from the ckr fall after patr rises
* to the next one, around the ckr rise one period after patr's
apatr   patd  ckr  zero zero  patr   patrb  m_ff
asb1    patr  ckrb zero zero  pfall1 pf1b   m_ff
asb2    pfall1 ckrb zero zero pfall2 pf2b   m_ff
astb    [pfall1 pf2b]  stb    m_and
.model  m_ff   d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model  m_and  d_and(rise_delay=1p fall_delay=1p)
.model  m_or   d_or(rise_delay=1p fall_delay=1p)

* line input: the reference when run = 1, else the retimed pattern
asel1   [ckr rund]   lsel1  m_and
asel2   [patr runb]  lsel2  m_and
asel    [lsel1 lsel2] lin   m_or
* tb0r passes an idle copy of the select, so that tb0 and tb0r stay matched
arep1   [ckr one]     rsel1  m_and
arep    [rsel1 zero]  ckrl   m_or

*---- tuning: D(k, vc) through the v2i pole ----
bcode   code   vss  v = bit(v(c0)) + 2*bit(v(c1)) + 4*bit(v(c2)) + 8*bit(v(c3))
adk     code   dk   m_dk
.model  m_dk   pwl(x_array=[0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15]
+                  y_array=[{dk0} {dk1} {dk2} {dk3} {dk4} {dk5} {dk6} {dk7}
+                           {dk8} {dk9} {dk10} {dk11} {dk12} {dk13} {dk14} {dk15}]
+                  input_domain=0.01 fraction=TRUE)

* log of D in ns: the band's delay and the fine exponential in vc
blog    logt   vss  v = ln(max(v(dk), 10p)/1n) - kap1*(v(vc) - vst) - kap2*(v(vc) - vst)^2
* One pole between vc (or a new code) and the line current: v2i, bias lines
* and their decoupling. tv2i is fitted at the lowest band in use (delay
* dkpole) and the power ppole carries it through the band at 1.0 GHz.
bpole   vss    logd  i = 1p*(v(logt) - v(logd))/(tv2i*pow(max(v(dk), 10p)/dkpole, ppole))
cpole   logd   vss   1p
bline   dline  vss  v = 1n*exp(v(logd))

*---- line: taps tb0 .. tb8 spaced D/8 ----
* Each tap is a delay element of k D/8 from the line input, so the edges in
* flight keep their launch delay only roughly. Delays longer than 8 ns clip.
* Taps 4 and 8 follow taps 3 and 7 by D/8. A delay element whose delay is a
* multiple of T/2 sees an input edge in the step of an output edge once D = T,
* and gives a false edge.
bctl    ctl    vss  v = min(1, v(dline)/8n)
alina   [lin ckrl]  [lina ckra]  m_tap_out
.model  m_tap_out dac_bridge(out_low=0 out_high=1 t_rise=2p t_fall=2p)
adl1    lina  ta1  ctl  m_del1
adl2    lina  ta2  ctl  m_del2
adl3    lina  ta3  ctl  m_del3
adl4    ta3   ta4  ctl  m_del1
adl5    lina  ta5  ctl  m_del5
adl6    lina  ta6  ctl  m_del6
adl7    lina  ta7  ctl  m_del7
adl8    ta7   ta8  ctl  m_del1
.model  m_del1 delay(delmin=0 delmax=1n has_delay_cnt=TRUE)
.model  m_del2 delay(delmin=0 delmax=2n has_delay_cnt=TRUE)
.model  m_del3 delay(delmin=0 delmax=3n has_delay_cnt=TRUE)
.model  m_del5 delay(delmin=0 delmax=5n has_delay_cnt=TRUE)
.model  m_del6 delay(delmin=0 delmax=6n has_delay_cnt=TRUE)
.model  m_del7 delay(delmin=0 delmax=7n has_delay_cnt=TRUE)
atap    [ckra lina ta1 ta2 ta3 ta4 ta5 ta6 ta7 ta8]
+       [tb0r tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8]  m_tap_in
.model  m_tap_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)

*---- phase detector ----
* Three-state: up on tb0r, dn on tb8, both cleared tpr after they overlap or
* while rst is high. The static offset tofs delays the side that makes tb8
* late at lock.
apfu    one   tb0r  zero  pfdrst  up  upb   m_pfd_up
apfd    one   tb8   zero  pfdrst  dn  dnb   m_pfd_dn
.model  m_pfd_up d_dff(clk_delay={5p + max(tofs, 0)} set_delay=5p reset_delay=5p
+                      rise_delay=1p fall_delay=1p ic=0)
.model  m_pfd_dn d_dff(clk_delay={5p + max(-tofs, 0)} set_delay=5p reset_delay=5p
+                      rise_delay=1p fall_delay=1p ic=0)
aboth   [up dn]        both    m_pfd_and
.model  m_pfd_and d_and(rise_delay={tpr - 5.2p} fall_delay=1p)
aclr    [both rst]     pfdrst  m_or
aupa    [up dn]  [upa dna]  m_pump_in
.model  m_pump_in dac_bridge(out_low=0 out_high=1 t_rise=5p t_fall=5p)

*---- charge pump and loop capacitor ----
* Icp follows the line current: qcp rt / D. Each current falls to zero over
* the last 5 mV before its compliance edge (vchi for up, vclo for down).
btrim   trim   vss  v = bit(v(trim0)) + 2*bit(v(trim1)) + 4*bit(v(trim2))
art     trim   rt   m_rt
.model  m_rt   pwl(x_array=[0 1 2 3 4 5 6 7]
+                  y_array=[{rt0} {rt1} {rt2} {rt3} {rt4} {rt5} {rt6} {rt7}]
+                  input_domain=0.01 fraction=TRUE)
bicp    icp    vss  v = qcp*v(rt)/v(dline)
bpump   vss    vc   i = v(icp)*(v(upa)*clip((vchi - v(vc))/5m)
+                                - v(dna)*clip((v(vc) - vclo)/5m))
cloop   vc     vss  {cloop*cfac}
* preset: the pump's switch ties vc to vstart (5 kohm: 3.5 ns with 700 fF)
bpre    vc     vss  i = bit(v(preset))*(v(vc) - vst)/5k
rkeep   vc     vss  1e12

*---- lock detect ----
* Flops clocked at tb0r + twl: early = tb8 + twe + twl already high,
* late = tb8 still low; srch holds the early sample of the edge stb selects.
awin    tb0r  sclk   m_twl
aearly  tb8   b2     m_tw
.model  m_twl  d_buffer(rise_delay={twl} fall_delay={twl})
.model  m_tw   d_buffer(rise_delay={twe + twl} fall_delay={twe + twl})
aed     b2    sclk  zero  zero  earlyd  earlyb  m_ff
ald     tb8   sclk  zero  zero  tb8s    lated   m_ff
ainv3   stb   stbb   m_gate
amx1    [stb b2]      md1   m_and
amx2    [stbb srchd]  md2   m_and
amx     [md1 md2]     md    m_or
asd     md    sclk  zero  zero  srchd   srchb   m_ff

*---- combiner ----
* Retime flops: mode on tb0 (set to x4 by rq), enable on tb7 (cleared by rq),
* PFD release on tb4 (rst high with rq, low at the first tb4 rise after).
ainv4   rqd    rqb   m_gate
amode   m4d   tb0   rqd   zero  m4q   m4qb   m_ff
aenab   end   tb7   zero  rqd   enq   enqb   m_ff
arel    rqb   tb4   zero  rqd   relq  rst    m_ff

* a 30 ps pulse on every rising tap
adl0    tb0   tn0   m_pw
adl1p   tb1   tn1   m_pw
adl2p   tb2   tn2   m_pw
adl3p   tb3   tn3   m_pw
adl4p   tb4   tn4   m_pw
adl5p   tb5   tn5   m_pw
adl6p   tb6   tn6   m_pw
adl7p   tb7   tn7   m_pw
.model  m_pw   d_inverter(rise_delay=30p fall_delay=30p)
ap0     [tb0 tn0]  p0  m_and
ap1     [tb1 tn1]  p1  m_and
ap2     [tb2 tn2]  p2  m_and
ap3     [tb3 tn3]  p3  m_and
ap4     [tb4 tn4]  p4  m_and
ap5     [tb5 tn5]  p5  m_and
ap6     [tb6 tn6]  p6  m_and
ap7     [tb7 tn7]  p7  m_and

* set t0 t4, and t2 t6 in x4; reset the odd taps in x4, t2 t6 in x2
as0     [p0 enq]       s0  m_and
as4     [p4 enq]       s4  m_and
as2     [p2 enq m4q]   s2  m_and
as6     [p6 enq m4q]   s6  m_and
ar1     [p1 m4q]       r1  m_and
ar3     [p3 m4q]       r3  m_and
ar5     [p5 m4q]       r5  m_and
ar7     [p7 m4q]       r7  m_and
ar2     [p2 m4qb]      r2  m_and
ar6     [p6 m4qb]      r6  m_and
aset    [s0 s2 s4 s6]  cset  m_or
ares    [r1 r2 r3 r5 r6 r7]  cres  m_or
alatch  cset  cres  one  zero  zero  clk  clkb  m_latch
.model  m_latch d_srlatch(sr_delay=5p enable_delay=5p set_delay=5p reset_delay=5p
+                         rise_delay=1p fall_delay=1p ic=0)
* A fit that gives a delay below 1 ps runs with 1 ps: a gate cannot lead its input.
aout    clk   clkd   m_dout
.model  m_dout d_buffer(rise_delay={max(dout, 1p)} fall_delay={max(dout_fall, 1p)})

*---- logic clock and reference monitor ----
adiv1   one   ckr    zero  zero  half   halfb  m_tff
adiv2   one   half   zero  zero  quart  quartb m_tff
.model  m_tff  d_tff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p ic=0)

* retriggerable one-shot: a ramp of 1 V per tlost, emptied by each ckr rise
adl9    ckr   ckn9   m_pw100
apck    [ckr ckn9]  pck  m_and
apcka   [pck]  [pcka]  m_pump_in
bramp   vss   ramp   i = 1p/tlost*clip((1.2 - v(ramp))/0.1)
bempty  ramp  vss    i = v(pcka)*v(ramp)/10
.model  m_pw100 d_inverter(rise_delay=100p fall_delay=100p)
cramp   ramp  vss    1p
rramp   ramp  vss    1e9
aramp   [ramp]  [stale]  m_ramp
.model  m_ramp adc_bridge(in_low=1 in_high=1 rise_delay=1p fall_delay=1p)
ainv5   rstnd  rstb  m_gate
alost   [stale rstb]  lostd  m_or

*---- outputs ----
aouts   [clkd quart earlyd lated srchd lostd]  [clk_out clk_lgc early late srch ref_lost]  m_out
.model  m_out  dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.ends dll_model
