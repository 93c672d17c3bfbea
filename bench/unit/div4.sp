* div4.sp  Unit testbench of div4 from four start states
*==============================================================================
.include header.spice
.include cells.spice
.param fck=600
.param T={1/(fck*1e6)}
vdd  vdd  0  {vdd}
vck  ck   0  pulse(0 {vdd} 100p 30p 30p {T/2-30p} {T})

*---- four copies from four power-up states ----
x0  ck  q0  vdd  0  div4
x1  ck  q1  vdd  0  div4
x2  ck  q2  vdd  0  div4
x3  ck  q3  vdd  0  div4
cq0  q0   0  1f
cq1  q1   0  1f
cq2  q2   0  1f
cq3  q3   0  1f
* power-up states: x1 (x y) = 10, x2 = 11, x3 = 01, x0 all low
.ic v(x1.x)={vdd} v(x1.y)=0 v(x1.ab)={vdd} v(x1.bb)=0 v(x1.yi)={vdd}
.ic v(x2.x)={vdd} v(x2.y)={vdd} v(x2.an)={vdd} v(x2.bn)={vdd} v(x2.ab)={vdd} v(x2.bb)={vdd}
.ic v(x3.x)=0 v(x3.y)={vdd} v(x3.ab)=0 v(x3.bb)={vdd} v(x3.yi)={vdd} v(x3.xb)=0 v(q3)={vdd}
.options method=trap
.control
set noaskquit
foreach f 250 600 1200 2500
  alterparam fck = $f
  reset
  let T = 1e-6/$f
  let tstop = 100e-12 + 22*T
  * a 1 ps step: at 250 MHz a step of T/400 stopped on 'timestep too small' (ff_cold)
  let tstep = 1e-12
  tran $&tstep $&tstop uic
  let vh = 0.5*v(vdd)[1]
  let rmin = 10
  let rmax = 0
  let dmin = 100
  let dmax = 0
  foreach k 0 1 2 3
    meas tran ta when v(q$k)=$&vh rise=2
    meas tran tb when v(q$k)=$&vh rise=5
    meas tran tc when v(q$k)=$&vh fall=2
    let r = (tb-ta)/3/T
    let hi = tc - ta
    if hi < 0
      let hi = hi + (tb-ta)/3
    end
    let d = 100*hi/((tb-ta)/3)
    let rmin = min(rmin, r)
    let rmax = max(rmax, r)
    let dmin = min(dmin, d)
    let dmax = max(dmax, d)
  end
  * delay from the ck rise (its midpoint at 115 ps + n T) to q's rise
  meas tran tqr when v(q0)=$&vh rise=4
  let dq = tqr - 115e-12
  let dq = (dq - T*floor(dq/T))*1e12
  let ok = 0
  if rmin > 3.99 and rmax < 4.01 and rmin <= rmax and dmin > 40 and dmax < 60 and dmin <= dmax
    let ok = 1
  end
  echo "ratio_min_$f = $&rmin"
  echo "ratio_max_$f = $&rmax"
  echo "duty_min_pct_$f = $&dmin"
  echo "duty_max_pct_$f = $&dmax"
  echo "delay_ps_$f = $&dq"
  echo "div4_ok_$f = $&ok"
end
rusage time
quit
.endc
.end
