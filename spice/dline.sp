* dline.sp  Eight-stage differential delay line
*==============================================================================
* Include after dstage and tapbuf. tk is the out of stage k, rising in phase with lin. s9 is a
* dummy, so that t8 sees the same next stage as every other tap. The taps get their buffers in
* dll.sp; every complementary output and both outputs of s9 drive a dummy buffer here.
* The 40 starving devices on each bias line kick it with their drain swings and move the taps
* by a pattern that repeats every four gaps. Decouple each line with 300 fF to its own rail,
* which keeps the worst gap within 0.33 ps of the mean at ff_cold.
.subckt dline lin linb vbn vbp t0 t1 t2 t3 t4 t5 t6 t7 t8 vdd vss

*---- stages: s0 lead, s9 dummy ----
xs0  lin  linb  vbn  vbp  t0  u0  vdd  vss  dstage
xs1  t0   u0    vbn  vbp  t1  u1  vdd  vss  dstage
xs2  t1   u1    vbn  vbp  t2  u2  vdd  vss  dstage
xs3  t2   u2    vbn  vbp  t3  u3  vdd  vss  dstage
xs4  t3   u3    vbn  vbp  t4  u4  vdd  vss  dstage
xs5  t4   u4    vbn  vbp  t5  u5  vdd  vss  dstage
xs6  t5   u5    vbn  vbp  t6  u6  vdd  vss  dstage
xs7  t6   u6    vbn  vbp  t7  u7  vdd  vss  dstage
xs8  t7   u7    vbn  vbp  t8  u8  vdd  vss  dstage
xs9  t8   u8    vbn  vbp  t9  u9  vdd  vss  dstage

*---- dummy tap buffers ----
xd0   u0  d0   vdd  vss  tapbuf
xd1   u1  d1   vdd  vss  tapbuf
xd2   u2  d2   vdd  vss  tapbuf
xd3   u3  d3   vdd  vss  tapbuf
xd4   u4  d4   vdd  vss  tapbuf
xd5   u5  d5   vdd  vss  tapbuf
xd6   u6  d6   vdd  vss  tapbuf
xd7   u7  d7   vdd  vss  tapbuf
xd8   u8  d8   vdd  vss  tapbuf
xd9   t9  d9   vdd  vss  tapbuf
xd9b  u9  d9b  vdd  vss  tapbuf

*---- dummy buffer loads ----
* Each stands for the gates a real tap buffer drives: a combiner slice and a flop clock
* (0.50 fF over a full swing at tt), or on d8 the PFD and lockdet inputs of tb8 (0.24 fF).
* An inverter with the same gate area (half its fins a side) takes the same charge per edge. A
* MOS capacitor, every terminal on vss, left the operating point singular at ss_cold.
Ngd0   d0_l     d0     vss    vss   nmos_rvt   nfin=6  l=20n  asej=4.05f psej=212n adej=4.05f pdej=212n   $ 0.50 fF: combiner tap
Ngd0p  d0_l     d0     vdd    vdd   pmos_rvt   nfin=6  l=20n  asej=4.05f psej=212n adej=4.05f pdej=212n
Ngd1   d1_l     d1     vss    vss   nmos_rvt   nfin=6  l=20n  asej=4.05f psej=212n adej=4.05f pdej=212n
Ngd1p  d1_l     d1     vdd    vdd   pmos_rvt   nfin=6  l=20n  asej=4.05f psej=212n adej=4.05f pdej=212n
Ngd2   d2_l     d2     vss    vss   nmos_rvt   nfin=6  l=20n  asej=4.05f psej=212n adej=4.05f pdej=212n
Ngd2p  d2_l     d2     vdd    vdd   pmos_rvt   nfin=6  l=20n  asej=4.05f psej=212n adej=4.05f pdej=212n
Ngd3   d3_l     d3     vss    vss   nmos_rvt   nfin=6  l=20n  asej=4.05f psej=212n adej=4.05f pdej=212n
Ngd3p  d3_l     d3     vdd    vdd   pmos_rvt   nfin=6  l=20n  asej=4.05f psej=212n adej=4.05f pdej=212n
Ngd4   d4_l     d4     vss    vss   nmos_rvt   nfin=6  l=20n  asej=4.05f psej=212n adej=4.05f pdej=212n
Ngd4p  d4_l     d4     vdd    vdd   pmos_rvt   nfin=6  l=20n  asej=4.05f psej=212n adej=4.05f pdej=212n
Ngd5   d5_l     d5     vss    vss   nmos_rvt   nfin=6  l=20n  asej=4.05f psej=212n adej=4.05f pdej=212n
Ngd5p  d5_l     d5     vdd    vdd   pmos_rvt   nfin=6  l=20n  asej=4.05f psej=212n adej=4.05f pdej=212n
Ngd6   d6_l     d6     vss    vss   nmos_rvt   nfin=6  l=20n  asej=4.05f psej=212n adej=4.05f pdej=212n
Ngd6p  d6_l     d6     vdd    vdd   pmos_rvt   nfin=6  l=20n  asej=4.05f psej=212n adej=4.05f pdej=212n
Ngd7   d7_l     d7     vss    vss   nmos_rvt   nfin=6  l=20n  asej=4.05f psej=212n adej=4.05f pdej=212n
Ngd7p  d7_l     d7     vdd    vdd   pmos_rvt   nfin=6  l=20n  asej=4.05f psej=212n adej=4.05f pdej=212n
Ngd8   d8_l     d8     vss    vss   nmos_rvt   nfin=3  l=20n  asej=2.025f psej=131n adej=2.025f pdej=131n   $ 0.25 fF: PFD and lockdet
Ngd8p  d8_l     d8     vdd    vdd   pmos_rvt   nfin=3  l=20n  asej=2.025f psej=131n adej=2.025f pdej=131n
Ngd9   d9_l     d9     vss    vss   nmos_rvt   nfin=6  l=20n  asej=4.05f psej=212n adej=4.05f pdej=212n
Ngd9p  d9_l     d9     vdd    vdd   pmos_rvt   nfin=6  l=20n  asej=4.05f psej=212n adej=4.05f pdej=212n
Ngd9b  d9b_l    d9b    vss    vss   nmos_rvt   nfin=6  l=20n  asej=4.05f psej=212n adej=4.05f pdej=212n
Ngd9bp d9b_l    d9b    vdd    vdd   pmos_rvt   nfin=6  l=20n  asej=4.05f psej=212n adej=4.05f pdej=212n

*---- dummy buffer wire ----
Cwd0   d0   vss  {0.15f*wfac}
Cwd1   d1   vss  {0.15f*wfac}
Cwd2   d2   vss  {0.15f*wfac}
Cwd3   d3   vss  {0.15f*wfac}
Cwd4   d4   vss  {0.15f*wfac}
Cwd5   d5   vss  {0.15f*wfac}
Cwd6   d6   vss  {0.15f*wfac}
Cwd7   d7   vss  {0.15f*wfac}
Cwd8   d8   vss  {0.15f*wfac}
Cwd9   d9   vss  {0.15f*wfac}
Cwd9b  d9b  vss  {0.15f*wfac}

*---- wire load ----
Cwu0   u0   vss  {0.15f*wfac}
Cwu1   u1   vss  {0.15f*wfac}
Cwu2   u2   vss  {0.15f*wfac}
Cwu3   u3   vss  {0.15f*wfac}
Cwu4   u4   vss  {0.15f*wfac}
Cwu5   u5   vss  {0.15f*wfac}
Cwu6   u6   vss  {0.15f*wfac}
Cwu7   u7   vss  {0.15f*wfac}
Cwu8   u8   vss  {0.15f*wfac}
Cwt9   t9   vss  {0.15f*wfac}
Cwu9   u9   vss  {0.15f*wfac}

*---- bias decoupling ----
Cdn    vbn  vss  {300f*cfac}   $ ideal, 300 fF
Cdp    vbp  vdd  {300f*cfac}   $ to its own rail
.ends dline
