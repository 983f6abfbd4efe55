Dewtap model bench: line delay against control voltage for every band, one isolated edge a run
.include @HEADER@
.include @NETLIST@
.include @KIT@
.include @ROOT@/spice/line.spice
.include @ROOT@/spice/dewtap.spice

.param vc=0.35

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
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
Vclk clk_src 0 pulse(0 {vdd} 0.2n 60p 60p 40n 80n)
Xbuf ck clk_src vdd 0 sg13g2_buf_2
Xicg gclk ck vdd vdd 0 sg13g2_lgcp_1
XWck ck 0 cparasitic c=2f
XWg gclk 0 cparasitic c=3f

* LINE
Xline gclk ref tap fb vctrl ifloor vcn vcp ipn ipp b0 b1 b2 vdd 0 line

* TAP LOADS
* The blocks that the analog top hangs on ref, tap and fb, as their input inverters.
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

* Only the vectors written to the raw file and read below are kept, to cut memory and run time.
.save v(ref) v(fb)
.control
set num_threads=1
option method=trap
set appendwrite

* SWEEP
* Sources are altered in place, because a reset reloads the kit library. Each run is written
* as its own plot of line.raw, band by band and level by level.
let volts = vector(@NLEVELS@)
@LEVELS@
let vsup = @VDD@
let b = 0
while b < 8
  let bit0 = vsup*(b - 2*floor(b/2))
  let bit1 = vsup*(floor(b/2) - 2*floor(b/4))
  let bit2 = vsup*floor(b/4)
  alter vb0 dc=$&bit0
  alter vb1 dc=$&bit1
  alter vb2 dc=$&bit2
  let step = 30e-12 + 5e-12*b
  let k = 0
  while k < @NLEVELS@
    let v = volts[k]
    alter vc dc=$&v
    * The run ends once fb is well past mid-rail, so no band order is assumed.
    stop when v(fb) > @VSTOP@
    tran $&step 40n 0 $&step
    delete all
    write line.raw v(ref) v(fb)
    let k = k + 1
  end
  let b = b + 1
end
.endc
.end
