* lockdet.sp  Lock-window and search sampler
*==============================================================================
* tb0r and tb8 each run through an identical chain with points at 0, tau and 2 tau. Three flops
* are clocked at a1 (tb0r + tau): early samples b2 (tb8 + 2 tau), late samples b0, and the
* search flop samples b2 while stb is high and otherwise holds srch. With tb8 - tb0r within
* +-tau, early = late = 0.
* Each tau element is an ideal resistor into the gate capacitance of a dummy inverter, so it
* spreads over the corners with rfac alone, less than a gate delay would.
* Every dynamic node of the TSPC flops is refreshed at least once a reference period (a hold
* of at most 0.83 ns at 600 MHz).
* The aperture trim on b0 delays tb8's chain alone so that the window is centred, because a
* TSPC flop samples after its clock's mid-swing.
.subckt lockdet tb0r tb8 stb early late srch vdd vss

*---- chain a (tb0r) ----
Nai0p  ai       tb0r   vdd    vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ smallest: one gate on tb0r
Nai0n  ai       tb0r   vss    vss   nmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ smallest gate
Na0p   a0       ai     vdd    vdd   pmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ 2 fins: sharp edge
Na0n   a0       ai     vss    vss   nmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ 2 fins
Na1dp  a1d      a0     vdd    vdd   pmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ stiff beside Ra1
Na1dn  a1d      a0     vss    vss   nmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n
Ra1     a1d    a1i   {18k*rfac}                                $ tau: R into gate capacitance
Na1cn  vss      a1i    vss    vss   nmos_rvt   nfin=2  l=20n  m=4  asej=1.026f psej=51.5n adej=1.026f pdej=51.5n   $ gate load of the tau element
Na1cp  vdd      a1i    vdd    vdd   pmos_rvt   nfin=2  l=20n  m=4  asej=1.026f psej=51.5n adej=1.026f pdej=51.5n
Na1p   a1       a1i    vdd    vdd   pmos_rvt   nfin=3  l=20n  asej=2.025f psej=131n adej=2.025f pdej=131n   $ 3 fins: three flop clocks
Na1n   a1       a1i    vss    vss   nmos_rvt   nfin=3  l=20n  asej=2.025f psej=131n adej=2.025f pdej=131n
Na2dp  a2d      a1     vdd    vdd   pmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ as Na1dp
Na2dn  a2d      a1     vss    vss   nmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n
Ra2     a2d    a2i   {18k*rfac}
Na2cn  vss      a2i    vss    vss   nmos_rvt   nfin=2  l=20n  m=4  asej=1.026f psej=51.5n adej=1.026f pdej=51.5n
Na2cp  vdd      a2i    vdd    vdd   pmos_rvt   nfin=2  l=20n  m=4  asej=1.026f psej=51.5n adej=1.026f pdej=51.5n
Na2p   a2       a2i    vdd    vdd   pmos_rvt   nfin=3  l=20n  asej=2.025f psej=131n adej=2.025f pdej=131n   $ point 2 tau
Na2n   a2       a2i    vss    vss   nmos_rvt   nfin=3  l=20n  asej=2.025f psej=131n adej=2.025f pdej=131n

*---- chain b (tb8), identical ----
Nbi0p  bi       tb8    vdd    vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ smallest: one gate on tb8
Nbi0n  bi       tb8    vss    vss   nmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n
Nb0p   b0       bi     vdd    vdd   pmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ as a0
Nb0n   b0       bi     vss    vss   nmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n
Nb1dp  b1d      b0     vdd    vdd   pmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ as a1's element
Nb1dn  b1d      b0     vss    vss   nmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n
Rb1     b1d    b1i   {18k*rfac}
Nb1cn  vss      b1i    vss    vss   nmos_rvt   nfin=2  l=20n  m=4  asej=1.026f psej=51.5n adej=1.026f pdej=51.5n
Nb1cp  vdd      b1i    vdd    vdd   pmos_rvt   nfin=2  l=20n  m=4  asej=1.026f psej=51.5n adej=1.026f pdej=51.5n
Nb1p   b1       b1i    vdd    vdd   pmos_rvt   nfin=3  l=20n  asej=2.025f psej=131n adej=2.025f pdej=131n   $ as a1
Nb1n   b1       b1i    vss    vss   nmos_rvt   nfin=3  l=20n  asej=2.025f psej=131n adej=2.025f pdej=131n
Nb2dp  b2d      b1     vdd    vdd   pmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ as a2's element
Nb2dn  b2d      b1     vss    vss   nmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n
Rb2     b2d    b2i   {18k*rfac}
Nb2cn  vss      b2i    vss    vss   nmos_rvt   nfin=2  l=20n  m=4  asej=1.026f psej=51.5n adej=1.026f pdej=51.5n
Nb2cp  vdd      b2i    vdd    vdd   pmos_rvt   nfin=2  l=20n  m=4  asej=1.026f psej=51.5n adej=1.026f pdej=51.5n
Nb2p   b2       b2i    vdd    vdd   pmos_rvt   nfin=3  l=20n  asej=2.025f psej=131n adej=2.025f pdej=131n   $ as a2
Nb2n   b2       b2i    vss    vss   nmos_rvt   nfin=3  l=20n  asej=2.025f psej=131n adej=2.025f pdej=131n

*---- load balance between the chains ----
Nda0p  da0      a0     vdd    vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ twin of the late flop input
Nda0n  da0      a0     vss    vss   nmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n
Ndb0p  db0      b0     vdd    vdd   pmos_rvt   nfin=6  l=20n  asej=4.05f psej=212n adej=4.05f pdej=212n   $ aperture trim: centres the window
Ndb0n  db0      b0     vss    vss   nmos_rvt   nfin=6  l=20n  asej=4.05f psej=212n adej=4.05f pdej=212n   $ aperture trim
Ndb1p  db1      b1     vdd    vdd   pmos_rvt   nfin=6  l=20n  asej=4.05f psej=212n adej=4.05f pdej=212n   $ twin of three flop clocks
Ndb1n  db1      b1     vss    vss   nmos_rvt   nfin=9  l=20n  asej=6.075f psej=293n adej=6.075f pdej=293n
Nda2p  da2      a2     vdd    vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ twin of the early flop input
Nda2n  da2      a2     vss    vss   nmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n
Nda2tn a2       vss    vss    vss   nmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ twin of the mux diffusion
Nda2tp a2       vdd    vdd    vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n

*---- early flop: D = b2, clock a1 ----
* TSPC flop (Yuan-Svensson), qe = not b2
Net1   ex1      b2     vdd    vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.459f pdej=34n   $ stage 1, p latch
Net2   ex       a1     ex1    vdd   pmos_rvt   nfin=1  l=20n  asej=0.459f psej=34n adej=0.675f pdej=77n
Net3   ex       b2     vss    vss   nmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n
Net4   ey       a1     vdd    vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ stage 2, precharge
Net5   ey       ex     ey1    vss   nmos_rvt   nfin=2  l=20n  asej=0.918f psej=34n adej=1.35f pdej=104n   $ 2 fins: fast fall
Net6   ey1      a1     vss    vss   nmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=0.918f pdej=34n
Net7   qe       ey     vdd    vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ stage 3, n latch
Net8   qe       a1     eq1    vss   nmos_rvt   nfin=1  l=20n  asej=0.459f psej=34n adej=0.675f pdej=77n
Net9   eq1      ey     vss    vss   nmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.459f pdej=34n
Cwe1    ex1    vss   {0.15f*wfac}
Cwe2    ex     vss   {0.15f*wfac}
Cwe3    ey     vss   {0.15f*wfac}
Cwe4    ey1    vss   {0.15f*wfac}
Cwe5    eq1    vss   {0.15f*wfac}
Neop   early    qe     vdd    vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ to the logic, 1 fin
Neon   early    qe     vss    vss   nmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n

*---- late flop: D = b0 ----
Nlt1   lx1      b0     vdd    vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.459f pdej=34n   $ stage 1, p latch
Nlt2   lx       a1     lx1    vdd   pmos_rvt   nfin=1  l=20n  asej=0.459f psej=34n adej=0.675f pdej=77n
Nlt3   lx       b0     vss    vss   nmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n
Nlt4   ly       a1     vdd    vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ stage 2, precharge
Nlt5   ly       lx     ly1    vss   nmos_rvt   nfin=2  l=20n  asej=0.918f psej=34n adej=1.35f pdej=104n   $ 2 fins: fast fall
Nlt6   ly1      a1     vss    vss   nmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=0.918f pdej=34n
Nlt7   ql       ly     vdd    vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ stage 3, n latch
Nlt8   ql       a1     lq1    vss   nmos_rvt   nfin=1  l=20n  asej=0.459f psej=34n adej=0.675f pdej=77n
Nlt9   lq1      ly     vss    vss   nmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.459f pdej=34n
Cwl1    lx1    vss   {0.15f*wfac}
Cwl2    lx     vss   {0.15f*wfac}
Cwl3    ly     vss   {0.15f*wfac}
Cwl4    ly1    vss   {0.15f*wfac}
Cwl5    lq1    vss   {0.15f*wfac}
Nl1p   lq       ql     vdd    vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ isolates the dynamic node
Nl1n   lq       ql     vss    vss   nmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n
Nl2p   late     lq     vdd    vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ to the logic
Nl2n   late     lq     vss    vss   nmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n

*---- search flop: D = stb ? b2 : srch ----
Nsip   stbb     stb    vdd    vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ select complement
Nsin   stbb     stb    vss    vss   nmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n
Nm1n   md       stb    b2     vss   nmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ b2 to md while stb = 1
Nm1p   md       stbb   b2     vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n
Nm2n   md       stbb   srch   vss   nmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ srch to md while stb = 0
Nm2p   md       stb    srch   vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n
* TSPC flop, qs = not md
Nst1   sx1      md     vdd    vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.459f pdej=34n   $ stage 1, p latch
Nst2   sx       a1     sx1    vdd   pmos_rvt   nfin=1  l=20n  asej=0.459f psej=34n adej=0.675f pdej=77n
Nst3   sx       md     vss    vss   nmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n
Nst4   sy       a1     vdd    vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ stage 2, precharge
Nst5   sy       sx     sy1    vss   nmos_rvt   nfin=2  l=20n  asej=0.918f psej=34n adej=1.35f pdej=104n   $ 2 fins: fast fall
Nst6   sy1      a1     vss    vss   nmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=0.918f pdej=34n
Nst7   qs       sy     vdd    vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ stage 3, n latch
Nst8   qs       a1     sq1    vss   nmos_rvt   nfin=1  l=20n  asej=0.459f psej=34n adej=0.675f pdej=77n
Nst9   sq1      sy     vss    vss   nmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.459f pdej=34n
Cws1    sx1    vss   {0.15f*wfac}
Cws2    sx     vss   {0.15f*wfac}
Cws3    sy     vss   {0.15f*wfac}
Cws4    sy1    vss   {0.15f*wfac}
Cws5    sq1    vss   {0.15f*wfac}
Nsop   srch     qs     vdd    vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ to the logic and the mux
Nson   srch     qs     vss    vss   nmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n

*---- wire load ----
Cw1     ai     vss   {0.15f*wfac}
Cw2     a0     vss   {0.15f*wfac}
Cw3     a1i    vss   {0.15f*wfac}
Cw4     a1     vss   {0.15f*wfac}
Cw5     a2i    vss   {0.15f*wfac}
Cw23    a1d    vss   {0.15f*wfac}
Cw24    a2d    vss   {0.15f*wfac}
Cw25    b1d    vss   {0.15f*wfac}
Cw26    b2d    vss   {0.15f*wfac}
Cw6     a2     vss   {0.15f*wfac}
Cw7     bi     vss   {0.15f*wfac}
Cw8     b0     vss   {0.15f*wfac}
Cw9     b1i    vss   {0.15f*wfac}
Cw10    b1     vss   {0.15f*wfac}
Cw11    b2i    vss   {0.15f*wfac}
Cw12    b2     vss   {0.15f*wfac}
Cw13    qe     vss   {0.15f*wfac}
Cw14    ql     vss   {0.15f*wfac}
Cw15    lq     vss   {0.15f*wfac}
Cw16    stbb   vss   {0.15f*wfac}
Cw17    md     vss   {0.15f*wfac}
Cw18    qs     vss   {0.15f*wfac}
Cw19    da0    vss   {0.15f*wfac}
Cw20    db1    vss   {0.15f*wfac}
Cw21    da2    vss   {0.15f*wfac}
Cw22    db0    vss   {0.15f*wfac}
.ends
