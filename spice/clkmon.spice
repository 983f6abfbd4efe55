.subckt clkmon in lost vdd vss

* INPUT INVERTERS
Xn1 x1 in vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ standard input inverter
Xp1 x1 in vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ standard input inverter
Xn2 x2 x1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xp2 x2 x1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* TIMER A, RUNS WHILE IN IS HIGH
Xpa ra x1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ switch, small against the resistor
Xra ra ca vss rppd w=0.5u l=148u $ about 76 kohm
Xca ca vss cap_cmim w=10u l=10u $ about 150 fF
Xna ca x1 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ empties the cap within one phase

* TIMER B, RUNS WHILE IN IS LOW
Xpb rb x2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ switch, small against the resistor
Xrb rb cb vss rppd w=0.5u l=148u $ about 76 kohm
Xcb cb vss cap_cmim w=10u l=10u $ about 150 fF
Xnb cb x2 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ empties the cap within one phase

* THRESHOLDS AND OUTPUT
Xn3 da ca vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ trip near half supply
Xp3 da ca vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xn4 db cb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xp4 db cb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xn5 lost da m1 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ NAND, stacked pull-down
Xn6 m1 db vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xp5 lost da vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xp6 lost db vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* WIRE LOADS
Xw1 x1 vss cparasitic c=1f
Xw2 x2 vss cparasitic c=1f
Xw3 ra vss cparasitic c=1f
Xw4 ca vss cparasitic c=1f
Xw5 rb vss cparasitic c=1f
Xw6 cb vss cparasitic c=1f
Xw7 da vss cparasitic c=0.5f
Xw8 db vss cparasitic c=0.5f
Xw9 m1 vss cparasitic c=0.5f

.ends clkmon
