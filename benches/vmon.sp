vmon bench: vctrl ramped at 20 mV/us across 0.2 to 1.0 V through 10 kohm, up, down, up and down

* SUPPLIES
Vdd vdd 0 {vdd}
Vmon vddmon 0 {vdd}

* CONTROL NODE
* Held at 0.6 V while the reference starts and the static figures are taken, then ramped twice
* each way, so every threshold is crossed once from each flag state.
Vramp src 0 pwl(0 0.6 20u 0.6 24u 0.2 28u 0.2 68u 1.0 72u 1.0 112u 0.2 116u 0.2 156u 1.0 160u 1.0
+ 200u 0.2)
Xrs src vctrl 0 rppd w=0.5u l=19u
Xcctrl vctrl 0 cap_cmim w=25.8u l=25.8u
Vin vctrl pin 0

* MONITOR AND ITS LOADS
Xdut pin vhigh vlow vddmon 0 vmon
Xloadh hb vhigh vdd 0 sg13g2_inv_1
Xloadl lb vlow vdd 0 sg13g2_inv_1
Xwh vhigh 0 cparasitic c=5f
Xwl vlow 0 cparasitic c=5f

* START FROM EVERY STATE
* Three more monitors, each started with its reference forced into another state and then
* released: no current, the legs at 0.2 V with the start-up released (where an earlier start-up
* rested), and full current. Each must reach the ladder level of the monitor above.
Vs vsrc 0 0.6
Xrss vsrc vstart 0 rppd w=0.5u l=19u
Xcs vstart 0 cap_cmim w=25.8u l=25.8u
Xs1 vstart h1 l1 vdd 0 vmon
Xs2 vstart h2 l2 vdd 0 vmon
Xs3 vstart h3 l3 vdd 0 vmon
Xs1h hb1 h1 vdd 0 sg13g2_inv_1
Xs1l lb1 l1 vdd 0 sg13g2_inv_1
Xs2h hb2 h2 vdd 0 sg13g2_inv_1
Xs2l lb2 l2 vdd 0 sg13g2_inv_1
Xs3h hb3 h3 vdd 0 sg13g2_inv_1
Xs3l lb3 l3 vdd 0 sg13g2_inv_1
.ic v(xs1.pg)={vdd} v(xs1.oa)={vdd} v(xs1.a)=0 v(xs1.b)=0 v(xs1.nb)=0 v(xs1.su)=0
.ic v(xs2.a)=0.2 v(xs2.b)=0.2 v(xs2.su)=0
.ic v(xs3.pg)=0 v(xs3.su)={vdd}

.control
set num_threads=1
tran 5n 200u 0 20n
let vh = 0.5*v(vdd)[0]

* thresholds, once per ramp
* Every crossing gets its own name, because a failed meas under a reused name keeps the old value.
meas tran hs1 find v(pin) when v(vhigh)=vh rise=1 from=28u
meas tran hs2 find v(pin) when v(vhigh)=vh rise=2 from=28u
meas tran hc1 find v(pin) when v(vhigh)=vh fall=1 from=28u
meas tran hc2 find v(pin) when v(vhigh)=vh fall=2 from=28u
meas tran ls1 find v(pin) when v(vlow)=vh rise=1 from=28u
meas tran ls2 find v(pin) when v(vlow)=vh rise=2 from=28u
meas tran lc1 find v(pin) when v(vlow)=vh fall=1 from=28u
meas tran lc2 find v(pin) when v(vlow)=vh fall=2 from=28u
let high_set_v = hs1
let high_clear_v = hc1
let low_set_v = ls1
let low_clear_v = lc1
print high_set_v high_clear_v low_set_v low_clear_v
let high_set_v = hs2
let high_clear_v = hc2
let low_set_v = ls2
let low_clear_v = lc2
print high_set_v high_clear_v low_set_v low_clear_v

* flag edges during the ramps, four on each flag when neither chatters
let npts = length(time)
let inramp = time[1,npts-1] gt 28u
let hflag = v(vhigh) gt vh
let lflag = v(vlow) gt vh
* The counts come from means, so they are rounded, or a rounding error of 1e-15 reads as an edge.
let hedges = floor(mean(abs(hflag[1,npts-1] - hflag[0,npts-2])*inramp)*(npts-1) + 0.5)
let ledges = floor(mean(abs(lflag[1,npts-1] - lflag[0,npts-2])*inramp)*(npts-1) + 0.5)
let extra_edges = hedges + ledges - 8
print hedges ledges extra_edges

* static figures at 0.6 V
meas tran imon avg i(vmon) from=15u to=20u
meas tran iin avg i(vin) from=15u to=20u
meas tran highmid max v(vhigh) from=15u to=20u
meas tran lowmid max v(vlow) from=15u to=20u
let power_uw = -imon*v(vdd)[0]*1e6
let input_leak_pa = abs(iin)*1e12
let flag_mid_pct = 100*max(highmid, lowmid)/v(vdd)[0]
print power_uw input_leak_pa flag_mid_pct

* start from each state
* The last time that any forced monitor's ladder top is more than 10 mV from the free one's,
* and the largest difference once the hold at 0.6 V ends.
let top = v(xdut.high_set)
let off1 = abs(v(xs1.high_set) - top)
let off2 = abs(v(xs2.high_set) - top)
let off3 = abs(v(xs3.high_set) - top)
let late = (off1 gt 0.01) + (off2 gt 0.01) + (off3 gt 0.01) gt 0
let start_us = vecmax(late*time)*1e6
meas tran top0 find v(xdut.high_set) at=20u
meas tran top1_0 find v(xs1.high_set) at=0
meas tran top2_0 find v(xs2.high_set) at=0
meas tran top3_0 find v(xs3.high_set) at=0
meas tran top1 find v(xs1.high_set) at=20u
meas tran top2 find v(xs2.high_set) at=20u
meas tran top3 find v(xs3.high_set) at=20u
let start_spread_uv = 1e6*max(abs(top1 - top0), max(abs(top2 - top0), abs(top3 - top0)))
print start_us start_spread_uv
.endc

.end
