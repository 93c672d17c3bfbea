* combiner.sp  Unit testbench of the combiner and output buffer
*==============================================================================
.include header.spice
.include cells.spice
.param fref=1200
.param T={1/(fref*1e6)} t0=100p tr=12p

*---- ideal taps: tap k rises at t0 + n T + k T/8 ----
vddc  vddc  0  {vdd}
vt0   tb0   0  pulse(0 {vdd} {t0+0*T/8} {tr} {tr} {T/2-tr} {T})
vt1   tb1   0  pulse(0 {vdd} {t0+1*T/8} {tr} {tr} {T/2-tr} {T})
vt2   tb2   0  pulse(0 {vdd} {t0+2*T/8} {tr} {tr} {T/2-tr} {T})
vt3   tb3   0  pulse(0 {vdd} {t0+3*T/8} {tr} {tr} {T/2-tr} {T})
vt4   tb4   0  pulse(0 {vdd} {t0+4*T/8} {tr} {tr} {T/2-tr} {T})
vt5   tb5   0  pulse(0 {vdd} {t0+5*T/8} {tr} {tr} {T/2-tr} {T})
vt6   tb6   0  pulse(0 {vdd} {t0+6*T/8} {tr} {tr} {T/2-tr} {T})
vt7   tb7   0  pulse(0 {vdd} {t0+7*T/8} {tr} {tr} {T/2-tr} {T})

*---- controls ----
* rq held until 2.3 T and from 17.3 T, en from 3.4 T to 16.6 T, x2 from 8.55 T to 13.3 T
vrq   rq    0  pwl(0 {vdd} {t0+2.3*T} {vdd} {t0+2.3*T+20p} 0 {t0+17.3*T} 0 {t0+17.3*T+20p} {vdd})
ven   en    0  pwl(0 0 {t0+3.4*T} 0 {t0+3.4*T+20p} {vdd} {t0+16.6*T} {vdd} {t0+16.6*T+20p} 0)
vm4   m4    0  pwl(0 {vdd} {t0+8.55*T} {vdd} {t0+8.55*T+20p} 0 {t0+13.3*T} 0 {t0+13.3*T+20p} {vdd})

*---- combiner into outbuf and 20 fF ----
xc tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 m4 en rq clk rst vddc 0 combiner
xo clk out vddc 0 outbuf
cw    clk   0  {0.15f*wfac}
crst  rst   0  {1f*wfac}
cl    out   0  20f
.options method=trap
.control
set noaskquit
foreach f 1200 600
  alterparam fref = $f
  reset
  let T = 1e-6/$f
  let t0 = 100e-12
  let tstop = t0 + 18.5*T
  tran 1p $&tstop uic
  let vh = 0.5*v(vddc)[1]
  * clk crossings at vdd/2, interpolated
  let vv = v(clk)
  let tt = time
  let n = length(tt)
  let rt = vector(100)*0
  let ft = vector(100)*0
  let nr = 0
  let nf = 0
  * skip the power-up settling (the first reference cycle)
  let tsk = t0 + T
  let i = 1
  while tt[i] < tsk
    let i = i + 1
  end
  while i < n
    let a = vv[i-1]
    let b = vv[i]
    if a < vh and b >= vh
      let rt[nr] = tt[i-1] + (vh-a)*(tt[i]-tt[i-1])/(b-a)
      let nr = nr + 1
    end
    if a >= vh and b < vh
      let ft[nf] = tt[i-1] + (vh-a)*(tt[i]-tt[i-1])/(b-a)
      let nf = nf + 1
    end
    let i = i + 1
  end
  echo "n_rise_$f = $&nr"
  echo "n_fall_$f = $&nf"
  * first rise and last fall as tap indices k = 8 n + tap (expected 32 and 135)
  let kf = floor((rt[0]-t0)/(T/8))
  let kl = floor((ft[nf-1]-t0)/(T/8))
  echo "first_rise_k_$f = $&kf"
  echo "last_fall_k_$f = $&kl"
  * steady windows: x4 cycles 6-7 (k 48-63), x2 cycles 11-12 (k 88-103)
  foreach m 4 2
    if $m = 4
      let klo = 48
    else
      let klo = 88
    end
    let khi = klo + 16
    let dr = vector(8)*0
    let df = vector(8)*0
    let hi = vector(8)*0
    let pr = vector(8)*0
    let mr = 0
    let mf = 0
    let j = 0
    while j < nr
      let k = floor((rt[j]-t0)/(T/8))
      if k >= klo and k < khi
        let dr[mr] = rt[j] - t0 - k*T/8
        let hi[mr] = ft[j] - rt[j]
        let pr[mr] = rt[j+1] - rt[j]
        let mr = mr + 1
      end
      let k = floor((ft[j]-t0)/(T/8))
      if k >= klo and k < khi
        let df[mf] = ft[j] - t0 - k*T/8
        let mf = mf + 1
      end
      let j = j + 1
    end
    let s = 0
    let sf = 0
    let sh = 0
    let sp = 0
    let j = 0
    while j < mr
      let s = s + dr[j]
      let sf = sf + df[j]
      let sh = sh + hi[j]
      let sp = sp + pr[j]
      let j = j + 1
    end
    let mdr = s/mr
    let mdf = sf/mr
    let per = sp/mr
    let duty = 100*sh/mr/per
    let devr = 0
    let devf = 0
    let j = 0
    while j < mr
      let devr = max(devr, abs(dr[j]-mdr))
      let devf = max(devf, abs(df[j]-mdf))
      let j = j + 1
    end
    let per = per*1e12
    let devr = devr*1e12
    let devf = devf*1e12
    let dlyr = mdr*1e12
    let dlyf = mdf*1e12
    echo -n x$m
    echo "_edges_$f = $&mr"
    echo -n x$m
    echo "_period_ps_$f = $&per"
    echo -n x$m
    echo "_duty_pct_$f = $&duty"
    echo -n x$m
    echo "_rise_dev_ps_$f = $&devr"
    echo -n x$m
    echo "_fall_dev_ps_$f = $&devf"
    echo -n x$m
    echo "_rise_delay_ps_$f = $&dlyr"
    echo -n x$m
    echo "_fall_delay_ps_$f = $&dlyf"
  end
  * shortest high and low time over the whole run, switches included
  let mp = 1
  let j = 0
  while j < nr
    let mp = min(mp, ft[j]-rt[j])
    if j < nr - 1
      let mp = min(mp, rt[j+1]-ft[j])
    end
    let j = j + 1
  end
  let lim = 0.45*T/4*1e12
  let mp = mp*1e12
  echo "min_pulse_ps_$f = $&mp"
  echo "min_pulse_limit_ps_$f = $&lim"
  * tap pulse widths (p of each slice) in cycle 6
  let tw = t0 + 6*T
  let pwmin = 1
  let pwmax = 0
  foreach sig xc.xs0.p xc.xs1.p xc.xs2.p xc.xs3.p xc.xs4.p xc.xs5.p xc.xs6.p xc.xs7.p
    meas tran pw trig v($sig) val=$&vh rise=1 td=$&tw targ v($sig) val=$&vh fall=1 td=$&tw
    let pwmin = min(pwmin, pw)
    let pwmax = max(pwmax, pw)
  end
  let pwmin = pwmin*1e12
  let pwmax = pwmax*1e12
  echo "pulse_min_ps_$f = $&pwmin"
  echo "pulse_max_ps_$f = $&pwmax"
  * rst: released at the tb4 rise of cycle 2 (t0 + 2.5 T); set again by rq at 17.3 T
  let tq = t0 + 2.5*T
  meas tran trs when v(rst)=$&vh fall=1
  let rel = (trs - tq)*1e12
  echo "rst_release_ps_$f = $&rel"
  let tq = t0 + 17.3*T + 10p
  meas tran trr when v(rst)=$&vh rise=1 td=$&tq
  let setd = (trr - tq)*1e12
  echo "rst_set_ps_$f = $&setd"
end
rusage time
quit
.endc
.end
