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
let hedges = mean(abs(hflag[1,npts-1] - hflag[0,npts-2])*inramp)*(npts-1)
let ledges = mean(abs(lflag[1,npts-1] - lflag[0,npts-2])*inramp)*(npts-1)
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
.endc

.end
