.subckt div8 in out vdd vss

* DIVIDE BY 2, STAGE 1
Xp11 s1a q1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice the NMOS for mobility
Xp12 s1 in s1a vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xn11 s1 q1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ single device, near minimum
Xp13 p1 in vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ precharge within half of 700 MHz at ss_hot
Xn12 p1 s1 p1a vss sg13_lv_nmos w=0.7u l=0.13u ad=0.238p as=0.238p pd=2.08u ps=2.08u $ stacked pull-down, wider
Xn13 p1a in vss vss sg13_lv_nmos w=0.7u l=0.13u ad=0.238p as=0.238p pd=2.08u ps=2.08u
Xp14 q1 p1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ single device, twice the NMOS
Xn14 q1 in q1a vss sg13_lv_nmos w=0.7u l=0.13u ad=0.238p as=0.238p pd=2.08u ps=2.08u $ stacked pull-down, wider
Xn15 q1a p1 vss vss sg13_lv_nmos w=0.7u l=0.13u ad=0.238p as=0.238p pd=2.08u ps=2.08u
Xn16 c2 q1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ standard input inverter, also drives q's keeper
Xp16 c2 q1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* KEEPERS, STAGE 1
* Every storage node gets a weak keeper, so it has a DC state and holds it while the clock
* stops. Each keeper is a minimum switch on the node in series with a long device to the rail,
* so it adds little gate load and the stage overrides it easily.
Xkq1p q1 c2 kq1p vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ q held by the inverter after it
Xlq1p kq1p vss vdd vdd sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long, sets the weak pull-up
Xkq1n q1 c2 kq1n vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xlq1n kq1n vdd vss vss sg13_lv_nmos w=0.15u l=4u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ longer than the PMOS for its mobility
Xkp1p p1 q1 kp1p vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ p held as the inverse of q while the clock is high
Xlp1p kp1p vss vdd vdd sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xkp1n p1 q1 kp1n vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xlp1n kp1n vdd vss vss sg13_lv_nmos w=0.15u l=4u ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xks1n s1 p1 ks1n vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ s held low while p stays high
Xls1n ks1n vdd vss vss sg13_lv_nmos w=0.15u l=4u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* DIVIDE BY 2, STAGE 2, SIZED AS STAGE 1
Xp21 s2a q2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xp22 s2 c2 s2a vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xn21 s2 q2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xp23 p2 c2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xn22 p2 s2 p2a vss sg13_lv_nmos w=0.7u l=0.13u ad=0.238p as=0.238p pd=2.08u ps=2.08u
Xn23 p2a c2 vss vss sg13_lv_nmos w=0.7u l=0.13u ad=0.238p as=0.238p pd=2.08u ps=2.08u
Xp24 q2 p2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xn24 q2 c2 q2a vss sg13_lv_nmos w=0.7u l=0.13u ad=0.238p as=0.238p pd=2.08u ps=2.08u
Xn25 q2a p2 vss vss sg13_lv_nmos w=0.7u l=0.13u ad=0.238p as=0.238p pd=2.08u ps=2.08u
Xn26 c3 q2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xp26 c3 q2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* KEEPERS, STAGE 2, SIZED AS STAGE 1
Xkq2p q2 c3 kq2p vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xlq2p kq2p vss vdd vdd sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xkq2n q2 c3 kq2n vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xlq2n kq2n vdd vss vss sg13_lv_nmos w=0.15u l=4u ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xkp2p p2 q2 kp2p vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xlp2p kp2p vss vdd vdd sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xkp2n p2 q2 kp2n vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xlp2n kp2n vdd vss vss sg13_lv_nmos w=0.15u l=4u ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xks2n s2 p2 ks2n vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xls2n ks2n vdd vss vss sg13_lv_nmos w=0.15u l=4u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* DIVIDE BY 2, STAGE 3, SIZED AS STAGE 1
Xp31 s3a q3 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xp32 s3 c3 s3a vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xn31 s3 q3 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xp33 p3 c3 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xn32 p3 s3 p3a vss sg13_lv_nmos w=0.7u l=0.13u ad=0.238p as=0.238p pd=2.08u ps=2.08u
Xn33 p3a c3 vss vss sg13_lv_nmos w=0.7u l=0.13u ad=0.238p as=0.238p pd=2.08u ps=2.08u
Xp34 q3 p3 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xn34 q3 c3 q3a vss sg13_lv_nmos w=0.7u l=0.13u ad=0.238p as=0.238p pd=2.08u ps=2.08u
Xn35 q3a p3 vss vss sg13_lv_nmos w=0.7u l=0.13u ad=0.238p as=0.238p pd=2.08u ps=2.08u
Xn36 ob q3 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xp36 ob q3 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* KEEPERS, STAGE 3, SIZED AS STAGE 1
Xkq3p q3 ob kq3p vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xlq3p kq3p vss vdd vdd sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xkq3n q3 ob kq3n vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xlq3n kq3n vdd vss vss sg13_lv_nmos w=0.15u l=4u ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xkp3p p3 q3 kp3p vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xlp3p kp3p vss vdd vdd sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xkp3n p3 q3 kp3n vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xlp3n kp3n vdd vss vss sg13_lv_nmos w=0.15u l=4u ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xks3n s3 p3 ks3n vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xls3n ks3n vdd vss vss sg13_lv_nmos w=0.15u l=4u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* OUTPUT DRIVER
Xn7 out ob vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ about 40 fF of flip-flop clock pins
Xp7 out ob vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* WIRE LOADS
Xw1 s1 vss cparasitic c=0.7f
Xw2 s1a vss cparasitic c=0.5f
Xw3 p1 vss cparasitic c=0.7f
Xw4 p1a vss cparasitic c=0.5f
Xw5 q1 vss cparasitic c=1.2f
Xw6 q1a vss cparasitic c=0.5f
Xw7 s2 vss cparasitic c=0.7f
Xw8 s2a vss cparasitic c=0.5f
Xw9 p2 vss cparasitic c=0.7f
Xw10 p2a vss cparasitic c=0.5f
Xw11 q2 vss cparasitic c=1.2f
Xw12 q2a vss cparasitic c=0.5f
Xw13 s3 vss cparasitic c=0.7f
Xw14 s3a vss cparasitic c=0.5f
Xw15 p3 vss cparasitic c=0.7f
Xw16 p3a vss cparasitic c=0.5f
Xw17 q3 vss cparasitic c=1.2f
Xw18 q3a vss cparasitic c=0.5f
Xw19 c2 vss cparasitic c=1f
Xw20 c3 vss cparasitic c=1f
Xw21 ob vss cparasitic c=1f

.ends div8
