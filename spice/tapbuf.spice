.subckt tapbuf in out vdd vss

* INPUT STAGE
Xn1 x1 in vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ standard input inverter
Xp1 x1 in vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ standard input inverter

* TAPER, ABOUT 3 A STAGE
Xn2 x2 x1 vss vss sg13_lv_nmos w=1.8u l=0.13u ad=0.612p as=0.612p pd=4.28u ps=4.28u
Xp2 x2 x1 vdd vdd sg13_lv_pmos w=3.6u l=0.13u ad=1.224p as=1.224p pd=7.88u ps=7.88u
Xn3 x3 x2 vss vss sg13_lv_nmos w=5.5u l=0.13u ng=2 ad=1.045p as=1.87p pd=6.26u ps=12.36u
Xp3 x3 x2 vdd vdd sg13_lv_pmos w=11u l=0.13u ng=4 ad=2.09p as=2.915p pd=12.52u ps=18.62u

* SPINE DRIVER
Xn4 out x3 vss vss sg13_lv_nmos w=15u l=0.13u ng=5 ad=3.3p as=3.3p pd=20.2u ps=20.2u $ 85 ps edge at ss_hot on 300 fF
Xp4 out x3 vdd vdd sg13_lv_pmos w=30u l=0.13u ng=10 ad=5.7p as=6.6p pd=33.8u ps=40.4u $ 3 um fingers, wide single fingers lose current in the model

* WIRE LOADS
Xw1 x1 vss cparasitic c=1f
Xw2 x2 vss cparasitic c=2f
Xw3 x3 vss cparasitic c=3f

.ends tapbuf
