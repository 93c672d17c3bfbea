* refdrv.sp  Reference driver of every testbench
*==============================================================================
* The reference reaches the IP from the chip's clock buffer: an ideal source with
* 30 ps edges, 1 kohm and 2 fF (a short on-chip route), then two kit inverters.
.subckt refdrv src out vdd vss
Rsrc    src   s1    1k                                          $ source impedance
Csrc    s1    vss   2f                                          $ route, rounds the source corners
Np1    s2       s1     vdd    vdd   pmos_rvt   nfin=3  l=20n  asej=2.025f psej=131n adej=2.025f pdej=131n   $ clock-buffer first inverter
Nn1    s2       s1     vss    vss   nmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n
Np2    out      s2     vdd    vdd   pmos_rvt   nfin=5  l=20n  asej=3.375f psej=185n adej=3.375f pdej=185n   $ drives refbuf and 1 fF of route
Nn2    out      s2     vss    vss   nmos_rvt   nfin=4  l=20n  asej=2.7f psej=158n adej=2.7f pdej=158n
Cw2     s2    vss   0.15f
Cwo     out   vss   1f                                          $ route into the IP
.ends refdrv
