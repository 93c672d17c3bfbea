* bias.sp  Beta-multiplier bias current reference
*==============================================================================
.subckt bias ibn vdd vss

*---- core ----
Nn1    ibn  ibn  vss  vss  nmos_rvt  nfin=2  l=42n        $ reference for ibn, long for matching
Nn2    ibp  ibn  ns   vss  nmos_rvt  nfin=2  l=42n  m=4   $ 4x N1: ln(4) sets I Rb
Rb     ns   vss  {12k*rfac}                               $ I Rb = dVgs: about 5 uA
Np1    ibp  ibp  vdd  vdd  pmos_rvt  nfin=2  l=42n        $ mirror 1:1, reference for ibp
Np2    ibn  ibp  vdd  vdd  pmos_rvt  nfin=2  l=42n        $ mirror 1:1

*---- start-up ----
* The start-up diode sees the whole supply while the core is off and about 0.1 V once it
* runs. Its leakage then moves the running current by under 0.05 %.
Nsu    ibp  ibp  ibn  vss  nmos_rvt  nfin=2  l=21n        $ one minimum diode

*---- wire load ----
Cwns   ns   vss  {0.15f*wfac}
Cwibp  ibp  vss  {0.15f*wfac}
.ends bias
