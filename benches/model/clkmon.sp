Dewtap model bench: clkmon timeout, 300 MHz clock stopping high for about 24 ns, then low for about 22 ns
.include @HEADER@
.include @NETLIST@
.include @KIT@

* SUPPLIES
Vdd vdd 0 {vdd}

* CLOCK
* Three periods, high from 10.5 to 35 ns, four periods, low from 48.33 to 70 ns, then two more
* periods.
Vclk sc 0 pwl(0 0 0.5n 0 0.57n {vdd} 2.167n {vdd} 2.237n 0 3.833n 0 3.903n {vdd} 5.5n {vdd}
+ 5.57n 0 7.167n 0 7.237n {vdd} 8.833n {vdd} 8.903n 0 10.5n 0 10.57n {vdd} 35n {vdd} 35.07n 0
+ 36.67n 0 36.74n {vdd} 38.33n {vdd} 38.4n 0 40n 0 40.07n {vdd} 41.67n {vdd} 41.74n 0 43.33n 0
+ 43.4n {vdd} 45n {vdd} 45.07n 0 46.67n 0 46.74n {vdd} 48.33n {vdd} 48.4n 0 70n 0 70.07n {vdd}
+ 71.67n {vdd} 71.74n 0 73.33n 0 73.4n {vdd} 75n {vdd} 75.07n 0)
Xbuf ck sc vdd 0 sg13g2_buf_2
Xwc ck 0 cparasitic c=5f

* MONITOR AND ITS LOAD
Xdut ck lost vdd 0 clkmon
Xload lostb lost vdd 0 sg13g2_inv_1
Xwl lost 0 cparasitic c=5f

.options method=trap
* Only the vectors written to the raw file are kept, to cut memory and run time.
.save v(ck) v(lost)
.control
set num_threads=1
tran 10p 77n 0 10p
write clkmon.raw v(ck) v(lost)
.endc
.end
