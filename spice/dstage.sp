* dstage: one differential current-starved stage of the delay line (newbandmultiplier).
* out = starved inverter of inb, outb = starved inverter of in: out rises when in rises.
* Each half draws Iline through one starving pmos (vbp) and one starving nmos (vbn), each made
* exactly as v2i's diode-connected devices (1:1 mirror). The two halves are held complementary by
* a cross-coupled pair that is itself starved, at Iline/2 (m=2 of the same unit device), so that it
* scales with Iline instead of fighting it: the stage delay stays close to Ctap Vsw / Iline.
* Each output carries an ideal tap capacitor of 2.5 fF, about 2.5x the device and wire load on a
* tap in the line (own drains, next stage, coupling pair, one tap buffer, 0.15 fF wire: about
* 1.0 fF at tt, from the growth of the line delay between 2 and 3 fF of tap C), so that the delay
* is set by ideal C and current.
* Switches are lvt with 4 fins: a slow input edge turns a weak switch on late and the current
* through it lags Iline, a delay that does not scale with 1/Iline. At ss_hot, D(14 uA)/D(20 uA)
* was 1.26 with rvt 2-fin switches, 1.38 with rvt 6 fins, 1.39 with lvt 4 fins (2 fF taps; 1.43
* for 1/Iline); with the 2.5 fF taps below it is 1.39.
.subckt dstage in inb vbn vbp out outb vdd vss
* out half, switched by inb
Npo po vbp vdd vdd pmos_rvt nfin=2 l=42n m=4    $ starving pmos: v2i's unit, 1:1 mirror; 2x min length for flicker
Npso out inb po vdd pmos_lvt nfin=4 l=21n       $ switch: lvt, 4 fins (see above); min length for speed
Nnso out inb no vss nmos_lvt nfin=4 l=21n       $ switch: as the pmos switch, symmetric load on inb
Nno no vbn vss vss nmos_rvt nfin=2 l=42n m=4    $ starving nmos: v2i's unit, 1:1 mirror; 2x min length for flicker
* outb half, switched by in (identical to the out half)
Npob pob vbp vdd vdd pmos_rvt nfin=2 l=42n m=4  $ starving pmos, as Npo
Npsob outb in pob vdd pmos_lvt nfin=4 l=21n     $ switch, as Npso
Nnsob outb in nob vss nmos_lvt nfin=4 l=21n     $ switch, as Nnso
Nnob nob vbn vss vss nmos_rvt nfin=2 l=42n m=4  $ starving nmos, as Nno
* coupling: two starved inverters, outb -> out and out -> outb, each at Iline/2
Npc pc vbp vdd vdd pmos_rvt nfin=2 l=42n m=2    $ coupling source: half the stage current, weak enough not to stall an edge
Npsc out outb pc vdd pmos_rvt nfin=1 l=21n      $ coupling switch: one fin, least load on the taps
Nnsc out outb nc vss nmos_rvt nfin=1 l=21n      $ coupling switch: one fin, least load on the taps
Nnc nc vbn vss vss nmos_rvt nfin=2 l=42n m=2    $ coupling sink: half the stage current
Npcb pcb vbp vdd vdd pmos_rvt nfin=2 l=42n m=2  $ as Npc
Npscb outb out pcb vdd pmos_rvt nfin=1 l=21n    $ as Npsc
Nnscb outb out ncb vss nmos_rvt nfin=1 l=21n    $ as Nnsc
Nncb ncb vbn vss vss nmos_rvt nfin=2 l=42n m=2  $ as Nnc
* tap capacitors (ideal), equal on both outputs
Cto out vss {2.5f*cfac}
Ctob outb vss {2.5f*cfac}
* wire load on the internal nets
Cw1 po vss {0.15f*wfac}
Cw2 no vss {0.15f*wfac}
Cw3 pob vss {0.15f*wfac}
Cw4 nob vss {0.15f*wfac}
Cw5 pc vss {0.15f*wfac}
Cw6 nc vss {0.15f*wfac}
Cw7 pcb vss {0.15f*wfac}
Cw8 ncb vss {0.15f*wfac}
.ends dstage
