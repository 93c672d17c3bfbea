* dline.sp  Eight-stage differential delay line
*==============================================================================
* Include after dstage and tapbuf. tk is the out of stage k, rising in phase with lin. s9 is a
* dummy, so that t8 sees the same next stage as every other tap. The taps get their buffers in
* dll.sp; every complementary output and both outputs of s9 drive a dummy buffer here.
* Every device is 32 copies (m=32 times a copy's m) and every tap and wire capacitor 32 times a
* copy's, so that each offset averages over 32 draws and each copy sees its own local wire.
* s8 and s9 switch with the replica at every reference edge. They are biased from vbne and vbpe,
* the end pair, so that their kicks do not bunch on the bias of s0..s7 where an edge enters.
* Each pair is decoupled to its own rail by 300 fF a copy for eight stages.
.subckt dline lin linb vbn vbp vbne vbpe t0 t1 t2 t3 t4 t5 t6 t7 t8 vdd vss

*---- stages: s0 lead, s9 dummy ----
xs0  lin  linb  vbn  vbp  t0  u0  vdd  vss  dstage
xs1  t0   u0    vbn  vbp  t1  u1  vdd  vss  dstage
xs2  t1   u1    vbn  vbp  t2  u2  vdd  vss  dstage
xs3  t2   u2    vbn  vbp  t3  u3  vdd  vss  dstage
xs4  t3   u3    vbn  vbp  t4  u4  vdd  vss  dstage
xs5  t4   u4    vbn  vbp  t5  u5  vdd  vss  dstage
xs6  t5   u5    vbn  vbp  t6  u6  vdd  vss  dstage
xs7  t6   u6    vbn  vbp  t7  u7  vdd  vss  dstage
xs8  t7   u7    vbne vbpe t8  u8  vdd  vss  dstage
xs9  t8   u8    vbne vbpe t9  u9  vdd  vss  dstage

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
* Each stands for the gates a real tap buffer drives: a combiner slice and a flop clock,
* 0.50 fF a copy over a full swing at tt, as tb0r and tb8 carry beside the PFD and lockdet.
* An inverter with the same gate area (half its fins a side) takes the same charge per edge. A
* MOS capacitor, every terminal on vss, left the operating point singular at ss_cold.
Ngd0   d0_l     d0     vss    vss   nmos_rvt   nfin=6  l=20n  m=32  asej=4.05f psej=212n adej=4.05f pdej=212n   $ 0.50 fF: combiner tap
Ngd0p  d0_l     d0     vdd    vdd   pmos_rvt   nfin=6  l=20n  m=32  asej=4.05f psej=212n adej=4.05f pdej=212n
Ngd1   d1_l     d1     vss    vss   nmos_rvt   nfin=6  l=20n  m=32  asej=4.05f psej=212n adej=4.05f pdej=212n
Ngd1p  d1_l     d1     vdd    vdd   pmos_rvt   nfin=6  l=20n  m=32  asej=4.05f psej=212n adej=4.05f pdej=212n
Ngd2   d2_l     d2     vss    vss   nmos_rvt   nfin=6  l=20n  m=32  asej=4.05f psej=212n adej=4.05f pdej=212n
Ngd2p  d2_l     d2     vdd    vdd   pmos_rvt   nfin=6  l=20n  m=32  asej=4.05f psej=212n adej=4.05f pdej=212n
Ngd3   d3_l     d3     vss    vss   nmos_rvt   nfin=6  l=20n  m=32  asej=4.05f psej=212n adej=4.05f pdej=212n
Ngd3p  d3_l     d3     vdd    vdd   pmos_rvt   nfin=6  l=20n  m=32  asej=4.05f psej=212n adej=4.05f pdej=212n
Ngd4   d4_l     d4     vss    vss   nmos_rvt   nfin=6  l=20n  m=32  asej=4.05f psej=212n adej=4.05f pdej=212n
Ngd4p  d4_l     d4     vdd    vdd   pmos_rvt   nfin=6  l=20n  m=32  asej=4.05f psej=212n adej=4.05f pdej=212n
Ngd5   d5_l     d5     vss    vss   nmos_rvt   nfin=6  l=20n  m=32  asej=4.05f psej=212n adej=4.05f pdej=212n
Ngd5p  d5_l     d5     vdd    vdd   pmos_rvt   nfin=6  l=20n  m=32  asej=4.05f psej=212n adej=4.05f pdej=212n
Ngd6   d6_l     d6     vss    vss   nmos_rvt   nfin=6  l=20n  m=32  asej=4.05f psej=212n adej=4.05f pdej=212n
Ngd6p  d6_l     d6     vdd    vdd   pmos_rvt   nfin=6  l=20n  m=32  asej=4.05f psej=212n adej=4.05f pdej=212n
Ngd7   d7_l     d7     vss    vss   nmos_rvt   nfin=6  l=20n  m=32  asej=4.05f psej=212n adej=4.05f pdej=212n
Ngd7p  d7_l     d7     vdd    vdd   pmos_rvt   nfin=6  l=20n  m=32  asej=4.05f psej=212n adej=4.05f pdej=212n
Ngd8   d8_l     d8     vss    vss   nmos_rvt   nfin=6  l=20n  m=32  asej=4.05f psej=212n adej=4.05f pdej=212n   $ as tb8 carries
Ngd8p  d8_l     d8     vdd    vdd   pmos_rvt   nfin=6  l=20n  m=32  asej=4.05f psej=212n adej=4.05f pdej=212n
Ngd9   d9_l     d9     vss    vss   nmos_rvt   nfin=6  l=20n  m=32  asej=4.05f psej=212n adej=4.05f pdej=212n
Ngd9p  d9_l     d9     vdd    vdd   pmos_rvt   nfin=6  l=20n  m=32  asej=4.05f psej=212n adej=4.05f pdej=212n
Ngd9b  d9b_l    d9b    vss    vss   nmos_rvt   nfin=6  l=20n  m=32  asej=4.05f psej=212n adej=4.05f pdej=212n
Ngd9bp d9b_l    d9b    vdd    vdd   pmos_rvt   nfin=6  l=20n  m=32  asej=4.05f psej=212n adej=4.05f pdej=212n

*---- dummy buffer wire ----
Cwd0   d0   vss  {4.8f*wfac}
Cwd1   d1   vss  {4.8f*wfac}
Cwd2   d2   vss  {4.8f*wfac}
Cwd3   d3   vss  {4.8f*wfac}
Cwd4   d4   vss  {4.8f*wfac}
Cwd5   d5   vss  {4.8f*wfac}
Cwd6   d6   vss  {4.8f*wfac}
Cwd7   d7   vss  {4.8f*wfac}
Cwd8   d8   vss  {4.8f*wfac}
Cwd9   d9   vss  {4.8f*wfac}
Cwd9b  d9b  vss  {4.8f*wfac}

*---- wire load ----
Cwu0   u0   vss  {4.8f*wfac}
Cwu1   u1   vss  {4.8f*wfac}
Cwu2   u2   vss  {4.8f*wfac}
Cwu3   u3   vss  {4.8f*wfac}
Cwu4   u4   vss  {4.8f*wfac}
Cwu5   u5   vss  {4.8f*wfac}
Cwu6   u6   vss  {4.8f*wfac}
Cwu7   u7   vss  {4.8f*wfac}
Cwu8   u8   vss  {4.8f*wfac}
Cwt9   t9   vss  {4.8f*wfac}
Cwu9   u9   vss  {4.8f*wfac}

*---- bias decoupling ----
Cdn    vbn  vss  {9.6p*cfac}   $ ideal, 300 fF a copy
Cdp    vbp  vdd  {9.6p*cfac}   $ to its own rail
Cdne   vbne vss  {4.8p*cfac}   $ four stages: half as much
Cdpe   vbpe vdd  {4.8p*cfac}
.ends dline
