* dll: the delay-locked clock multiplier, the levels above the leaf blocks (architecture section 1).
* Two levels: dcore (the line with its replica lead stage, the tap buffers, band selection and
* bias) and dll (reference buffer, PFD, pump, loop capacitor, combiner, output, logic clock,
* lock detect, reference monitor). Wire loads: {0.15f*wfac} on local nets, {1f*wfac} on nets
* running the length of the line (bias, control, taps to the combiner).
* The logic's outputs (code, trim, preset, run, pat, rq, m4, en, rst_n) are ports; vc is a port
* too, as the analog test pin of the loop.
* .include spice/dline.sp and this file; the leaf blocks come from the cells netlist.

* Design values: vhi and vstart as VDD fractions, so that they track the supply; the loop capacitor:
* beta = Icp kappa T / Cloop = 57 uA x 3.1 /V x 1 ns / 700 fF = 0.25 at 1.0 GHz, tt (Icp = 4 Iline at
* trim 4, Iline 14.2 uA at lock; kappa from the loop bench's D(vc)); 350 fF (beta 0.5) rang, see
* doc/failures.md.
.param rhi1=20k rhi2=148k
.param rst1=44k rst2=56k
.param cloop=700f

.subckt dcore lin linb ckr ckrb c0 c1 c2 c3 vc icp tb0r tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8
+ vdd vss
* the line: s0 lead, s1..s8, s9 dummy; tk in phase with lin's rising edge
xline lin linb vbn vbp t0 t1 t2 t3 t4 t5 t6 t7 t8 vdd vss dline
* replica lead stage s0r: the PFD's reference tb0r passes the same stage and buffer as t0;
* s1r is its next-stage load, as s1 is for t0
xs0r ckr ckrb vbn vbp r0 r0b vdd vss dstage
xs1r r0 r0b vbn vbp r1 r1b vdd vss dstage
* tap buffers: one on every tap, each driving one pulse generator or PFD input plus one flop clock
xtbr r0 tb0r vdd vss tapbuf
* dummy tap buffer on r0b, as on the line's u0: the two lead stages see the same load
xtbrd r0b dr0b vdd vss tapbuf
cg_dr0b dr0b vss {0.85f*cfac}
cw_dr0b dr0b vss {0.15f*wfac}
xtb0 t0 tb0 vdd vss tapbuf
xtb1 t1 tb1 vdd vss tapbuf
xtb2 t2 tb2 vdd vss tapbuf
xtb3 t3 tb3 vdd vss tapbuf
xtb4 t4 tb4 vdd vss tapbuf
xtb5 t5 tb5 vdd vss tapbuf
xtb6 t6 tb6 vdd vss tapbuf
xtb7 t7 tb7 vdd vss tapbuf
xtb8 t8 tb8 vdd vss tapbuf
* band selection: vhi is a VDD fraction, the ladder and mux give vk, v2i turns it into Iline
rhi1 vdd vhi {rhi1*rfac}
rhi2 vhi vss {rhi2*rfac}
xedac c0 c1 c2 c3 vhi vk vdd vss edac
xbias ibn vdd vss bias
xv2i vk vc ibn vbn vbp icp vdd vss v2i
* wire loads: bias and control nets run the length of the line
cw_vbn vbn vss {1f*wfac}
cw_vbp vbp vss {1f*wfac}
cw_vk vk vss {1f*wfac}
cw_ibn ibn vss {1f*wfac}
cw_vhi vhi vss {0.15f*wfac}
cw_r0 r0 vss {0.15f*wfac}
cw_r0b r0b vss {0.15f*wfac}
cw_r1 r1 vss {0.15f*wfac}
cw_r1b r1b vss {0.15f*wfac}
cw_t0 t0 vss {0.15f*wfac}
cw_t1 t1 vss {0.15f*wfac}
cw_t2 t2 vss {0.15f*wfac}
cw_t3 t3 vss {0.15f*wfac}
cw_t4 t4 vss {0.15f*wfac}
cw_t5 t5 vss {0.15f*wfac}
cw_t6 t6 vss {0.15f*wfac}
cw_t7 t7 vss {0.15f*wfac}
cw_t8 t8 vss {0.15f*wfac}
.ends dcore

.subckt dll ref c0 c1 c2 c3 trim0 trim1 trim2 preset run pat rq m4 en rst_n
+ clk_out clk_lgc early late srch ref_lost vc vdd vss
* reference buffer: ckr (replica path, clocks) and lin (the line) leave through matched gates
xrefbuf ref pat run stb ckr ckrb lin linb vdd vss refbuf
xcore lin linb ckr ckrb c0 c1 c2 c3 vc icp tb0r tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 vdd vss dcore
* phase detector, pump and loop capacitor; vstart is a VDD fraction
xpfd tb0r tb8 rst up upb dn dnb vdd vss pfd
rst1 vdd vstart {rst1*rfac}
rst2 vstart vss {rst2*rfac}
xcp up upb dn dnb trim0 trim1 trim2 icp preset vstart vc vdd vss cpump
cloop vc vss {cloop*cfac}
* output: combiner (retime flops: en on tb7, mode on tb0, PFD release on tb4), output buffer
xcomb tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 m4 en rq clk rst vdd vss combiner
xob clk clk_out vdd vss outbuf
* logic clock, lock detect, reference monitor
xdiv ckr clk_lgc vdd vss div4
xld tb0r tb8 stb early late srch vdd vss lockdet
xrm ckr rst_n ref_lost vdd vss refmon
* wire loads: control and taps to the combiner run the length of the line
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
