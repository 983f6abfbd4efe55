Dewtap model bench: detector and pump balance and fb duty on the line's own edges at the lock point
.include @HEADER@
.include @NETLIST@
.include @KIT@
.include @ROOT@/spice/line.spice

.param tref=@PERIOD@
.param tedge=60p

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Ven en_s 0 {vdd}
Xden en en_s vdd 0 sg13g2_buf_2
Xbias en ifloor vpre vdd 0 bias

* INPUT CLOCK: the agree deck's, 150 mV a side about 0.6 V through 50 ohm of rppd, 60 ps edges
Vckp ckp_s 0 pulse({0.6-0.075} {0.6+0.075} 1n {tedge} {tedge} {tref/2-tedge} {tref})
Vckn ckn_s 0 pulse({0.6+0.075} {0.6-0.075} 1n {tedge} {tedge} {tref/2-tedge} {tref})
XRckp ckp_s ckp 0 rppd w=5u l=0.96u
XRckn ckn_s ckn 0 rppd w=5u l=0.96u
XWckp ckp 0 cparasitic c=50f
XWckn ckn 0 cparasitic c=50f

* RECEIVER, GATE AND LINE AS IN THE ANALOG TOP
Vgate gate_s 0 {vdd}
Xdgate gate gate_s vdd 0 sg13g2_buf_2
Xrx ckp ckn rxo vdd 0 rx
Xsync rxo gate en sgate vdd 0 gatesync
Xicg lin rxo sgate vdd 0 sg13g2_lgcp_1
Xmonbuf rxmon rxo vdd 0 sg13g2_buf_1
XWrx rxo 0 cparasitic c=8f
XWlin lin 0 cparasitic c=2f
XWsg sgate 0 cparasitic c=2f
XWmon rxmon 0 cparasitic c=3f
Xdiv rxmon clk_ctl vdd 0 div8
Xmon rxmon lost vdd 0 clkmon
Xlclk lclk clk_ctl vdd 0 sg13g2_inv_1
Xllost llost lost vdd 0 sg13g2_inv_1
Vb0 b0_s 0 @BIT0@
Vb1 b1_s 0 @BIT1@
Vb2 b2_s 0 @BIT2@
XRb0 b0_s b0 0 rppd w=0.5u l=4u
XRb1 b1_s b1 0 rppd w=0.5u l=4u
XRb2 b2_s b2 0 rppd w=0.5u l=4u
Xline lin ref tap fb vctrl ifloor vcn vcp ipn ipp b0 b1 b2 vdd 0 line

* CONTROL NODE
* The pump works on Cctrl as in the loop, through an ammeter, and a source through rppd ramps
* the node slowly across the lock point and back, so the phase error sweeps through the balance
* twice. The pump's own output capacitance draws charge as the node moves, 10 to 20 ps of
* error's worth at this rate, and the two directions tell it apart.
Vc vc_s 0 pwl(0 @VSTART@ @TRAMP0@ @VSTART@ @TRAMP1@ @VEND@ @TRAMP2@ @VSTART@)
XRc vc_s vctrl 0 rppd w=0.5u l=4u
XCctrl vctrl 0 cap_cmim w=@CW@ l=@CL@
XWv vctrl 0 cparasitic c=5f

* DETECTOR AND PUMP
Vpump pump_s 0 pwl(0 0 @TPUMP@ 0 {@TPUMP@+tedge} {vdd})
Xdpump pen pump_s vdd 0 sg13g2_buf_2
Vpre preset_s 0 0
Xdpre preset preset_s vdd 0 sg13g2_buf_2
Xpfd ref fb pen up upb dn dnb vdd 0 pfd
Xcp up upb dn dnb pen vpump preset vpre ipn ipp vdd 0 cp
Vam vpump vctrl 0
XWpen pen 0 cparasitic c=3f
XWpre vpre 0 cparasitic c=3f

* TAP LOADS
* The inputs of phsamp and harmdet on ref, of tapbuf and harmdet on tap, and of phsamp on fb.
XNr1 yr1 ref 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPr1 yr1 ref vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNr2 yr2 ref 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPr2 yr2 ref vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNt1 yt1 tap 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPt1 yt1 tap vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNt2 yt2 tap 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPt2 yt2 tap vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNf1 yf1 fb 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPf1 yf1 fb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XWyr1 yr1 0 cparasitic c=0.3f
XWyr2 yr2 0 cparasitic c=0.3f
XWyt1 yt1 0 cparasitic c=0.3f
XWyt2 yt2 0 cparasitic c=0.3f
XWyf1 yf1 0 cparasitic c=0.3f

.options method=trap
* Only the vectors written to the raw file are kept, to cut memory and run time.
.save v(ref) v(fb) v(up) v(dn) v(vctrl) i(vam)
.control
set num_threads=1
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
write balance.raw v(ref) v(fb) v(up) v(dn) v(vctrl) i(vam)
.endc
.end
