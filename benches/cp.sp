cp bench: pump currents over the control window, match, charge per cycle, leakage and preset

* DC sweeps of the held vctrl give the up and down currents and the leakage with en low, each
* state set through the same buffers that carry the pulses. One-sided currents are not taken
* from a transient, because the idle branch then drifts off vctrl and the replica amplifier's
* input capacitance couples that drift into vctrl. A transient at each level then runs a
* 600 MHz burst of simultaneous 150 ps up and down pulses for the net charge per cycle. A
* second pump presets its own 1 pF from 0.35 V in the first transient.
.param vc=0.55
.param period=1.6667n

Vdd vdd 0 {vdd}
Vddcp vddcp 0 {vdd}
Vddvb vddvb 0 {vdd}
Vss vss 0 0

* BIAS AND VCBIAS
Vensrc ensrc 0 {vdd}
Xben ipen ensrc vdd vss sg13g2_buf_1
Xbias ipen ifloor vpre vdd vss bias
Xvcb vctrl ifloor vcn vcp ipn ipp vddvb vss vcbias
Xwvcn vcn vss cparasitic c=10f
Xwvcp vcp vss cparasitic c=10f

* IREF REPLICA
* A copy of the vcbias NMOS diode, gate on ipn and drain forced to ipn, reads Iref without
* touching the cell.
XMref dref ipn vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Eref dref 0 ipn 0 1

* STIMULUS
* Each input is a burst of 12 pulses from 15 ns in series with a DC level for the sweeps.
Vupd upd 0 0
Vupp upsrc upd pulse(0 {vdd} 15n 60p 60p 90p {period} 12)
Vupbd upbd 0 {vdd}
Vupbp upbsrc upbd pulse(0 {-vdd} 15n 60p 60p 90p {period} 12)
Vdnd dnd 0 0
Vdnp dnsrc dnd pulse(0 {vdd} 15n 60p 60p 90p {period} 12)
Vdnbd dnbd 0 {vdd}
Vdnbp dnbsrc dnbd pulse(0 {-vdd} 15n 60p 60p 90p {period} 12)
Vpend pensrc 0 {vdd}
Xbup up upsrc vdd vss sg13g2_buf_2
Xbupb upb upbsrc vdd vss sg13g2_buf_2
Xbdn dn dnsrc vdd vss sg13g2_buf_2
Xbdnb dnb dnbsrc vdd vss sg13g2_buf_2
Xbpen pen pensrc vdd vss sg13g2_buf_1
Xwup up vss cparasitic c=5f
Xwupb upb vss cparasitic c=5f
Xwdn dn vss cparasitic c=5f
Xwdnb dnb vss cparasitic c=5f

* PUMP UNDER TEST
Vhold hold 0 {vc}
XRh hold vctrl vss rppd w=2u l=1u
XCc vctrl vss cap_cmim w=25.8u l=25.8u
Xcp up upb dn dnb pen vctrl vss vpre ipn ipp vddcp vss cp

* PRESET
* The second pump holds its preset on through the DC sweeps, so that vc2 has a DC state there
* and no sweep needs ngspice's transient fallback. The transient starts it from 0.35 V.
Vprd prd 0 {vdd}
Vprs prsrc prd pwl(0 0 2n 0 2.06n {vdd})
Xbpr pr prsrc vdd vss sg13g2_buf_1
XCc2 vc2 vss cap_cmim w=25.8u l=25.8u
Xcp2 vss vdd vss vdd vss vc2 pr vpre ipn ipp vdd vss cp
.ic v(vc2)=0.35

.control
set num_threads=1
option method=trap
let levels = vector(4)
let levels[0] = 0.35
let levels[1] = 0.55
let levels[2] = 0.75
let levels[3] = 0.80
let index = vector(4)
let index[0] = 0
let index[1] = 4
let index[2] = 8
let index[3] = 9
let i0 = vector(10)
let iup = vector(4)
let idn = vector(4)
let iref = vector(4)
let qnet = vector(4)
let res = vector(8)
let vtop = 0
let k = 0
let j = 0

* STATIC CURRENTS
op
let vtop = v(vdd)
set vtop = "$&vtop"
dc vhold 0.35 0.8001 0.05
let j = 0
while j < 10
  let i0[j] = i(vhold)[j]
  let j = j + 1
end
let k = 0
while k < 4
  let j = index[k]
  let iref[k] = -i(eref)[j]*1e6
  let k = k + 1
end

alter vupd dc = $vtop
alter vupbd dc = 0
dc vhold 0.35 0.8001 0.05
let k = 0
while k < 4
  let j = index[k]
  let iup[k] = (i(vhold)[j] - i0[j])*1e6
  let k = k + 1
end

* en low with up held, then with down held
alter vpend dc = 0
dc vhold 0.35 0.8001 0.05
let res[2] = vecmax(abs(i(vhold) - i0))*1e9
alter vupd dc = 0
alter vupbd dc = $vtop
alter vdnd dc = $vtop
alter vdnbd dc = 0
dc vhold 0.35 0.8001 0.05
let res[3] = vecmax(abs(i(vhold) - i0))*1e9
alter vpend dc = $vtop

dc vhold 0.35 0.8001 0.05
let k = 0
while k < 4
  let j = index[k]
  let idn[k] = (i0[j] - i(vhold)[j])*1e6
  let k = k + 1
end
alter vdnd dc = 0
alter vdnbd dc = $vtop

* BURSTS
alter vprd dc = 0
let k = 0
while k < 4
  let vnow = levels[k]
  alterparam vc = $&vnow
  reset
  if k = 0
    tran 5p 110n 0 20p
    let vp = v(vpre)[length(v(vpre)) - 1]
    let res[5] = vp
    let vlow = vp - 0.02
    meas tran t_pre when v(vc2)=$&vlow rise=1
    let res[6] = (t_pre - 2e-9)*1e9
  else
    tran 5p 36n 0 20p
  end
  meas tran i_idle avg i(vhold) from=11n to=15n
  meas tran i_burst avg i(vhold) from=18.3334n to=35.0004n
  let qnet[k] = (i_burst - i_idle)*1.6667e-9*1e15
  if k = 1
    meas tran i_cp avg i(vddcp) from=18.3334n to=35.0004n
    meas tran i_vb avg i(vddvb) from=18.3334n to=35.0004n
    let res[7] = -i_cp*v(vdd)[0]*1e6
    let res[4] = -i_vb*v(vdd)[0]*1e6
  end
  let k = k + 1
end

* FIGURES
let worst = 0
let qworst = 0
let k = 0
while k < 4
  let mis = 200*abs(iup[k] - idn[k])/(iup[k] + idn[k])
  if mis > worst
    let worst = mis
  end
  if abs(qnet[k]) > abs(qworst)
    let qworst = qnet[k]
  end
  let k = k + 1
end
let iup_035 = iup[0]
let idn_035 = idn[0]
let iup_055 = iup[1]
let idn_055 = idn[1]
let iup_075 = iup[2]
let idn_075 = idn[2]
let iup_080 = iup[3]
let idn_080 = idn[3]
let iref_035 = iref[0]
let iref_055 = iref[1]
let iref_075 = iref[2]
let iref_080 = iref[3]
let mismatch_pct = worst
let alpha = 0.5*(iup[1] + idn[1])/iref[1]
let qnet_fc = qworst
let qnet_055_fc = qnet[1]
let leak_off_na = max(res[2], res[3])
let cp_uw = res[7]
let vcbias_uw = res[4]
let vpre_v = res[5]
let preset_ns = res[6]
print iup_035 idn_035 iup_055 idn_055 iup_075 idn_075 iup_080 idn_080
print iref_035 iref_055 iref_075 iref_080 mismatch_pct alpha qnet_fc qnet_055_fc leak_off_na
print cp_uw vcbias_uw vpre_v preset_ns
.endc
.end
