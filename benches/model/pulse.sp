Dewtap model bench: shortest pulse that the line passes, at the lock point and at vpre
.include @HEADER@
.include @NETLIST@
.include @KIT@
.include @ROOT@/spice/line.spice
.include @ROOT@/spice/dewtap.spice

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
XRen en_src en 0 rppd w=0.5u l=4u
Xbias en ifloor vpre vdd 0 bias

* CONTROL VOLTAGE AND BAND BITS
Vc vc_src 0 0.55
XRc vc_src vctrl 0 rppd w=0.5u l=4u
Vb0 b0_src 0 0
Vb1 b1_src 0 0
Vb2 b2_src 0 0
XRb0 b0_src b0 0 rppd w=0.5u l=4u
XRb1 b1_src b1 0 rppd w=0.5u l=4u
XRb2 b2_src b2 0 rppd w=0.5u l=4u

* ONE PULSE INTO THE LINE
Vp p_src 0 pulse(0 {vdd} 1n 40p 40p 0.5n 100n)
Xbuf lin p_src vdd 0 sg13g2_buf_2
XWl lin 0 cparasitic c=2f

* LINE
Xline lin ref tap fb vctrl ifloor vcn vcp ipn ipp b0 b1 b2 vdd 0 line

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

* SEARCH
* For each point and each polarity, a bisection on a log scale of the pulse width between
* 0.7 and 3 stage delays. A pulse passes when fb crosses mid-rail. Every run is written to
* pulse.raw, so the widths are measured again at ref from the waveforms.
let vsup = @VDD@
let vh = 0.5*vsup
let bands = vector(2)
let levels = vector(2)
let stage = vector(2)
let bands[0] = @BAND1@
let levels[0] = @VCTRL1@
let stage[0] = @STAGE1@
let bands[1] = @BAND2@
let levels[1] = @VCTRL2@
let stage[1] = @STAGE2@
* Vectors are made before the first analysis, so they live in the constant plot.
let p = 0
let b = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let v = 0
let pol = 0
let lo = 0
let hi = 0
let n = 0
let w = 0
let tend = 0
let passed = 0
while p < 2
  let b = bands[p]
  let bit0 = vsup*(b - 2*floor(b/2))
  let bit1 = vsup*(floor(b/2) - 2*floor(b/4))
  let bit2 = vsup*floor(b/4)
  alter vb0 dc=$&bit0
  alter vb1 dc=$&bit1
  alter vb2 dc=$&bit2
  let v = levels[p]
  alter vc dc=$&v
  let pol = 0
  while pol < 2
    let lo = 0.7*stage[p]
    let hi = 3*stage[p]
    let n = 0
    while n < @STEPS@
      let w = sqrt(lo*hi)
      let tend = 1.2e-9 + w + 5*stage[p]
      if pol = 0
        alter @vp[pulse] = [ 0 $&vsup 1n 40p 40p $&w 100n ]
      else
        alter @vp[pulse] = [ $&vsup 0 1n 40p 40p $&w 100n ]
      end
      tran 10p $&tend 0 10p
      write pulse.raw v(ref) v(fb)
      if pol = 0
        let passed = vecmax(v(fb)) gt vh
      else
        let passed = vecmin(v(fb)) lt vh
      end
      if passed
        let hi = w
      else
        let lo = w
      end
      let n = n + 1
    end
    let pol = pol + 1
  end
  let p = p + 1
end
.endc
.end
