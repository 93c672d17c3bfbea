* combiner.sp  Pulsed set-reset edge combiner on the rising taps
*==============================================================================
* Each rising tap makes a pulse that sets or resets xb (clk inverted), so the reference duty
* never reaches clk. x4 (m4 = 1) sets on t0 t2 t4 t6 and resets on t1 t3 t5 t7; x2 (m4 = 0)
* sets on t0 t4 and resets on t2 t6.
* Every tap carries both stacks and one flop clock, real or dummy, so that the taps and the
* pulse nodes are loaded alike. Unused stacks have their enable tied off.
* The set reaches xb through one inverter more than a reset gated by pn would, so the reset
* pmos is gated by pr, pn delayed by two gates. The output stage and the keeper take up the
* difference: clk's nmos is slvt, its pmos lvt with one rvt fin, and the keeper's pmos stack is
* the longer. Then clk's rise after its set tap and its fall after its reset tap match within
* 0.3 ps at every corner, cold and hot alike.
* The long pmos stack makes the first set after the enable come late, by 6.5 ps at ss_hot.
* en is retimed on tb7 and the mode on tb0. rst is set by rq at once and released at the first
* tb4 rise after rq falls. While rq is high, en is off and the mode is x4.
.subckt combiner tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 m4 en rq clk rst vdd vss

*---- pulse generator ----
* The pulse width is the delay of three inverters, the first and the nmos of the second as
* two-gate stacks, which keeps it within 20-60 ps at every corner.
.subckt cmb_pulse tb pn p vdd vss
Nd1n   d1       tb     d1n_m  vss   nmos_rvt   nfin=1  l=20n  asej=0.459f psej=34n adej=0.675f pdej=77n   $ smallest: light tap load
Nd1ns  d1n_m    tb     vss    vss   nmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.459f pdej=34n   $ its source-side gate
Nd1p   d1       tb     d1p_m  vdd   pmos_rvt   nfin=1  l=20n  asej=0.459f psej=34n adej=0.675f pdej=77n   $ long: sets the pulse width
Nd1ps  d1p_m    tb     vdd    vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.459f pdej=34n   $ its source-side gate
Nd2n   d2       d1     d2n_m  vss   nmos_rvt   nfin=1  l=20n  asej=0.459f psej=34n adej=0.675f pdej=77n   $ delay chain
Nd2ns  d2n_m    d1     vss    vss   nmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.459f pdej=34n   $ its source-side gate
Nd2p   d2       d1     vdd    vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ minimum: d2's rise is in the pulse
Nd3n   c        d2     vss    vss   nmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ c = tb delayed, inverted; minimum gates
Nd3p   c        d2     vdd    vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ delay chain
Nan1   pn       tb     m      vss   nmos_rvt   nfin=2  l=20n  asej=0.918f psej=34n adej=1.35f pdej=104n   $ 2 fins: sharp pn fall
Nan2   m        c      vss    vss   nmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=0.918f pdej=34n   $ c at the rail: arrives first
Nap1   pn       tb     vdd    vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ ends the pulse, 1 fin
Nap2   pn       c      vdd    vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ nand pull-up
Nin    p        pn     vss    vss   nmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ p = not pn
Nip    p        pn     vdd    vdd   pmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ 2 fins: fast set edge

*---- wire load ----
Cw1   d1  vss  {0.15f*wfac}
Cw2   d2  vss  {0.15f*wfac}
Cw3   c   vss  {0.15f*wfac}
Cw4   m   vss  {0.15f*wfac}
.ends cmb_pulse

*---- TSPC flop with clear ----
* clr = 1 sets qb at once. After clr falls the outputs change only at the next ck rise.
.subckt cmb_ff d ck clr q qb vdd vss
Nf1    n1       d      vdd    vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.459f pdej=34n   $ stage 1, p latch
Nf2    a        ck     n1     vdd   pmos_rvt   nfin=1  l=20n  asej=0.459f psej=34n adej=0.675f pdej=77n   $ ck gate
Nf3    a        d      vss    vss   nmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ stage 1 pull-down
Nf4    n2       clr    vdd    vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.459f pdej=34n   $ clear blocks b precharge
Nf5    b        ck     n2     vdd   pmos_rvt   nfin=1  l=20n  asej=0.459f psej=34n adej=0.675f pdej=77n   $ ck gate: precharge b
Nf6    b        a      n3     vss   nmos_rvt   nfin=2  l=20n  asej=0.918f psej=34n adej=1.35f pdej=104n   $ 2 fins: b falls before qb dips
Nf7    n3       ck     vss    vss   nmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=0.918f pdej=34n   $ ck gate: evaluate foot
Nf8    b        clr    vss    vss   nmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ clear: b low, qb high
Nf9    qb       b      vdd    vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ stage 3, n latch
Nf10   qb       ck     n4     vss   nmos_rvt   nfin=1  l=20n  asej=0.459f psej=34n adej=0.675f pdej=77n   $ ck gate 4
Nf11   n4       b      vss    vss   nmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.459f pdej=34n   $ 1 fin: small qb dip
Nf12   q        qb     vss    vss   nmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ output inverter
Nf13   q        qb     vdd    vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ output inverter

*---- wire load ----
Cw1   n1  vss  {0.15f*wfac}
Cw2   a   vss  {0.15f*wfac}
Cw3   n2  vss  {0.15f*wfac}
Cw4   b   vss  {0.15f*wfac}
Cw5   n3  vss  {0.15f*wfac}
Cw6   n4  vss  {0.15f*wfac}
.ends cmb_ff

*---- tap slice ----
* se is the set enable (high enables), rn the reset enable (low enables) and re its complement.
* pr pulses only where the reset is enabled. A set slice whose pr pulsed would join its reset
* stack's node r to xb during its own set, and r's charge from the idle cycles before the enable
* would make the first set after the enable late.
.subckt cmb_slice tb se rn re xb vdd vss
Xp tb pn p vdd vss cmb_pulse
Nqn    pr       p      q      vss   nmos_rvt   nfin=2  l=20n  asej=0.918f psej=34n adej=1.35f pdej=104n   $ pr = not (p and re)
Nqe    q        re     vss    vss   nmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=0.918f pdej=34n   $ reset enable at the rail
Nqp    pr       p      vdd    vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ 1 fin: light load on p
Nqd    pr       re     vdd    vdd   pmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ 2 fins: holds pr high, sets its fall
Nsp    xb       p      s      vss   nmos_rvt   nfin=2  l=20n  asej=0.918f psej=34n adej=1.35f pdej=104n   $ pulse device at xb
Nse    s        se     vss    vss   nmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=0.918f pdej=34n   $ static enable at the rail
Nrp    xb       pr     r      vdd   pmos_rvt   nfin=3  l=20n  asej=2.025f psej=131n adej=2.025f pdej=131n   $ 3 fins: lifts xb and its junctions in the pulse
Nre    r        rn     vdd    vdd   pmos_rvt   nfin=4  l=20n  asej=2.7f psej=158n adej=2.7f pdej=158n   $ 4 fins: overdrives the keeper

*---- wire load ----
Cw1  pn  vss  {0.15f*wfac}
Cw2  p   vss  {0.15f*wfac}
Cw3  s   vss  {0.15f*wfac}
Cw4  r   vss  {0.15f*wfac}
Cw5  pr  vss  {0.15f*wfac}
Cw6  q   vss  {0.15f*wfac}
.ends cmb_slice

*---- retimed controls ----
Nrqn   rqb      rq     vss    vss   nmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ rq inverted: d of the rst flop
Nrqp   rqb      rq     vdd    vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ static
Nm4n   m4b      m4     vss    vss   nmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ mode inverted
Nm4p   m4b      m4     vdd    vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ static
Xfen  en   tb7  rq   en_q   en_qb  vdd  vss  cmb_ff   $ enable, cleared to off
Xfmd  m4b  tb0  rq   m4_qb  m4_q   vdd  vss  cmb_ff   $ mode, cleared to x4 (m4_q = 1)
Xfrs  rqb  tb4  rq   rsq    rsqb   vdd  vss  cmb_ff   $ PFD reset release, set to 1 by rq
Xfd1  vss  tb1  vss  nc1    ncb1   vdd  vss  cmb_ff   $ dummy flop: tap load
Xfd2  vss  tb2  vss  nc2    ncb2   vdd  vss  cmb_ff   $ dummy flop
Xfd3  vss  tb3  vss  nc3    ncb3   vdd  vss  cmb_ff   $ dummy flop
Xfd5  vss  tb5  vss  nc5    ncb5   vdd  vss  cmb_ff   $ dummy flop
Xfd6  vss  tb6  vss  nc6    ncb6   vdd  vss  cmb_ff   $ dummy flop
Nrsn   rst      rsq    vss    vss   nmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ rst drives PFD and 1 fF
Nrsp   rst      rsq    vdd    vdd   pmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ rst driver
* set enable of t2 and t6 in x4
Ngn1   se26     en_qb  vss    vss   nmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ static gate
Ngn2   se26     m4_qb  vss    vss   nmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ static gate
Ngp1   g1       en_qb  vdd    vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ static gate
Ngp2   se26     m4_qb  g1     vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ static gate

*---- tap slices ----
Xs0  tb0  en_q  vdd    vss    xb  vdd  vss  cmb_slice        $ t0: set in both modes
Xs1  tb1  vss   m4_qb  m4_q   xb  vdd  vss  cmb_slice        $ t1: reset in x4
Xs2  tb2  se26  m4_q   m4_qb  xb  vdd  vss  cmb_slice        $ t2: set in x4, reset in x2
Xs3  tb3  vss   m4_qb  m4_q   xb  vdd  vss  cmb_slice        $ t3: reset in x4
Xs4  tb4  en_q  vdd    vss    xb  vdd  vss  cmb_slice        $ t4: set in both modes
Xs5  tb5  vss   m4_qb  m4_q   xb  vdd  vss  cmb_slice        $ t5: reset in x4
Xs6  tb6  se26  m4_q   m4_qb  xb  vdd  vss  cmb_slice        $ t6: set in x4, reset in x2
Xs7  tb7  vss   m4_qb  m4_q   xb  vdd  vss  cmb_slice        $ t7: reset in x4

*---- output and keeper ----
Non    clk      xb     vss    vss   nmos_slvt  nfin=3  l=20n  asej=2.025f psej=131n adej=2.025f pdej=131n   $ slvt: fast fall, and it holds back the rise as it turns off
Nop    clk      xb     vdd    vdd   pmos_lvt   nfin=3  l=20n  asej=2.025f psej=131n adej=2.025f pdej=131n   $ lvt: drives outbuf and wire
Nopr   clk      xb     vdd    vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ rvt fin: trims the rise against the fall
Nkn1   xb       clk    kn1_m  vss   nmos_rvt   nfin=1  l=20n  asej=0.459f psej=34n adej=0.675f pdej=77n   $ weak keeper: five in series, slows each reset
Nkn1s  kn1_m    clk    kn     vss   nmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.459f pdej=34n   $ its source-side gate
Nkn2   kn       clk    kn2_m  vss   nmos_rvt   nfin=1  l=20n  asej=0.459f psej=34n adej=0.675f pdej=77n   $ keeper
Nkn2s  kn2_m    clk    kn2    vss   nmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.459f pdej=34n   $ its source-side gate
Nkn3   kn2      clk    vss    vss   nmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ fifth device
Nkp1   xb       clk    kp1_m  vdd   pmos_rvt   nfin=1  l=20n  asej=0.459f psej=34n adej=0.675f pdej=77n   $ keeper: nine in series, eases each set
Nkp1s  kp1_m    clk    kp     vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.459f pdej=34n   $ its source-side gate
Nkp2   kp       clk    kp2_m  vdd   pmos_rvt   nfin=1  l=20n  asej=0.459f psej=34n adej=0.675f pdej=77n   $ keeper
Nkp2s  kp2_m    clk    kp2    vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.459f pdej=34n   $ its source-side gate
Nkp3   kp2      clk    kp3_m  vdd   pmos_rvt   nfin=1  l=20n  asej=0.459f psej=34n adej=0.675f pdej=77n   $ keeper
Nkp3s  kp3_m    clk    kp3    vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.459f pdej=34n   $ its source-side gate
Nkp4   kp3      clk    kp4_m  vdd   pmos_rvt   nfin=1  l=20n  asej=0.459f psej=34n adej=0.675f pdej=77n   $ keeper
Nkp4s  kp4_m    clk    kp4    vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.459f pdej=34n   $ its source-side gate
Nkp5   kp4      clk    vdd    vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ ninth device

*---- wire load ----
Cw1   rqb    vss    {0.15f*wfac}
Cw2   m4b    vss    {0.15f*wfac}
Cw3   en_q   vss    {0.15f*wfac}
Cw4   en_qb  vss    {0.15f*wfac}
Cw5   m4_q   vss    {0.15f*wfac}
Cw6   m4_qb  vss    {0.15f*wfac}
Cw7   rsq    vss    {0.15f*wfac}
Cw8   rsqb   vss    {0.15f*wfac}
Cw9   se26   vss    {0.15f*wfac}
Cw10  g1     vss    {0.15f*wfac}
Cw11  xb     vss    {0.15f*wfac}
Cw12  kn     vss    {0.15f*wfac}
Cw13  kp     vss    {0.15f*wfac}
Cw24  kn2    vss    {0.15f*wfac}
Cw25  kp2    vss    {0.15f*wfac}
Cw26  kp3    vss    {0.15f*wfac}
Cw27  kp4    vss    {0.15f*wfac}
* dummy flop outputs
Cw14  nc1    vss    {0.15f*wfac}
Cw15  ncb1   vss    {0.15f*wfac}
Cw16  nc2    vss    {0.15f*wfac}
Cw17  ncb2   vss    {0.15f*wfac}
Cw18  nc3    vss    {0.15f*wfac}
Cw19  ncb3   vss    {0.15f*wfac}
Cw20  nc5    vss    {0.15f*wfac}
Cw21  ncb5   vss    {0.15f*wfac}
Cw22  nc6    vss    {0.15f*wfac}
Cw23  ncb6   vss    {0.15f*wfac}
.ends combiner
