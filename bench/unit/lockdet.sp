* lockdet.sp  Unit testbench of the lock-window sampler
*==============================================================================
.include header.spice
.include cells.spice

* tb0r runs at 1 GHz and tb8 at a period 2 ps longer, starting 66 ps ahead, so that at the k-th
* edge (k = 0..66) tb8 - tb0r = -66 + 2k ps. stb is high for one period around edges 4 (tb8
* early) and 30 (inside the window).
.options method=trap rshunt=1e10 minbreak=1e-15
vdd  vdd    0  {vdd}
vr   tb0r   0  pulse(0 {vdd} 1n 12p 12p 488p 1n)
v8   tb8    0  pulse(0 {vdd} 0.934n 12p 12p 489p 1.002n)
vs   stb    0  pwl(0 0 4.38n 0 4.4n {vdd} 5.38n {vdd} 5.4n 0 30.38n 0 30.4n {vdd} 31.38n {vdd} 31.4n 0)
x1 tb0r tb8 stb early late srch vdd 0 lockdet
Ce   early  0  0.5f
Cl   late   0  0.5f
Cs   srch   0  0.5f
.tran 1p 69n
.control
run
* read each flop output 600 ps after the k-th tb0r edge, when the sample of that edge is out
meas tran ivdd avg i(vdd) from=1n to=41n
meas tran tau_a trig v(x1.a0) val=0.35 rise=5 targ v(x1.a1) val=0.35 rise=5
meas tran tau_b trig v(x1.b1) val=0.35 rise=5 targ v(x1.b2) val=0.35 rise=5
let vddv = v(vdd)
let half = vddv[5]/2
let k = 0
let we = 1000
let wl = 1000
let nflip_e = 0
let nflip_l = 0
let eprev = 1
let lprev = 0
while k < 67
  let t = 1.6e-9 + k*1e-9
  meas tran ev find v(early) at=$&t
  meas tran lv find v(late) at=$&t
  let ee = ev gt half
  let ll = lv gt half
  let d = -66 + 2*k
  if ee ne eprev
    let nflip_e = nflip_e + 1
    if we eq 1000
      let we = d - 1
    end
  end
  if ll ne lprev
    let nflip_l = nflip_l + 1
    if wl eq 1000
      let wl = d - 1
    end
  end
  let eprev = ee
  let lprev = ll
  let k = k + 1
end
meas tran e4 find v(early) at=5.6n
meas tran s5 find v(srch) at=5.6n
meas tran s29 find v(srch) at=29.6n
meas tran e30 find v(early) at=31.6n
meas tran s31 find v(srch) at=31.6n
meas tran s66 find v(srch) at=66.6n
let srch1_ok = (s5 gt half) eq (e4 gt half)
let hold_ok = (s29 gt half) eq (e4 gt half)
let srch2_ok = (s31 gt half) eq (e30 gt half)
let hold2_ok = (s66 gt half) eq (e30 gt half)
let flip_ok = (e4 gt half) ne (e30 gt half)
let p_uw = -ivdd*vddv[5]*1e6
let taua_ps = tau_a*1e12
let taub_ps = tau_b*1e12
echo "lockdet_tau_ps = $&taua_ps"
echo "lockdet_tau_b_ps = $&taub_ps"
echo "lockdet_p_uw = $&p_uw"
echo "window_early_ps = $&we"
echo "window_late_ps = $&wl"
echo "lockdet_early_flips = $&nflip_e"
echo "lockdet_late_flips = $&nflip_l"
echo "lockdet_srch1_ok = $&srch1_ok"
echo "lockdet_srch_hold_ok = $&hold_ok"
echo "lockdet_srch2_ok = $&srch2_ok"
echo "lockdet_srch_hold2_ok = $&hold2_ok"
echo "lockdet_srch_flip_ok = $&flip_ok"
.endc
.end
