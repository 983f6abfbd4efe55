Dewtap model bench: lock window edges of phsamp in mode 1, fb moving 4 ps a period away from ref
.include @HEADER@
.include @NETLIST@
.include @KIT@

.param tref=1.6667n
.param lead0=80p
.param stride=4p

* SUPPLIES
Vdd vdd 0 {vdd}

* CLOCKS
* One ref for both detectors. fbe leads ref by lead0 at its first edge and by a stride more
* each period, and fbl lags it alike, so each side's flag is met as the error grows.
Vr rsrc 0 pulse(0 {vdd} 1n 60p 60p {tref/2 - 60p} {tref})
Vfe fesrc 0 pulse(0 {vdd} {1n - lead0} 60p 60p {tref/2 - 60p} {tref - stride})
Vfl flsrc 0 pulse(0 {vdd} {1n + lead0} 60p 60p {tref/2 - 60p} {tref + stride})
Xbr ref rsrc vdd 0 sg13g2_buf_2
Xbfe fbe fesrc vdd 0 sg13g2_buf_2
Xbfl fbl flsrc vdd 0 sg13g2_buf_2
Xwr ref 0 cparasitic c=5f
Xwfe fbe 0 cparasitic c=5f
Xwfl fbl 0 cparasitic c=5f

* DETECTORS, gate open and window mode
Xearly ref fbe vdd vdd early nc1 vdd 0 phsamp
Xlate ref fbl vdd vdd nc2 late vdd 0 phsamp
Xle lbe early vdd 0 sg13g2_inv_1
Xll lbl late vdd 0 sg13g2_inv_1
Xwe early 0 cparasitic c=3f
Xwl late 0 cparasitic c=3f
Xwn1 nc1 0 cparasitic c=3f
Xwn2 nc2 0 cparasitic c=3f

.options method=trap
* Only the vectors written to the raw file are kept, to cut memory and run time.
.save v(ref) v(fbe) v(fbl) v(early) v(late)
.control
set num_threads=1
tran 10p 51n 0 30p
write window.raw v(ref) v(fbe) v(fbl) v(early) v(late)
.endc
.end
