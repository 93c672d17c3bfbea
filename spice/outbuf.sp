* outbuf: output buffer from the combiner's clk to the serializer's input (20 fF, assumed).
* Four inverters (non-inverting), tapered by 2.25-3.2 a stage from a 2-fin input, so that the
* combiner sees a light load and the 20 fF load sees edges under 20 ps at 4.8 GHz.
.subckt outbuf in out vdd vss
Nn1 a in vss vss nmos_rvt nfin=2 l=21n     $ stage 1: 2 fins, light load on clk
Np1 a in vdd vdd pmos_rvt nfin=2 l=21n     $ stage 1
Nn2 b a vss vss nmos_rvt nfin=5 l=21n      $ stage 2: 5 fins (x2.5)
Np2 b a vdd vdd pmos_rvt nfin=5 l=21n      $ stage 2
Nn3 c b vss vss nmos_rvt nfin=4 l=21n m=4  $ stage 3: 16 fins (x3.2)
Np3 c b vdd vdd pmos_rvt nfin=4 l=21n m=4  $ stage 3
Nn4 out c vss vss nmos_rvt nfin=4 l=21n m=9  $ stage 4: 36 fins (x2.25) into 20 fF: edges under
*                                            20 ps at ss_hot (28 fins gave 22 ps)
Np4 out c vdd vdd pmos_rvt nfin=4 l=21n m=9  $ stage 4
Cw1 a vss {0.15f*wfac}
Cw2 b vss {0.15f*wfac}
Cw3 c vss {0.15f*wfac}
.ends outbuf
