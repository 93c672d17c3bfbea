* dstage.sp  Unit testbench of one delay stage
*==============================================================================
* The stage sits between a lead stage and a load stage, every output loaded as in the line.
.include header.spice
.include cells.spice
.param il=10u
vdd  vdd   0    {vdd}
vh   vh    0    {vdd/2}

*---- bias as v2i makes it ----
Ibn  vdd   vbn  {il}
Nbn    vbn      vbn    bn_m   0     nmos_rvt   nfin=2  l=20n  m=4  asej=0.918f psej=34n adej=1.026f pdej=51.5n   $ v2i's diode, exactly as a starving nmos
Nbns   bn_m     vbn    0      0     nmos_rvt   nfin=2  l=20n  m=4  asej=1.026f psej=51.5n adej=0.918f pdej=34n   $ its source-side gate
Ibp  vbp   0    {il}
Nbp    vbp      vbp    bp_m   vdd   pmos_rvt   nfin=2  l=20n  m=4  asej=0.918f psej=34n adej=1.026f pdej=51.5n   $ v2i's diode, exactly as a starving pmos
Nbps   bp_m     vbp    vdd    vdd   pmos_rvt   nfin=2  l=20n  m=4  asej=1.026f psej=51.5n adej=0.918f pdej=34n   $ its source-side gate
Cbn  vbn   0    {1f*wfac}
Cbp  vbp   0    {1f*wfac}

*---- lead, stage under test, load stage ----
vl   lin   0    pwl(0 0 100p 0 130p {vdd} 4n {vdd} 4.03n 0)
vlb  linb  0    pwl(0 {vdd} 100p {vdd} 130p 0 4n 0 4.03n {vdd})
xlead  lin  linb  vbn  vbp  a  ab  vdd  0  dstage
xdut   a    ab    vbn  vbp  o  ob  vdd  0  dstage
xload  o    ob    vbn  vbp  z  zb  vdd  0  dstage

*---- tap buffer loads ----
.subckt ld in vdd
xb in out vdd 0 tapbuf
Cwi  in   0  {0.15f*wfac}
Cg   out  0  {0.85f*cfac}
Cwo  out  0  {0.15f*wfac}
.ends
xla   a   vdd  ld
xlab  ab  vdd  ld
xlo   o   vdd  ld
xlob  ob  vdd  ld
xlz   z   vdd  ld
xlzb  zb  vdd  ld
* The coupled pair has two stable states. Set the one with the input low, because the
* ff_cold operating point does not find it otherwise.
.nodeset v(a)=0 v(ab)={vdd} v(o)=0 v(ob)={vdd} v(z)=0 v(zb)={vdd}
.options method=trap
.control
let ils = vector(4)
compose ils values 2u 5u 10u 20u
let k = 0
while k < 4
  let ii = ils[k]
  alter ibn dc = ii
  alter ibp dc = ii
  let tstop = 4n + 0.5n + 6e-15/ii
  tran 1p $&tstop 0 1p
  meas tran tar when v(a)=v(vh) rise=1
  meas tran tor when v(o)=v(vh) rise=1
  meas tran tobf when v(ob)=v(vh) fall=1
  meas tran taf when v(a)=v(vh) fall=1
  meas tran tof when v(o)=v(vh) fall=1
  meas tran vhi max v(o) from=0 to=4n
  meas tran vlo min v(o) from=4n to=$&tstop
  let ua = ii*1e6
  let dr = (tor - tar)*1e12
  let df = (tof - taf)*1e12
  let sk = (tobf - tor)*1e12
  echo td_rise_ps_$&ua = $&dr
  echo td_fall_ps_$&ua = $&df
  echo skew_outb_out_ps_$&ua = $&sk
  echo out_high_v_$&ua = $&vhi
  echo out_low_v_$&ua = $&vlo
  let k = k + 1
end
.endc
.end
