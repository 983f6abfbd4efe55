Dewtap duty-cycle corrector with the line: spine duty after a trim decided by the duty detector and comparator

.param fref_mhz=600
.param tref={1u/fref_mhz}
.param tedge=60p
.param duty_in=0.5
.param band=1
.param vc=0.6
.param code=64
.param icp=0.6 icn=0.6
.param tfire=1u

* BAND AND TRIM BITS
.param bit0={band - 2*floor(band/2)}
.param bit1={floor(band/2) - 2*floor(band/4)}
.param bit2={floor(band/4)}
.param c0={code - 2*floor(code/2)}
.param c1={floor(code/2) - 2*floor(code/4)}
.param c2={floor(code/4) - 2*floor(code/8)}
.param c3={floor(code/8) - 2*floor(code/16)}
.param c4={floor(code/16) - 2*floor(code/32)}
.param c5={floor(code/32) - 2*floor(code/64)}
.param c6={floor(code/64)}

* SUPPLIES
Vdd vdd 0 {vdd}

* BIAS AND CONTROL VOLTAGE
Ven en_s 0 {vdd}
XRen en_s en 0 rppd w=0.5u l=4u
Xbias en ifloor vpre vdd 0 bias
Vc vc_s 0 {vc}
XRc vc_s vctrl 0 rppd w=0.5u l=4u
XCc vctrl 0 cap_cmim w=25.8u l=25.8u

* INPUT CLOCK: 150 mV a side about 0.6 V, 50 ohm rppd sources, 60 ps edges
Vckp ckp_s 0 pulse({0.6-0.075} {0.6+0.075} 0 {tedge} {tedge} {duty_in*tref-tedge} {tref})
Vckn ckn_s 0 pulse({0.6+0.075} {0.6-0.075} 0 {tedge} {tedge} {duty_in*tref-tedge} {tref})
XRckp ckp_s ckp 0 rppd w=5u l=0.96u
XRckn ckn_s ckn 0 rppd w=5u l=0.96u
XWckp ckp 0 cparasitic c=50f
XWckn ckn 0 cparasitic c=50f

* STATIC LOGIC LEVELS through rppd
* Band, trim and gate hold still within a run, so a resistor from a source stands for the
* logic's output driver.
Vgate gate_s 0 {vdd}
Vb0 b0_s 0 {bit0*vdd}
Vb1 b1_s 0 {bit1*vdd}
Vb2 b2_s 0 {bit2*vdd}
Vt0 t0_s 0 {c0*vdd}
Vt1 t1_s 0 {c1*vdd}
Vt2 t2_s 0 {c2*vdd}
Vt3 t3_s 0 {c3*vdd}
Vt4 t4_s 0 {c4*vdd}
Vt5 t5_s 0 {c5*vdd}
Vt6 t6_s 0 {c6*vdd}
XRgate gate_s gate 0 rppd w=0.5u l=4u
XRb0 b0_s b0 0 rppd w=0.5u l=4u
XRb1 b1_s b1 0 rppd w=0.5u l=4u
XRb2 b2_s b2 0 rppd w=0.5u l=4u
XRt0 t0_s t0 0 rppd w=0.5u l=4u
XRt1 t1_s t1 0 rppd w=0.5u l=4u
XRt2 t2_s t2 0 rppd w=0.5u l=4u
XRt3 t3_s t3 0 rppd w=0.5u l=4u
XRt4 t4_s t4 0 rppd w=0.5u l=4u
XRt5 t5_s t5 0 rppd w=0.5u l=4u
XRt6 t6_s t6 0 rppd w=0.5u l=4u

* CONTROL CLOCK: clk_ctl falls once, at tfire, and the comparator decides there; a chain
* run sets it past its end
Vclk clk_s 0 pwl(0 {vdd} {tfire} {vdd} {tfire+tedge} 0)
Xdclk clk_ctl clk_s vdd 0 sg13g2_buf_1

* RECEIVER, CORRECTOR, GATE AND THE LINE UP TO THE TAP
* Stages 0 to 2 and vcbias as in the line: stage 2 is the tap's next stage, and the tap's
* duty does not depend on what follows it. The four-stage lock point is where stage 1 alone
* delays a quarter period, since the stages and their loads are equal.
Xrx ckp ckn rxo vdd 0 rx
Xdca rxo dcao vcn vcp b0 b1 b2 t0 t1 t2 t3 t4 t5 t6 vdd 0 dca
Xicg lin dcao gate vdd 0 sg13g2_lgcp_1
Xvcb vctrl ifloor vcn vcp ipn ipp vdd 0 vcbias
Xstage0 lin ref vcn vcp b0 b1 b2 vdd 0 stage
Xstage1 ref tap vcn vcp b0 b1 b2 vdd 0 stage
Xstage2 tap n2 vcn vcp b0 b1 b2 vdd 0 stage
Xtap tap spine vdd 0 tapbuf
XCspine spine 0 cparasitic c=300f
Xdd spine avgp avgn vdd 0 dutydet
Xcmp clk_ctl avgp avgn duty_high vdd 0 sacmp

* LOADS
* On rxo the monitor buffer, on the corrector's output gatesync's clock inverter, on ref the
* pfd, phsamp and harmdet inputs and the line's dummy, on tap harmdet's input and the line's
* two dummies, on n2 the next stage's input, on duty_high the logic's synchroniser, and on
* ipn, ipp the pump's mirrors.
Xlmon lmon rxo vdd 0 sg13g2_buf_1
Xlsync lsync dcao vdd 0 sg13g2_inv_1
XNr1 yr1 ref 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPr1 yr1 ref vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNr2 yr2 ref 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPr2 yr2 ref vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNr3 yr3 ref 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPr3 yr3 ref vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNr4 yr4 ref 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPr4 yr4 ref vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNt1 yt1 tap 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPt1 yt1 tap vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNt2 yt2 tap 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPt2 yt2 tap vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNt3 yt3 tap 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPt3 yt3 tap vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNn2 yn2 n2 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPn2 yn2 n2 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xlsync2 lsync2 duty_high vdd 0 sg13g2_inv_1
XNip yip ipn 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPip yip ipp vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XWyr1 yr1 0 cparasitic c=0.3f
XWyr2 yr2 0 cparasitic c=0.3f
XWyr3 yr3 0 cparasitic c=0.3f
XWyr4 yr4 0 cparasitic c=0.3f
XWyt1 yt1 0 cparasitic c=0.3f
XWyt2 yt2 0 cparasitic c=0.3f
XWyt3 yt3 0 cparasitic c=0.3f
XWyn2 yn2 0 cparasitic c=0.3f
XWref ref 0 cparasitic c=3f
XWtap tap 0 cparasitic c=3f
XWn2 n2 0 cparasitic c=3f
XWvcn vcn 0 cparasitic c=10f
XWvcp vcp 0 cparasitic c=10f
XWrx rxo 0 cparasitic c=8f
XWdca dcao 0 cparasitic c=2f
XWlin lin 0 cparasitic c=2f
XWmon lmon 0 cparasitic c=3f
XWclk clk_ctl 0 cparasitic c=5f
XWdh duty_high 0 cparasitic c=2f

* OPERATING POINT
* Direct Newton iteration never converges on this netlist, and every operating point is found
* by dynamic gmin stepping, so the direct attempt is skipped.
.option noopiter

* DETECTOR AT ITS SETTLED LEVEL
* Each trim step starts every node of the detector's two resistor ladders at the mean that
* the spine or its complement settles to for that code, so a short run stands for the 16
* clk_ctl cycles of a real step.
.ic v(xdd.p1_1)={icp} v(xdd.p1_2)={icp} v(xdd.p1_3)={icp} v(xdd.p1_4)={icp} v(xdd.p1_5)={icp} v(xdd.p1_6)={icp} v(xdd.p1_7)={icp}
.ic v(xdd.p1)={icp} v(xdd.p2)={icp} v(avgp)={icp}
.ic v(xdd.n1_1)={icn} v(xdd.n1_2)={icn} v(xdd.n1_3)={icn} v(xdd.n1_4)={icn} v(xdd.n1_5)={icn} v(xdd.n1_6)={icn} v(xdd.n1_7)={icn}
.ic v(xdd.n1)={icn} v(xdd.n2)={icn} v(avgn)={icn}

.control
set num_threads=1

* STATE
* A run whose operating point or transient fails leaves an empty plot, and the deck stops.
* Every run's plot is destroyed after it is read, so the state lives in the constants plot:
* these vectors are made there before the first run, and every later assignment names it.
let case_mhz = vector(4)
let case_duty = vector(4)
let final_code = vector(4)
let final_duty = vector(4)
let vtry = vector(5)
let no_edge = 0
let v_fail = 0
let bisect_on = 0
let tref_now = 0
let tfb_now = 0
let halvings = 0
let dtry = vector(5)
let duty_min_pct = 100
let duty_max_pct = 0
let ic_error_max_mv = 0
let vlock_600 = 0
let vlock_300 = 0
let t_lat = 0
let t_lat_600 = 0
let t_lat_300 = 0
let runs = 0
let npoints = 0
let vh = 0
let fref = 0
let fref_last = 0
let period = 0
let tstop = 0
let tstep = 0
let vlock = 0
let v_point = 0
let duty_now = 0
let point = 0
let direction = 0
let lower = 0
let searching = 0
let icase = 0
let mp_pred = 0
let mn_pred = 0
let slope = 0
let slope_n = 0
let mnlast = 0
let have_last = 0
let mplast = 0
let clast = 0
let sar = 0
let step = 0
let code_now = 0
let cnext = 0
let t_first = 0
let t_last = 0
let mp_now = 0
let mn_now = 0
let duty_kept = 0
let above = vector(3)
let t_start = 0
let t_end = 0
let t_prev = 0
let t_scan = 0
let level = 0
let crossing = 0
let slice = 0
let drift = 0
let duty_drift_pct = 0
let duty = 0
let err_mv = 0
let decided_high = 0
let margin = 0.05

* CASES: 40 and 60 % at 600 and 300 MHz, on band 1 and band 5
let case_mhz[0] = 600
let case_mhz[1] = 600
let case_mhz[2] = 300
let case_mhz[3] = 300
let case_duty[0] = 0.40
let case_duty[1] = 0.60
let case_duty[2] = 0.40
let case_duty[3] = 0.60

while icase < 4
  let const.fref = case_mhz[icase]
  let const.period = 1e-6/fref
  let const.tstep = period/50
  if fref > 450
    alterparam band=1
  else
    alterparam band=5
  end
  alterparam fref_mhz=$&fref

  * LOCK POINT
  * The first rising edge through an empty line gives stage 1's delay at each vctrl, with the
  * detector and comparator as the deck starts them, whatever the last case left. The walk
  * starts at 0.5 V and moves in 0.1 V steps toward a quarter period until two neighbours on
  * the 0.4 to 0.8 V grid bracket it, and vctrl is interpolated between them. Delay falls with
  * vctrl on every band, so the bracket is the one a scan of the whole grid would find.
  if fref <> fref_last
    let const.t_lat = 0
    let const.vlock = 0
    let const.point = 1
    let const.direction = 0
    let const.searching = 1
    let const.halvings = 0
    let const.vtry[0] = 0.40
    let const.vtry[1] = 0.50
    let const.vtry[2] = 0.60
    let const.vtry[3] = 0.70
    let const.vtry[4] = 0.80
    while searching > 0
      let const.v_point = vtry[point]
      alterparam vc=$&v_point
      alterparam duty_in=0.5
      alterparam code=64
      alterparam icp=0.6
      alterparam icn=0.6
      alterparam tfire=1u
      reset
      let const.tstop = 3*period + 4e-9
      tran $&tstep $&tstop
      let const.npoints = 0
      let const.npoints = length(time)
      if npoints < 10
        echo "dcc: a run's operating point or transient failed"
        quit 1
      end
      let const.runs = runs + 1
      let const.vh = 0.5*v(vdd)[0]
      let tref0 = 0
      let tfb0 = 0
      meas tran tref0 when v(ref)=$&vh rise=1
      meas tran tfb0 when v(tap)=$&vh rise=1
      let const.no_edge = 0
      if tref0 <= 0
        let const.no_edge = 1
      end
      if tfb0 <= 0
        let const.no_edge = 1
      end
      let const.tref_now = tref0
      let const.tfb_now = tfb0
      destroy

      * Below the lock point the corrector's ramps can outlast a period, and then no edge
      * reaches the tap. The search then bisects between that point and the lowest point that
      * passed an edge, five times at most, and stops if no bracket turns up.
      if no_edge > 0
        if direction >= 0
          echo "dcc: a lock run ended before the first tap edge"
          quit 1
        end
        if halvings >= 5
          echo "dcc: no lock point above the lowest vctrl that passes an edge"
          quit 1
        end
        let const.v_fail = vtry[point]
        let const.vtry[point] = 0.5*(vtry[point] + vtry[point+1])
        let const.halvings = halvings + 1
      else
      let const.dtry[point] = 4*(tfb_now - tref_now)
      if tref_now > t_lat
        let const.t_lat = tref_now
      end
      let const.bisect_on = 0
      if halvings > 0
        if dtry[point] < period
          let const.bisect_on = 1
        end
      end
      if bisect_on > 0
        if halvings >= 5
          echo "dcc: no lock point above the lowest vctrl that passes an edge"
          quit 1
        end
        let const.vtry[point+1] = vtry[point]
        let const.dtry[point+1] = dtry[point]
        let const.vtry[point] = 0.5*(v_fail + vtry[point])
        let const.halvings = halvings + 1
      else

      * next grid point, or the bracket
      let const.lower = -1
      if dtry[point] >= period
        if direction < 0
          let const.lower = point
        else
          let const.direction = 1
          let const.point = point + 1
        end
      else
        if direction > 0
          let const.lower = point - 1
        else
          let const.direction = -1
          let const.point = point - 1
        end
      end
      if lower >= 0
        let const.vlock = vtry[lower] + (vtry[lower+1] - vtry[lower])*(period - dtry[lower])/(dtry[lower+1] - dtry[lower])
        let const.searching = 0
      end
      if point < 0
        let const.searching = 0
      end
      if point > 4
        let const.searching = 0
      end
      end
      end
    end
    if vlock = 0
      echo "dcc: the line has no lock point on its band at this frequency"
      quit 1
    end
    if fref > 450
      let const.vlock_600 = vlock
      let const.t_lat_600 = t_lat
    else
      let const.vlock_300 = vlock
      let const.t_lat_300 = t_lat
    end
    let const.fref_last = fref
  end
  alterparam vc=$&vlock
  let const.duty_now = case_duty[icase]
  alterparam duty_in=$&duty_now

  * SEARCH
  * Seven binary steps from mid code, as the logic's pre-trim takes them. Each step runs the
  * chain at the code. The spine's duty and the means of the spine and its complement are read
  * over three periods that start one and a half periods after the latest first ref edge of
  * the lock search (the receiver and the corrector delay the first edge by up to 6.4 ns at
  * ss_hot), and duty_drift_pct, the largest change of the time above mid-rail between the
  * first and the third of them, shows that the spine repeats. The means are what the
  * detector's two poles settle to. A decision run then starts the detector at those means
  * and fires the comparator 20 ps in, before the first edge reaches the spine, so the decision
  * sees the settled detector, the comparator's offset and its kickback. duty_high is read
  * 3.5 ns later, ahead of the 6.7 ns at which the logic's flop samples it at 75 MHz.
  let const.mp_pred = vh
  let const.mn_pred = vh
  let const.slope = 0.008*vh
  let const.slope_n = -0.008*vh
  let const.have_last = 0
  let const.sar = 0
  let const.duty_kept = 0
  let const.step = 6
  while step >= -1
    if step >= 0
      let const.code_now = sar + 2^step
    else
      let const.code_now = sar
    end
    alterparam code=$&code_now

    * CHAIN RUN
    * The detector starts near its level for this code, because the complement's mean moves
    * by about 2.5 % of the detector's distance from it.
    alterparam icp=$&mp_pred
    alterparam icn=$&mn_pred
    alterparam tfire=1u
    reset
    let const.t_first = t_lat + 1.5*period
    let const.t_last = t_first + 3*period
    let const.tstop = t_last + 1.1*period
    tran $&tstep $&tstop
    let const.npoints = 0
    let const.npoints = length(time)
    if npoints < 10
      echo "dcc: a run's operating point or transient failed"
      quit 1
    end
    let const.runs = runs + 1
    meas tran mp avg v(spine) from=$&t_first to=$&t_last
    meas tran mn avg v(xdd.inb) from=$&t_first to=$&t_last
    meas tran smax max v(spine) from=$&t_first to=$&t_last
    meas tran smin min v(spine) from=$&t_first to=$&t_last

    * SPINE DUTY
    * The time above vdd/2 is summed from the spine's crossings over three periods that open a
    * tenth of a period before the first rising edge after the window's start, so each period
    * holds one whole pulse (duty under 90 %). A spine that stops toggling inside them still
    * reads its time above mid-rail, and one that never crosses mid-rail reads 0 or 100 %.
    * meas misses a crossing within a time step of its from= point, so every search starts
    * three steps early and drops what it finds before the point it wants.
    if smax < vh
      let const.duty = 0
    else
      if smin > vh
        let const.duty = 1
      else
        let const.t_scan = t_first - 3*tstep
        let const.t_end = t_first + 1.2*period
        let const.t_start = t_first
        let const.crossing = 1
        while crossing < 3
          let tru = 0
          meas tran tru when v(spine)=$&vh rise=$&crossing from=$&t_scan to=$&t_end
          if tru > t_first
            let const.t_start = tru - 0.1*period
            let const.crossing = 3
          else
            if tru > 0
              let const.crossing = crossing + 1
            else
              let const.crossing = 3
            end
          end
        end
        let const.slice = 0
        while slice < 3
          let const.t_end = t_start + period
          let const.t_scan = t_start - 3*tstep
          meas tran vstart find v(spine) at=$&t_start
          let const.level = 0
          if vstart > vh
            let const.level = 1
          end
          let const.above[slice] = 0
          let const.t_prev = t_start
          let const.crossing = 1
          while crossing < 8
            let tc = 0
            meas tran tc when v(spine)=$&vh cross=$&crossing from=$&t_scan to=$&t_end
            if tc > t_start
              if level > 0
                let const.above[slice] = above[slice] + tc - t_prev
              end
              let const.level = 1 - level
              let const.t_prev = tc
              let const.crossing = crossing + 1
            else
              if tc > 0
                let const.crossing = crossing + 1
              else
                let const.crossing = 8
              end
            end
          end
          if level > 0
            let const.above[slice] = above[slice] + t_end - t_prev
          end
          let const.t_start = t_end
          let const.slice = slice + 1
        end
        let const.duty = (above[0] + above[1] + above[2])/(3*period)
        let const.drift = 100*abs(above[0] - above[2])/period
        if drift > duty_drift_pct
          let const.duty_drift_pct = drift
        end
      end
    end
    let const.err_mv = 1e3*abs(mp - mp_pred)
    if 1e3*abs(mn - mn_pred) > err_mv
      let const.err_mv = 1e3*abs(mn - mn_pred)
    end
    if err_mv > ic_error_max_mv
      let const.ic_error_max_mv = err_mv
    end
    let const.mp_now = mp
    let const.mn_now = mn
    destroy

    if step < 0
      let const.final_code[icase] = code_now
      let const.final_duty[icase] = 100*duty
    else
      * DECISION
      * Means more than 50 mV apart decide the step by their sign without a decision run. That
      * is over three times the largest comparator offset with kickback seen in the mismatch
      * samples (13 mV).
      if abs(mp_now - mn_now) > margin
        let const.decided_high = 0
        if mp_now > mn_now
          let const.decided_high = 1
        end
      else
        alterparam icp=$&mp_now
        alterparam icn=$&mn_now
        alterparam tfire=20p
        reset
        tran $&tstep 3.6n
        let const.npoints = 0
        let const.npoints = length(time)
        if npoints < 10
          echo "dcc: a run's operating point or transient failed"
          quit 1
        end
        let const.runs = runs + 1
        meas tran dh find v(duty_high) at=3.5n
        let const.decided_high = 0
        if dh > vh
          let const.decided_high = 1
        end
        destroy
      end
      if decided_high < 0.5
        let const.sar = code_now
        let const.duty_kept = duty
      end

      * After the last step the final code has already run, unless no step kept its bit.
      if step = 0
        if sar > 0
          let const.final_code[icase] = sar
          let const.final_duty[icase] = 100*duty_kept
          let const.step = -1
        end
      end

      * next start level from this step's means and the slope per code of the last two steps
      if step > 0
        let const.cnext = sar + 2^(step - 1)
      else
        let const.cnext = sar
      end
      if have_last > 0
        if code_now <> clast
          let const.slope = (mp_now - mplast)/(code_now - clast)
          let const.slope_n = (mn_now - mnlast)/(code_now - clast)
        end
      end
      let const.mplast = mp_now
      let const.mnlast = mn_now
      let const.clast = code_now
      let const.have_last = 1
      let const.mp_pred = mp_now + slope*(cnext - code_now)
      let const.mn_pred = mn_now + slope_n*(cnext - code_now)
    end
    let const.step = step - 1
  end

  if final_duty[icase] < duty_min_pct
    let const.duty_min_pct = final_duty[icase]
  end
  if final_duty[icase] > duty_max_pct
    let const.duty_max_pct = final_duty[icase]
  end
  let const.icase = icase + 1
end

let duty40_600_pct = final_duty[0]
let duty60_600_pct = final_duty[1]
let duty40_300_pct = final_duty[2]
let duty60_300_pct = final_duty[3]
let code40_600 = final_code[0]
let code60_600 = final_code[1]
let code40_300 = final_code[2]
let code60_300 = final_code[3]
print duty_min_pct duty_max_pct duty_drift_pct vlock_600 vlock_300 t_lat_600 t_lat_300 runs
print duty40_600_pct duty60_600_pct duty40_300_pct duty60_300_pct
print code40_600 code60_600 code40_300 code60_300
.endc
.end
