* dline_spacing.sp  Unit testbench of the systematic tap spacing
*==============================================================================
* Iline for D = T is found by iteration on the running line. Taps are timed at VDD/2 on the
* tap buffer outputs, on the fourth reference edge. No mismatch is applied.
.include header.spice
.include cells.spice
.include levels.spice
.param il=14u tp=833.333p dty=0.5
vh   vh    0    {vdd/2}
* separate supplies: the line (with its dummy buffers), the tap buffers, the bias diodes
vdl  vdl   0    {vdd}
vdt  vdt   0    {vdd}
vdb  vdb   0    {vdd}

*---- bias as v2i makes it ----
Ibn  vdb   vbn  {il}
Nbn    vbn      vbn    bn_m   0     nmos_rvt   nfin=2  l=20n  m=4  asej=0.918f psej=34n adej=1.026f pdej=51.5n   $ v2i's diode, exactly as a starving nmos
Nbns   bn_m     vbn    0      0     nmos_rvt   nfin=2  l=20n  m=4  asej=1.026f psej=51.5n adej=0.918f pdej=34n   $ its source-side gate
Ibp  vbp   0    {il}
Nbp    vbp      vbp    bp_m   vdb   pmos_rvt   nfin=2  l=20n  m=4  asej=0.918f psej=34n adej=1.026f pdej=51.5n   $ v2i's diode, exactly as a starving pmos
Nbps   bp_m     vbp    vdb    vdb   pmos_rvt   nfin=2  l=20n  m=4  asej=1.026f psej=51.5n adej=0.918f pdej=34n   $ its source-side gate
Cbn  vbn   0    {1f*wfac}
Cbp  vbp   0    {1f*wfac}
* the reference buffer's outputs: 30 ps edges, complementary
vl   lin   0    pulse(0 {vdd} 100p 30p 30p {dty*tp-30p} {tp})
vlb  linb  0    pulse({vdd} 0 100p 30p 30p {dty*tp-30p} {tp})

*---- line and tap loads ----
x1 lin linb vbn vbp t0 t1 t2 t3 t4 t5 t6 t7 t8 vdl 0 dline
.subckt tapld in out vdd
xb in out vdd 0 tapbuf
Cwi  in   0  {0.15f*wfac}
Cg   out  0  {0.85f*cfac}
Cwo  out  0  {0.15f*wfac}
.ends
xb0  t0  b0  vdt  tapld
xb1  t1  b1  vdt  tapld
xb2  t2  b2  vdt  tapld
xb3  t3  b3  vdt  tapld
xb4  t4  b4  vdt  tapld
xb5  t5  b5  vdt  tapld
xb6  t6  b6  vdt  tapld
xb7  t7  b7  vdt  tapld
xb8  t8  b8  vdt  tapld
.options method=trap
.control
* Make every vector used after a run here first, because vectors made later belong to the
* plot of one run.
let tb = vector(9)
let tb50 = vector(9)
let ilock = 0
let inow = 14u
let err = 1
let it = 0
let tp = 1/1.2e9
let tstop = 1n
let worst = 0
let mv = 0
let mvr = 0
let iused = 0
*---- 1.2 GHz: Iline for D = T by iteration ----
while it < 6
  if abs(err) > 0.001
    alterparam il = $&inow
    alterparam tp = $&tp
    alterparam dty = 0.5
    reset
    let tstop = 100p + 3*tp + 1.6*tp
    tran 1p $&tstop 0 1p
    meas tran ta when v(b0)=v(vh) rise=4
    meas tran tz when v(b8)=v(vh) rise=4
    let err = (tz - ta)/tp - 1
    let inow = inow*(1 + 1.05*err)
    let it = it + 1
  else
    let it = 6
  end
end
if abs(err) > 0.001
  echo ERROR: no Iline gives D = T within 0.1 % at 1.2 GHz
end
* the last run above has D = T within 0.1 %: its Iline and taps
let ilock = inow/(1 + 1.05*err)
foreach dt 0.5 0.4 0.6
  alterparam il = $&ilock
  alterparam tp = $&tp
  alterparam dty = $dt
  reset
  let tstop = 100p + 3*tp + 1.6*tp
  tran 1p $&tstop 0 1p
  let k = 0
  foreach n 0 1 2 3 4 5 6 7 8
    meas tran tm when v(b$n)=v(vh) rise=4
    let tb[k] = tm - (100p + 15p + 3*tp)
    let k = k + 1
  end
  let worst = 0
  let k = 0
  while k < 8
    let g = tb[k+1] - tb[k] - tp/8
    if abs(g) > worst
      let worst = abs(g)
    end
    let k = k + 1
  end
  let dovt = (tb[8] - tb[0])/tp
  let worst_ps = worst*1e12
  let pct = $dt*100
  echo d_over_t_duty$&pct = $&dovt
  echo gap_worst_ps_duty$&pct = $&worst_ps
  if $dt = 0.5
    let tb50 = tb
    let k = 0
    while k < 8
      let g = (tb[k+1] - tb[k])*1e12
      echo gap_ps_$&k = $&g
      let k = k + 1
    end
  else
    let mv = maximum(abs(tb - tb50))*1e12
    let mvr = maximum(abs(tb - tb[0] - tb50 + tb50[0]))*1e12
    echo tap_move_ps_duty$&pct = $&mv
    echo tap_move_rel_t0_ps_duty$&pct = $&mvr
  end
end
let ilock_ua = ilock*1e6
echo ilock_ua_1200 = $&ilock_ua
*---- 1.0 GHz: Iline for D = T, then power ----
let tp = 1n
let inow = ilock*(1/1.2)/1.02
let it = 0
while it < 2
  alterparam il = $&inow
  alterparam tp = $&tp
  alterparam dty = 0.5
  reset
  let tstop = 100p + 4*tp
  tran 1p $&tstop 0 1p
  meas tran ta when v(b0)=v(vh) rise=3
  meas tran tz when v(b8)=v(vh) rise=3
  let err = (tz - ta)/tp - 1
  let iused = inow
  let inow = inow*(1 + 1.05*err)
  let it = it + 1
end
let dovt = (tz - ta)/tp
meas tran il_avg avg i(vdl) from=$&tp to=$&tstop
meas tran it_avg avg i(vdt) from=$&tp to=$&tstop
meas tran vmin4 min v(x1.u4) from=$&tp to=$&tstop
meas tran vmax4 max v(x1.u4) from=$&tp to=$&tstop
let vd = v(vdl)[0]
let p_line = -il_avg*vd*1e6
let p_taps = -it_avg*vd*1e6
let p_bias = 2*iused*vd*1e6
let iu = iused*1e6
echo d_over_t_1000 = $&dovt
echo iline_ua_1000 = $&iu
echo p_line_uw_1000 = $&p_line
echo p_tapbufs_uw_1000 = $&p_taps
echo p_biasdiodes_uw_1000 = $&p_bias
echo swing_low_v = $&vmin4
echo swing_high_v = $&vmax4
.endc
.end
