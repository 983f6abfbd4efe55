.subckt harmdet ref tap avgp avgn vdd vss

* INPUT INVERTERS
Xrin_n refb ref vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; standard tap load
Xrin_p refb ref vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xtin_n tapb tap vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xtin_p tapb tap vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* RISING-EDGE PULSES
Xsp setb refb vdd vss harmdet_edge
Xrp resetb tapb vdd vss harmdet_edge

* SR LATCH
* Small gates, since q and qb switch every cycle and load nothing but the latch and three inverters.
Xls q setb qb vdd vss harmdet_nand
Xlr qb resetb q vdd vss harmdet_nand

* OUTPUT AVERAGE
* q is set one gate after its pulse and cleared two gates after, and qb the other way round.
* Averaging q and the inverse of qb into one capacitor cancels that skew.
Xqa1 qa1 q vdd vss harmdet_inv   ; drives one gate only
Xqa2 qa qa1 vdd vss sg13g2_inv_1
Xqb1 qn qb vdd vss sg13g2_inv_1
XRa qa avgp vss rppd w=0.5u l=190u   ; 100 kohm
XRb qn avgp vss rppd w=0.5u l=190u
XCp avgp vss cap_cmim w=16u l=16u   ; 380 fF, tau 19 ns with 50 kohm

* THRESHOLD DIVIDER
* Eight equal units, five above and three below, so avgn is 3/8 vdd whatever the sheet resistance.
* 400 kohm in all, because its current flows all the time and avgn drives only a gate.
XRn1 vdd n1 vss rppd w=0.5u l=95u   ; 50 kohm a unit
XRn2 n1 n2 vss rppd w=0.5u l=95u
XRn3 n2 n3 vss rppd w=0.5u l=95u
XRn4 n3 n4 vss rppd w=0.5u l=95u
XRn5 n4 avgn vss rppd w=0.5u l=95u
XRn6 avgn n6 vss rppd w=0.5u l=95u
XRn7 n6 n7 vss rppd w=0.5u l=95u
XRn8 n7 vss vss rppd w=0.5u l=95u
XCn avgn vss cap_cmim w=12u l=12u   ; holds avgn against comparator kickback

* WIRE LOADS
Xw_refb refb vss cparasitic c=1f
Xw_tapb tapb vss cparasitic c=1f
Xw_setb setb vss cparasitic c=1f
Xw_resetb resetb vss cparasitic c=1f
Xw_q q vss cparasitic c=1.5f
Xw_qb qb vss cparasitic c=1.5f
Xw_qa1 qa1 vss cparasitic c=0.5f
Xw_qa qa vss cparasitic c=2f
Xw_qn qn vss cparasitic c=2f
Xw_avgp avgp vss cparasitic c=5f
Xw_avgn avgn vss cparasitic c=5f
Xw_n1 n1 vss cparasitic c=1f
Xw_n2 n2 vss cparasitic c=1f
Xw_n3 n3 vss cparasitic c=1f
Xw_n4 n4 vss cparasitic c=1f
Xw_n6 n6 vss cparasitic c=1f
Xw_n7 n7 vss cparasitic c=1f
.ends

* Low-going pulse on each falling edge of inb, which is a rising edge at the tap.
* It must outlast two gates of the latch at ff_cold and end within a quarter period at ss_hot.
* Five minimum inverters set its width, since they switch every cycle and only delay is wanted.
.subckt harmdet_edge pulseb inb vdd vss
Xd1 d1 inb vdd vss harmdet_inv
Xd2 d2 d1 vdd vss harmdet_inv
Xd3 d3 d2 vdd vss harmdet_inv
Xd4 d4 d3 vdd vss harmdet_inv
Xd5 d5 d4 vdd vss harmdet_inv
Xd6 d6 d5 vdd vss harmdet_inv
Xnd pulseb d1 d6 vdd vss harmdet_nand

* WIRE LOADS
* The inverters abut in one row, so each node has about 2 um of first metal.
Xw_d1 d1 vss cparasitic c=0.3f
Xw_d2 d2 vss cparasitic c=0.3f
Xw_d3 d3 vss cparasitic c=0.3f
Xw_d4 d4 vss cparasitic c=0.3f
Xw_d5 d5 vss cparasitic c=0.3f
Xw_d6 d6 vss cparasitic c=0.3f
.ends

* Minimum inverter.
.subckt harmdet_inv out in vdd vss
Xn out in vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   ; smallest width
Xp out in vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends

* Small two-input NAND.
.subckt harmdet_nand y a b vdd vss
Xna y a m vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.08p ps=1.48u pd=0.4u   ; shares m with Xnb
Xnb m b vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.08p ps=1.48u pd=0.4u
Xpa y a vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u   ; as strong as the stacked pull-down
Xpb y b vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
Xw_m m vss cparasitic c=0.1f
.ends
