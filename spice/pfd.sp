* pfd.sp  TSPC three-state phase-frequency detector
*==============================================================================
* At zero phase error up and dn overlap by 28.5-47.2 ps over the corners, past the pump
* switches' turn-on, so the transfer has no dead zone. rst = 1 holds up and dn low.
* The TSPC stages are lvt because their dynamic nodes hold for up to half a 600 MHz period
* and slvt leaks about 10x more. The static gates are slvt, whose delay spreads least over the
* corners (the reset width spans about 1.7x, against the 2x of the 25-50 ps window).
* The pass gates on the upb and dnb paths (one fin, two-gate stacks) are sized on the pump load, so
* that the net pump charge is zero within 2 ps of phase error at every corner (vc = 0.345 V).
.subckt pfd ref fb rst up upb dn dnb vdd vss

*---- up half: TSPC stages, D tied high ----
Npu1   au       ref    vdd    vdd   pmos_lvt   nfin=2  l=20n  asej=1.35f psej=104n adej=0.918f pdej=34n   $ precharge xu while ref low
Npu2   xu       rsti   au     vdd   pmos_lvt   nfin=2  l=20n  asej=0.918f psej=34n adej=1.35f pdej=104n   $ precharge off during reset
Nnu1   xu       rsti   vss    vss   nmos_lvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ reset discharge of xu
Npu3   yu       xu     vdd    vdd   pmos_lvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ yu = not up: clears up
Nnu2   yu       ref    bu     vss   nmos_lvt   nfin=2  l=20n  asej=0.918f psej=34n adej=1.35f pdej=104n   $ evaluates on ref high
Nnu3   bu       xu     vss    vss   nmos_lvt   nfin=2  l=20n  asej=1.35f psej=104n adej=0.918f pdej=34n   $ only when armed

*---- dn half, clocked by fb ----
Npd1   ad       fb     vdd    vdd   pmos_lvt   nfin=2  l=20n  asej=1.35f psej=104n adej=0.918f pdej=34n   $ as Npu1
Npd2   xd       rsti   ad     vdd   pmos_lvt   nfin=2  l=20n  asej=0.918f psej=34n adej=1.35f pdej=104n   $ as Npu2
Nnd1   xd       rsti   vss    vss   nmos_lvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ as Nnu1
Npd3   yd       xd     vdd    vdd   pmos_lvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ as Npu3
Nnd2   yd       fb     bd     vss   nmos_lvt   nfin=2  l=20n  asej=0.918f psej=34n adej=1.35f pdej=104n   $ as Nnu2
Nnd3   bd       xd     vss    vss   nmos_lvt   nfin=2  l=20n  asej=1.35f psej=104n adej=0.918f pdej=34n   $ as Nnu3

*---- reset: nor, three delays, nand with rstb ----
Npr1   r1       yu     vdd    vdd   pmos_slvt  nfin=2  l=20n  asej=1.35f psej=104n adej=0.918f pdej=34n   $ NOR pull-up, series pair
Npr2   r0       yd     r1     vdd   pmos_slvt  nfin=2  l=20n  asej=0.918f psej=34n adej=1.35f pdej=104n   $ NOR pull-up, series pair
Nnr1   r0       yu     vss    vss   nmos_slvt  nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ NOR pull-down
Nnr2   r0       yd     vss    vss   nmos_slvt  nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ NOR pull-down
Npr3   r2       r0     vdd    vdd   pmos_slvt  nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ one fin: slow into long gates
Nnr3   r2       r0     vss    vss   nmos_slvt  nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ delay 1
Npr4   r3       r2     pr4_m  vdd   pmos_slvt  nfin=2  l=20n  asej=0.918f psej=34n adej=1.35f pdej=104n   $ long: sets the reset width
Npr4s  pr4_m    r2     vdd    vdd   pmos_slvt  nfin=2  l=20n  asej=1.35f psej=104n adej=0.918f pdej=34n   $ its source-side gate
Nnr4   r3       r2     nr4_m  vss   nmos_slvt  nfin=2  l=20n  asej=0.918f psej=34n adej=1.35f pdej=104n   $ delay 2
Nnr4s  nr4_m    r2     vss    vss   nmos_slvt  nfin=2  l=20n  asej=1.35f psej=104n adej=0.918f pdej=34n   $ its source-side gate
Npr5   r4       r3     vdd    vdd   pmos_slvt  nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ delay 3
Nnr5   r4       r3     vss    vss   nmos_slvt  nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ delay 3
Npr6   rsti     r4     vdd    vdd   pmos_slvt  nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ delayed reset or rst
Npr7   rsti     rstb   vdd    vdd   pmos_slvt  nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ NAND, rst input
Nnr6   rsti     r4     r5     vss   nmos_slvt  nfin=2  l=20n  asej=0.918f psej=34n adej=1.35f pdej=104n   $ NAND pull-down, series pair
Nnr7   r5       rstb   vss    vss   nmos_slvt  nfin=2  l=20n  asej=1.35f psej=104n adej=0.918f pdej=34n   $ NAND pull-down, series pair
Npr8   rstb     rst    vdd    vdd   pmos_slvt  nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ rst inverter
Nnr8   rstb     rst    vss    vss   nmos_slvt  nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ rst inverter

*---- outputs ----
Npo1   nu       yu     vdd    vdd   pmos_slvt  nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ shared by up and upb
Nno1   nu       yu     vss    vss   nmos_slvt  nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ first inverter
Npo2   mu       nu     vdd    vdd   pmos_slvt  nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ up path, second inverter
Nno2   mu       nu     vss    vss   nmos_slvt  nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ up path, second inverter
Npo3   up       mu     vdd    vdd   pmos_slvt  nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ drives two pump gates
Nno3   up       mu     vss    vss   nmos_slvt  nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ up driver
Npo4   pu       vss    po4_m  vdd   pmos_slvt  nfin=1  l=20n  asej=0.459f psej=34n adej=0.675f pdej=77n   $ always-on pass gate, zero net charge
Npo4s  po4_m    vss    nu     vdd   pmos_slvt  nfin=1  l=20n  asej=0.675f psej=77n adej=0.459f pdej=34n   $ its source-side gate
Nno4   pu       vdd    no4_m  vss   nmos_slvt  nfin=1  l=20n  asej=0.459f psej=34n adej=0.675f pdej=77n   $ always-on pass gate
Nno4s  no4_m    vdd    nu     vss   nmos_slvt  nfin=1  l=20n  asej=0.675f psej=77n adej=0.459f pdej=34n   $ its source-side gate
Npo5   upb      pu     vdd    vdd   pmos_slvt  nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ upb driver
Nno5   upb      pu     vss    vss   nmos_slvt  nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ upb driver
Npo6   nd       yd     vdd    vdd   pmos_slvt  nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ as Npo1, dn side
Nno6   nd       yd     vss    vss   nmos_slvt  nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ as Nno1
Npo7   md       nd     vdd    vdd   pmos_slvt  nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ as Npo2
Nno7   md       nd     vss    vss   nmos_slvt  nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ as Nno2
Npo8   dn       md     vdd    vdd   pmos_slvt  nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ dn driver
Nno8   dn       md     vss    vss   nmos_slvt  nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ dn driver
Npo9   pd       vss    po9_m  vdd   pmos_slvt  nfin=1  l=20n  asej=0.459f psej=34n adej=0.675f pdej=77n   $ as Npo4
Npo9s  po9_m    vss    nd     vdd   pmos_slvt  nfin=1  l=20n  asej=0.675f psej=77n adej=0.459f pdej=34n   $ its source-side gate
Nno9   pd       vdd    no9_m  vss   nmos_slvt  nfin=1  l=20n  asej=0.459f psej=34n adej=0.675f pdej=77n   $ as Nno4
Nno9s  no9_m    vdd    nd     vss   nmos_slvt  nfin=1  l=20n  asej=0.675f psej=77n adej=0.459f pdej=34n   $ its source-side gate
Npo10  dnb      pd     vdd    vdd   pmos_slvt  nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ dnb driver
Nno10  dnb      pd     vss    vss   nmos_slvt  nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ dnb driver

*---- wire load ----
Cw1    au    vss   {0.15f*wfac}
Cw2    xu    vss   {0.15f*wfac}
Cw3    yu    vss   {0.15f*wfac}
Cw4    bu    vss   {0.15f*wfac}
Cw5    ad    vss   {0.15f*wfac}
Cw6    xd    vss   {0.15f*wfac}
Cw7    yd    vss   {0.15f*wfac}
Cw8    bd    vss   {0.15f*wfac}
Cw9    r0    vss   {0.15f*wfac}
Cw10   r1    vss   {0.15f*wfac}
Cw11   r2    vss   {0.15f*wfac}
Cw12   r3    vss   {0.15f*wfac}
Cw13   r4    vss   {0.15f*wfac}
Cw14   r5    vss   {0.15f*wfac}
Cw15   rsti  vss   {0.15f*wfac}
Cw16   rstb  vss   {0.15f*wfac}
Cw17   nu    vss   {0.15f*wfac}
Cw18   mu    vss   {0.15f*wfac}
Cw19   pu    vss   {0.15f*wfac}
Cw20   nd    vss   {0.15f*wfac}
Cw21   md    vss   {0.15f*wfac}
Cw22   pd    vss   {0.15f*wfac}
.ends pfd
