* div4: TSPC divide-by-four of the reference for the logic clock (q = ck/4).
* A two-bit Johnson counter of two TSPC positive-edge flops, both on ck (so no node is held for
* more than half a period of ck, which matters at 250 MHz and 125 C). Each TSPC flop gives
* the complement of its input at its last stage, so x' = y (through yi = not y) and y' = not x:
* 00 -> 01 -> 11 -> 10 -> 00. Every one of the four states lies on that cycle, so the counter
* starts from any power-up state; its dynamic nodes are rewritten within one ck period.
.subckt div4 ck q vdd vss
* flop A: d = yi, x = not yi at each ck rise
Na1 a1 yi vdd vdd pmos_rvt nfin=1 l=21n    $ stage 1 (p latch, open while ck low)
Na2 an ck a1 vdd pmos_rvt nfin=1 l=21n     $ ck gate
Na3 an yi vss vss nmos_rvt nfin=1 l=21n    $ stage 1 pull-down
Na4 ab ck vdd vdd pmos_rvt nfin=1 l=21n    $ stage 2 precharge while ck low
Na5 ab an a2 vss nmos_rvt nfin=2 l=21n     $ stage 2 evaluate, 2 fins: fast at 2.5 GHz, ss
Na6 a2 ck vss vss nmos_rvt nfin=2 l=21n    $ ck foot
Na7 x ab vdd vdd pmos_rvt nfin=1 l=21n     $ stage 3 (n latch, open while ck high)
Na8 x ck a3 vss nmos_rvt nfin=1 l=21n      $ ck gate
Na9 a3 ab vss vss nmos_rvt nfin=1 l=21n    $ stage 3 pull-down
* flop B: d = x, y = not x at each ck rise
Nb1 b1 x vdd vdd pmos_rvt nfin=1 l=21n     $ stage 1
Nb2 bn ck b1 vdd pmos_rvt nfin=1 l=21n     $ ck gate
Nb3 bn x vss vss nmos_rvt nfin=1 l=21n     $ stage 1 pull-down
Nb4 bb ck vdd vdd pmos_rvt nfin=1 l=21n    $ stage 2 precharge
Nb5 bb bn b2 vss nmos_rvt nfin=2 l=21n     $ stage 2 evaluate
Nb6 b2 ck vss vss nmos_rvt nfin=2 l=21n    $ ck foot
Nb7 y bb vdd vdd pmos_rvt nfin=1 l=21n     $ stage 3
Nb8 y ck b3 vss nmos_rvt nfin=1 l=21n      $ ck gate
Nb9 b3 bb vss vss nmos_rvt nfin=1 l=21n    $ stage 3 pull-down
Ni1 yi y vss vss nmos_rvt nfin=1 l=21n     $ yi = not y: makes the count four long
Ni2 yi y vdd vdd pmos_rvt nfin=1 l=21n     $ static
Nq1 xb x vss vss nmos_rvt nfin=1 l=21n     $ output buffer, 1 fin: light load on x
Nq2 xb x vdd vdd pmos_rvt nfin=1 l=21n     $ output buffer
Nq3 q xb vss vss nmos_rvt nfin=2 l=21n     $ q drives the logic's clock input and its wire
Nq4 q xb vdd vdd pmos_rvt nfin=2 l=21n     $ output buffer
Cw1 a1 vss {0.15f*wfac}
Cw2 an vss {0.15f*wfac}
Cw3 ab vss {0.15f*wfac}
Cw4 a2 vss {0.15f*wfac}
Cw5 a3 vss {0.15f*wfac}
Cw6 x vss {0.15f*wfac}
Cw7 b1 vss {0.15f*wfac}
Cw8 bn vss {0.15f*wfac}
Cw9 bb vss {0.15f*wfac}
Cw10 b2 vss {0.15f*wfac}
Cw11 b3 vss {0.15f*wfac}
Cw12 y vss {0.15f*wfac}
Cw13 yi vss {0.15f*wfac}
Cw14 xb vss {0.15f*wfac}
.ends div4
