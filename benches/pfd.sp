pfd bench: dead zone, reset pulse, linearity, balance against fb duty and edges at 600 MHz

* fb runs 4 ps a cycle slower than ref, so its offset sweeps from -100 ps at the sixth cycle to
* +100 ps, one comparison a step, within one transient. Offsets are taken at mid-swing of the
* sources, so td moves back by half of each rising edge.
.param period=1.6667n
.param step=4p
.param start=-124p
.param t0=2n
.param vhalf={vdd/2}
.param duty=0.5
.param edge=60p
.param ten=4n

Vdd vdd 0 {vdd}
Vss vss 0 0

* STIMULUS
* Both inputs come through rppd from sources with edges of their own, so the duty and edge
* cases reach the detector as drawn, not restored by a buffer.
Vref refsrc 0 pulse(0 {vdd} {t0-edge/2} {edge} {edge} {period/2-edge} {period})
Vfb fbsrc 0 pulse(0 {vdd} {t0+start-edge/2} {edge} {edge} {duty*(period+step)-edge} {period+step})
Ven ensrc 0 pwl(0 0 {ten} 0 {ten+60p} {vdd})
XRref refsrc ref vss rppd w=0.5u l=2u
XRfb fbsrc fb vss rppd w=0.5u l=2u
Xben en ensrc vdd vss sg13g2_buf_1
Xwref ref vss cparasitic c=5f
Xwfb fb vss cparasitic c=5f

* DEVICE
* The detector draws its supply through an ammeter.
Vpfd vdd vddpfd 0
Xdut ref fb en up upb dn dnb vddpfd vss pfd

* PUMP
* The real pump on its own bias. A source through rppd holds vctrl near mid-window in place
* of the loop, so the swept offsets do not walk it to a rail.
Xbias vdd ifloor vpre vdd vss bias
Xvcb vctrl ifloor vcn vcp ipn ipp vdd vss vcbias
Xcp up upb dn dnb en vctrl vss vpre ipn ipp vdd vss cp
XCctrl vctrl vss cap_cmim w=25.8u l=25.8u
Vhold vhsrc 0 0.575
XRhold vhsrc vctrl vss rppd w=0.5u l=20u
Xwup up vss cparasitic c=5f
Xwupb upb vss cparasitic c=5f
Xwdn dn vss cparasitic c=5f
Xwdnb dnb vss cparasitic c=5f
Xwvcn vcn vss cparasitic c=20f
Xwvcp vcp vss cparasitic c=20f

.control
set num_threads=1
option method=trap
tran 2p 98n 0 10p

let vh = 0.5*v(vdd)[0]
let vtop = v(vdd)[0]
let T = 1.6667e-9
let dstep = 4e-12
let n = 51
let offs = vector(n)
let wup = vector(n)
let wdn = vector(n)
let net = vector(n)

* EFFECTIVE WIDTHS CYCLE BY CYCLE
* The integral of each output over a cycle, over vdd, is the time that pump half is on, so a
* runt pulse counts only as far as it turns the switch.
let k = 0
while k < n
  let tref = 2e-9 + (k + 6)*T
  let offs[k] = -100e-12 + k*dstep
  let ta = tref - 0.45*T
  let tb = tref + 0.55*T
  meas tran iup integ v(up) from=$&ta to=$&tb
  meas tran idn integ v(dn) from=$&ta to=$&tb
  let wup[k] = iup/vtop
  let wdn[k] = idn/vtop
  let net[k] = wup[k] - wdn[k]
  let k = k + 1
end

* BALANCE POINT
let k = 0
let bal = 1
while k < n - 1
  if net[k] <= 0
    if net[k+1] > 0
      let bal = offs[k] + dstep*(0 - net[k])/(net[k+1] - net[k])
      let kb = k
    end
  end
  let k = k + 1
end
let balance_ps = bal*1e12

* RESET PULSE AT BALANCE
let reset_pulse_ps = 0.5*(wup[kb] + wdn[kb])*1e12

* PEAKS AT BALANCE
* Both pulses must reach the rail, or the pump switches only partly turn on.
let ta = 2e-9 + (kb + 6)*T - 0.45*T
let tb = 2e-9 + (kb + 6)*T + 0.55*T
meas tran pup max v(up) from=$&ta to=$&tb
meas tran pdn max v(dn) from=$&ta to=$&tb
let peak_pct = 100*min(pup, pdn)/vtop

* DEAD ZONE AND LINEARITY
* A step counts as dead when the net width moves by less than half the offset step.
let dead = 0
let k = 0
while k < n - 1
  if (net[k+1] - net[k]) < 0.5*dstep
    let dead = dead + dstep
  end
  let k = k + 1
end
let dead_zone_ps = dead*1e12
let gain = (net[n-1] - net[0])/(offs[n-1] - offs[0])
let lin = 0
let k = 0
while k < n
  let err = net[k] - net[0] - gain*(offs[k] - offs[0])
  if abs(err) > lin
    let lin = abs(err)
  end
  let k = k + 1
end
let gain_pct = gain*100
let linearity_ps = lin*1e12

* RESET WIDTH
meas tran trr when v(xdut.rst)=$&vh rise=10
meas tran trf when v(xdut.rst)=$&vh fall=11
let reset_width_ps = (trf - trr)*1e12

* DRIVE SKEW
* upb must cross with up (and dnb with dn), because they steer one pump branch each way.
meas tran tu1 when v(up)=$&vh rise=20
meas tran tu2 when v(upb)=$&vh fall=20
meas tran tu3 when v(up)=$&vh fall=20
meas tran tu4 when v(upb)=$&vh rise=20
meas tran td1 when v(dn)=$&vh rise=20
meas tran td2 when v(dnb)=$&vh fall=20
meas tran td3 when v(dn)=$&vh fall=20
meas tran td4 when v(dnb)=$&vh rise=20
let skews = vector(4)
let skews[0] = abs(tu2 - tu1)
let skews[1] = abs(tu4 - tu3)
let skews[2] = abs(td2 - td1)
let skews[3] = abs(td4 - td3)
let drive_skew_ps = vecmax(skews)*1e12

* WAKE ORDER
* fb leads by about 120 ps when en is retimed, so the first comparison must be a dn pulse.
meas tran tdn1 when v(dn)=$&vh rise=1
meas tran tup1 when v(up)=$&vh rise=1
set wake_near = 0
if tdn1 < tup1
  set wake_near = 1
end

* POWER AT BALANCE
* The detector's own supply over four cycles around the balance cycle, pump gates included.
let ta = 2e-9 + (kb + 4)*T
let tb = ta + 4*T
meas tran qpfd integ i(vpfd) from=$&ta to=$&tb
let pfd_power_uw = 1e6*vtop*qpfd/(4*T)

print balance_ps reset_pulse_ps peak_pct dead_zone_ps gain_pct linearity_ps reset_width_ps drive_skew_ps pfd_power_uw
set bal50 = "$&bal"

* BALANCE AGAINST FB DUTY AND EDGE
* Each case sweeps 13 offsets, 4 ps apart, centred on the 50 % balance, in a short transient of
* its own. The slow case gives ref and fb 312 ps ramps, 250 ps from 10 to 90 %, as the line's
* stages give both. A case that finds no balance in its sweep keeps 1 s, so its shift fails.
foreach case 1 2 3
  if $case = 1
    set label = balance_duty30_ps
    alterparam duty = 0.3
    alterparam edge = 60p
  end
  if $case = 2
    set label = balance_duty70_ps
    alterparam duty = 0.7
    alterparam edge = 60p
  end
  if $case = 3
    set label = balance_edge250_ps
    alterparam duty = 0.5
    alterparam edge = 312p
  end
  let cstart = $bal50 - 24e-12 - 6*4e-12
  alterparam start = $&cstart
  reset
  tran 2p 35.4n 0 10p
  let b50 = $bal50

  let T = 1.6667e-9
  let vtop = v(vdd)[0]
  let m = 13
  let coffs = vector(m)
  let cnet = vector(m)
  let j = 0
  while j < m
    let tref = 2e-9 + (j + 6)*T
    let coffs[j] = b50 - 24e-12 + j*4e-12
    let ta = tref - 0.45*T
    let tb = tref + 0.55*T
    meas tran cup integ v(up) from=$&ta to=$&tb
    meas tran cdn integ v(dn) from=$&ta to=$&tb
    let cnet[j] = (cup - cdn)/vtop
    let j = j + 1
  end
  let cbal = 1
  let j = 0
  while j < m - 1
    if cnet[j] <= 0
      if cnet[j+1] > 0
        let cbal = coffs[j] + 4e-12*(0 - cnet[j])/(cnet[j+1] - cnet[j])
      end
    end
    let j = j + 1
  end
  let cbal_ps = cbal*1e12
  echo "$label = $&cbal_ps"
  let shift = abs(cbal - b50)*1e12
  set shift$case = "$&shift"
end

* Worst move of the balance from its 50 % value over the three cases
let shifts = vector(3)
let shifts[0] = $shift1
let shifts[1] = $shift2
let shifts[2] = $shift3
let balance_shift_ps = vecmax(shifts)
print balance_shift_ps

* WAKE WITH FB FAR AHEAD
* As in a line short of one period by 750 ps: en arrives at the end of a ref high phase and
* the next fb edge follows the ref fall by about 90 ps, so the detector must still wait for the
* next ref edge and then see fb first.
alterparam duty = 0.5
alterparam edge = 60p
alterparam start = -750p
alterparam ten = 4.4n
reset
tran 2p 9n 0 10p
let vh = 0.5*v(vdd)[0]
meas tran tdn2 when v(dn)=$&vh rise=1
meas tran tup2 when v(up)=$&vh rise=1
let wake_dn_first = 0
if tdn2 < tup2
  let wake_dn_first = $wake_near
end
print wake_dn_first
.endc
.end
