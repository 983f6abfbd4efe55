bias bench: start-up from a supply ramp and from en, floor current, preset level, supply current

* Copy 1 sees its supply ramp from 0 in 100 ns with en tied high. Copy 2 runs from the steady
* supply and is enabled at 300 ns. Copy 3 is enabled from the start and drives a bench source
* that steps from 0.45 V to 0.80 V at 220 ns, to show the floor output holding its current.
* The run uses gear, because trap rings point to point on the current through the ammeter
* sources and reads as band crossings; nothing here is a delay.

Vdd vdd 0 {vdd}
Vss vss 0 0

* COPY 1, SUPPLY RAMP
Vramp vdda 0 pwl(0 0 100n {vdd})
Vbias1 vddb1 vdda 0
Xben1 en1 vdda vdda vss sg13g2_buf_1
Xbias1 en1 if1 vpre1 vddb1 vss bias
Vif1 if1 if1v 0
Xvcb1 vc1 if1v vcn1 vcp1 ipn1 ipp1 vdda vss vcbias
Vc1 vc1 0 0.55
Xwvcn1 vcn1 vss cparasitic c=10f
Xwvcp1 vcp1 vss cparasitic c=10f
Xwvp1 vpre1 vss cparasitic c=20f

* COPY 2, ENABLE
Vensrc ensrc 0 pwl(0 0 300n 0 300.06n {vdd})
Xben2 en2 ensrc vdd vss sg13g2_buf_1
Vbias2 vddb2 0 {vdd}
Xbias2 en2 if2 vpre2 vddb2 vss bias
Vif2 if2 if2v 0
Xvcb2 vc2 if2v vcn2 vcp2 ipn2 ipp2 vdd vss vcbias
Vc2 vc2 0 0.55
Xwvcn2 vcn2 vss cparasitic c=10f
Xwvcp2 vcp2 vss cparasitic c=10f
Xcp2 vss vdd vss vdd vss vctl2 vss vpre2 ipn2 ipp2 vdd vss cp
XCc2 vctl2 vss cap_cmim w=25.8u l=25.8u
Vc2h vc2h 0 0.55
XRc2 vc2h vctl2 vss rppd w=2u l=1u

* COPY 3, FLOOR OUTPUT HEADROOM
Xben3 en3 vdd vdd vss sg13g2_buf_1
Xbias3 en3 if3 vpre3 vdd vss bias
Vif3 if3 0 pwl(0 0.45 220n 0.45 230n 0.8)
Xwvp3 vpre3 vss cparasitic c=20f

.control
set num_threads=1
option method=gear
tran 50p 600n 0 1n

* OFF STATE
meas tran i_off avg i(vbias2) from=250n to=290n

* START FROM THE RAMP
meas tran if1_end avg i(vif1) from=560n to=600n
let if1_lo = 0.95*if1_end
meas tran t_ramp when i(vif1)=$&if1_lo cross=last

* START FROM EN
* Settled is the last crossing into a band of 5 % around the final floor current, from above
* or below; the crossing that never happens keeps its zero.
meas tran if2_end avg i(vif2) from=560n to=600n
let if2_hi = 1.05*if2_end
let if2_lo = 0.95*if2_end
let t_hi = 0
let t_lo = 0
meas tran t_hi when i(vif2)=$&if2_hi cross=last
meas tran t_lo when i(vif2)=$&if2_lo cross=last
meas tran i_on avg i(vbias2) from=560n to=600n
meas tran vpre_end avg v(vpre2) from=560n to=600n

* HEADROOM
meas tran if3_low avg i(vif3) from=180n to=218n
meas tran if3_high avg i(vif3) from=260n to=298n

let ifloor_ua = if2_end*1e6
let ifloor_ramp_ua = if1_end*1e6
let start_en_ns = (max(t_hi, t_lo) - 300e-9)*1e9
let start_ramp_ns = t_ramp*1e9
let vpre_v = vpre_end
let idd_ua = -i_on*1e6
let power_uw = idd_ua*v(vdd)[0]
let idd_off_na = abs(i_off)*1e9
let ifloor_droop_pct = 100*(1 - if3_high/if3_low)
let started = 0
if (if1_end > 5e-6) & (if2_end > 5e-6)
  let started = 1
end
print ifloor_ua ifloor_ramp_ua start_en_ns start_ramp_ns vpre_v idd_ua power_uw idd_off_na ifloor_droop_pct started
.endc
.end
