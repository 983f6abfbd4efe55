.subckt tapbuf in out vdd vss

* INPUT STAGE
Xn1 x1 in vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ standard input inverter
Xp1 x1 in vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ standard input inverter

* TAPER, ABOUT 3 A STAGE
Xn2 x2 x1 vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xp2 x2 x1 vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
Xn3 x3 x2 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=2 ad=0.855p as=1.53p pd=5.26u ps=10.36u
Xp3 x3 x2 vdd vdd sg13_lv_pmos w=9u l=0.13u ng=3 ad=2.16p as=2.16p pd=13.44u ps=13.44u

* SPINE DRIVER
* Sized for a 95 ps edge at ss_hot on 300 fF, no wider, because every extra micron of driver
* costs power at each edge.
Xn4 out x3 vss vss sg13_lv_nmos w=13u l=0.13u ng=5 ad=2.86p as=2.86p pd=17.8u ps=17.8u $ 95 ps edge at ss_hot
Xp4 out x3 vdd vdd sg13_lv_pmos w=26u l=0.13u ng=9 ad=5.37p as=5.37p pd=32.6u ps=32.6u $ fingers under 3 um, wide single fingers lose current in the model

* WIRE LOADS
Xw1 x1 vss cparasitic c=1f
Xw2 x2 vss cparasitic c=2f
Xw3 x3 vss cparasitic c=3f

.ends tapbuf
