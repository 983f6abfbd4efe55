Dewtap vcbias bench: reference current against control voltage, with the line and the floor bias
.include ../spice/line.spice

.param vc=0.55 vin=0 vout=0.6

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
XRen en_src en 0 rppd w=0.5u l=4u
Xbias en ifloor vpre vdd 0 bias

* CONTROL VOLTAGE AND BAND
Vc vc_src 0 {vc}
XRc vc_src vctrl 0 rppd w=0.5u l=4u
Vb b_src 0 0
XRb b_src b 0 rppd w=0.5u l=4u

* LINE
* The input is held static and fb is forced to mid-rail, so the fb source carries exactly the
* output inverter current of stage 4, set by its starving device.
Vin in_src 0 {vin}
XRin in_src in 0 rppd w=0.5u l=4u
Vfb fb 0 {vout}
Xline in ref tap fb vctrl ifloor vcn vcp ipn ipp b b b vdd 0 line

* PUMP-SIDE COPIES
* Copies of both pump references as the pump takes them, drains held at 0.6 V.
XMn in_n ipn 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vn in_n 0 0.6
XMp ip_p ipp vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Vp ip_p 0 0.6

.control
set num_threads=1
let floorua = 0
let slope = 0
let icept = 0
let worst = 0
let perr = 0
let iref75 = 0
let istn = 0
let istp = 0

* FLOOR
* Below V0 the follower pmos is cut off, so Iref is its floor part alone (half of ifloor).
alter vc dc=0.1
op
let floorua = -i(vn)*1e6
echo "iref_floor_ua = $&floorua"

* SWEEP
dc vc 0.3 0.85 0.01
let iref = -i(vn)*1e6
let irefp = i(vp)*1e6
let vx = v(vctrl)
let npts = length(iref)
let k = 0
while k < npts
  let kk = k - 5*floor(k/5)
  if kk = 0
    let mv = 300 + 10*k
    set ms = "$&mv"
    let val = iref[k]
    echo "iref_{$ms}mv_ua = $&val"
  end
  let k = k + 1
end

* LINEAR FIT OVER THE WINDOW
let n = 0
let sx = 0
let sy = 0
let sxx = 0
let sxy = 0
let k = 0
while k < npts
  if vx[k] > 0.345
    if vx[k] < 0.805
      let n = n + 1
      let sx = sx + vx[k]
      let sy = sy + iref[k]
      let sxx = sxx + vx[k]*vx[k]
      let sxy = sxy + vx[k]*iref[k]
    end
  end
  let k = k + 1
end
let slope = (n*sxy - sx*sy)/(n*sxx - sx*sx)
let icept = (sy - slope*sx)/n
let rk = 1e3/slope
let vzero = (floorua - icept)/slope
let worst = 0
let perr = 0
let ilo = 1e9
let ihi = -1e9
let k = 0
while k < npts
  if vx[k] > 0.345
    if vx[k] < 0.805
      let e = abs(iref[k] - icept - slope*vx[k])
      if e > worst
        let worst = e
      end
      let pe = 100*abs(irefp[k] - iref[k])/iref[k]
      if pe > perr
        let perr = pe
      end
      if iref[k] < ilo
        let ilo = iref[k]
      end
      if iref[k] > ihi
        let ihi = iref[k]
      end
    end
  end
  let k = k + 1
end
let lin = 100*worst/(ihi - ilo)
echo "r_kohm = $&rk"
echo "v0_v = $&vzero"
echo "linearity_pct = $&lin"
echo "ipp_copy_error_pct = $&perr"
let ratio = ihi/ilo
echo "iref_window_ratio = $&ratio"

* STARVING CURRENT
* Stage 4 output inverter at vpre, pulling down (input low) and pulling up (input high).
alter vc dc=0.75
op
let iref75 = -i(vn)*1e6
let istn = -i(vfb)*1e6
let vh = v(vdd)
alter vin dc=$&vh
op
let istp = i(vfb)*1e6
let gainn = istn/iref75
let gainp = istp/iref75
echo "iref_vpre_ua = $&iref75"
echo "istarve_n_ua = $&istn"
echo "istarve_p_ua = $&istp"
echo "istarve_n_per_iref = $&gainn"
echo "istarve_p_per_iref = $&gainp"
.endc
.end
