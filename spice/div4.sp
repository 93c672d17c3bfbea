* div4.sp  TSPC divide-by-four of the reference
*==============================================================================
* The two flops form a Johnson counter on ck (00, 01, 11, 10). Every one of the four states
* lies on that cycle, so the counter starts from any power-up state. Both flops run on ck,
* so no dynamic node is held for more than half a period (250 MHz, 125 C).
.subckt div4 ck q vdd vss

*---- flop A: x = not yi ----
Na1    a1       yi     vdd    vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.459f pdej=34n   $ stage 1, p latch
Na2    an       ck     a1     vdd   pmos_rvt   nfin=1  l=20n  asej=0.459f psej=34n adej=0.675f pdej=77n   $ ck gate
Na3    an       yi     vss    vss   nmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ stage 1 pull-down
Na4    ab       ck     vdd    vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ stage 2 precharge while ck low
Na5    ab       an     a2     vss   nmos_rvt   nfin=2  l=20n  asej=0.918f psej=34n adej=1.35f pdej=104n   $ 2 fins: 2.5 GHz at ss
Na6    a2       ck     vss    vss   nmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=0.918f pdej=34n   $ ck foot
Na7    x        ab     vdd    vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ stage 3 (n latch, open while ck high)
Na8    x        ck     a3     vss   nmos_rvt   nfin=1  l=20n  asej=0.459f psej=34n adej=0.675f pdej=77n   $ ck gate
Na9    a3       ab     vss    vss   nmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.459f pdej=34n   $ stage 3 pull-down

*---- flop B: y = not x ----
Nb1    b1       x      vdd    vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.459f pdej=34n   $ stage 1, p latch
Nb2    bn       ck     b1     vdd   pmos_rvt   nfin=1  l=20n  asej=0.459f psej=34n adej=0.675f pdej=77n   $ ck gate
Nb3    bn       x      vss    vss   nmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ stage 1 pull-down
Nb4    bb       ck     vdd    vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ stage 2 precharge
Nb5    bb       bn     b2     vss   nmos_rvt   nfin=2  l=20n  asej=0.918f psej=34n adej=1.35f pdej=104n   $ stage 2 evaluate
Nb6    b2       ck     vss    vss   nmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=0.918f pdej=34n   $ ck foot
Nb7    y        bb     vdd    vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ stage 3
Nb8    y        ck     b3     vss   nmos_rvt   nfin=1  l=20n  asej=0.459f psej=34n adej=0.675f pdej=77n   $ ck gate
Nb9    b3       bb     vss    vss   nmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.459f pdej=34n   $ stage 3 pull-down

*---- count of four, output ----
Ni1    yi       y      vss    vss   nmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ yi = not y: count of four
Ni2    yi       y      vdd    vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ static
Nq1    xb       x      vss    vss   nmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ 1 fin: light load on x
Nq2    xb       x      vdd    vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ output buffer
Nq3    q        xb     vss    vss   nmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ drives the logic clock
Nq4    q        xb     vdd    vdd   pmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ output buffer

*---- wire load ----
Cw1   a1  vss  {0.15f*wfac}
Cw2   an  vss  {0.15f*wfac}
Cw3   ab  vss  {0.15f*wfac}
Cw4   a2  vss  {0.15f*wfac}
Cw5   a3  vss  {0.15f*wfac}
Cw6   x   vss  {0.15f*wfac}
Cw7   b1  vss  {0.15f*wfac}
Cw8   bn  vss  {0.15f*wfac}
Cw9   bb  vss  {0.15f*wfac}
Cw10  b2  vss  {0.15f*wfac}
Cw11  b3  vss  {0.15f*wfac}
Cw12  y   vss  {0.15f*wfac}
Cw13  yi  vss  {0.15f*wfac}
Cw14  xb  vss  {0.15f*wfac}
.ends div4
