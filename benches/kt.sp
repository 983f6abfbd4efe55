kt bench: loop gain per reference cycle at the lock points of 300 to 600 MHz
.include ../spice/line.spice

* A first transient holds vctrl at vpre and steps the band code from 0 to 7, isolated edges a
* band, as the band search sees the line. For each frequency the band is the slowest one
* still short of T at vpre. A second transient for that band steps vctrl through 8 levels
* from 0.35 to 0.80 V, and the delay is interpolated to T there. The pump hangs on
* the line's own ipn and ipp, and a DC sweep gives its up and down currents. KT is
* |dD/dV| Icp / Cctrl at the lock point.
.param hold=8n
.param l0=0.35 l1=0.414 l2=0.479 l3=0.543 l4=0.607 l5=0.671 l6=0.736 l7=0.80
.param band=0 sel=0

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
XRen en_src en 0 rppd w=0.5u l=4u
Xbias en ifloor vpre vdd 0 bias

* CONTROL VOLTAGE AND BAND CODE
* Each level and band code holds for two rising edges and only the second is measured,
* because the line and vcbias take some 10 ns to settle after a step. Steps come 2 ns before
* an edge, once the previous edge is through the line. The levels are parameters, so one
* source serves both the fixed level at vpre and the sweep.
Vc vc_src 0 dc 0.35 pwl(0 {l0} 14n {l0} 14.1n {l1} 30n {l1} 30.1n {l2} 46n {l2} 46.1n {l3}
+ 62n {l3} 62.1n {l4} 78n {l4} 78.1n {l5} 94n {l5} 94.1n {l6} 110n {l6} 110.1n {l7})
XRc vc_src vctrl 0 rppd w=0.5u l=4u
* With sel = 1 the code counts 0 to 7, one band every two edges; with sel = 0 it holds band.
Vb0 b0_src m0 {vdd*(band-2*floor(band/2))}
Vb0s m0 0 pulse(0 {vdd*sel} 14n 0.1n 0.1n 15.9n 32n)
Vb1 b1_src m1 {vdd*(floor(band/2)-2*floor(band/4))}
Vb1s m1 0 pulse(0 {vdd*sel} 30n 0.1n 0.1n 31.9n 64n)
Vb2 b2_src m2 {vdd*floor(band/4)}
Vb2s m2 0 pulse(0 {vdd*sel} 62n 0.1n 0.1n 63.9n 128n)
XRb0 b0_src b0 0 rppd w=0.5u l=4u
XRb1 b1_src b1 0 rppd w=0.5u l=4u
XRb2 b2_src b2 0 rppd w=0.5u l=4u

* CLOCK THROUGH THE LINE GATE
Vclk clk_src 0 pulse(0 {vdd} 0.2n 60p 60p {hold/2-60p} {hold})
Xbuf ck clk_src vdd 0 sg13g2_buf_2
Xicg gclk ck vdd vdd 0 sg13g2_lgcp_1
XWck ck 0 cparasitic c=2f
XWg gclk 0 cparasitic c=3f

* LINE
Xline gclk ref tap fb vctrl ifloor vcn vcp ipn ipp b0 b1 b2 vdd 0 line

* TAP LOADS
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

* PUMP
* Its output is held at the same level as the line's control through its own resistor, and
* the ammeter reads what it pumps.
Vup up_src 0 0
Vdn dn_src 0 0
Xbup up up_src vdd 0 sg13g2_buf_2
Xbupb upb up_src vdd 0 sg13g2_inv_2
Xbdn dn dn_src vdd 0 sg13g2_buf_2
Xbdnb dnb dn_src vdd 0 sg13g2_inv_2
Xcp up upb dn dnb vdd vpump 0 vpre ipn ipp vdd 0 cp
XCc vpump 0 cap_cmim w=25.8u l=25.8u
Vam vpump vpa 0
XRp vc_src vpa 0 rppd w=2u l=1u

* CONTROL CAPACITOR
* The analog top's Cctrl, the same drawn cap_cmim, weighed at this corner by its admittance.
XCw cw 0 cap_cmim w=25.8u l=25.8u
Vcw cw 0 dc 0 ac 1

.control
set num_threads=1
option method=trap
let nlev = 8
let levels = vector(8)
let k = 0
while k < nlev
  let levels[k] = 0.35 + 0.0642857*k
  let k = k + 1
end
let freqs = vector(5)
let freqs[0] = 300
let freqs[1] = 351
let freqs[2] = 450
let freqs[3] = 560
let freqs[4] = 600
let dsel = vector(8)
let swept = 0*vector(8)
let delay = vector(64)
let iup = vector(8)
let idn = vector(8)
let kt = vector(5)
let lockband = vector(5)
let lockv = vector(5)
let res = vector(4)
let vtop = 0
let b = 0
let f = 0
let kk = 0
let kx = 0
let ka = 0
let bsel = 0
let tp = 0
let d0 = 0
let d1 = 0
let y0 = 0
let y1 = 0
let y2 = 0
let u = 0
let w = 0
let vl = 0
let icp = 0
let slope = 0
let cctrl = 0
let vh = 0
let vp = 0
let kp = 0
let wp = 0
let dvp = 0
let tries = 0
let again = 0

* CONTROL CAPACITOR
ac lin 1 100meg 100meg
let res[1] = abs(imag(i(vcw)))/(2*pi*100e6)

* PUMP CURRENT OVER THE WINDOW
op
let vtop = v(vdd)
let res[0] = v(vpre)
set vtop = "$&vtop"
alter vup dc = $vtop
dc vc 0.35 0.8001 0.0642857
let k = 0
while k < nlev
  let iup[k] = i(vam)[k]
  let k = k + 1
end
alter vup dc = 0
alter vdn dc = $vtop
dc vc 0.35 0.8001 0.0642857
let k = 0
while k < nlev
  let idn[k] = -i(vam)[k]
  let k = k + 1
end
alter vdn dc = 0

* BAND SELECTION AT VPRE
let vp = res[0]
set vpre = "$&vp"
foreach n 0 1 2 3 4 5 6 7
  alterparam l$n = $vpre
end
alterparam sel = 1
alterparam band = 0
reset
tran 20p 128n 0 20p
let vh = 0.5*v(vdd)[0]
let b = 0
while b < 8
  let kk = 2*b + 2
  let dk = 0
  meas tran dk trig v(ref) val=$&vh rise=$&kk targ v(fb) val=$&vh rise=$&kk
  let dsel[b] = dk
  let b = b + 1
end

* SWEEP OF EACH BAND THAT A LOCK POINT NEEDS
foreach n 0 1 2 3 4 5 6 7
  let lev = levels[$n]
  set lev = "$&lev"
  alterparam l$n = $lev
end
alterparam sel = 0
let kp = floor((vp - 0.35)/0.0642857)
if kp > nlev - 2
  let kp = nlev - 2
end
let wp = (vp - levels[kp])/0.0642857
let f = 0
while f < 5
  let tp = 1e-6/freqs[f]
  let bsel = 0
  let b = 0
  while b < 8
    if dsel[b] < tp
      let bsel = b
    end
    let b = b + 1
  end

  * The sweep must agree that the band is short of T at vpre, within 2 % for interpolating
  * on its coarse grid; where it does not, the next faster band is taken.
  let tries = 0
  let again = 1
  while again > 0
    if swept[bsel] = 0
      alterparam band = $&bsel
      reset
      tran 20p 128n 0 20p
      let vh = 0.5*v(vdd)[0]
      let k = 0
      while k < nlev
        let kk = 2*k + 2
        let dk = 0
        meas tran dk trig v(ref) val=$&vh rise=$&kk targ v(fb) val=$&vh rise=$&kk
        let delay[8*bsel+k] = dk
        let k = k + 1
      end
      let swept[bsel] = 1
    end
    let dvp = delay[8*bsel+kp] + wp*(delay[8*bsel+kp+1] - delay[8*bsel+kp])
    let again = 0
    let tries = tries + 1
    if dvp >= 1.02*tp
      if bsel > 0
        if tries < 2
          let bsel = bsel - 1
          let again = 1
        end
      end
    end
  end
  let lockband[f] = bsel
  let f = f + 1
end

* LOCK POINTS
* The delay is interpolated linearly to T within its grid segment, and the slope is that of
* the parabola through that segment and the next point.
let cctrl = res[1]
let f = 0
while f < 5
  let tp = 1e-6/freqs[f]
  let bsel = lockband[f]
  let kx = 0
  let k = 0
  while k < nlev - 1
    if delay[8*bsel+k] >= tp
      let kx = k
    end
    let k = k + 1
  end
  let d0 = delay[8*bsel+kx]
  let d1 = delay[8*bsel+kx+1]
  let w = (tp - d0)/(d1 - d0)
  let vl = levels[kx] + 0.0642857*w
  let ka = kx
  if kx > nlev - 3
    let ka = nlev - 3
  end
  let y0 = delay[8*bsel+ka]
  let y1 = delay[8*bsel+ka+1]
  let y2 = delay[8*bsel+ka+2]
  let u = (vl - levels[ka])/0.0642857
  let slope = (y0*(2*u - 3)/2 - y1*(2*u - 2) + y2*(2*u - 1)/2)/0.0642857
  let icp = 0.5*(iup[kx] + idn[kx] + w*(iup[kx+1] + idn[kx+1] - iup[kx] - idn[kx]))
  let kt[f] = abs(slope)*icp/cctrl
  let lockv[f] = vl
  let f = f + 1
end

let kt_300 = kt[0]
let kt_351 = kt[1]
let kt_450 = kt[2]
let kt_560 = kt[3]
let kt_600 = kt[4]
let band_300 = lockband[0]
let band_351 = lockband[1]
let band_450 = lockband[2]
let band_560 = lockband[3]
let band_600 = lockband[4]
let vctrl_300 = lockv[0]
let vctrl_351 = lockv[1]
let vctrl_450 = lockv[2]
let vctrl_560 = lockv[3]
let vctrl_600 = lockv[4]
let cctrl_pf = cctrl*1e12
let vpre_v = vp
let icp_035_ua = 0.5*(iup[0] + idn[0])*1e6
let icp_080_ua = 0.5*(iup[7] + idn[7])*1e6
print kt_300 kt_351 kt_450 kt_560 kt_600
print band_300 band_351 band_450 band_560 band_600
print vctrl_300 vctrl_351 vctrl_450 vctrl_560 vctrl_600
print cctrl_pf vpre_v icp_035_ua icp_080_ua
.endc
.end
