rx bench: 600 MHz differential clock over vdd/2 +- 0.1 V common mode, loaded as in dewtap

.param offset=0 cm={vdd/2+offset} swing=0.075 per=1.6667n edge=70p

* SUPPLIES
Vdd vdd 0 {vdd}
Vrx vddrx 0 {vdd}

* DIFFERENTIAL SOURCE, 50 OHM EACH SIDE
Vp sp 0 pulse({cm-swing} {cm+swing} 0 {edge} {edge} {per/2-edge} {per})
Vn sn 0 pulse({cm+swing} {cm-swing} 0 {edge} {edge} {per/2-edge} {per})
Xrp sp inp 0 rppd w=5u l=0.96u
Xrn sn inn 0 rppd w=5u l=0.96u

* RECEIVER AND ITS LOADS, AS IN DEWTAP
Xdut inp inn out vddrx 0 rx
Xsync out vdd vdd sgate vdd 0 gatesync
Xicg gclk out sgate vdd 0 sg13g2_lgcp_1
Xmonbuf mon out vdd 0 sg13g2_buf_1
Xdiv mon clkctl vdd 0 div8
Xmon mon lost vdd 0 clkmon
Xwire out 0 cparasitic c=8f
Xwm mon 0 cparasitic c=3f
Xwg gclk 0 cparasitic c=5f

.control
set num_threads=1
let duty_pct = vector(5)
let delay = vector(5)
let power = vector(5)
let common = vector(5)
let k = 0

* common mode from vdd/2 - 0.1 V to vdd/2 + 0.1 V
foreach level -0.1 -0.05 0 0.05 0.1
  alterparam offset=$level
  reset
  tran 10p 30n 0 10p
  let vh = 0.5*v(vdd)[0]

  * duty over four cycles
  meas tran tr1 when v(out)=vh rise=10
  meas tran tr5 when v(out)=vh rise=14
  meas tran tf1 when v(out)=vh fall=1 from=$&tr1
  meas tran tf2 when v(out)=vh fall=2 from=$&tr1
  meas tran tf3 when v(out)=vh fall=3 from=$&tr1
  meas tran tf4 when v(out)=vh fall=4 from=$&tr1
  meas tran tr2 when v(out)=vh rise=11
  meas tran tr3 when v(out)=vh rise=12
  meas tran tr4 when v(out)=vh rise=13
  let high = (tf1-tr1)+(tf2-tr2)+(tf3-tr3)+(tf4-tr4)
  let const.duty_pct[const.k] = 100*high/(tr5-tr1)

  * delay from the differential crossing, mean of both edges
  meas tran txr when v(inp)=v(inn) rise=10
  meas tran tyr when v(out)=vh rise=1 from=$&txr
  meas tran txf when v(inp)=v(inn) fall=10
  meas tran tyf when v(out)=vh fall=1 from=$&txf
  let const.delay[const.k] = 0.5e12*((tyr-txr)+(tyf-txf))

  * receiver supply over four cycles
  meas tran irx avg i(vrx) from=$&tr1 to=$&tr5
  let const.power[const.k] = -irx*v(vdd)[0]*1e3

  * common mode as applied
  meas tran cmp avg v(inp) from=$&tr1 to=$&tr5
  meas tran cmn avg v(inn) from=$&tr1 to=$&tr5
  let const.common[const.k] = 0.5*(cmp+cmn)
  let const.k = const.k + 1
end

let cm_low_v = const.common[0]
let cm_high_v = const.common[4]
let duty_cm_low_pct = const.duty_pct[0]
let duty_cm_mid_pct = const.duty_pct[2]
let duty_cm_high_pct = const.duty_pct[4]
let duty_min_pct = vecmin(const.duty_pct)
let duty_max_pct = vecmax(const.duty_pct)
let delay_ps = vecmax(const.delay)
let power_mw = vecmax(const.power)
let current_ua = 1e3*power_mw/v(vdd)[0]
print cm_low_v cm_high_v duty_cm_low_pct duty_cm_mid_pct duty_cm_high_pct duty_min_pct duty_max_pct delay_ps power_mw current_ua
.endc

.end
