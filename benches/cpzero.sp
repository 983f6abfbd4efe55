cpzero bench: net charge of the detector and pump at zero phase error over the control window

* The detector drives the pump with its own outputs, as in the loop, while ref and fb arrive
* together or with fb 30 ps early. The source that holds vctrl takes the pump's net current;
* the charge per cycle at zero offset over the slope between the two offsets is the
* phase error at which the loop's pump would deliver no net charge, which is where the loop
* settles. Positive figures mean fb settles late, negative early. The bench was checked against
* the loop deck on the drives before the redrawn ones (Runs outside CI); the detector's inputs
* come from sources through rppd as in the pfd bench, not from the line's stages.
.param vc=0.55
.param dt=0
.param period=1.6667n
.param t0=2n
.param edge=60p

Vdd vdd 0 {vdd}
Vddcp vddcp 0 {vdd}
Vss vss 0 0

* BIAS AND VCBIAS
Vensrc ensrc 0 {vdd}
Xben ipen ensrc vdd vss sg13g2_buf_1
Xbias ipen ifloor vpre vdd vss bias
Xvcb vctrl ifloor vcn vcp ipn ipp vdd vss vcbias
Xwvcn vcn vss cparasitic c=10f
Xwvcp vcp vss cparasitic c=10f

* STIMULUS
* ref and fb reach the detector through rppd from sources with 60 ps edges of their own, as in
* the pfd bench; fb is offset by dt.
Vref refsrc 0 pulse(0 {vdd} {t0-edge/2} {edge} {edge} {period/2-edge} {period})
Vfb fbsrc 0 pulse(0 {vdd} {t0+dt-edge/2} {edge} {edge} {period/2-edge} {period})
XRref refsrc ref vss rppd w=0.5u l=2u
XRfb fbsrc fb vss rppd w=0.5u l=2u
Xwref ref vss cparasitic c=5f
Xwfb fb vss cparasitic c=5f
Vpens pensrc 0 {vdd}
Xbpen pen pensrc vdd vss sg13g2_buf_1

* DETECTOR AND PUMP
Xpfd ref fb pen up upb dn dnb vdd vss pfd
Xcp up upb dn dnb pen vctrl vss vpre ipn ipp vddcp vss cp

* HELD CONTROL NODE
* A source through a short rppd and the loop's Cctrl hold vctrl; the source's current is the
* pump's net current.
Vhold hold 0 {vc}
XRh hold vctrl vss rppd w=2u l=1u
XCc vctrl vss cap_cmim w=25.8u l=25.8u

.control
set num_threads=1
option method=trap
let levels = vector(4)
let levels[0] = 0.47
let levels[1] = 0.60
let levels[2] = 0.67
let levels[3] = 0.75
let offs = vector(2)
let offs[0] = 0
let offs[1] = -30e-12
let q = vector(8)
let qa = vector(8)
let qb = vector(8)
let zero = vector(4)
let T = 1.6667e-9
let k = 0
while k < 4
  let j = 0
  while j < 2
    let vnow = levels[k]
    let dnow = offs[j]
    alterparam vc = $&vnow
    alterparam dt = $&dnow
    reset
    tran 5p 46n 0 5p
    * cycles 7 to 16 and 17 to 26 of the burst, each from just before a ref edge
    let ta = 2n + 6*T - 0.2n
    let tb = ta + 10*T
    let tc = tb + 10*T
    meas tran ia avg i(vhold) from=$&ta to=$&tb
    meas tran ib avg i(vhold) from=$&tb to=$&tc
    let qa[2*k+j] = ia*T*1e15
    let qb[2*k+j] = ib*T*1e15
    let q[2*k+j] = 0.5*(ia + ib)*T*1e15
    let j = j + 1
  end
  let slope = (q[2*k] - q[2*k+1])/30
  let zero[k] = -q[2*k]/slope
  let k = k + 1
end

* SETTLING: the two ten-cycle halves agree within 0.01 fC, a third of a picosecond at the
* lowest level's slope. An unsettled run leaves the figures undefined, so the check fails.
let drift = vecmax(abs(qa - qb))
print q qa qb drift
if drift < 0.01
  let zero_047_ps = zero[0]
  let zero_060_ps = zero[1]
  let zero_067_ps = zero[2]
  let zero_075_ps = zero[3]
  let zero_worst_ps = vecmax(abs(zero))
  let drift_fc = drift
  print zero_047_ps zero_060_ps zero_067_ps zero_075_ps zero_worst_ps drift_fc
else
  echo "cpzero: the charge per cycle moved by more than 0.01 fC between the two halves"
end
.endc
.end
