.subckt rx inp inn out vdd vss

* RECEIVER A, O IN PHASE WITH INP
Xn1 a inp tn vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ NMOS pair serves the upper common mode
Xn2 o inn tn vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xpa a a vdd vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ mirror load, light on the output node
Xpo o a vdd vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xp1 b inp tp vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ PMOS pair serves the lower common mode
Xp2 o inn tp vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
Xnb b b vss vss sg13_lv_nmos w=0.75u l=0.13u ad=0.255p as=0.255p pd=2.18u ps=2.18u $ mirror load, light on the output node
Xno o b vss vss sg13_lv_nmos w=0.75u l=0.13u ad=0.255p as=0.255p pd=2.18u ps=2.18u

* RECEIVER B, OB IN PHASE WITH INN
Xn1b ab inn tn vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xn2b ob inp tn vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xpab ab ab vdd vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xpob ob ab vdd vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xp1b bb inn tp vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
Xp2b ob inp tp vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
Xnbb bb bb vss vss sg13_lv_nmos w=0.75u l=0.13u ad=0.255p as=0.255p pd=2.18u ps=2.18u
Xnob ob bb vss vss sg13_lv_nmos w=0.75u l=0.13u ad=0.255p as=0.255p pd=2.18u ps=2.18u

* SHARED TAILS
* Each tail gate is set by its own pair's current through rppd, not by a diode voltage. A pair
* that starves at its end of the common mode lets its tail gate run to the rail, so the tail and
* the input device never stack two thresholds under 1.14 V.
Xn3 tn cn vss vss sg13_lv_nmos w=3u l=0.26u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ small drop with cn at the rail
Xp3 tp cp vdd vdd sg13_lv_pmos w=6u l=0.26u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ small drop with cp at the rail

* NMOS TAIL BIAS
* a and ab carry opposite halves of the clock, so their sum, and cn, stay steady over a cycle.
Xpc1 m a vdd vdd sg13_lv_pmos w=0.75u l=0.13u ad=0.255p as=0.255p pd=2.18u ps=2.18u $ half the mirror diode, a quarter of tn in all
Xpc2 m ab vdd vdd sg13_lv_pmos w=0.75u l=0.13u ad=0.255p as=0.255p pd=2.18u ps=2.18u
Xnm m m vss vss sg13_lv_nmos w=0.5u l=0.26u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ unity mirror into the sense resistor
Xnk cn m vss vss sg13_lv_nmos w=0.5u l=0.26u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xrn vdd cn vss rppd w=0.5u l=100u $ about 52 kohm, sets the tail current

* PMOS TAIL BIAS
Xnc1 q b vss vss sg13_lv_nmos w=0.375u l=0.13u ad=0.1275p as=0.1275p pd=1.43u ps=1.43u $ half the mirror diode, a quarter of tp in all
Xnc2 q bb vss vss sg13_lv_nmos w=0.375u l=0.13u ad=0.1275p as=0.1275p pd=1.43u ps=1.43u
Xpq q q vdd vdd sg13_lv_pmos w=1u l=0.26u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ unity mirror into the sense resistor
Xpk cp q vdd vdd sg13_lv_pmos w=1u l=0.26u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xrp cp vss vss rppd w=0.5u l=100u $ about 52 kohm, sets the tail current

* SQUARING WITH CROSS-COUPLED OUTPUTS
* The cross-coupled pair makes ia and ib switch together, so the offset between each
* receiver's output level and the inverter trip point cancels and the duty follows the input.
Xn4 ia o vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ trip near mid-supply
Xp4 ia o vdd vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xn4b ib ob vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xp4b ib ob vdd vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xn6 ia ib vss vss sg13_lv_nmos w=0.7u l=0.13u ad=0.238p as=0.238p pd=2.08u ps=2.08u $ weaker than the inverters it couples
Xp6 ia ib vdd vdd sg13_lv_pmos w=1.4u l=0.13u ad=0.476p as=0.476p pd=3.48u ps=3.48u
Xn7 ib ia vss vss sg13_lv_nmos w=0.7u l=0.13u ad=0.238p as=0.238p pd=2.08u ps=2.08u
Xp7 ib ia vdd vdd sg13_lv_pmos w=1.4u l=0.13u ad=0.476p as=0.476p pd=3.48u ps=3.48u

* OUTPUT DRIVER
Xn5 out ia vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ gatesync, icg and the monitor buffer
Xp5 out ia vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
Xn5b outb ib vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ dummy, keeps ia and ib loaded alike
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

.ends rx
