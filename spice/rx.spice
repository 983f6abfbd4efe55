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
* Gates sit on the rails rather than on a self-biased node, because at ss and -40 C the two
* thresholds add up to more than 1.14 V and a self-biased tail starves.
Xn3 tn vdd vss vss sg13_lv_nmos w=2u l=0.39u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ limits the current at the upper common mode
Xp3 tp vss vdd vdd sg13_lv_pmos w=4u l=0.39u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ limits the current at the lower common mode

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
Xn5 out ia vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ icg, div8 and clkmon inputs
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

.ends rx
