* bias: beta multiplier with a start-up branch that turns off once running.
* N1 (diode, m=1) and N2 (m=4, source resistor Rb) carry equal currents set by the pmos mirror
* P1:P2; Vgs(N1) - Vgs(N2) = I Rb fixes I at about 5 uA. ibn is the gate of N1 and ibp, the gate
* of P1 (internal: only the nmos gate leaves the block, since only v2i takes a bias): the gate
* voltage of an nmos_rvt nfin=2 l=42n device carrying that current.
* Start-up: one diode-connected nmos from ibp to ibn. With the core off (ibp at vdd, ibn at 0)
* it sees the whole supply and pushes current into N1 and out of P1; once running it sees
* vdd - Vsg(P1) - Vgs(N1), about 0.1 V, and its leakage moves the running current by under
* 0.05 % at every corner. Two diodes in series gave too little current with slow devices at
* -40 C and 0.665 V (32 ns to start, against 12 ns with one).
.subckt bias ibn vdd vss
* core nmos: l=42n for matching and output resistance; N1 is the reference device for ibn
Nn1 ibn ibn vss vss nmos_rvt nfin=2 l=42n
* N2 = 4 x N1: the ln(4) of weak-moderate inversion sets I Rb
Nn2 ibp ibn ns vss nmos_rvt nfin=2 l=42n m=4
Rb ns vss {12k*rfac}
* pmos mirror 1:1; P1 (diode) is the reference device for ibp
Np1 ibp ibp vdd vdd pmos_rvt nfin=2 l=42n
Np2 ibn ibp vdd vdd pmos_rvt nfin=2 l=42n
* start-up: one minimum diode, off once running (about 0.1 V)
Nsu ibp ibp ibn vss nmos_rvt nfin=2 l=21n
* wire load on the internal nets
Cwns ns vss {0.15f*wfac}
Cwibp ibp vss {0.15f*wfac}
.ends bias
