* dline.sp  Unit testbench of the line delay against Iline
*==============================================================================
* The bias is made as v2i makes it: an ideal Iline into a diode nmos (vbn) and out of a diode
* pmos (vbp). Every tap drives a tap buffer loaded as in dll.sp.
.include header.spice
.include cells.spice
.include levels.spice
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

*---- line and tap loads ----
vl   lin   0    pwl(0 0 100p 0 130p {vdd})
vlb  linb  0    pwl(0 {vdd} 100p {vdd} 130p 0)
x1 lin linb vbn vbp t0 t1 t2 t3 t4 t5 t6 t7 t8 vdd 0 dline
.subckt tapld in out vdd
xb in out vdd 0 tapbuf
Cwi  in   0  {0.15f*wfac}
Cg   out  0  {0.85f*cfac}
Cwo  out  0  {0.15f*wfac}
.ends
xb0  t0  b0  vdd  tapld
xb1  t1  b1  vdd  tapld
xb2  t2  b2  vdd  tapld
xb3  t3  b3  vdd  tapld
xb4  t4  b4  vdd  tapld
xb5  t5  b5  vdd  tapld
xb6  t6  b6  vdd  tapld
xb7  t7  b7  vdd  tapld
xb8  t8  b8  vdd  tapld
.options method=trap
.control
let ils = vector(10)
compose ils values 40u 28u 20u 14u 10u 7u 5u 3u 2u 1u
let dds = vector(10)
let dest = 1n
let k = 0
while k < 10
  let ii = ils[k]
  alter ibn dc = ii
  alter ibp dc = ii
  let tstop = 0.5n + 1.6*dest
  tran 1p $&tstop 0 1p
  meas tran tb0 when v(b0)=v(vh) rise=1
  meas tran tb8 when v(b8)=v(vh) rise=1
  let dds[k] = tb8 - tb0
  if k < 9
    let dest = dds[k]*ils[k]/ils[k+1]
  end
  let ua = ii*1e6
  let dd = dds[k]*1e9
  let st = dds[k]/8*1e12
  echo d_ns_$&ua = $&dd
  echo stage_ps_$&ua = $&st
  let k = k + 1
end
* local exponent of D in Iline against the next higher point, and D(I)/D(1.2 I),
* which is 1.2 for D exactly as 1/Iline
let k = 0
while k < 9
  let n = ln(dds[k+1]/dds[k])/ln(ils[k]/ils[k+1])
  let r12 = exp(n*ln(1.2))
  let ua = ils[k+1]*1e6
  echo exponent_from_$&ua = $&n
  echo ratio12_from_$&ua = $&r12
  let k = k + 1
end
* Iline for D = T (log-log interpolation between the bracketing points)
foreach f 600 1000 1200
  let tp = 1/($f*1e6)
  let k = 0
  let ilock = 0
  while k < 9
    if dds[k] <= tp
      if dds[k+1] >= tp
        let ilock = exp(ln(ils[k]) + (ln(tp)-ln(dds[k]))*(ln(ils[k+1])-ln(ils[k]))/(ln(dds[k+1])-ln(dds[k])))
      end
    end
    let k = k + 1
  end
  if ilock = 0
    echo ERROR: D = T at $f MHz lies outside the sweep
  end
  let ilock_ua = ilock*1e6
  echo ilock_ua_$f = $&ilock_ua
end
.endc
.end
