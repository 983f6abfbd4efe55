Dewtap model bench: impulse sensitivity of a stage's switching nodes at the lock point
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

* CONTROL VOLTAGE AND BAND
Vc vc_src 0 @VCTRL1@
XRc vc_src vctrl 0 rppd w=0.5u l=4u
XCc vctrl 0 cap_cmim w=@CW@ l=@CL@
Vb0 b0_src 0 @BIT0@
Vb1 b1_src 0 @BIT1@
Vb2 b2_src 0 @BIT2@
XRb0 b0_src b0 0 rppd w=0.5u l=4u
XRb1 b1_src b1 0 rppd w=0.5u l=4u
XRb2 b2_src b2 0 rppd w=0.5u l=4u

* ONE RISING EDGE
Vclk clk_src 0 pulse(0 {vdd} 0.5n 60p 60p 40n 80n)
Xbuf lin clk_src vdd 0 sg13g2_buf_2
XWl lin 0 cparasitic c=2f

* LINE
Xline lin ref tap fb vctrl ifloor vcn vcp ipn ipp b0 b1 b2 vdd 0 line

* CHARGE KICKS
* Stage 2's two switching nodes, reached by their flattened names. The ammeters in series
* put each kick's current in the raw file.
Ikm 0 km pulse(0 0 1n 5p 5p 20p 80n)
Vkm km xline.xstage2.mid 0
Iko 0 ko pulse(0 0 1n 5p 5p 20p 80n)
Vko ko xline.n2 0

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
.save v(ref) v(fb) i(vkm) i(vko) v(xline.xstage2.mid) v(xline.n2)
.control
set num_threads=1
option method=trap
set appendwrite
let vsup = @VDD@
let vh = 0.5*vsup
let lo = 0.2*vsup
let hi = 0.8*vsup
let mhi = 0
let mlo = 0
let olo = 0
let ohi = 0
let amp = @AMP@
let node = 0
let ta = 0
let tb = 0
let j = 0
let tk = 0

* UNKICKED EDGE
stop when v(fb) > @VSTOP@
tran 5p 20n 0 10p
delete all
write kick.raw v(ref) v(fb) i(vkm) i(vko) v(xline.xstage2.mid) v(xline.n2)
meas tran tmhi when v(xline.xstage2.mid)=$&hi fall=1
meas tran tmlo when v(xline.xstage2.mid)=$&lo fall=1
meas tran tolo when v(xline.n2)=$&lo rise=1
meas tran tohi when v(xline.n2)=$&hi rise=1
let mhi = tmhi
let mlo = tmlo
let olo = tolo
let ohi = tohi

* KICKS
* @KICKS@ kicks a node, evenly over its 20 to 80 % swing widened by 1.5 times that swing on
* either side, where a kick no longer moves fb.
* Each run carries one kick of @AMP@ A for 25 ps.
while node < 2
  if node = 0
    let ta = mhi - 1.5*(mlo - mhi)
    let tb = mlo + 1.5*(mlo - mhi)
  else
    let ta = olo - 1.5*(ohi - olo)
    let tb = ohi + 1.5*(ohi - olo)
  end
  let j = 0
  while j < @KICKS@
    let tk = ta + (tb - ta)*j/(@KICKS@ - 1) - 12.5e-12
    if node = 0
      alter @ikm[pulse] = [ 0 $&amp $&tk 5p 5p 20p 80n ]
    else
      alter @iko[pulse] = [ 0 $&amp $&tk 5p 5p 20p 80n ]
    end
    stop when v(fb) > @VSTOP@
    tran 5p 20n 0 10p
    delete all
    write kick.raw v(ref) v(fb) i(vkm) i(vko) v(xline.xstage2.mid) v(xline.n2)
    let j = j + 1
  end
  alter @ikm[pulse] = [ 0 0 1n 5p 5p 20p 80n ]
  alter @iko[pulse] = [ 0 0 1n 5p 5p 20p 80n ]
  let node = node + 1
end
.endc
.end
