* bias.sp  Beta-multiplier bias current reference
*==============================================================================
.subckt bias ibn vdd vss

*---- core ----
Nn1    ibn      ibn    n1_m   vss   nmos_rvt   nfin=2  l=20n  asej=0.918f psej=34n adej=1.35f pdej=104n   $ reference for ibn, long for matching
Nn1s   n1_m     ibn    vss    vss   nmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=0.918f pdej=34n   $ its source-side gate
Nn2    ibp      ibn    n2_m   vss   nmos_rvt   nfin=2  l=20n  m=4  asej=0.918f psej=34n adej=1.026f pdej=51.5n   $ 4x N1: ln(4) sets I Rb
Nn2s   n2_m     ibn    ns     vss   nmos_rvt   nfin=2  l=20n  m=4  asej=1.026f psej=51.5n adej=0.918f pdej=34n   $ its source-side gate
Rb     ns   vss  {12k*rfac}                               $ I Rb = dVgs: about 5 uA
Np1    ibp      ibp    p1_m   vdd   pmos_rvt   nfin=2  l=20n  asej=0.918f psej=34n adej=1.35f pdej=104n   $ mirror 1:1, reference for ibp
Np1s   p1_m     ibp    vdd    vdd   pmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=0.918f pdej=34n   $ its source-side gate
Np2    ibn      ibp    p2_m   vdd   pmos_rvt   nfin=2  l=20n  asej=0.918f psej=34n adej=1.35f pdej=104n   $ mirror 1:1
Np2s   p2_m     ibp    vdd    vdd   pmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=0.918f pdej=34n   $ its source-side gate

*---- start-up ----
* The start-up diode sees the whole supply less a pmos threshold while the core is off and
* about 0.1 V once it runs. Its leakage then moves the running current by under 0.3 %.
Nsu    ibp      ibp    ibn    vss   nmos_lvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ lvt: rvt took 17 ns to start at ss_cold

*---- wire load ----
Cwns   ns   vss  {0.15f*wfac}
Cwibp  ibp  vss  {0.15f*wfac}
.ends bias
