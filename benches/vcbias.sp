Dewtap vcbias bench: reference current against control voltage and its step response, with the line and the floor bias
.include ../spice/line.spice

.param vc=0.55 vin=0 vout=0.6

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
XRen en_src en 0 rppd w=0.5u l=4u
Xbias en ifloor vpre vdd 0 bias

* CONTROL VOLTAGE AND BAND
* vctrl carries the loop's 1 pF cap. The step source sits behind a quarter square of rppd
* (an RC of about 0.1 ns with the cap), so the step response is the cell's own.
Vc vc_src 0 {vc}
Vstep vc_step vc_src dc 0 pulse(0 0.02 2n 60p 60p 60n 200n)
XRc vc_step vctrl 0 rppd w=4u l=1u
XCctrl vctrl 0 cap_cmim w=25.8u l=25.8u
XWc vctrl 0 cparasitic c=5f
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
* Well below V0 the resistor carries next to nothing, so Iref is its floor part alone.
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

* STEP RESPONSE
* vctrl steps up by 20 mV at 2 ns and back at 62 ns, at three points of the window, with stage 4
* pulling down (vin low) and pulling up (vin high). The settling time is the last moment the
* fb source current lies more than 10 % of the change away from its final value.
let vhigh = v(vdd)
set vhigh = "$&vhigh"
setplot const
let starts = vector(3)
let starts[0] = 0.35
let starts[1] = 0.55
let starts[2] = 0.78
let settle = vector(12)
let vsettle = vector(12)
let side = 0
while side < 2
  let vi = side*$vhigh
  set vi = "$&vi"
  let k = 0
  while k < 3
    let v1 = starts[k]
    let v2 = v1 + 0.02
    set v1 = "$&v1"
    set v2 = "$&v2"
    alter vin dc=$vi
    alter vc dc=$v2
    op
    let ihi = i(vfb)
    set ihi = "$&ihi"
    alter vc dc=$v1
    op
    let ilo = i(vfb)
    set ilo = "$&ilo"
    tran 50p 122n 0 50p
    let di = abs($ihi - $ilo)
    let vx = v(vctrl)
    let up = abs(i(vfb) - $ihi) gt 0.1*di
    let dn = abs(i(vfb) - $ilo) gt 0.1*di
    let vup = abs(vx - $v2) gt 0.002
    let vdn = abs(vx - $v1) gt 0.002
    let win1 = (time gt 2e-9) * (time lt 62e-9)
    let win2 = time gt 62e-9
    let tup = vecmax(up*win1*time) - 2e-9
    let tdn = vecmax(dn*win2*time) - 62e-9
    let tvup = vecmax(vup*win1*time) - 2e-9
    let tvdn = vecmax(vdn*win2*time) - 62e-9
    set tup = "$&tup"
    set tdn = "$&tdn"
    set tvup = "$&tvup"
    set tvdn = "$&tvdn"
    setplot const
    let j = 6*side + 2*k
    let settle[j] = $tup*1e9
    let settle[j+1] = $tdn*1e9
    let vsettle[j] = $tvup*1e9
    let vsettle[j+1] = $tvdn*1e9
    let k = k + 1
  end
  let side = side + 1
end
alter vin dc=0

let worst = 0
let vworst = 0
let k = 0
while k < 3
  let mv = 1000*starts[k]
  set ms = "$&mv"
  let wk = 0
  let j = 0
  while j < 12
    if floor(j/2) - 3*floor(j/6) = k
      if settle[j] > wk
        let wk = settle[j]
      end
      if vsettle[j] > vworst
        let vworst = vsettle[j]
      end
    end
    let j = j + 1
  end
  if wk > worst
    let worst = wk
  end
  echo "step_settle_{$ms}mv_ns = $&wk"
  let k = k + 1
end
echo "step_vctrl_settle_ns = $&vworst"
echo "step_settle_ns = $&worst"
.endc
.end
