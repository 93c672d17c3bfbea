* tapbuf: squaring buffer on one tap of the delay line (newbandmultiplier); non-inverting.
* The first inverter turns the slow starved tap edge into a sharp one; the second drives one
* pulse-generator or PFD input plus one flop clock (about 1 fF). The same cell sits on every tap
* and, as a dummy, on every complementary output, so that all line nodes see one load.
.subckt tapbuf in out vdd vss
Nn1 mid in vss vss nmos_rvt nfin=2 l=21n        $ input inverter: 2 fins, about 0.15 fF on the tap (n+p gates)
Np1 mid in vdd vdd pmos_rvt nfin=2 l=21n        $ same fins as Nn1: trip point near VDD/2
Nn2 out mid vss vss nmos_rvt nfin=2 l=21n       $ output inverter: 2 fins, about 9 ps into its 1 fF at 0.7 V
Np2 out mid vdd vdd pmos_rvt nfin=2 l=21n       $ same fins as Nn2
Cw mid vss {0.15f*wfac}
.ends tapbuf
