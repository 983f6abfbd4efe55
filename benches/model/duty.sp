Dewtap model bench: line duty and rising-edge delay against input duty, continuous clock, at vpre and at the lock point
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
Vc vc_src 0 @VPRE@
XRc vc_src vctrl 0 rppd w=0.5u l=4u
Vb0 b0_src 0 @BIT0@
Vb1 b1_src 0 @BIT1@
Vb2 b2_src 0 @BIT2@
XRb0 b0_src b0 0 rppd w=0.5u l=4u
XRb1 b1_src b1 0 rppd w=0.5u l=4u
XRb2 b2_src b2 0 rppd w=0.5u l=4u

* CLOCK THROUGH THE LINE GATE
Vclk clk_src 0 pulse(0 {vdd} 1n 60p 60p 0.5n @PERIOD@)
Xbuf ck clk_src vdd 0 sg13g2_buf_2
Xicg gclk ck vdd vdd 0 sg13g2_lgcp_1
XWck ck 0 cparasitic c=2f
XWg gclk 0 cparasitic c=3f

* LINE
Xline gclk ref tap fb vctrl ifloor vcn vcp ipn ipp b0 b1 b2 vdd 0 line

* SPINE
* tapbuf drives the spine's 300 fF, and the duty detector reads the spine.
Xtapbuf tap spine vdd 0 tapbuf
XWspine spine 0 cparasitic c=300f

* TAP LOADS
* pfd, phsamp and harmdet on ref, harmdet on tap, pfd and phsamp on fb, as their input inverters.
XNr1 yr1 ref 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPr1 yr1 ref vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNr2 yr2 ref 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPr2 yr2 ref vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNr3 yr3 ref 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPr3 yr3 ref vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNt2 yt2 tap 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPt2 yt2 tap vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNf1 yf1 fb 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPf1 yf1 fb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNf2 yf2 fb 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPf2 yf2 fb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XWyr1 yr1 0 cparasitic c=0.3f
XWyr2 yr2 0 cparasitic c=0.3f
XWyr3 yr3 0 cparasitic c=0.3f
XWyt2 yt2 0 cparasitic c=0.3f
XWyf1 yf1 0 cparasitic c=0.3f
XWyf2 yf2 0 cparasitic c=0.3f

* Only the vectors written to the raw file are kept, to cut memory and run time.
.save v(gclk) v(ref) v(tap) v(spine) v(fb)
.control
set num_threads=1
option method=trap
set appendwrite

* SWEEP
* vpre, then the lock point, each with the input duties below. Every run lasts @CYCLES@ periods
* and is written as its own plot, and the bench reads its last eight periods from crossings.
* The bench checks that the first and last four of those agree, which is how it knows the
* line's nodes and the bias have settled (at tt they hold to 0.1 % from the fourth period).
let vsup = @VDD@
let period = @PERIOD@
let levels = vector(2)
let levels[0] = @VPRE@
let levels[1] = @VLOCK@
let duties = vector(@NDUTIES@)
@DUTIES@
let tstep = period/50
let tstop = 1e-9 + @CYCLES@*period
let p = 0
let k = 0
let v = 0
let width = 0
while p < 2
  let v = levels[p]
  alter vc dc=$&v
  let k = 0
  while k < @NDUTIES@
    let width = duties[k]*period - 60e-12
    alter @vclk[pulse] = [ 0 $&vsup 1n 60p 60p $&width $&period ]
    tran $&tstep $&tstop 0 $&tstep
    write @NAME@.raw v(gclk) v(ref) v(tap) v(spine) v(fb)
    let k = k + 1
  end
  let p = p + 1
end
.endc
.end
