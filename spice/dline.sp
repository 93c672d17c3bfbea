* dline: the eight-stage differential delay line (newbandmultiplier), a level above the leaves
* dstage and tapbuf (include it after them). s0 is the lead stage, driven by lin/linb; s1..s8
* make the taps t1..t8; s9 is a dummy so that t8 sees the same next stage as every other tap.
* tk = out of stage k: rising in phase with lin's rising edge. D = t8 - t0 is locked to one period.
* Loads alike on every line node: the taps t0..t8 each drive one tap buffer
* (placed in dll.sp); each complementary output u0..u8, and both outputs of s9, drive a dummy tap
* buffer here, loaded as a real one (1 fF: 0.85 fF of gates plus 0.15 fF of wire).
* Bias decoupling: 40 starving devices (120 unit gates) hang on vbn and on vbp; their drain swings
* kick the bias lines and move the taps by a pattern that repeats every four gaps. On the first cut
* (rvt 2-fin switches, 2 fF taps; tt, 1.2 GHz, D near T) the worst gap was about 1.6 ps off the mean
* with 1 fF on each line, 0.6 ps with 40 fF, 0.2 ps with 200 fF. On this cut at ff_cold (worst
* corner, D near T) it was 0.73 ps off the mean with 100 fF and 0.33 ps with 300 fF: 300 fF on
* each line, to its own rail. It loads v2i's diodes (about 1/gm x 300 fF to settle).
.subckt dline lin linb vbn vbp t0 t1 t2 t3 t4 t5 t6 t7 t8 vdd vss
xs0 lin linb vbn vbp t0 u0 vdd vss dstage
xs1 t0 u0 vbn vbp t1 u1 vdd vss dstage
xs2 t1 u1 vbn vbp t2 u2 vdd vss dstage
xs3 t2 u2 vbn vbp t3 u3 vdd vss dstage
xs4 t3 u3 vbn vbp t4 u4 vdd vss dstage
xs5 t4 u4 vbn vbp t5 u5 vdd vss dstage
xs6 t5 u5 vbn vbp t6 u6 vdd vss dstage
xs7 t6 u6 vbn vbp t7 u7 vdd vss dstage
xs8 t7 u7 vbn vbp t8 u8 vdd vss dstage
xs9 t8 u8 vbn vbp t9 u9 vdd vss dstage
* dummy tap buffers on the complementary outputs and on s9
xd0 u0 d0 vdd vss tapbuf
xd1 u1 d1 vdd vss tapbuf
xd2 u2 d2 vdd vss tapbuf
xd3 u3 d3 vdd vss tapbuf
xd4 u4 d4 vdd vss tapbuf
xd5 u5 d5 vdd vss tapbuf
xd6 u6 d6 vdd vss tapbuf
xd7 u7 d7 vdd vss tapbuf
xd8 u8 d8 vdd vss tapbuf
xd9 t9 d9 vdd vss tapbuf
xd9b u9 d9b vdd vss tapbuf
* their loads: gates of a pulse generator and a flop (0.85 fF) plus wire (0.15 fF)
Cd0 d0 vss {0.85f*cfac}
Cd1 d1 vss {0.85f*cfac}
Cd2 d2 vss {0.85f*cfac}
Cd3 d3 vss {0.85f*cfac}
Cd4 d4 vss {0.85f*cfac}
Cd5 d5 vss {0.85f*cfac}
Cd6 d6 vss {0.85f*cfac}
Cd7 d7 vss {0.85f*cfac}
Cd8 d8 vss {0.85f*cfac}
Cd9 d9 vss {0.85f*cfac}
Cd9b d9b vss {0.85f*cfac}
Cwd0 d0 vss {0.15f*wfac}
Cwd1 d1 vss {0.15f*wfac}
Cwd2 d2 vss {0.15f*wfac}
Cwd3 d3 vss {0.15f*wfac}
Cwd4 d4 vss {0.15f*wfac}
Cwd5 d5 vss {0.15f*wfac}
Cwd6 d6 vss {0.15f*wfac}
Cwd7 d7 vss {0.15f*wfac}
Cwd8 d8 vss {0.15f*wfac}
Cwd9 d9 vss {0.15f*wfac}
Cwd9b d9b vss {0.15f*wfac}
* local wire on the complementary outputs and s9's outputs (the taps get theirs in dll.sp)
Cwu0 u0 vss {0.15f*wfac}
Cwu1 u1 vss {0.15f*wfac}
Cwu2 u2 vss {0.15f*wfac}
Cwu3 u3 vss {0.15f*wfac}
Cwu4 u4 vss {0.15f*wfac}
Cwu5 u5 vss {0.15f*wfac}
Cwu6 u6 vss {0.15f*wfac}
Cwu7 u7 vss {0.15f*wfac}
Cwu8 u8 vss {0.15f*wfac}
Cwt9 t9 vss {0.15f*wfac}
Cwu9 u9 vss {0.15f*wfac}
* bias decoupling (ideal)
Cdn vbn vss {300f*cfac}
Cdp vbp vdd {300f*cfac}
.ends dline
