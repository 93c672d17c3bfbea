* dstage.sp  Current-starved differential delay stage
*==============================================================================
* Switches are lvt with 4 fins. A weaker switch turns on late on a slow edge and adds delay
* that does not scale with 1/Iline.
* Each output carries an ideal 2.5 fF tap capacitor, about 2.5x the device and wire load of a
* tap in the line, so that the delay is set by ideal C and the current.
.subckt dstage in inb vbn vbp out outb vdd vss

*---- out half ----
Npo    po    vbp   vdd  vdd  pmos_rvt  nfin=2  l=42n  m=4   $ v2i unit, 1:1, long L for flicker
Npso   out   inb   po   vdd  pmos_lvt  nfin=4  l=21n        $ fast switch
Nnso   out   inb   no   vss  nmos_lvt  nfin=4  l=21n        $ fast switch
Nno    no    vbn   vss  vss  nmos_rvt  nfin=2  l=42n  m=4   $ v2i unit, 1:1, long L for flicker

*---- outb half ----
Npob   pob   vbp   vdd  vdd  pmos_rvt  nfin=2  l=42n  m=4   $ starving pmos, as Npo
Npsob  outb  in    pob  vdd  pmos_lvt  nfin=4  l=21n        $ switch, as Npso
Nnsob  outb  in    nob  vss  nmos_lvt  nfin=4  l=21n        $ switch, as Nnso
Nnob   nob   vbn   vss  vss  nmos_rvt  nfin=2  l=42n  m=4   $ starving nmos, as Nno

*---- coupling pair, starved at Iline/2 ----
Npc    pc    vbp   vdd  vdd  pmos_rvt  nfin=2  l=42n  m=2   $ half current: cannot stall an edge
Npsc   out   outb  pc   vdd  pmos_rvt  nfin=1  l=21n        $ one fin: least tap load
Nnsc   out   outb  nc   vss  nmos_rvt  nfin=1  l=21n        $ one fin: least tap load
Nnc    nc    vbn   vss  vss  nmos_rvt  nfin=2  l=42n  m=2   $ half current
Npcb   pcb   vbp   vdd  vdd  pmos_rvt  nfin=2  l=42n  m=2   $ as Npc
Npscb  outb  out   pcb  vdd  pmos_rvt  nfin=1  l=21n        $ as Npsc
Nnscb  outb  out   ncb  vss  nmos_rvt  nfin=1  l=21n        $ as Nnsc
Nncb   ncb   vbn   vss  vss  nmos_rvt  nfin=2  l=42n  m=2   $ as Nnc

*---- tap load ----
Cto    out   vss   {2.5f*cfac}                              $ sets delay, 2.5x parasitics
Ctob   outb  vss   {2.5f*cfac}                              $ as Cto

*---- wire load ----
Cw1    po    vss   {0.15f*wfac}
Cw2    no    vss   {0.15f*wfac}
Cw3    pob   vss   {0.15f*wfac}
Cw4    nob   vss   {0.15f*wfac}
Cw5    pc    vss   {0.15f*wfac}
Cw6    nc    vss   {0.15f*wfac}
Cw7    pcb   vss   {0.15f*wfac}
Cw8    ncb   vss   {0.15f*wfac}
.ends dstage
