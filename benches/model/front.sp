Dewtap model bench: duty from the input pins to the line at mid trim code, at the 600 MHz lock point
.include @HEADER@
.include @NETLIST@
.include @KIT@
.include @ROOT@/spice/line.spice
.include @ROOT@/spice/dewtap.spice

.param tref=@PERIOD@
.param tedge=60p

* SUPPLIES AND BIAS
* Every control comes through a kit buffer as in the loop deck, because through rppd resistors
* the operating point failed at tt and ss_hot.
Vdd vdd 0 {vdd}
Ven en_s 0 {vdd}
Vgate gate_s 0 {vdd}
Xden en en_s vdd 0 sg13g2_buf_2
Xdgate gate gate_s vdd 0 sg13g2_buf_2
Xbias en ifloor vpre vdd 0 bias

* CONTROL VOLTAGE, BAND AND TRIM BITS
* Trim code 64, the code the logic starts from: t6 high, t0 to t5 low.
Vc vc_src 0 @VLOCK@
XRc vc_src vctrl 0 rppd w=0.5u l=4u
Vb0 b0_s 0 @BIT0@
Vb1 b1_s 0 @BIT1@
Vb2 b2_s 0 @BIT2@
Vlow low_s 0 0
Vhigh high_s 0 {vdd}
Xdb0 b0 b0_s vdd 0 sg13g2_buf_2
Xdb1 b1 b1_s vdd 0 sg13g2_buf_2
Xdb2 b2 b2_s vdd 0 sg13g2_buf_2
Xdt0 t0 low_s vdd 0 sg13g2_buf_2
Xdt1 t1 low_s vdd 0 sg13g2_buf_2
Xdt2 t2 low_s vdd 0 sg13g2_buf_2
Xdt3 t3 low_s vdd 0 sg13g2_buf_2
Xdt4 t4 low_s vdd 0 sg13g2_buf_2
Xdt5 t5 low_s vdd 0 sg13g2_buf_2
Xdt6 t6 high_s vdd 0 sg13g2_buf_2

* INPUT CLOCK: 150 mV peak to peak a side about 0.6 V, 50 ohm rppd sources, 50 % duty
Vckp ckp_s 0 pulse({0.6-0.075} {0.6+0.075} 1n {tedge} {tedge} {tref/2-tedge} {tref})
Vckn ckn_s 0 pulse({0.6+0.075} {0.6-0.075} 1n {tedge} {tedge} {tref/2-tedge} {tref})
XRckp ckp_s ckp 0 rppd w=5u l=0.96u
XRckn ckn_s ckn 0 rppd w=5u l=0.96u
XWckp ckp 0 cparasitic c=50f
XWckn ckn 0 cparasitic c=50f

* FRONT END, as in the analog top
Xrx ckp ckn rxo vdd 0 rx
Xdca rxo dcao vcn vcp b0 b1 b2 t0 t1 t2 t3 t4 t5 t6 vdd 0 dca
Xsync dcao gate en sgate vdd 0 gatesync
Xicg lin dcao sgate vdd 0 sg13g2_lgcp_1
Xmonbuf rxmon rxo vdd 0 sg13g2_buf_1
XW1 rxo 0 cparasitic c=8f
XW2 lin 0 cparasitic c=2f
XW4 sgate 0 cparasitic c=2f
XW9 rxmon 0 cparasitic c=3f
XW10 dcao 0 cparasitic c=4f

* LINE, the load on lin and the source of vcn
Xline lin ref tap fb vctrl ifloor vcn vcp ipn ipp b0 b1 b2 vdd 0 line
Xtapbuf tap spine vdd 0 tapbuf
XWspine spine 0 cparasitic c=300f
XNr1 yr1 ref 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPr1 yr1 ref vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNf1 yf1 fb 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPf1 yf1 fb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XWyr1 yr1 0 cparasitic c=0.3f
XWyf1 yf1 0 cparasitic c=0.3f

* RUN
* The step is a 200th of a period, because at 50 the dca's output edges wander by several ps
* from one cycle to the next at ff_cold. The bench reads the last eight of @CYCLES@ periods and
* checks that their two halves agree, which is how it knows the bias filters have settled.
.options method=trap
* Only the vectors written to the raw file are kept, to cut memory and run time.
.save v(ckp) v(ckn) v(rxo) v(dcao) v(lin)
.control
set num_threads=1
let period = @PERIOD@
let tstep = period/200
let tstop = 1e-9 + @CYCLES@*period
tran $&tstep $&tstop 0 $&tstep
write @NAME@.raw v(ckp) v(ckn) v(rxo) v(dcao) v(lin)
.endc
.end
