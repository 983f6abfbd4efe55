Dewtap line under a continuous clock: fb duty and rising-edge delay at the lock point, and tap and fb at the pre-trim point
.include ../spice/line.spice

.param vc=0.35

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vline vddl 0 {vdd}
Ven en_src 0 {vdd}
XRen en_src en 0 rppd w=0.5u l=4u
Xbias en ifloor vpre vdd 0 bias

* CONTROL VOLTAGE
Vc vc_src 0 {vc}
XRc vc_src vctrl 0 rppd w=0.5u l=4u

* BAND BITS
Vb0 b0_src 0 {vdd}
Vb1 b1_src 0 0
Vb2 b2_src 0 0
XRb0 b0_src b0 0 rppd w=0.5u l=4u
XRb1 b1_src b1 0 rppd w=0.5u l=4u
XRb2 b2_src b2 0 rppd w=0.5u l=4u

* CLOCK THROUGH THE LINE GATE
* The first edge enters an empty line, so it gives the line's delay at this vctrl.
.param tref=1.6667n
Vclk clk_src 0 pulse(0 {vdd} 1n 60p 60p {0.5*tref-60p} {tref})
Xbuf ck clk_src vdd 0 sg13g2_buf_2
Xicg gclk ck vdd vdd 0 sg13g2_lgcp_1
XWck ck 0 cparasitic c=2f
XWg gclk 0 cparasitic c=3f

* LINE
Xline gclk ref tap fb vctrl ifloor vcn vcp ipn ipp b0 b1 b2 vddl 0 line

* TAP LOADS
* Standard input inverters for the analog top's blocks: pfd, phsamp and harmdet on ref,
* tapbuf and harmdet on tap, pfd and phsamp on fb.
XNr1 yr1 ref 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPr1 yr1 ref vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNr2 yr2 ref 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPr2 yr2 ref vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNr3 yr3 ref 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPr3 yr3 ref vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNt1 yt1 tap 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPt1 yt1 tap vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNt2 yt2 tap 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPt2 yt2 tap vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNf1 yf1 fb 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPf1 yf1 fb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNf2 yf2 fb 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPf2 yf2 fb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XWyr1 yr1 0 cparasitic c=0.3f
XWyr2 yr2 0 cparasitic c=0.3f
XWyr3 yr3 0 cparasitic c=0.3f
XWyt1 yt1 0 cparasitic c=0.3f
XWyt2 yt2 0 cparasitic c=0.3f
XWyf1 yf1 0 cparasitic c=0.3f
XWyf2 yf2 0 cparasitic c=0.3f

.control
set num_threads=1
option method=trap

* DELAY AGAINST VCTRL on band 1, the loop's band at 600 MHz
let tref = 1.6667e-9
let volts = vector(10)
let delay = vector(10)
let k = 0
while k < 10
  let volts[k] = 0.80 - 0.05*k
  let v = volts[k]
  alter vc dc=$&v
  tran 20p 8n 0 20p
  let vh = 0.5*v(vdd)[0]
  * At the bottom of the window band 1 can swallow the clock. fb then never rises, and the
  * 1 s left in dref reads as late.
  let dref = 1
  meas tran dref trig v(ref) val=$&vh rise=1 targ v(fb) val=$&vh rise=1
  let delay[k] = dref
  let k = k + 1
end

* LOCK POINT: vctrl where the delay equals T, by interpolation
* A swallowed edge next to T gives no lock point. vlock then stays at 0, and the duty at fb
* is not printed, so its rows fail.
let vlock = 0
let k = 0
while k < 9
  if delay[k] <= tref
    if delay[k+1] > tref
      if delay[k+1] < 1e-6
        let vlock = volts[k] + (volts[k+1] - volts[k])*(tref - delay[k])/(delay[k+1] - delay[k])
      end
    end
  end
  let k = k + 1
end
alter vc dc=$&vlock

* DUTY AT FB for 40 and 60 % input, over cycles 20 to 28
* Each tran makes a new plot, so the values carried across runs are kept as strings.
let vsup = v(vdd)[0]
let pw40 = 0.4*tref - 60e-12
let pw60 = 0.6*tref - 60e-12
set vsup = "$&vsup"
set pw40 = "$&pw40"
set pw60 = "$&pw60"
set vlock = "$&vlock"
alter @vclk[pulse] = [ 0 $vsup 1n 60p 60p $pw40 1.6667n ]
tran 20p 50n 0 20p
meas tran a40 avg v(fb) from=35n to=48.33n
meas tran lo40 min v(fb) from=35n to=48.33n
meas tran hi40 max v(fb) from=35n to=48.33n
* DUTY FROM MID-RAIL CROSSINGS
* The 8 periods start at the last rising crossing before the window, and the duty is their
* high time over their rise-to-rise time. A node that never crosses mid-rail reads 0 or 100 %
* by its mean.
set sig = fb
let vh = 0.5*$vsup
let tw = 35e-9 - tref
let vmean = a40
let hsum = 0
let psum = 0
let ltr = -1
meas tran ltr when v($sig)=$&vh rise=1 td=$&tw
let m = 0
while m < 8
  let ltd = -1
  let ltn = -1
  if ltr > 0
    meas tran ltd when v($sig)=$&vh fall=1 td=$&ltr
  end
  if ltd > ltr
    meas tran ltn when v($sig)=$&vh rise=1 td=$&ltd
  end
  if ltn > ltd
    let hsum = hsum + ltd - ltr
    let psum = psum + ltn - ltr
    let ltr = ltn
  else
    let ltr = -1
  end
  let m = m + 1
end
let dsig = 0
if vmean > vh
  let dsig = 100
end
if psum > 0
  let dsig = 100*hsum/psum
end
let d40 = dsig
let s40 = 100*(hi40 - lo40)/v(vdd)[0]
set d40 = "$&d40"
set s40 = "$&s40"
alter @vclk[pulse] = [ 0 $vsup 1n 60p 60p $pw60 1.6667n ]
tran 20p 50n 0 20p
meas tran a60 avg v(fb) from=35n to=48.33n
meas tran lo60 min v(fb) from=35n to=48.33n
meas tran hi60 max v(fb) from=35n to=48.33n
* DUTY FROM MID-RAIL CROSSINGS
set sig = fb
let vh = 0.5*$vsup
let tw = 35e-9 - tref
let vmean = a60
let hsum = 0
let psum = 0
let ltr = -1
meas tran ltr when v($sig)=$&vh rise=1 td=$&tw
let m = 0
while m < 8
  let ltd = -1
  let ltn = -1
  if ltr > 0
    meas tran ltd when v($sig)=$&vh fall=1 td=$&ltr
  end
  if ltd > ltr
    meas tran ltn when v($sig)=$&vh rise=1 td=$&ltd
  end
  if ltn > ltd
    let hsum = hsum + ltd - ltr
    let psum = psum + ltn - ltr
    let ltr = ltn
  else
    let ltr = -1
  end
  let m = m + 1
end
let dsig = 0
if vmean > vh
  let dsig = 100
end
if psum > 0
  let dsig = 100*hsum/psum
end
let duty60_fb_pct = dsig
let swing60_pct = 100*(hi60 - lo60)/v(vdd)[0]
let vlock_v = $vlock
let duty40_fb_pct = $d40
let swing40_pct = $s40
if vlock_v > 0
  print vlock_v duty40_fb_pct swing40_pct duty60_fb_pct swing60_pct
else
  echo "linecont: band 1 has no lock point, so the duty at fb is not measured"
end

* LOCK POINT UNDER A CONTINUOUS CLOCK
* A secant on 1/delay, started from the isolated-edge lock point, finds the vctrl where a
* continuous 50 % clock's rising edge takes T within 1 ps from ref to fb. Then 50, 44 and 56 %
* run there. Each run is 30 cycles, and cycles 20 to 27 are measured edge by edge: every rising
* edge of ref is paired with the first rising edge of fb more than T/2 later, and that pulse's
* fall and the next rise give fb's duty and period. A missing edge, a period off by more than
* 10 % or a delay past 1.5 T voids the case, and the lock figures are then not printed.
setplot const
let lduty = vector(3)
let lduty[0] = 0.50
let lduty[1] = 0.44
let lduty[2] = 0.56
let sv = vector(8)
let sd = vector(8)
let lmean = vector(3)
let lshift = vector(3)
let lwmin = vector(3)
let lwmax = vector(3)
let lok = vector(3)
let vfound = 0
let ltref = 1.6667e-9
let lstop = 1e-9 + 30*ltref
let n = 0
let j = -1
if $vlock <= 0
  let j = 3
end
set dref50 = "0"
while j < 3
  let dty = 0.5
  if j < 0
    if n = 0
      let vtry = $vlock
    end
    if n = 1
      let vtry = $vlock + 0.02
    end
    if n > 1
      let g1 = 1/sd[n-1] - 1/ltref
      let g2 = 1/sd[n-2] - 1/ltref
      let vtry = sv[n-1] - g1*(sv[n-1] - sv[n-2])/(g1 - g2)
    end
    if vtry < 0.3
      let vtry = 0.3
    end
    if vtry > 0.9
      let vtry = 0.9
    end
  else
    let vtry = vfound
    let dty = lduty[j]
  end
  let pw = dty*ltref - 60e-12
  set pw = "$&pw"
  set vnow = "$&vtry"
  set jnow = "$&j"
  alter vc dc=$vnow
  alter @vclk[pulse] = [ 0 $vsup 1n 60p 60p $pw 1.6667n ]
  tran 20p $&lstop 0 20p

  * EDGES OF CYCLES 20 TO 27
  let vh = 0.5*$vsup
  let tper = 1.6667e-9
  let good = 1
  let dsum = 0
  let dev = 0
  let wlo = 100
  let whi = 0
  let k = 20
  while k < 28
    let ltr = -1
    let ltf = -1
    let ltd = -1
    let ltn = -1
    meas tran ltr when v(ref)=$&vh rise=$&k
    if ltr > 0
      let tda = ltr + 0.5*tper
      meas tran ltf when v(fb)=$&vh rise=1 td=$&tda
    end
    if ltf > ltr
      meas tran ltd when v(fb)=$&vh fall=1 td=$&ltf
    end
    if ltd > ltf
      meas tran ltn when v(fb)=$&vh rise=1 td=$&ltd
    end
    if ltn > ltd
      let dk = ltf - ltr
      let pk = ltn - ltf
      let wk = 100*(ltd - ltf)/pk
      if abs(pk - tper) > 0.1*tper
        let good = 0
      end
      if dk > 1.5*tper
        let good = 0
      end
      let dsum = dsum + dk
      if abs(dk - $dref50) > dev
        let dev = abs(dk - $dref50)
      end
      if wk < wlo
        let wlo = wk
      end
      if wk > whi
        let whi = wk
      end
    else
      let good = 0
    end
    let k = k + 1
  end
  let dm = dsum/8
  set dm = "$&dm"
  set good = "$&good"
  set dev = "$&dev"
  set wlo = "$&wlo"
  set whi = "$&whi"
  setplot const

  * SEARCH STEP OR DUTY CASE
  if j < 0
    let sv[n] = vtry
    let sd[n] = $dm
    if $good = 0
      let j = 3
    else
      if abs(sd[n] - ltref) < 1e-12
        let vfound = sv[n]
        if n > 0
          if sd[n-1] <> sd[n]
            let vfound = sv[n] + (ltref - sd[n])*(sv[n-1] - sv[n])/(sd[n-1] - sd[n])
          end
        end
        let j = 0
      else
        let n = n + 1
        if n = 8
          let j = 3
        end
      end
    end
  else
    let lok[j] = $good
    let lmean[j] = $dm
    let lshift[j] = $dev
    let lwmin[j] = $wlo
    let lwmax[j] = $whi
    if j = 0
      set dref50 = "$dm"
    end
    let j = j + 1
  end
end

* LOCK FIGURES
let lock_vctrl_v = vfound
let lock50_delay_ps = 1e12*lmean[0]
let lock44_delay_ps = 1e12*lmean[1]
let lock56_delay_ps = 1e12*lmean[2]
let lock44_delay_shift_ps = 1e12*lshift[1]
let lock56_delay_shift_ps = 1e12*lshift[2]
let lock50_fb_duty_min_pct = lwmin[0]
let lock50_fb_duty_max_pct = lwmax[0]
let lock44_fb_duty_min_pct = lwmin[1]
let lock44_fb_duty_max_pct = lwmax[1]
let lock56_fb_duty_min_pct = lwmin[2]
let lock56_fb_duty_max_pct = lwmax[2]
if vfound > 0
  print lock_vctrl_v
  if lok[0] = 1
    print lock50_delay_ps lock50_fb_duty_min_pct lock50_fb_duty_max_pct
  end
  if lok[0]*lok[1] = 1
    print lock44_delay_ps lock44_delay_shift_ps lock44_fb_duty_min_pct lock44_fb_duty_max_pct
  end
  if lok[0]*lok[2] = 1
    print lock56_delay_ps lock56_delay_shift_ps lock56_fb_duty_min_pct lock56_fb_duty_max_pct
  end
  if lok[0]*lok[1]*lok[2] = 1
    let lock_fb_duty_min_pct = vecmin(lwmin)
    let lock_fb_duty_max_pct = vecmax(lwmax)
    let lock_delay_shift_ps = 1e12*max(lshift[1], lshift[2])
    print lock_fb_duty_min_pct lock_fb_duty_max_pct lock_delay_shift_ps
  else
    echo "linecont: fb lost or doubled an edge at the continuous lock point, so its lock figures are not printed"
  end
else
  echo "linecont: no control voltage found where a continuous 50 % clock delays one period, so its lock figures are not printed"
end

* PRE-TRIM POINT
* vctrl sits at the bias cell's vpre, on band 1 at 600 MHz and band 5 at 300 MHz. Each case runs
* 20 cycles, and cycles 12 to 19 are measured. The swing figure is the least peak-to-peak of tap
* or fb within any one of those cycles, so a swallowed pulse, a dead line or a half swing all
* pull it down.
op
let vp = v(vpre)
set vpreset = "$&vp"
alter vc dc=$vpreset
setplot const
let swing = vector(4)
let dtap = vector(4)
let dfb = vector(4)
let c = 0
while c < 4
  if c = 2
    alter vb2 dc=$vsup
  end
  let period = 1.6667e-9
  if c > 1
    let period = 3.3333e-9
  end
  let width = 0.4*period - 60e-12
  if c = 1
    let width = 0.6*period - 60e-12
  end
  if c = 3
    let width = 0.6*period - 60e-12
  end
  let tstep = period/50
  let tstop = 1e-9 + 20*period
  let tfrom = 1e-9 + 12*period
  let tto = 1e-9 + 20*period
  set period = "$&period"
  set width = "$&width"
  alter @vclk[pulse] = [ 0 $vsup 1n 60p 60p $width $period ]
  tran $&tstep $&tstop 0 $&tstep
  meas tran atap avg v(tap) from=$&tfrom to=$&tto
  meas tran afb avg v(fb) from=$&tfrom to=$&tto

  * DUTY FROM MID-RAIL CROSSINGS, tap then fb
  let vh = 0.5*$vsup
  let tw = tfrom - $period
  let s = 0
  while s < 2
    set sig = tap
    let vmean = atap
    if s = 1
      set sig = fb
      let vmean = afb
    end
    let hsum = 0
    let psum = 0
    let ltr = -1
    meas tran ltr when v($sig)=$&vh rise=1 td=$&tw
    let m = 0
    while m < 8
      let ltd = -1
      let ltn = -1
      if ltr > 0
        meas tran ltd when v($sig)=$&vh fall=1 td=$&ltr
      end
      if ltd > ltr
        meas tran ltn when v($sig)=$&vh rise=1 td=$&ltd
      end
      if ltn > ltd
        let hsum = hsum + ltd - ltr
        let psum = psum + ltn - ltr
        let ltr = ltn
      else
        let ltr = -1
      end
      let m = m + 1
    end
    let dsig = 0
    if vmean > vh
      let dsig = 100
    end
    if psum > 0
      let dsig = 100*hsum/psum
    end
    if s = 0
      let pt = dsig
    else
      let pf = dsig
    end
    let s = s + 1
  end

  let least = 1e3
  let k = 0
  while k < 8
    let ta = tfrom + k*$period
    let tb = ta + $period
    meas tran tmax max v(tap) from=$&ta to=$&tb
    meas tran tmin min v(tap) from=$&ta to=$&tb
    meas tran fmax max v(fb) from=$&ta to=$&tb
    meas tran fmin min v(fb) from=$&ta to=$&tb
    if tmax - tmin < least
      let least = tmax - tmin
    end
    if fmax - fmin < least
      let least = fmax - fmin
    end
    let k = k + 1
  end
  let least = 100*least/$vsup
  set least = "$&least"
  set pt = "$&pt"
  set pf = "$&pf"
  setplot const
  let swing[c] = $least
  let dtap[c] = $pt
  let dfb[c] = $pf
  let c = c + 1
end
alter vb2 dc=0

let vpre_v = $vpreset
let pre600_40_tap_pct = dtap[0]
let pre600_40_fb_pct = dfb[0]
let pre600_60_tap_pct = dtap[1]
let pre600_60_fb_pct = dfb[1]
let pre300_40_tap_pct = dtap[2]
let pre300_40_fb_pct = dfb[2]
let pre300_60_tap_pct = dtap[3]
let pre300_60_fb_pct = dfb[3]
let pre600_swing_min_pct = min(swing[0], swing[1])
let pre300_swing_min_pct = min(swing[2], swing[3])
print vpre_v pre600_40_tap_pct pre600_40_fb_pct pre600_60_tap_pct pre600_60_fb_pct
print pre300_40_tap_pct pre300_40_fb_pct pre300_60_tap_pct pre300_60_fb_pct
print pre600_swing_min_pct pre300_swing_min_pct
.endc
.end
