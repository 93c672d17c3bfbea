* dll.sp  Delay-locked clock multiplier, the levels above the leaves
*==============================================================================
* Include spice/dline.sp first. The leaf blocks come from the cells netlist.
* Local nets carry {0.15f*wfac} of wire and nets that run the length of the line {1f*wfac}.
* vc is a port, as the analog test pin of the loop.

*---- design values ----
* vhi and vstart are VDD fractions, so that they track the supply. Cloop gives
* beta = Icp kappa T / Cloop = 57 uA x 3.1 /V x 1 ns / 700 fF = 0.25 at 1.0 GHz, tt.
.param rhi1=20k rhi2=148k
.param rst1=44k rst2=56k
.param cloop=700f

.subckt dcore lin linb ckr ckrb c0 c1 c2 c3 vc icp tb0r tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8
+ vdd vss
*---- line ----
xline lin linb vbn vbp t0 t1 t2 t3 t4 t5 t6 t7 t8 vdd vss dline

*---- replica lead stage s0r and its load s1r ----
xs0r  ckr  ckrb  vbn  vbp  r0  r0b  vdd  vss  dstage
xs1r  r0   r0b   vbn  vbp  r1  r1b  vdd  vss  dstage

*---- tap buffers ----
xtbr   r0   tb0r  vdd  vss  tapbuf
* dummy on r0b, as on the line's u0, loaded like tb0r by the PFD and lockdet inputs
xtbrd  r0b  dr0b  vdd  vss  tapbuf
Ng_dr0b dr0b_l   dr0b   vss    vss   nmos_rvt   nfin=3  l=20n  asej=2.025f psej=131n adej=2.025f pdej=131n   $ 0.25 fF of gates
Ng_dr0bp dr0b_l   dr0b   vdd    vdd   pmos_rvt   nfin=3  l=20n  asej=2.025f psej=131n adej=2.025f pdej=131n
cw_dr0b  dr0b  vss  {0.15f*wfac}
xtb0  t0  tb0  vdd  vss  tapbuf
xtb1  t1  tb1  vdd  vss  tapbuf
xtb2  t2  tb2  vdd  vss  tapbuf
xtb3  t3  tb3  vdd  vss  tapbuf
xtb4  t4  tb4  vdd  vss  tapbuf
xtb5  t5  tb5  vdd  vss  tapbuf
xtb6  t6  tb6  vdd  vss  tapbuf
xtb7  t7  tb7  vdd  vss  tapbuf
xtb8  t8  tb8  vdd  vss  tapbuf

*---- band selection ----
rhi1     vdd   vhi  {rhi1*rfac}
rhi2     vhi   vss  {rhi2*rfac}
xedac c0 c1 c2 c3 vhi vk vdd vss edac
xbias ibn vdd vss bias
xv2i vk vc ibn vbn vbp icp vdd vss v2i

*---- wire load ----
cw_vbn   vbn   vss  {1f*wfac}
cw_vbp   vbp   vss  {1f*wfac}
cw_vk    vk    vss  {1f*wfac}
cw_ibn   ibn   vss  {1f*wfac}
cw_vhi   vhi   vss  {0.15f*wfac}
cw_r0    r0    vss  {0.15f*wfac}
cw_r0b   r0b   vss  {0.15f*wfac}
cw_r1    r1    vss  {0.15f*wfac}
cw_r1b   r1b   vss  {0.15f*wfac}
cw_t0    t0    vss  {0.15f*wfac}
cw_t1    t1    vss  {0.15f*wfac}
cw_t2    t2    vss  {0.15f*wfac}
cw_t3    t3    vss  {0.15f*wfac}
cw_t4    t4    vss  {0.15f*wfac}
cw_t5    t5    vss  {0.15f*wfac}
cw_t6    t6    vss  {0.15f*wfac}
cw_t7    t7    vss  {0.15f*wfac}
cw_t8    t8    vss  {0.15f*wfac}
.ends dcore

.subckt dll ref c0 c1 c2 c3 trim0 trim1 trim2 preset run pat rq m4 en rst_n
+ clk_out clk_lgc early late srch ref_lost vc vdd vss
*---- reference buffer and core ----
xrefbuf ref pat run stb ckr ckrb lin linb vdd vss refbuf
xcore lin linb ckr ckrb c0 c1 c2 c3 vc icp tb0r tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 vdd vss dcore

*---- phase detector, pump, loop capacitor ----
xpfd tb0r tb8 rst up upb dn dnb vdd vss pfd
rst1 vdd vstart {rst1*rfac}
rst2 vstart vss {rst2*rfac}
xcp up upb dn dnb trim0 trim1 trim2 icp preset vstart vc vdd vss cpump
cloop vc vss {cloop*cfac}

*---- combiner and output buffer ----
xcomb tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 m4 en rq clk rst vdd vss combiner
xob clk clk_out vdd vss outbuf

*---- logic clock, lock detect, reference monitor ----
xdiv ckr clk_lgc vdd vss div4
xld tb0r tb8 stb early late srch vdd vss lockdet
xrm ckr rst_n ref_lost vdd vss refmon

*---- sequencer inputs ----
* Each net ends at one buffer input of the sequencer's netlist after clock-tree synthesis and
* hold repair (TT RVT Liberty): early, late and srch at a hold buffer (BUFx2_ASAP7_75t_R A,
* 0.534 fF), ref_lost and clk_lgc at their clock tree's root (BUFx4_ASAP7_75t_R A, 0.539 fF).
* An inverter of 7 and 6 fins takes 0.55 fF of gate over a full swing; its output is left to its
* own drains, so that no device sits with every terminal on one rail.
Ng_early early_l  early  vss    vss   nmos_rvt   nfin=7  l=20n  asej=4.725f psej=239n adej=4.725f pdej=239n
Ng_earlyp early_l  early  vdd    vdd   pmos_rvt   nfin=6  l=20n  asej=4.05f psej=212n adej=4.05f pdej=212n
Ng_late late_l   late   vss    vss   nmos_rvt   nfin=7  l=20n  asej=4.725f psej=239n adej=4.725f pdej=239n
Ng_latep late_l   late   vdd    vdd   pmos_rvt   nfin=6  l=20n  asej=4.05f psej=212n adej=4.05f pdej=212n
Ng_srch srch_l   srch   vss    vss   nmos_rvt   nfin=7  l=20n  asej=4.725f psej=239n adej=4.725f pdej=239n
Ng_srchp srch_l   srch   vdd    vdd   pmos_rvt   nfin=6  l=20n  asej=4.05f psej=212n adej=4.05f pdej=212n
Ng_lost ref_lost_l ref_lost vss    vss   nmos_rvt   nfin=7  l=20n  asej=4.725f psej=239n adej=4.725f pdej=239n
Ng_lostp ref_lost_l ref_lost vdd    vdd   pmos_rvt   nfin=6  l=20n  asej=4.05f psej=212n adej=4.05f pdej=212n
Ng_clk_lgc clk_lgc_l clk_lgc vss    vss   nmos_rvt   nfin=7  l=20n  asej=4.725f psej=239n adej=4.725f pdej=239n
Ng_clk_lgcp clk_lgc_l clk_lgc vdd    vdd   pmos_rvt   nfin=6  l=20n  asej=4.05f psej=212n adej=4.05f pdej=212n

*---- wire load ----
cw_vc vc vss {1f*wfac}
cw_icp icp vss {1f*wfac}
cw_tbr tb0r vss {1f*wfac}
cw_tb0 tb0 vss {1f*wfac}
cw_tb1 tb1 vss {1f*wfac}
cw_tb2 tb2 vss {1f*wfac}
cw_tb3 tb3 vss {1f*wfac}
cw_tb4 tb4 vss {1f*wfac}
cw_tb5 tb5 vss {1f*wfac}
cw_tb6 tb6 vss {1f*wfac}
cw_tb7 tb7 vss {1f*wfac}
cw_tb8 tb8 vss {1f*wfac}
cw_early early vss {1f*wfac}
cw_late late vss {1f*wfac}
cw_srch srch vss {1f*wfac}
cw_lost ref_lost vss {1f*wfac}
cw_clk_lgc clk_lgc vss {1f*wfac}
* local nets
cw_ckr ckr vss {0.15f*wfac}
cw_ckrb ckrb vss {0.15f*wfac}
cw_lin lin vss {0.15f*wfac}
cw_linb linb vss {0.15f*wfac}
cw_stb stb vss {0.15f*wfac}
cw_vst vstart vss {0.15f*wfac}
cw_rst rst vss {0.15f*wfac}
cw_up up vss {0.15f*wfac}
cw_upb upb vss {0.15f*wfac}
cw_dn dn vss {0.15f*wfac}
cw_dnb dnb vss {0.15f*wfac}
cw_clk clk vss {0.15f*wfac}
.ends dll
