Dewtap line bench: ref to fb delay per band and control voltage, one isolated rising edge a run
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
Vb0 b0_src 0 0
Vb1 b1_src 0 0
Vb2 b2_src 0 0
XRb0 b0_src b0 0 rppd w=0.5u l=4u
XRb1 b1_src b1 0 rppd w=0.5u l=4u
XRb2 b2_src b2 0 rppd w=0.5u l=4u

* CLOCK THROUGH THE LINE GATE
* One rising edge a run, so a delay longer than any period is never paired with a wrong edge.
Vclk clk_src 0 pulse(0 {vdd} 0.2n 60p 60p 40n 80n)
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

* SWEEP
* Each band is run at 0.35, 0.75 and 0.80 V and 10 mV inside each, for the slope.
let volts = vector(6)
let volts[0] = 0.35
let volts[1] = 0.36
let volts[2] = 0.75
let volts[3] = 0.76
let volts[4] = 0.79
let volts[5] = 0.80
let delay = vector(48)
let power = 0
let vsup = 0
let b = 0
while b < 8
  * Sources are altered in place, because a reset reloads the kit library on every run.
  if b > 0
    let bit0 = vsup*(b - 2*floor(b/2))
    let bit1 = vsup*(floor(b/2) - 2*floor(b/4))
    let bit2 = vsup*floor(b/4)
    alter vb0 dc=$&bit0
    alter vb1 dc=$&bit1
    alter vb2 dc=$&bit2
  end
  let step = 20e-12 + 5e-12*b
  let k = 0
  while k < 6
    let v = volts[k]
    alter vc dc=$&v
    * The run ends once fb is past mid-rail at any corner, so no band order is assumed.
    stop when v(fb) > 0.9
    tran $&step 40n 0 $&step
    delete all
    let vsup = v(vdd)[0]
    let vh = 0.5*vsup
    let dref = 0
    meas tran dref trig v(ref) val=$&vh rise=1 targ v(fb) val=$&vh rise=1
    let delay[6*b+k] = dref*1e9
    if b = 0
      if k = 2
        let power = -i(vline)[0]*v(vddl)[0]*1e6
      end
    end
    let k = k + 1
  end
  let b = b + 1
end

* FIGURES
let dmin = 1e3
let dmax = 0
let ovmin = 1e3
let b = 0
while b < 8
  let lo = delay[6*b+5]
  let hi = delay[6*b]
  let d035 = delay[6*b]
  let d075 = delay[6*b+2]
  let d080 = delay[6*b+5]
  let s035 = (delay[6*b+1] - delay[6*b])/0.01
  let s075 = (delay[6*b+3] - delay[6*b+2])/0.01
  let s080 = (delay[6*b+5] - delay[6*b+4])/0.01
  set bs = "$&b"
  echo "d{$bs}_035_ns = $&d035"
  echo "d{$bs}_075_ns = $&d075"
  echo "d{$bs}_080_ns = $&d080"
  echo "s{$bs}_035_nspv = $&s035"
  echo "s{$bs}_075_nspv = $&s075"
  echo "s{$bs}_080_nspv = $&s080"
  let k = 0
  while k < 6
    if delay[6*b+k] < dmin
      let dmin = delay[6*b+k]
    end
    if delay[6*b+k] > dmax
      let dmax = delay[6*b+k]
    end
    if delay[6*b+k] < lo
      let lo = delay[6*b+k]
    end
    if delay[6*b+k] > hi
      let hi = delay[6*b+k]
    end
    let k = k + 1
  end
  if b > 0
    * The next band up must be slower at both ends of the window. Where it is not, the
    * figure is the shortfall, negative, so a broken band order never passes as overlap.
    let narrow = hi - lo
    if plast - qlast < narrow
      let narrow = plast - qlast
    end
    let ov = 100*(plast - lo)/narrow
    let short = qlast - lo
    if plast - hi > short
      let short = plast - hi
    end
    if short > 0
      let ov = -100*short/narrow
    end
    if ov < ovmin
      let ovmin = ov
    end
  end
  let plast = hi
  let qlast = lo
  let b = b + 1
end
echo "delay_min_ns = $&dmin"
echo "delay_max_ns = $&dmax"
echo "band_overlap_min_pct = $&ovmin"
echo "static_power_uw = $&power"
.endc
.end
