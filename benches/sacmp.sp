sacmp bench: decisions, offset, kickback and power at 75 MHz through detector-like sources

.param tclk=13.333n
.param tedge=60p
.param vcm=0.6
.param vdif=0

* SUPPLIES
* The comparator's supply is measured alone, so the clock buffer and the flop sit on vdrv.
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* CLOCK
* clk_ctl starts high, so every run starts precharged and the first decision falls at tclk/2.
Vck cksrc 0 pulse({vdd} 0 {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
Xbck clk cksrc vdrv 0 sg13g2_buf_1
Xwck clk 0 cparasitic c=5f

* INPUT SOURCES
* 100 kohm of rppd into 200 fF on each side, as on the detector's averaging nodes.
Vp psrc 0 {vcm+vdif/2}
Vn nsrc 0 {vcm-vdif/2}
XRp psrc inp 0 rppd w=0.5u l=190u
XRn nsrc inn 0 rppd w=0.5u l=190u
XCp inp 0 cap_cmim w=11.5u l=11.5u
XCn inn 0 cap_cmim w=11.5u l=11.5u
Xwinp inp 0 cparasitic c=5f
Xwinn inn 0 cparasitic c=5f

* COMPARATOR
Xdut clk inp inn out vdd 0 sacmp

* SYNCHRONISER FLOP
* The logic's first synchroniser stage, clocked on the rising clk_ctl edge.
Xtie rstb vdrv 0 sg13g2_tiehi
Xff q qn clk out rstb vdrv 0 sg13g2_dfrbp_1
Xwq q 0 cparasitic c=1f

.control
set num_threads=1
option method=trap
let T = 13.333e-9

* CASES
* Each case runs from its own operating point, so the sources start settled. Six decisions
* a case, and all six must read right. By the last one the kickback ripple on the 20 ns
* sources is within a few percent of its periodic level. The 50 mV cases also reach the
* ends of the input range, 0.25 and 0.8 V.
compose cms2 values 0.3 0.45 0.6 0.75
compose cms50 values 0.275 0.3 0.45 0.6 0.75 0.775
compose amps values 2e-3 50e-3
let ncm = 0
let ndec = 6
let tstop = (ndec + 0.3)*T
let right = vector(2)*0
let cases = vector(2)*0
let resolve = 0
let kick = vector(2)*0
let peak = vector(2)*0
let rest = vector(2)*0
let held = vector(2)*0
let pmax = 0
let lo = -40e-3
let hi = 40e-3
let tsearch = 2.3*T
let tq = 2.25*T

* Every vector the loops carry across a transient is made here, before the first analysis,
* so it lives in the constant plot. Each run's plot is destroyed once it has been read, so a
* transient that fails leaves no time vector, and tend stays 0 and stops the deck.
let a = 0
let c = 0
let s = 0
let k = 0
let step = 0
let vd = 0
let vc = 0
let mid = 0
let good = 0
let high = 0
let side = 0
let tend = 0
let low_start = 0
let clear_min = T

let a = 0
while a < 2
  let ncm = length(cms2)
  if a = 1
    let ncm = length(cms50)
  end
  let c = 0
  while c < ncm
    let s = 0
    while s < 2
      let vd = amps[a]*(1 - 2*s)
      if a = 0
        let vc = cms2[c]
      else
        let vc = cms50[c]
      end
      alterparam vcm = $&vc
      alterparam vdif = $&vd
      reset
      let tend = 0
      tran 10p $&tstop 0 100p
      let tend = time[length(time)-1]
      if tend < 0.999*tstop
        echo "error: sacmp transient stopped at $&tend s"
        quit 1
      end
      let vdd_now = v(vdd)[0]
      let vh = 0.5*vdd_now
      let vlow = 0.1*vdd_now

      * START STATE
      * clk_ctl is high at the operating point, so the clear phase must hold out low there.
      if v(out)[0] < vlow
        let low_start = low_start + 1
      end

      * DECISIONS
      * The flop samples out on the rising clk edge, half a period after the falling edge that
      * fired the latch. A decision counts when out is within 10 % of the right rail at that
      * edge, so the SR latch had settled, and the flop's q holds the same level a quarter
      * period later.
      let good = 1
      let k = 0
      while k < ndec
        let tfall = (k + 0.5)*T
        let tsamp = (k + 1)*T
        let tread = tsamp + T/4
        meas tran tck when v(clk)=$&vh fall=1 td=$&tfall
        meas tran tclock when v(clk)=$&vh rise=1 td=$&tsamp
        meas tran vo find v(out) at=$&tclock
        meas tran vq find v(q) at=$&tread
        let high = 0
        if vq > vh
          let high = 1
        end
        if vd > 0
          if high = 0
            let good = 0
          end
          if vo < 0.9*vdd_now
            let good = 0
          end
        else
          if high = 1
            let good = 0
          end
          if vo > 0.1*vdd_now
            let good = 0
          end
        end

        * CLEAR
        * A high decision must stay on out for 1 ns past the rising edge before the clear
        * phase takes it down. The last decision is not timed, since the run may end first.
        if high = 1
          if k < ndec - 1
            let tclr = tclock
            meas tran tclr when v(out)=$&vh fall=1 td=$&tclock
            if tclr - tclock < clear_min
              let clear_min = tclr - tclock
            end
          end
        end

        * The winning node is the one that the flop read, so a wrong decision is timed too.
        * A latch that never resolves keeps half a period.
        let tdone = tck + T/2
        if high = 1
          meas tran tdone when v(xdut.dn)=$&vlow fall=1 td=$&tck
        else
          meas tran tdone when v(xdut.dp)=$&vlow fall=1 td=$&tck
        end

        * The latch has resolved once the winning node is below 10 % of vdd.
        if tdone - tck > resolve
          let resolve = tdone - tck
        end
        let k = k + 1
      end
      let right[a] = right[a] + good
      let cases[a] = cases[a] + 1

      * KICKBACK
      * In the last period: the step that the decision leaves on inp, from just before the
      * falling edge to the end of evaluation, the largest excursion from the source, the
      * distance from the source at the next decision, and the error of the differential
      * input at that decision.
      let tlast = (ndec - 1.5)*T - 0.2e-9
      let tdec = (ndec - 0.5)*T - 0.2e-9
      let tpre = (ndec - 1)*T - 0.2e-9
      let tperiod = ndec*T
      let vsp = vc + vd/2
      meas tran vbefore find v(inp) at=$&tlast
      meas tran vafter find v(inp) at=$&tpre
      meas tran ptop max v(inp) from=$&tlast to=$&tdec
      meas tran pbot min v(inp) from=$&tlast to=$&tdec
      meas tran vip find v(inp) at=$&tdec
      meas tran vin find v(inn) at=$&tdec
      * The duty detector's inputs sit at 0.45 to 0.8 V. Below, only the harmonic monitor's
      * averaged latch output is found, and it is read against a 150 mV margin.
      let side = 0
      if vc < 0.4
        let side = 1
      end
      if abs(vafter - vbefore) > kick[side]
        let kick[side] = abs(vafter - vbefore)
      end
      if ptop - vsp > peak[side]
        let peak[side] = ptop - vsp
      end
      if vsp - pbot > peak[side]
        let peak[side] = vsp - pbot
      end
      if abs(vip - vsp) > rest[side]
        let rest[side] = abs(vip - vsp)
      end
      if abs(vip - vin - vd) > held[side]
        let held[side] = abs(vip - vin - vd)
      end

      * POWER
      * Comparator supply over the last four periods, clock inverter included.
      let tp = (ndec - 4)*T
      meas tran idd avg i(vdd) from=$&tp to=$&tperiod
      if -idd*vdd_now > pmax
        let pmax = -idd*vdd_now
      end
      destroy all
      let s = s + 1
    end
    let c = c + 1
  end
  let a = a + 1
end

* OFFSET
* Binary search at 0.6 V common mode, ten steps over +-40 mV. Each step runs from its own
* operating point and reads the second decision, so every step has the same history. Note
* that at ff_cold the threshold moves by about 1 mV with the decision it is read on, with
* stiff sources too, so part of the nominal figure there is the cell's own memory.
let step = 0
while step < 10
  let mid = (lo + hi)/2
  alterparam vcm = 0.6
  alterparam vdif = $&mid
  reset
  let tend = 0
  tran 10p $&tsearch 0 100p
  let tend = time[length(time)-1]
  if tend < 0.999*tsearch
    echo "error: sacmp transient stopped at $&tend s"
    quit 1
  end
  meas tran vq find v(q) at=$&tq
  if vq > 0.5*v(vdd)[0]
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let step = step + 1
end

let decide_2mv = right[0]
let decide_50mv = right[1]
let resolve_ns = resolve*1e9
let kickback_mv = kick[0]*1e3
let kickback_peak_mv = peak[0]*1e3
let kickback_rest_mv = rest[0]*1e3
let kickback_held_mv = held[0]*1e3
let kickback_low_mv = kick[1]*1e3
let kickback_low_rest_mv = rest[1]*1e3
let kickback_low_held_mv = held[1]*1e3
let offset_mv = (lo + hi)/2*1e3
let power_uw = pmax*1e6
let clear_ns = clear_min*1e9
let cases_2mv = cases[0]
let cases_50mv = cases[1]
print cases_2mv cases_50mv decide_2mv decide_50mv low_start clear_ns resolve_ns offset_mv kickback_mv kickback_peak_mv kickback_rest_mv kickback_held_mv kickback_low_mv kickback_low_rest_mv kickback_low_held_mv power_uw
.endc
.end
