Dewtap model bench: duty detector poles and its mean-voltage error against the spine's crossing duty
.include @HEADER@
.include @NETLIST@
.include @KIT@

* SUPPLY
Vdd vdd 0 {vdd}

* SPINE
* 600 MHz at 50 % through a kit buffer and tapbuf into the spine's 300 fF.
Vclk src 0 pulse(0 {vdd} 1n 60p 60p {0.5*1.6667n-60p} 1.6667n)
Xbuf in src vdd 0 sg13g2_buf_2
XWin in 0 cparasitic c=2f
Xtapbuf in spine vdd 0 tapbuf
XWspine spine 0 cparasitic c=300f

* DETECTOR ON THE SPINE
* The comparator is its load, clocked high so that it precharges and draws no decision charge.
Xdet spine avgp avgn vdd 0 dutydet
Vhold hold_src 0 {vdd}
XRhold hold_src hold 0 rppd w=0.5u l=4u
Xcmp hold avgp avgn cmp vdd 0 sacmp
XWcmp cmp 0 cparasitic c=1f

* DETECTOR FOR THE POLES
* An AC source at mid-rail through a resistor, read as the ratio of avgp to the cell's input.
Vac ac_src 0 dc {0.5*vdd} ac 1
XRac ac_src acin 0 rppd w=0.5u l=4u
Xpoles acin acp acn vdd 0 dutydet
XRhold2 hold_src hold2 0 rppd w=0.5u l=4u
Xcmp2 hold2 acp acn cmp2 vdd 0 sacmp
XWcmp2 cmp2 0 cparasitic c=1f

* Only the vectors written to the raw file are kept, to cut memory and run time.
.save v(acp) v(acin) v(spine) v(avgp) v(avgn)
.control
set num_threads=1
option method=trap

* POLES
ac lin 1 2meg 2meg
write @NAME@.raw v(acp) v(acin)
set appendwrite

* MEAN-VOLTAGE ERROR
* 1200 ns is about 18 times the slower pole, and the bench reads the last 16 periods. It checks that
* their mean moved less than 0.05 % of duty from the 16 before, which shows the filter settled.
tran 33p 1200n 0 33p
write @NAME@.raw v(spine) v(avgp) v(avgn)
.endc
.end
