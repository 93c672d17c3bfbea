* refmon: retriggerable one-shot on an ideal R and C. Every rising edge of ckr makes a short
* low pulse (ckr NAND ckr delayed and inverted by three inverters) that charges the timing node
* vt to vdd; R then discharges it. With no edge for about 4 ns vt falls through the detector's
* threshold and ref_lost rises; rst_n = 0 forces ref_lost high.
.subckt refmon ckr rst_n ref_lost vdd vss
* edge pulse: three minimum inverters set the pulse width (about 3 gate delays)
Nd1p d1 ckr vdd vdd pmos_rvt nfin=1 l=21n   $ minimum: ckr sees one small gate here
Nd1n d1 ckr vss vss nmos_rvt nfin=1 l=21n   $ minimum
Nd2p d2 d1 vdd vdd pmos_rvt nfin=1 l=42n    $ minimum: delay element
Nd2n d2 d1 vss vss nmos_rvt nfin=1 l=42n    $ minimum
Nd3p d3 d2 vdd vdd pmos_rvt nfin=1 l=42n    $ minimum: delay element
Nd3n d3 d2 vss vss nmos_rvt nfin=1 l=42n    $ minimum
Nd4p d4 d3 vdd vdd pmos_rvt nfin=1 l=42n    $ minimum: delay element
Nd4n d4 d3 vss vss nmos_rvt nfin=1 l=42n    $ minimum
Nd5p d5 d4 vdd vdd pmos_rvt nfin=1 l=42n    $ minimum: delay element
Nd5n d5 d4 vss vss nmos_rvt nfin=1 l=42n    $ minimum
Ngp1 pb ckr vdd vdd pmos_rvt nfin=1 l=21n   $ NAND pull-ups, minimum
Ngp2 pb d5 vdd vdd pmos_rvt nfin=1 l=21n    $ minimum
Ngn1 pb ckr gx vss nmos_rvt nfin=2 l=21n    $ series pair, 2 fins to pull pb low fast
Ngn2 gx d5 vss vss nmos_rvt nfin=2 l=21n    $ 2 fins, as its partner
* recharge switch: tops vt up to vdd within the pulse from wherever it decayed to
Nchg vt pb vdd vdd pmos_rvt nfin=8 l=21n     $ 8 fins: vt back to vdd within the pulse (one period at 250 MHz)
Rt vt vss {680k*rfac}                        $ sets the 4 ns timeout with Ct and Ncm
Ct vt vss {4f*cfac}                          $ half the timing charge
Ncm vss vt vss vss nmos_rvt nfin=8 l=210n   $ MOS capacitor, about as much as Ct: it does not follow cfac, so RC spreads 1.5x, not 2.25x
* detector (threshold near vdd/2, from vdd: t = RC ln 2 plus the detector): a long, narrow inverter (slow input, little crowbar current), then a square-up
Ns1p sb vt vdd vdd pmos_rvt nfin=1 l=42n    $ long: low crowbar while vt crosses slowly
Ns1n sb vt vss vss nmos_rvt nfin=1 l=42n    $ long
Ns2p s sb vdd vdd pmos_rvt nfin=1 l=21n     $ minimum square-up
Ns2n s sb vss vss nmos_rvt nfin=1 l=21n     $ minimum
* ref_lost = NOT (s AND rst_n)
Nop1 ref_lost s vdd vdd pmos_rvt nfin=2 l=21n      $ 2 fins: drives the logic input and wire
Nop2 ref_lost rst_n vdd vdd pmos_rvt nfin=2 l=21n  $ 2 fins
Non1 ref_lost s ox vss nmos_rvt nfin=2 l=21n       $ 2 fins
Non2 ox rst_n vss vss nmos_rvt nfin=2 l=21n        $ 2 fins
* wire load on every internal net
Cw1 d1 vss {0.15f*wfac}
Cw2 d2 vss {0.15f*wfac}
Cw3 d3 vss {0.15f*wfac}
Cw3a d4 vss {0.15f*wfac}
Cw3b d5 vss {0.15f*wfac}
Cw4 pb vss {0.15f*wfac}
Cw5 gx vss {0.15f*wfac}
Cw6 vt vss {0.15f*wfac}
Cw7 sb vss {0.15f*wfac}
Cw8 s vss {0.15f*wfac}
Cw9 ox vss {0.15f*wfac}
.ends
