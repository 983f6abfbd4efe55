pfd alone: the detector's gain on the drawn pump, without bias and vcbias

* fb runs 4 ps a cycle slower than ref, so its offset sweeps from -100 ps at the sixth cycle to
* +100 ps, one comparison a step, within one transient.
.param period=1.6667n
.param step=4p
.param start=-124p
.param t0=2n
.param vhalf={vdd/2}

Vdd vdd 0 {vdd}
Vss vss 0 0

* STIMULUS
Vref refsrc 0 pulse(0 {vdd} {t0} 60p 60p {period/2-60p} {period})
Vfb fbsrc 0 pulse(0 {vdd} {t0+start} 60p 60p {(period+step)/2-60p} {period+step})
Ven ensrc 0 pwl(0 0 4n 0 4.06n {vdd})
Xbref ref refsrc vdd vss sg13g2_buf_2
Xbfb fb fbsrc vdd vss sg13g2_buf_2
Xben en ensrc vdd vss sg13g2_buf_1
Xwref ref vss cparasitic c=5f
Xwfb fb vss cparasitic c=5f

* DEVICE
Xdut ref fb en up upb dn dnb vdd vss pfd

* PUMP
* The drawn pump, its bias gates from copies of the vcbias diodes at the reference current that
* vcbias gives at vctrl 0.55 V, typed in per corner from the schematic pump bench. A source
* through rppd holds vctrl there in place of the loop.
Iipn vdd ipn {iref_055*1u}
XMN ipn ipn vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Iipp ipp vss {iref_055*1u}
XMP ipp ipp vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Vvpre vpresrc 0 0.75
XRp vpresrc vpre vss rppd w=0.5u l=10u
Xwipn ipn vss cparasitic c=10f
Xwipp ipp vss cparasitic c=10f
Xcp up upb dn dnb en vctrl vss vpre ipn ipp vdd vss cp
XCctrl vctrl vss cap_cmim w=25.8u l=25.8u
Vhold vhsrc 0 0.55
XRhold vhsrc vctrl vss rppd w=0.5u l=20u
Xwup up vss cparasitic c=5f
Xwupb upb vss cparasitic c=5f
Xwdn dn vss cparasitic c=5f
Xwdnb dnb vss cparasitic c=5f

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
let wake_dn_first = 0
if tdn1 < tup1
  let wake_dn_first = 1
end

print balance_ps reset_pulse_ps peak_pct dead_zone_ps gain_pct linearity_ps reset_width_ps drive_skew_ps wake_dn_first
.endc
.end
