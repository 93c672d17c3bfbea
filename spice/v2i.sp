* v2i: V-to-I converter of the band current chain.
* A one-stage op-amp (pmos input pair, inputs near ground) forces vk on Rvi: Ic = vk/Rvi.
* The line current is Iline = Ic (1 + g(vc)): four nmos differential pairs, each with a tail
* that copies Ic (weights 8:6:8:14 of 16), compare vc with four resistor fractions of VDD and
* send their vc-side currents into the sum with Ic. Staggered pairs in weak inversion make
* g(vc) grow about as exp(kappa vc) - 1 with kappa about 3 /V, set by the spacing of the four
* references and the weights rather than by kT/q, at any band (the tails scale with Ic).
* Iline is delivered as vbn (nmos_rvt nfin=2 l=42n m=4 diode) and vbp (pmos_rvt nfin=2 l=42n
* m=4 diode), replicas of the line's starving devices, and as icp (a pmos_rvt m=4 output on
* vbp) sourcing Iline into the pump.
* Scale knobs: Rvi here (9.1k: Ic(8) = 7.7 uA at vhi = 0.25 V, tt, for the line as built) and the vhi fraction in
* dll.sp; nothing else sets the current.
.subckt v2i vk vc ibn vbn vbp icp vdd vss
* ---- op-amp: tail from ibn (5 uA), pmos pair, nmos mirror load
* ibn mirror: the bias block's reference device, 1:1
Nntb ptd ibn vss vss nmos_rvt nfin=2 l=42n
* tail mirror 1:1 at m=4: weak inversion, saturated with 0.1 V across it
Nptd ptd ptd vdd vdd pmos_rvt nfin=2 l=42n m=4
Nptl tl ptd vdd vdd pmos_rvt nfin=2 l=42n m=4
* input pair: m=64 for offset (10 mV/sqrt(64) a device); rvt: the largest
* Vsg, which lets the output (vx + Vgs of the follower) stay below the tail node
Nin1 o1 vk tl vdd pmos_rvt nfin=2 l=42n m=64
Nin2 vgn vx tl vdd pmos_rvt nfin=2 l=42n m=64
* load: m=64 for offset; slvt so that its diode (about 0.1 V) leaves the pair's drain room
* when vk is at the lowest tap (16 mV)
Nld1 o1 o1 vss vss nmos_slvt nfin=2 l=42n m=64
Nld2 vgn o1 vss vss nmos_slvt nfin=2 l=42n m=64
* ---- the forced current Ic = vk/Rvi
* follower: slvt m=32, weak inversion up to the top code, smallest Vgs for the output's range
Nnf vpd vgn vx vss nmos_slvt nfin=2 l=42n m=32
Rvi vx vss {9.1k*rfac}
* Ic to vdd through a stacked pmos diode (rvt over slvt, both gates at vpd): the rvt device's
* drain sits a threshold difference (about 0.1 V) below vdd, and each copy, built the same way,
* holds its rvt drain at the same voltage whatever its output does: a cascode without a bias
* (the l=42n devices' output conductance would otherwise spread the copies 5-18 % over the
* codes). m=16: weak inversion up to the top code.
Npd pa vpd vdd vdd pmos_rvt nfin=2 l=42n m=16
Npdc vpd vpd pa vdd pmos_slvt nfin=2 l=42n m=16
* copy 1 of Ic: into the nmos reference diode of the tails
Npc pb vpd vdd vdd pmos_rvt nfin=2 l=42n m=16
Npcc vn vpd pb vdd pmos_slvt nfin=2 l=42n m=16
* copy 2 of Ic: straight into the vbn diode (the 1 of 1 + g)
Npi pc vpd vdd vdd pmos_rvt nfin=2 l=42n m=16
Npic vbn vpd pc vdd pmos_slvt nfin=2 l=42n m=16
* nmos reference for the tails; m=16: weak inversion, so the tails saturate at 0.1 V
Nnd vn vn vss vss nmos_rvt nfin=2 l=42n m=16
* ---- Iline = Ic + the vc-side currents of four pairs (summed in ps, then copied into vbn)
* tails: weights 8, 6, 8, 14 of 16 (0.5, 0.375, 0.5, 0.875 Ic: g up to 2.25) for kappa flat
* within +-15 % over g 0.4-1.5 (fitted to weak-inversion pairs at -40 to 125 C)
Nnt1 s1 vn vss vss nmos_rvt nfin=2 l=42n m=8
Nnt2 s2 vn vss vss nmos_rvt nfin=2 l=42n m=6
Nnt3 s3 vn vss vss nmos_rvt nfin=2 l=42n m=8
Nnt4 s4 vn vss vss nmos_rvt nfin=2 l=42n m=14
* pairs: slvt m=32, weak inversion at every band (smallest Vgs: the low pair's tail keeps
* its drain room at vc = 0.25 V); the vc side goes to the sum, the reference side to vdd
Nna1 ps vc s1 vss nmos_slvt nfin=2 l=42n m=32
Nnb1 vdd r1 s1 vss nmos_slvt nfin=2 l=42n m=32
Nna2 ps vc s2 vss nmos_slvt nfin=2 l=42n m=32
Nnb2 vdd r2 s2 vss nmos_slvt nfin=2 l=42n m=32
Nna3 ps vc s3 vss nmos_slvt nfin=2 l=42n m=32
Nnb3 vdd r3 s3 vss nmos_slvt nfin=2 l=42n m=32
Nna4 ps vc s4 vss nmos_slvt nfin=2 l=42n m=32
Nnb4 vdd r4 s4 vss nmos_slvt nfin=2 l=42n m=32
* references: fractions 0.318, 0.459, 0.576, 0.707 of VDD (0.223-0.495 V at 0.70 V), 400k
* in all (1.75 uA); the spacing over the pair's width sets kappa, the middle sets the span
Rr4 vdd r4 {117.3k*rfac}
Rr3 r4 r3 {52.5k*rfac}
Rr2 r3 r2 {46.8k*rfac}
Rr1 r2 r1 {56.2k*rfac}
Rr0 r1 vss {127.3k*rfac}
* sum diode of the pair currents: slvt m=16, so that ps stays high enough for the pairs' drains
Npsum ps ps vdd vdd pmos_slvt nfin=2 l=42n m=16
* ---- outputs
* the pair currents, copied 1:1 into the vbn diode
Npn vbn ps vdd vdd pmos_slvt nfin=2 l=42n m=16
* vbn diode: exactly a starving nmos of the line
Nbn vbn vbn vss vss nmos_rvt nfin=2 l=42n m=4
* vbn copy 1:1 into the vbp diode
Nnp vbp vbn vss vss nmos_rvt nfin=2 l=42n m=4
* vbp diode: exactly a starving pmos of the line
Nbp vbp vbp vdd vdd pmos_rvt nfin=2 l=42n m=4
* icp: a copy of the vbp diode sourcing Iline into the pump's nmos diode
Nicp icp vbp vdd vdd pmos_rvt nfin=2 l=42n m=4
* ---- wire load on every internal net
Cw1 ptd vss {0.15f*wfac}
Cw2 tl vss {0.15f*wfac}
Cw3 o1 vss {0.15f*wfac}
Cw4 vgn vss {0.15f*wfac}
Cw5 vx vss {0.15f*wfac}
Cw6 vpd vss {0.15f*wfac}
Cw7 vn vss {0.15f*wfac}
Cw8 ps vss {0.15f*wfac}
Cw9 s1 vss {0.15f*wfac}
Cw10 s2 vss {0.15f*wfac}
Cw11 s3 vss {0.15f*wfac}
Cw12 s4 vss {0.15f*wfac}
Cw13 r1 vss {0.15f*wfac}
Cw14 r2 vss {0.15f*wfac}
Cw15 r3 vss {0.15f*wfac}
Cw16 r4 vss {0.15f*wfac}
Cw17 pa vss {0.15f*wfac}
Cw18 pb vss {0.15f*wfac}
Cw19 pc vss {0.15f*wfac}
.ends v2i
