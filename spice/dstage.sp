* dstage.sp  Current-starved differential delay stage
*==============================================================================
* Switches are lvt with 4 fins. A weaker switch turns on late on a slow edge and adds delay
* that does not scale with 1/Iline.
* Each output carries an ideal 2.5 fF tap capacitor, about 2.5x the device and wire load of a
* tap in the line, so that the delay is set by ideal C and the current.
.subckt dstage in inb vbn vbp out outb vdd vss

*---- out half ----
Npo    po       vbp    po_m   vdd   pmos_rvt   nfin=2  l=20n  m=4  asej=0.918f psej=34n adej=1.026f pdej=51.5n   $ v2i unit, 1:1, two-gate stack for flicker
Npos   po_m     vbp    vdd    vdd   pmos_rvt   nfin=2  l=20n  m=4  asej=1.026f psej=51.5n adej=0.918f pdej=34n   $ its source-side gate
Npso   out      inb    po     vdd   pmos_lvt   nfin=4  l=20n  asej=2.7f psej=158n adej=2.7f pdej=158n   $ fast switch
Nnso   out      inb    no     vss   nmos_lvt   nfin=4  l=20n  asej=2.7f psej=158n adej=2.7f pdej=158n   $ fast switch
Nno    no       vbn    no_m   vss   nmos_rvt   nfin=2  l=20n  m=4  asej=0.918f psej=34n adej=1.026f pdej=51.5n   $ v2i unit, 1:1, two-gate stack for flicker
Nnos   no_m     vbn    vss    vss   nmos_rvt   nfin=2  l=20n  m=4  asej=1.026f psej=51.5n adej=0.918f pdej=34n   $ its source-side gate

*---- outb half ----
Npob   pob      vbp    pob_m  vdd   pmos_rvt   nfin=2  l=20n  m=4  asej=0.918f psej=34n adej=1.026f pdej=51.5n   $ starving pmos, as Npo
Npobs  pob_m    vbp    vdd    vdd   pmos_rvt   nfin=2  l=20n  m=4  asej=1.026f psej=51.5n adej=0.918f pdej=34n   $ its source-side gate
Npsob  outb     in     pob    vdd   pmos_lvt   nfin=4  l=20n  asej=2.7f psej=158n adej=2.7f pdej=158n   $ switch, as Npso
Nnsob  outb     in     nob    vss   nmos_lvt   nfin=4  l=20n  asej=2.7f psej=158n adej=2.7f pdej=158n   $ switch, as Nnso
Nnob   nob      vbn    nob_m  vss   nmos_rvt   nfin=2  l=20n  m=4  asej=0.918f psej=34n adej=1.026f pdej=51.5n   $ starving nmos, as Nno
Nnobs  nob_m    vbn    vss    vss   nmos_rvt   nfin=2  l=20n  m=4  asej=1.026f psej=51.5n adej=0.918f pdej=34n   $ its source-side gate

*---- coupling pair, starved at Iline/2 ----
Npc    pc       vbp    pc_m   vdd   pmos_rvt   nfin=2  l=20n  m=2  asej=0.918f psej=34n adej=1.134f pdej=69n   $ half current: cannot stall an edge
Npcs   pc_m     vbp    vdd    vdd   pmos_rvt   nfin=2  l=20n  m=2  asej=1.134f psej=69n adej=0.918f pdej=34n   $ its source-side gate
Npsc   out      outb   pc     vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ one fin: least tap load
Nnsc   out      outb   nc     vss   nmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ one fin: least tap load
Nnc    nc       vbn    nc_m   vss   nmos_rvt   nfin=2  l=20n  m=2  asej=0.918f psej=34n adej=1.134f pdej=69n   $ half current
Nncs   nc_m     vbn    vss    vss   nmos_rvt   nfin=2  l=20n  m=2  asej=1.134f psej=69n adej=0.918f pdej=34n   $ its source-side gate
Npcb   pcb      vbp    pcb_m  vdd   pmos_rvt   nfin=2  l=20n  m=2  asej=0.918f psej=34n adej=1.134f pdej=69n   $ as Npc
Npcbs  pcb_m    vbp    vdd    vdd   pmos_rvt   nfin=2  l=20n  m=2  asej=1.134f psej=69n adej=0.918f pdej=34n   $ its source-side gate
Npscb  outb     out    pcb    vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ as Npsc
Nnscb  outb     out    ncb    vss   nmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ as Nnsc
Nncb   ncb      vbn    ncb_m  vss   nmos_rvt   nfin=2  l=20n  m=2  asej=0.918f psej=34n adej=1.134f pdej=69n   $ as Nnc
Nncbs  ncb_m    vbn    vss    vss   nmos_rvt   nfin=2  l=20n  m=2  asej=1.134f psej=69n adej=0.918f pdej=34n   $ its source-side gate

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
