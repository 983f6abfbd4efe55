Dewtap quadrature tap at 600 MHz: tap error from T/4 with the line set to one period under a continuous clock
.include ../spice/line.spice

.param vc=0.75
.param tref=1.6667n

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
XRen en_src en 0 rppd w=0.5u l=4u
Xbias en ifloor vpre vdd 0 bias

* CONTROL VOLTAGE
Vc vc_src 0 {vc}
XRc vc_src vctrl 0 rppd w=0.5u l=4u

* BAND 1, the loop's band at 600 MHz
Vb0 b0_src 0 {vdd}
Vb1 b1_src 0 0
Vb2 b2_src 0 0
XRb0 b0_src b0 0 rppd w=0.5u l=4u
XRb1 b1_src b1 0 rppd w=0.5u l=4u
XRb2 b2_src b2 0 rppd w=0.5u l=4u

* CLOCK THROUGH THE LINE GATE
Vclk clk_src 0 pulse(0 {vdd} 1n 60p 60p {0.5*tref-60p} {tref})
Xbuf ck clk_src vdd 0 sg13g2_buf_2
Xicg gclk ck vdd vdd 0 sg13g2_lgcp_1
XWck ck 0 cparasitic c=2f
XWg gclk 0 cparasitic c=3f

* LINE
Xline gclk ref tap fb vctrl ifloor vcn vcp ipn ipp b0 b1 b2 vdd 0 line

* TAP BUFFER AND SPINE
Xtapbuf tap spine vdd 0 tapbuf
XCspine spine 0 cparasitic c=300f

* OTHER TAP LOADS
* Standard input inverters for the analog top's other blocks: pfd, phsamp and harmdet on ref,
* harmdet on tap, pfd and phsamp on fb.
XNr1 yr1 ref 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPr1 yr1 ref vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNr2 yr2 ref 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPr2 yr2 ref vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNr3 yr3 ref 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPr3 yr3 ref vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNt1 yt1 tap 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPt1 yt1 tap vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNf1 yf1 fb 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPf1 yf1 fb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNf2 yf2 fb 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPf2 yf2 fb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XWyr1 yr1 0 cparasitic c=0.3f
XWyr2 yr2 0 cparasitic c=0.3f
XWyr3 yr3 0 cparasitic c=0.3f
XWyt1 yt1 0 cparasitic c=0.3f
XWyf1 yf1 0 cparasitic c=0.3f
XWyf2 yf2 0 cparasitic c=0.3f
XWspine spine 0 cparasitic c=1f

.control
set num_threads=1
option method=trap

op
let vs = v(vdd)
set vsup = "$&vs"
setplot const

* SEARCH SETUP
* Every run is 10 cycles. Rising edges 5 to 8 of ref are paired by count with those of tap and
* fb, which holds while the line passes every pulse and delays less than two periods.
let tref = 1.6667e-9
let tstep = tref/50
let tstop = 1e-9 + 10*tref
let duty = vector(3)
let duty[0] = 0.50
let duty[1] = 0.48
let duty[2] = 0.52
let err = vector(3)
let vfound = vector(3)
let ok = vector(3)
let pv = vector(8)
let pd = vector(8)
let pt = vector(8)

let j = 0
while j < 3
  let pw = duty[j]*tref - 60e-12
  set pw = "$&pw"
  alter @vclk[pulse] = [ 0 $vsup 1n 60p 60p $pw 1.6667n ]
  let n = 0
  while n < 8
    * NEXT CONTROL VOLTAGE
    * The secant runs on 1/delay, which is close to linear in vctrl. 50 % starts from vpre and
    * 0.60 V, 48 and 52 % from the 50 % point.
    if n = 0
      let vtry = 0.75
      if j > 0
        let vtry = vfound[0]
      end
    end
    if n = 1
      let vtry = 0.60
      if j > 0
        let vtry = vfound[0] + 0.01
      end
    end
    if n > 1
      let g1 = 1/pd[n-1] - 1/tref
      let g2 = 1/pd[n-2] - 1/tref
      let vtry = pv[n-1] - g1*(pv[n-1] - pv[n-2])/(g1 - g2)
    end
    if vtry < 0.3
      let vtry = 0.3
    end
    if vtry > 0.9
      let vtry = 0.9
    end
    set vnow = "$&vtry"
    alter vc dc=$vnow

    * DELAY AND TAP over four cycles
    tran $&tstep $&tstop 0 $&tstep
    let vh = 0.5*$vsup
    let dsum = 0
    let tsum = 0
    let good = 1
    let k = 5
    while k < 9
      let dd = 0
      let td = 0
      meas tran dd trig v(ref) val=$&vh rise=$&k targ v(fb) val=$&vh rise=$&k
      meas tran td trig v(ref) val=$&vh rise=$&k targ v(tap) val=$&vh rise=$&k
      if dd <= 0
        let good = 0
      end
      let dsum = dsum + dd
      let tsum = tsum + td
      let k = k + 1
    end
    let dmean = dsum/4
    let tmean = tsum/4
    set dmean = "$&dmean"
    set tmean = "$&tmean"
    set good = "$&good"
    setplot const

    let pv[n] = vtry
    let pd[n] = $dmean
    let pt[n] = $tmean
    if $good = 0
      let n = 8
    end

    * Within 2 ps of T the tap is interpolated to T from the last two runs.
    if n > 0
      if n < 8
        if abs(pd[n] - tref) < 2e-12
          let f = 0
          if pd[n-1] <> pd[n]
            let f = (tref - pd[n])/(pd[n-1] - pd[n])
          end
          let ok[j] = 1
          let vfound[j] = pv[n] + f*(pv[n-1] - pv[n])
          let tapx = pt[n] + f*(pt[n-1] - pt[n])
          let err[j] = 100*abs(tapx - 0.25*tref)/tref
          let n = 8
        end
      end
    end
    let n = n + 1
  end
  let j = j + 1
end

* FIGURES
let vlock50_v = vfound[0]
let vlock48_v = vfound[1]
let vlock52_v = vfound[2]
let error50_pct = err[0]
let error48_pct = err[1]
let error52_pct = err[2]
if ok[0] = 1
  print vlock50_v error50_pct
end
if ok[1] = 1
  print vlock48_v error48_pct
end
if ok[2] = 1
  print vlock52_v error52_pct
end
if ok[0] + ok[1] + ok[2] = 3
  let error_pct = vecmax(err)
  print error_pct
else
  echo "quad: no control voltage found where the line delays one period"
end
.endc
.end
