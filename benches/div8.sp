div8 bench: driven by rx through the monitor buffer at 250, 300, 600 and 700 MHz, four flip-flop clock pins and wire as load

.param per=1.6667n edge=70p cm=0.6 swing=0.075

* SUPPLIES
Vdd vdd 0 {vdd}
Vdv vdddiv 0 {vdd}

* CLOCK SOURCE THROUGH THE RECEIVER AND THE MONITOR BUFFER
Vp sp 0 pulse({cm-swing} {cm+swing} 0 {edge} {edge} {per/2-edge} {per})
Vn sn 0 pulse({cm+swing} {cm-swing} 0 {edge} {edge} {per/2-edge} {per})
Xrp sp inp 0 rppd w=5u l=0.96u
Xrn sn inn 0 rppd w=5u l=0.96u
Xrx inp inn ck vdd 0 rx
Xwc ck 0 cparasitic c=10f
Xbuf ckm ck vdd 0 sg13g2_buf_1
Xwm ckm 0 cparasitic c=3f
Xmon ckm lost vdd 0 clkmon

* DIVIDER AND ITS LOAD
Xdut ckm out vdddiv 0 div8
Xf1 q1 qn1 out d vdd vdd 0 sg13g2_dfrbp_1
Xf2 q2 qn2 out d vdd vdd 0 sg13g2_dfrbp_1
Xf3 q3 qn3 out d vdd vdd 0 sg13g2_dfrbp_1
Xf4 q4 qn4 out d vdd vdd 0 sg13g2_dfrbp_1
Xwo out 0 cparasitic c=20f
Vd d 0 0

.control
set num_threads=1
let ratio = vector(4)
let period = vector(4)
let power = vector(4)
let edge = vector(4)
let k = 0
foreach mhz 250 300 600 700
  let tp = 1e-6/$mhz
  alterparam per=$&tp
  reset
  let tstop = 36*tp
  let tstep = tp/50
  tran $&tstep $&tstop 0 $&tstep
  let vh = 0.5*v(vdd)[0]

  * two output periods after the first edge
  meas tran to2 when v(out)=vh rise=2
  meas tran to4 when v(out)=vh rise=4
  let const.period[const.k] = 0.5e9*(to4-to2)
  let const.ratio[const.k] = 0.5*(to4-to2)/tp
  meas tran idv avg i(vdv) from=$&to2 to=$&to4
  let const.power[const.k] = -idv*v(vdd)[0]*1e3

  * 10 to 90 % edges at the divider input, late in the run
  let vlo = 0.1*v(vdd)[0]
  let vhi = 0.9*v(vdd)[0]
  meas tran trise trig v(ckm) val=$&vlo rise=30 targ v(ckm) val=$&vhi rise=30
  meas tran tfall trig v(ckm) val=$&vhi fall=30 targ v(ckm) val=$&vlo fall=30
  let const.edge[const.k] = trise*1e12
  if tfall > trise
    let const.edge[const.k] = tfall*1e12
  end
  let const.k = const.k + 1
end

let period_300_ns = const.period[1]
let period_600_ns = const.period[2]
let ratio_250 = const.ratio[0]
let ratio_300 = const.ratio[1]
let ratio_600 = const.ratio[2]
let ratio_700 = const.ratio[3]
let good = abs(const.ratio - 8) lt 0.01
let pass_count = mean(good)*length(good)
let power_600_mw = const.power[2]
let edge_max_ps = vecmax(const.edge)
print period_300_ns period_600_ns ratio_250 ratio_300 ratio_600 ratio_700 pass_count power_600_mw edge_max_ps
.endc

.end
