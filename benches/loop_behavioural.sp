Dewtap loop with behavioural stand-ins
* Plain ngspice without the kit: every block here is an ideal stand-in, so this deck is a
* design aid for the loop's arithmetic and never a bench of the IP.

.param fref_mhz=600
.param tref={1e-6/fref_mhz}
.param cctrl=1p
.param alpha=0.5
.param ifloor=15u
.param rvi=20k
.param v0=0.35
.param cstage=22f

* REFERENCE
Vref ckin 0 pulse(0 1.2 1n 60p 60p {tref/2-60p} {tref})

* VCBIAS: Iref = ifloor + (vctrl - v0)/R
.subckt b_vcbias vctrl iref
Bi iref 0 v = {ifloor} + (v(vctrl) - {v0})/{rvi}
.ends

* STAGE: a starved node slewed by Iref, sliced at mid supply
.subckt b_stage in out iref
Bc 0 x i = v(iref)*tanh((0.6 + 0.6*tanh((v(in) - 0.6)*40) - v(x))/0.05)
Cx x 0 {cstage}
Bo out 0 v = 0.6 + 0.6*tanh((v(x) - 0.6)*40)
.ends

Xvb vctrl iref b_vcbias
X0 ckin ref iref b_stage
X1 ref tap iref b_stage
X2 tap n2 iref b_stage
X3 n2 n3 iref b_stage
X4 n3 fb iref b_stage

* PFD: two flops, AND reset with 100 ps delay
Aad [ref fb] [dref dfb] adc1
.model adc1 adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1e-12 fall_delay=1e-12)
Ahi hi pullup1
.model pullup1 d_pullup
Aup hi dref null rstd up null dff1
Adn hi dfb null rstd dn null dff1
.model dff1 d_dff(clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12 rise_delay=10e-12 fall_delay=10e-12)
Aand [up dn] rst and1
.model and1 d_and(rise_delay=100e-12 fall_delay=10e-12)
Ardl rst rstd buf1
.model buf1 d_buffer(rise_delay=20e-12 fall_delay=20e-12)
Ada [up dn] [vup vdn] dac1
.model dac1 dac_bridge(out_low=0 out_high=1 t_rise=20e-12 t_fall=20e-12)

* PUMP: alpha times Iref
Bcp 0 vctrl i = {alpha}*v(iref)*(v(vup) - v(vdn))
Cc vctrl 0 {cctrl}
.ic v(vctrl)=0.75

.control
set num_threads=1
option reltol=1e-4
tran 2p 400n 0 2p uic

* PHASE ERROR CYCLE BY CYCLE
let tref = 1/600e6
let k = 0
while k < 200
  let t0 = 1n + (k+4)*tref
  meas tran tf when v(fb)=0.6 rise=1 from=$&t0
  let t1 = tf - tref/2
  meas tran tr when v(ref)=0.6 rise=1 from=$&t1
  let e = (tf - tr)*1e12
  echo "cycle $&k error_ps $&e"
  let k = k + 1
end
.endc
.end
