* combiner: pulsed set-reset edge combiner on rising taps only (the reference's duty never
* reaches clk). Each tap tb0..tb7 drives one pulse generator (an active-high pulse p and its
* complement pn, 3 long inverters wide) and one flop clock input (real or dummy), so that the
* taps are loaded alike. The output node xb (clk inverted) is pulled down by
* a set stack (nmos, pulse p in series with a static enable) and pulled up by a reset stack
* (pmos, pulse pn in series with a static enable); a weak keeper holds it between pulses.
*   x4 (m4 = 1): set t0 t2 t4 t6, reset t1 t3 t5 t7.   x2 (m4 = 0): set t0 t4, reset t2 t6.
* Every tap carries both stacks (unused ones have their enable tied off), so every pulse node
* sees the same load. Set pulses are gated by en retimed on tb7; the mode is retimed on tb0; the
* PFD reset rst is set by rq at once and released at the first tb4 rise after rq falls.
* Mode and enable flops are cleared by rq: while the PFD is held in reset, en is off and mode x4.
.subckt combiner tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 m4 en rq clk rst vdd vss

* Pulse generator: pn = nand(tb, tb delayed and inverted), p = not pn. The width is the delay
* of the three inverters, long devices (l=42n) so that it stays within 20-60 ps at every corner.
.subckt cmb_pulse tb pn p vdd vss
Nd1n d1 tb vss vss nmos_rvt nfin=1 l=42n   $ delay chain, smallest width: light tap load
Nd1p d1 tb vdd vdd pmos_rvt nfin=1 l=42n   $ long: sets the pulse width
Nd2n d2 d1 vss vss nmos_rvt nfin=1 l=42n   $ delay chain
Nd2p d2 d1 vdd vdd pmos_rvt nfin=1 l=42n   $ delay chain
Nd3n c d2 vss vss nmos_rvt nfin=1 l=42n    $ delay chain, c = tb delayed and inverted
Nd3p c d2 vdd vdd pmos_rvt nfin=1 l=42n    $ delay chain
Nan1 pn tb m vss nmos_rvt nfin=2 l=21n     $ nand: series pair 2 fins, sharp falling pn
Nan2 m c vss vss nmos_rvt nfin=2 l=21n     $ nand: c near the rail (it arrives first)
Nap1 pn tb vdd vdd pmos_rvt nfin=1 l=21n   $ nand pull-up: ends the pulse, 1 fin suffices
Nap2 pn c vdd vdd pmos_rvt nfin=1 l=21n    $ nand pull-up
Nin p pn vss vss nmos_rvt nfin=2 l=21n     $ p = not pn, drives one set-stack gate
Nip p pn vdd vdd pmos_rvt nfin=2 l=21n     $ 2 fins: fast rising p (the set edge)
Cw1 d1 vss {0.15f*wfac}
Cw2 d2 vss {0.15f*wfac}
Cw3 c vss {0.15f*wfac}
Cw4 m vss {0.15f*wfac}
.ends cmb_pulse

* TSPC positive-edge flop with synchronous-release clear. qb = not d after each ck rise;
* clr = 1 pulls b low (qb = 1, q = 0 at once) and blocks the precharge, so that after clr
* falls the outputs change only at the next ck rise. Four gates on ck, one fin each.
.subckt cmb_ff d ck clr q qb vdd vss
Nf1 n1 d vdd vdd pmos_rvt nfin=1 l=21n     $ stage 1 (p latch, open while ck low): a = not d
Nf2 a ck n1 vdd pmos_rvt nfin=1 l=21n      $ ck gate 1
Nf3 a d vss vss nmos_rvt nfin=1 l=21n      $ stage 1 pull-down
Nf4 n2 clr vdd vdd pmos_rvt nfin=1 l=21n   $ clear blocks the precharge of b
Nf5 b ck n2 vdd pmos_rvt nfin=1 l=21n      $ ck gate 2: precharge b while ck low
Nf6 b a n3 vss nmos_rvt nfin=2 l=21n       $ stage 2 evaluate: 2 fins, b falls before qb can dip
Nf7 n3 ck vss vss nmos_rvt nfin=2 l=21n    $ ck gate 3: evaluate foot
Nf8 b clr vss vss nmos_rvt nfin=1 l=21n    $ clear: b low, hence qb high
Nf9 qb b vdd vdd pmos_rvt nfin=1 l=21n     $ stage 3 (n latch, open while ck high): qb = not b
Nf10 qb ck n4 vss nmos_rvt nfin=1 l=21n    $ ck gate 4
Nf11 n4 b vss vss nmos_rvt nfin=1 l=21n    $ stage 3 pull-down, 1 fin: small dip of qb at ck rise
Nf12 q qb vss vss nmos_rvt nfin=1 l=21n    $ output inverter
Nf13 q qb vdd vdd pmos_rvt nfin=1 l=21n    $ output inverter
Cw1 n1 vss {0.15f*wfac}
Cw2 a vss {0.15f*wfac}
Cw3 n2 vss {0.15f*wfac}
Cw4 b vss {0.15f*wfac}
Cw5 n3 vss {0.15f*wfac}
Cw6 n4 vss {0.15f*wfac}
.ends cmb_ff

* One tap slice: its pulse generator, a set stack and a reset stack on xb. se: set enable
* (nmos gate, high = enabled); rn: reset enable (pmos gate, low = enabled).
.subckt cmb_slice tb se rn xb vdd vss
Xp tb pn p vdd vss cmb_pulse
Nsp xb p s vss nmos_rvt nfin=2 l=21n       $ set: pulse device at xb (late input at the output)
Nse s se vss vss nmos_rvt nfin=2 l=21n     $ set: static enable at the rail, same width as the pair
Nrp xb pn r vdd pmos_rvt nfin=2 l=21n      $ reset: pulse device at xb; 2 fins (3 tried) put the
*                                           falling clk edge within 1 ps of the rising one at tt
Nre r rn vdd vdd pmos_rvt nfin=3 l=21n     $ reset: static enable at the rail, 3 fins: keeps the
*                                           stack strong enough to overdrive the keeper
Cw1 pn vss {0.15f*wfac}
Cw2 p vss {0.15f*wfac}
Cw3 s vss {0.15f*wfac}
Cw4 r vss {0.15f*wfac}
.ends cmb_slice

* Retimed controls. en_q: en on tb7; m4_q, m4_qb: mode on tb0; rst: rq released on tb4.
Nrqn rqb rq vss vss nmos_rvt nfin=1 l=21n  $ rq inverted: d of the rst flop
Nrqp rqb rq vdd vdd pmos_rvt nfin=1 l=21n  $ static
Nm4n m4b m4 vss vss nmos_rvt nfin=1 l=21n  $ mode inverted: the mode flop's q is m4_qb
Nm4p m4b m4 vdd vdd pmos_rvt nfin=1 l=21n  $ static
Xfen en tb7 rq en_q en_qb vdd vss cmb_ff     $ enable, cleared to off
Xfmd m4b tb0 rq m4_qb m4_q vdd vss cmb_ff    $ mode, cleared to x4 (m4_q = 1)
Xfrs rqb tb4 rq rsq rsqb vdd vss cmb_ff      $ PFD reset release, set to 1 by rq
Xfd1 vss tb1 vss nc1 ncb1 vdd vss cmb_ff     $ dummy flop: tap load
Xfd2 vss tb2 vss nc2 ncb2 vdd vss cmb_ff     $ dummy flop
Xfd3 vss tb3 vss nc3 ncb3 vdd vss cmb_ff     $ dummy flop
Xfd5 vss tb5 vss nc5 ncb5 vdd vss cmb_ff     $ dummy flop
Xfd6 vss tb6 vss nc6 ncb6 vdd vss cmb_ff     $ dummy flop
Nrsn rst rsq vss vss nmos_rvt nfin=2 l=21n $ rst = not q of the release flop: drives the PFD
Nrsp rst rsq vdd vdd pmos_rvt nfin=2 l=21n $ and its 1 fF wire
* set enable of t2 and t6 (x4 only): en_q and m4_q = nor(en_qb, m4_qb)
Ngn1 se26 en_qb vss vss nmos_rvt nfin=1 l=21n  $ static gate
Ngn2 se26 m4_qb vss vss nmos_rvt nfin=1 l=21n  $ static gate
Ngp1 g1 en_qb vdd vdd pmos_rvt nfin=1 l=21n    $ static gate
Ngp2 se26 m4_qb g1 vdd pmos_rvt nfin=1 l=21n   $ static gate

* Tap slices: (tap, set enable, reset enable)
Xs0 tb0 en_q vdd xb vdd vss cmb_slice      $ t0: set in both modes; reset stack off
Xs1 tb1 vss m4_qb xb vdd vss cmb_slice     $ t1: reset in x4
Xs2 tb2 se26 m4_q xb vdd vss cmb_slice     $ t2: set in x4, reset in x2
Xs3 tb3 vss m4_qb xb vdd vss cmb_slice     $ t3: reset in x4
Xs4 tb4 en_q vdd xb vdd vss cmb_slice      $ t4: set in both modes
Xs5 tb5 vss m4_qb xb vdd vss cmb_slice     $ t5: reset in x4
Xs6 tb6 se26 m4_q xb vdd vss cmb_slice     $ t6: set in x4, reset in x2
Xs7 tb7 vss m4_qb xb vdd vss cmb_slice     $ t7: reset in x4

* Output: clk = not xb; a weak keeper from clk holds xb between pulses.
Non clk xb vss vss nmos_rvt nfin=3 l=21n   $ output: drives outbuf's input and the wire
Nop clk xb vdd vdd pmos_rvt nfin=3 l=21n   $ output
Nkn1 xb clk kn vss nmos_rvt nfin=1 l=42n  $ keeper: two long devices in series, weak
Nkn2 kn clk vss vss nmos_rvt nfin=1 l=42n  $ beside a 2-fin stack, strong beside leakage
Nkp1 xb clk kp vdd pmos_rvt nfin=1 l=42n  $ keeper
Nkp2 kp clk vdd vdd pmos_rvt nfin=1 l=42n  $ keeper
Cw1 rqb vss {0.15f*wfac}
Cw2 m4b vss {0.15f*wfac}
Cw3 en_q vss {0.15f*wfac}
Cw4 en_qb vss {0.15f*wfac}
Cw5 m4_q vss {0.15f*wfac}
Cw6 m4_qb vss {0.15f*wfac}
Cw7 rsq vss {0.15f*wfac}
Cw8 rsqb vss {0.15f*wfac}
Cw9 se26 vss {0.15f*wfac}
Cw10 g1 vss {0.15f*wfac}
Cw11 xb vss {0.15f*wfac}
Cw12 kn vss {0.15f*wfac}
Cw13 kp vss {0.15f*wfac}
* dummy flops' outputs, local nets as the rest
Cw14 nc1 vss {0.15f*wfac}
Cw15 ncb1 vss {0.15f*wfac}
Cw16 nc2 vss {0.15f*wfac}
Cw17 ncb2 vss {0.15f*wfac}
Cw18 nc3 vss {0.15f*wfac}
Cw19 ncb3 vss {0.15f*wfac}
Cw20 nc5 vss {0.15f*wfac}
Cw21 ncb5 vss {0.15f*wfac}
Cw22 nc6 vss {0.15f*wfac}
Cw23 ncb6 vss {0.15f*wfac}
.ends combiner
