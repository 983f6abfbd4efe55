clkmon bench: 300 MHz clock stopping high for 200 ns and low for 40 ns, then restarting at 300 and 600 MHz

* SUPPLIES
Vdd vdd 0 {vdd}
Vmon vddmon 0 {vdd}

* CLOCK: 300 MHz, stops high at 27.2 ns, restarts at 227.2 ns, stops low at 250.5 ns, 600 MHz from 290.5 ns
Vclk sc 0 pwl(
+ 0.000n 0 0.500n 0 0.570n {vdd} 2.167n {vdd} 2.237n 0 3.833n 0
+ 3.903n {vdd} 5.500n {vdd} 5.570n 0 7.167n 0 7.237n {vdd} 8.833n {vdd}
+ 8.903n 0 10.500n 0 10.570n {vdd} 12.167n {vdd} 12.237n 0 13.833n 0
+ 13.903n {vdd} 15.500n {vdd} 15.570n 0 17.167n 0 17.237n {vdd} 18.833n {vdd}
+ 18.903n 0 20.500n 0 20.570n {vdd} 22.167n {vdd} 22.237n 0 23.833n 0
+ 23.903n {vdd} 25.500n {vdd} 25.570n 0 27.167n 0 27.237n {vdd} 227.167n {vdd}
+ 227.237n 0 228.833n 0 228.903n {vdd} 230.500n {vdd} 230.570n 0 232.167n 0
+ 232.237n {vdd} 233.833n {vdd} 233.903n 0 235.500n 0 235.570n {vdd} 237.167n {vdd}
+ 237.237n 0 238.833n 0 238.903n {vdd} 240.500n {vdd} 240.570n 0 242.167n 0
+ 242.237n {vdd} 243.833n {vdd} 243.903n 0 245.500n 0 245.570n {vdd} 247.167n {vdd}
+ 247.237n 0 248.833n 0 248.903n {vdd} 250.500n {vdd} 250.570n 0 290.500n 0
+ 290.570n {vdd} 291.333n {vdd} 291.403n 0 292.167n 0 292.237n {vdd} 293.000n {vdd}
+ 293.070n 0 293.833n 0 293.903n {vdd} 294.667n {vdd} 294.737n 0 295.500n 0
+ 295.570n {vdd} 296.333n {vdd} 296.403n 0 297.167n 0 297.237n {vdd} 298.000n {vdd}
+ 298.070n 0 298.833n 0 298.903n {vdd} 299.667n {vdd} 299.737n 0 300.500n 0
+ 300.570n {vdd} 301.333n {vdd} 301.403n 0 302.167n 0 302.237n {vdd} 303.000n {vdd}
+ 303.070n 0 303.833n 0 303.903n {vdd} 304.667n {vdd} 304.737n 0 305.500n 0
+ 305.570n {vdd} 306.333n {vdd} 306.403n 0 307.167n 0 307.237n {vdd} 308.000n {vdd}
+ 308.070n 0 308.833n 0 308.903n {vdd} 309.667n {vdd} 309.737n 0 310.500n 0
+ 310.570n {vdd} 311.333n {vdd} 311.403n 0 312.167n 0 312.237n {vdd} 313.000n {vdd}
+ 313.070n 0 313.833n 0 313.903n {vdd} 314.667n {vdd} 314.737n 0 315.500n 0
+ 315.570n {vdd} 316.333n {vdd} 316.403n 0
+ )
Xbuf ck sc vdd 0 sg13g2_buf_2
Xwc ck 0 cparasitic c=5f

* MONITOR AND ITS LOAD
Xdut ck lost vddmon 0 clkmon
Xload lostb lost vdd 0 sg13g2_inv_1
Xwl lost 0 cparasitic c=5f

.control
set num_threads=1
tran 10p 317n 0 10p
let vh = 0.5*v(vdd)[0]

* stop while high
meas tran tlast1 when v(ck)=vh rise=9
meas tran tlost1 when v(lost)=vh rise=1 from=5n
meas tran tback1 when v(ck)=vh cross=1 from=220n
meas tran tclear1 when v(lost)=vh fall=1 from=220n

* stop while low
meas tran tlast2 when v(ck)=vh fall=1 from=250.2n
meas tran tlost2 when v(lost)=vh rise=1 from=251n
meas tran tback2 when v(ck)=vh rise=1 from=290n
meas tran tclear2 when v(lost)=vh fall=1 from=290n

* lost while the clock runs
meas tran peak300a max v(lost) from=5n to=27n
meas tran peak300b max v(lost) from=233n to=250n
meas tran peak600 max v(lost) from=296n to=317n

* monitor supply over 20 ns of running clock
meas tran imon300 avg i(vmon) from=6.5n to=26.5n
meas tran imon600 avg i(vmon) from=295.5n to=315.5n

let timeout_high_ns = 1e9*(tlost1-tlast1)
let timeout_low_ns = 1e9*(tlost2-tlast2)
let timeout_min_ns = min(timeout_high_ns, timeout_low_ns)
let timeout_max_ns = max(timeout_high_ns, timeout_low_ns)
let recovery_ns = 1e9*max(tclear1-tback1, tclear2-tback2)
let lost_peak_300_pct = 100*max(peak300a, peak300b)/v(vdd)[0]
let lost_peak_600_pct = 100*peak600/v(vdd)[0]
let power_300_mw = -imon300*v(vdd)[0]*1e3
let power_600_mw = -imon600*v(vdd)[0]*1e3
print timeout_high_ns timeout_low_ns timeout_min_ns timeout_max_ns recovery_ns
print lost_peak_300_pct lost_peak_600_pct power_300_mw power_600_mw
.endc

.end
