.subckt rx inp inn out vdd vss

* RECEIVER A, O IN PHASE WITH INP
Xn1 a inp tn vss sg13_lv_nmos w=3u l=0.26u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ NMOS pair serves the upper common mode, four times the old area for matching
Xn2 o inn tn vss sg13_lv_nmos w=3u l=0.26u ad=1.02p as=1.02p pd=6.68u ps=6.68u
Xpa a a vdd vdd sg13_lv_pmos w=3u l=0.26u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ mirror load, its mismatch skews the edges of o
Xpo o a vdd vdd sg13_lv_pmos w=3u l=0.26u ad=1.02p as=1.02p pd=6.68u ps=6.68u
Xp1 b inp tp vdd sg13_lv_pmos w=6u l=0.26u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ PMOS pair serves the lower common mode
Xp2 o inn tp vdd sg13_lv_pmos w=6u l=0.26u ad=2.04p as=2.04p pd=12.68u ps=12.68u
Xnb b b vss vss sg13_lv_nmos w=1.5u l=0.26u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ mirror load
Xno o b vss vss sg13_lv_nmos w=1.5u l=0.26u ad=0.51p as=0.51p pd=3.68u ps=3.68u

* RECEIVER B, OB IN PHASE WITH INN
Xn1b ab inn tn vss sg13_lv_nmos w=3u l=0.26u ad=1.02p as=1.02p pd=6.68u ps=6.68u
Xn2b ob inp tn vss sg13_lv_nmos w=3u l=0.26u ad=1.02p as=1.02p pd=6.68u ps=6.68u
Xpab ab ab vdd vdd sg13_lv_pmos w=3u l=0.26u ad=1.02p as=1.02p pd=6.68u ps=6.68u
Xpob ob ab vdd vdd sg13_lv_pmos w=3u l=0.26u ad=1.02p as=1.02p pd=6.68u ps=6.68u
Xp1b bb inn tp vdd sg13_lv_pmos w=6u l=0.26u ad=2.04p as=2.04p pd=12.68u ps=12.68u
Xp2b ob inp tp vdd sg13_lv_pmos w=6u l=0.26u ad=2.04p as=2.04p pd=12.68u ps=12.68u
Xnbb bb bb vss vss sg13_lv_nmos w=1.5u l=0.26u ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xnob ob bb vss vss sg13_lv_nmos w=1.5u l=0.26u ad=0.51p as=0.51p pd=3.68u ps=3.68u

* SHARED TAILS
* Each tail gate is set by its own pair's current through rppd, not by a diode voltage. A pair
* that starves at its end of the common mode lets its tail gate run to the rail, so the tail and
* the input device never stack two thresholds under 1.14 V.
Xn3 tn cn vss vss sg13_lv_nmos w=3u l=0.26u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ small drop with cn at the rail
Xp3 tp cp vdd vdd sg13_lv_pmos w=6u l=0.26u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ small drop with cp at the rail

* NMOS TAIL BIAS
* a and ab carry opposite halves of the clock, so their sum, and cn, stay steady over a cycle.
Xpc1 m a vdd vdd sg13_lv_pmos w=1.5u l=0.26u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ half the mirror diode at its length, a quarter of tn in all
Xpc2 m ab vdd vdd sg13_lv_pmos w=1.5u l=0.26u ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xnm m m vss vss sg13_lv_nmos w=0.5u l=0.26u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ unity mirror into the sense resistor
Xnk cn m vss vss sg13_lv_nmos w=0.5u l=0.26u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xrn vdd cn vss rppd w=0.5u l=85u $ about 44 kohm, sets the tail current and the slew of o

* PMOS TAIL BIAS
Xnc1 q b vss vss sg13_lv_nmos w=0.75u l=0.26u ad=0.255p as=0.255p pd=2.18u ps=2.18u $ half the mirror diode at its length, a quarter of tp in all
Xnc2 q bb vss vss sg13_lv_nmos w=0.75u l=0.26u ad=0.255p as=0.255p pd=2.18u ps=2.18u
Xpq q q vdd vdd sg13_lv_pmos w=1u l=0.26u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ unity mirror into the sense resistor
Xpk cp q vdd vdd sg13_lv_pmos w=1u l=0.26u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xrp cp vss vss rppd w=0.5u l=85u $ about 44 kohm

* SET AND RESET PULSES
* sb pulses low on the rise of o and rb on the rise of ob, each early in the rising edge,
* before the mismatched up and down currents have skewed it much. Only these two matched rising
* edges set the duty, so each receiver's own rise and fall asymmetry drops out. Three slow
* inverters end each pulse, so set and reset never overlap.
Xn11 sd o vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ weak PMOS, trips low
Xp11 sd o vdd vdd sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xn12 sx sd vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xp12 sx sd vdd vdd sg13_lv_pmos w=0.7u l=0.13u ad=0.238p as=0.238p pd=2.08u ps=2.08u
Xn13 sy1 sx vss vss sg13_lv_nmos w=0.3u l=0.26u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ sets the pulse width, which outlasts the latch
Xp13 sy1 sx vdd vdd sg13_lv_pmos w=0.5u l=0.26u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xn14 sy2 sy1 vss vss sg13_lv_nmos w=0.3u l=0.26u ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xp14 sy2 sy1 vdd vdd sg13_lv_pmos w=0.5u l=0.26u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xn15 sy sy2 vss vss sg13_lv_nmos w=0.3u l=0.26u ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xp15 sy sy2 vdd vdd sg13_lv_pmos w=0.5u l=0.26u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xn16a sb sx sm vss sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xn16b sm sy vss vss sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xp16a sb sx vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xp16b sb sy vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

Xn11r rd ob vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xp11r rd ob vdd vdd sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xn12r rq rd vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xp12r rq rd vdd vdd sg13_lv_pmos w=0.7u l=0.13u ad=0.238p as=0.238p pd=2.08u ps=2.08u
Xn13r ry1 rq vss vss sg13_lv_nmos w=0.3u l=0.26u ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xp13r ry1 rq vdd vdd sg13_lv_pmos w=0.5u l=0.26u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xn14r ry2 ry1 vss vss sg13_lv_nmos w=0.3u l=0.26u ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xp14r ry2 ry1 vdd vdd sg13_lv_pmos w=0.5u l=0.26u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xn15r ry ry2 vss vss sg13_lv_nmos w=0.3u l=0.26u ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xp15r ry ry2 vdd vdd sg13_lv_pmos w=0.5u l=0.26u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xn16ra rb rq rm vss sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xn16rb rm ry vss vss sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xp16ra rb rq vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xp16rb rb ry vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* SET AND RESET LATCH
Xn9 lt sb ls vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ wide stack for a quick second edge
Xn10 ls ltb vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xp9 lt sb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xp10 lt ltb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xn9b ltb rb lr vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xn10b lr lt vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xp9b ltb rb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xp10b ltb lt vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* SQUARING WITH CROSS-COUPLED OUTPUTS
* Each latch output rises one gate before the other falls. The cross-coupled pair makes ia and
* ib switch together between the two, so out rises and falls alike.
Xn4 ia lt vss vss sg13_lv_nmos w=0.7u l=0.13u ad=0.238p as=0.238p pd=2.08u ps=2.08u
Xp4 ia lt vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xn4b ib ltb vss vss sg13_lv_nmos w=0.7u l=0.13u ad=0.238p as=0.238p pd=2.08u ps=2.08u
Xp4b ib ltb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xn6 ia ib vss vss sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ about as strong as the inverters, to average the two edges
Xp6 ia ib vdd vdd sg13_lv_pmos w=1.4u l=0.13u ad=0.476p as=0.476p pd=3.48u ps=3.48u
Xn7 ib ia vss vss sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xp7 ib ia vdd vdd sg13_lv_pmos w=1.4u l=0.13u ad=0.476p as=0.476p pd=3.48u ps=3.48u

* OUTPUT DRIVER
Xn5 out ia vss vss sg13_lv_nmos w=2.5u l=0.13u ad=0.85p as=0.85p pd=5.68u ps=5.68u $ gatesync, icg and the monitor buffer; the strong NMOS takes up the squaring's late fall
Xp5 out ia vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
Xn5b outb ib vss vss sg13_lv_nmos w=2.5u l=0.13u ad=0.85p as=0.85p pd=5.68u ps=5.68u $ dummy, keeps ia and ib loaded alike
Xp5b outb ib vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u

* WIRE LOADS
Xw1 a vss cparasitic c=2f
Xw2 b vss cparasitic c=2f
Xw3 ab vss cparasitic c=2f
Xw4 bb vss cparasitic c=2f
Xw5 tn vss cparasitic c=2f
Xw6 tp vss cparasitic c=2f
Xw7 o vss cparasitic c=2f
Xw8 ob vss cparasitic c=2f
Xw9 ia vss cparasitic c=1f
Xw10 ib vss cparasitic c=1f
Xw11 outb vss cparasitic c=4f
Xw12 cn vss cparasitic c=2f
Xw13 cp vss cparasitic c=2f
Xw14 m vss cparasitic c=1f
Xw15 q vss cparasitic c=1f
Xw16 sd vss cparasitic c=1f
Xw17 sx vss cparasitic c=1f
Xw18 sy1 vss cparasitic c=1f
Xw19 sy2 vss cparasitic c=1f
Xw20 sy vss cparasitic c=1f
Xw21 sm vss cparasitic c=0.5f
Xw22 rd vss cparasitic c=1f
Xw23 rq vss cparasitic c=1f
Xw24 ry1 vss cparasitic c=1f
Xw25 ry2 vss cparasitic c=1f
Xw26 ry vss cparasitic c=1f
Xw27 rm vss cparasitic c=0.5f
Xw28 sb vss cparasitic c=1f
Xw29 rb vss cparasitic c=1f
Xw30 lt vss cparasitic c=1.5f
Xw31 ltb vss cparasitic c=1.5f
Xw32 ls vss cparasitic c=0.5f
Xw33 lr vss cparasitic c=0.5f

.ends rx
