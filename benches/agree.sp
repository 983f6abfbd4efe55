Dewtap whole loop released from a preset phase error
.include ../spice/line.spice
.include ../spice/dewtap.spice

.param fref_hz=600e6
.param band=1
.param vctrl_start=0.6
.param cycles=100
.param tref={1/fref_hz}
.param tedge=60p
.param bit0={band - 2*floor(band/2)}
.param bit1={floor(band/2) - 2*floor(band/4)}
.param bit2={floor(band/4)}

* PUMP START
* The line runs 16 periods before pump_en rises, because its delay at a fixed vctrl still grows
* by about 50 ps over its first 10 edges after the gate opens (tt, 600 MHz), and that drift would
* read as loop gain. pump_en rises 0.8 T after an input edge, so it falls between two ref edges
* and the detector wakes on the next one.
.param tpump={2n + 18.8*tref}
.param tstop={tpump + (cycles + 3)*tref}
* The step is a 100th of a period. At 50 a period the dca's output edge wanders by up to 10 ps
* from one cycle to the next at ff_cold, an error of the time step and not of the circuit, and
* the comparison is made cycle by cycle. At ff_cold a 100th read step_error_pct 4.15 % and the
* start error -43.39 ps, against 4.02 % and -43.88 ps at a 200th, for 62 % of the loop's CPU
* (Runs outside CI, CI time).
.param tstep={tref/100}

* SUPPLIES
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* INPUT CLOCK: 150 mV peak to peak a side about 0.6 V, 50 ohm rppd sources, 60 ps edges
Vckp ckp_s 0 pulse({0.6-0.075} {0.6+0.075} 2n {tedge} {tedge} {tref/2-tedge} {tref})
Vckn ckn_s 0 pulse({0.6+0.075} {0.6-0.075} 2n {tedge} {tedge} {tref/2-tedge} {tref})
XRckp ckp_s ckp 0 rppd w=5u l=0.96u
XRckn ckn_s ckn 0 rppd w=5u l=0.96u
XWckp ckp 0 cparasitic c=50f
XWckn ckn 0 cparasitic c=50f

* CONTROLS FROM THE LOGIC, through standard-cell drivers
Ven en_s 0 {vdd}
Vgate gate_s 0 {vdd}
Vmode mode_s 0 {vdd}
Vpreset preset_s 0 0
Vpump pump_s 0 pwl(0 0 {tpump} 0 {tpump+tedge} {vdd})
Vb0 b0_s 0 {bit0*vdd}
Vb1 b1_s 0 {bit1*vdd}
Vb2 b2_s 0 {bit2*vdd}
Vtrim0 trim0_s 0 0
Vtrim1 trim1_s 0 {vdd}
Xden en en_s vdrv 0 sg13g2_buf_2
Xdgate gate gate_s vdrv 0 sg13g2_buf_2
Xdmode mode mode_s vdrv 0 sg13g2_buf_2
Xdpreset preset preset_s vdrv 0 sg13g2_buf_2
Xdpump pump_en pump_s vdrv 0 sg13g2_buf_2
Xdb0 b0 b0_s vdrv 0 sg13g2_buf_2
Xdb1 b1 b1_s vdrv 0 sg13g2_buf_2
Xdb2 b2 b2_s vdrv 0 sg13g2_buf_2
* Mid trim code 64, the code the logic starts from: t6 high, t0 to t5 low.
Xdt0 t0 trim0_s vdrv 0 sg13g2_buf_2
Xdt1 t1 trim0_s vdrv 0 sg13g2_buf_2
Xdt2 t2 trim0_s vdrv 0 sg13g2_buf_2
Xdt3 t3 trim0_s vdrv 0 sg13g2_buf_2
Xdt4 t4 trim0_s vdrv 0 sg13g2_buf_2
Xdt5 t5 trim0_s vdrv 0 sg13g2_buf_2
Xdt6 t6 trim1_s vdrv 0 sg13g2_buf_2

* DEVICE UNDER TEST
Xdut ckp ckn en gate mode preset pump_en b0 b1 b2 t0 t1 t2 t3 t4 t5 t6 spine clk_ctl clk_lost
+ early late vhigh vlow duty_high harm_high vdd 0 dewtap

* LOADS
XCspine spine 0 cparasitic c=300f
Xlclk lclk clk_ctl vdrv 0 sg13g2_inv_1
Xllost llost clk_lost vdrv 0 sg13g2_inv_1
Xlearly learly early vdrv 0 sg13g2_inv_1
Xllate llate late vdrv 0 sg13g2_inv_1
Xlhigh lhigh vhigh vdrv 0 sg13g2_inv_1
Xllow llow vlow vdrv 0 sg13g2_inv_1
Xlduty lduty duty_high vdrv 0 sg13g2_inv_1
Xlharm lharm harm_high vdrv 0 sg13g2_inv_1

* START OF VCTRL
* The control node starts from an .ic, not through the preset switch, because a vpre at
* another level than the bias gives would need a source inside the IP. The .ic holds only the
* operating point and is released at time zero, so nothing but the pump drives vctrl in the run.
.ic v(xdut.vctrl)={vctrl_start}

.options method=trap

* ONE TRANSIENT
* No stops, because a stop and resume leaves a blip in the error.
.save v(xdut.ref) v(xdut.fb) v(xdut.vctrl)
.tran {tstep} {tstop} 0 {tstep}
.end
