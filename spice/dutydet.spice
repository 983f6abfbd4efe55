.subckt dutydet in avgp avgn vdd vss

* COMPLEMENT
* The mean of inb against the spine's vdd/2 crossing depends on the pmos to nmos ratio and on
* how stiffly the pair holds inb against the first resistor, so the pmos width is set from the
* bench's error at 40, 50 and 60 % rather than from the switching threshold alone.
Xn inb in vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   ; smallest width, it drives only the filter
Xp inb in vdd vdd sg13_lv_pmos w=0.41u l=0.13u as=0.139p ad=0.139p ps=1.5u pd=1.5u   ; centres the error between tt and ss_hot

* FIRST POLE
* Each rppd carries its own capacitance at its two ends, 0.094 fF a kohm at each. The first
* resistor is split into eight 24 kohm units, so the complement inverter charges 2.3 fF at its
* output rather than 18 fF, which would cost 8 uW at 600 MHz.
XR1p1 in p1_1 vss rppd w=0.5u l=47.5u   ; 194 kohm in all
XR1p2 p1_1 p1_2 vss rppd w=0.5u l=47.5u
XR1p3 p1_2 p1_3 vss rppd w=0.5u l=47.5u
XR1p4 p1_3 p1_4 vss rppd w=0.5u l=47.5u
XR1p5 p1_4 p1_5 vss rppd w=0.5u l=47.5u
XR1p6 p1_5 p1_6 vss rppd w=0.5u l=47.5u
XR1p7 p1_6 p1_7 vss rppd w=0.5u l=47.5u
XR1p8 p1_7 p1 vss rppd w=0.5u l=47.5u
XC1p p1 vss cap_cmim w=6u l=6u   ; 54 fF, about 13 ns with the resistor ends
XR1n1 inb n1_1 vss rppd w=0.5u l=47.5u
XR1n2 n1_1 n1_2 vss rppd w=0.5u l=47.5u
XR1n3 n1_2 n1_3 vss rppd w=0.5u l=47.5u
XR1n4 n1_3 n1_4 vss rppd w=0.5u l=47.5u
XR1n5 n1_4 n1_5 vss rppd w=0.5u l=47.5u
XR1n6 n1_5 n1_6 vss rppd w=0.5u l=47.5u
XR1n7 n1_6 n1_7 vss rppd w=0.5u l=47.5u
XR1n8 n1_7 n1 vss rppd w=0.5u l=47.5u
XC1n n1 vss cap_cmim w=6u l=6u

* SECOND POLE
* The rppd end capacitance makes the second resistor a ladder of its own, which takes the
* 300 MHz ripple down further than one pole of the same time constant would.
XR2p1 p1 p2 vss rppd w=0.5u l=190u   ; 194 kohm in two units
XR2p2 p2 avgp vss rppd w=0.5u l=190u
XC2p avgp vss cap_cmim w=2u l=2u   ; 6 fF, the resistor end and the comparator's 2 um2 gate give the rest
XR2n1 n1 n2 vss rppd w=0.5u l=190u
XR2n2 n2 avgn vss rppd w=0.5u l=190u
XC2n avgn vss cap_cmim w=2u l=2u

* WIRE LOADS
* The resistor units abut, with a short first-metal jumper at each joint.
Xw_inb inb vss cparasitic c=1f
Xw_p1_1 p1_1 vss cparasitic c=0.3f
Xw_p1_2 p1_2 vss cparasitic c=0.3f
Xw_p1_3 p1_3 vss cparasitic c=0.3f
Xw_p1_4 p1_4 vss cparasitic c=0.3f
Xw_p1_5 p1_5 vss cparasitic c=0.3f
Xw_p1_6 p1_6 vss cparasitic c=0.3f
Xw_p1_7 p1_7 vss cparasitic c=0.3f
Xw_n1_1 n1_1 vss cparasitic c=0.3f
Xw_n1_2 n1_2 vss cparasitic c=0.3f
Xw_n1_3 n1_3 vss cparasitic c=0.3f
Xw_n1_4 n1_4 vss cparasitic c=0.3f
Xw_n1_5 n1_5 vss cparasitic c=0.3f
Xw_n1_6 n1_6 vss cparasitic c=0.3f
Xw_n1_7 n1_7 vss cparasitic c=0.3f
Xw_p1 p1 vss cparasitic c=2f
Xw_n1 n1 vss cparasitic c=2f
Xw_p2 p2 vss cparasitic c=0.5f
Xw_n2 n2 vss cparasitic c=0.5f
Xw_avgp avgp vss cparasitic c=3f
Xw_avgn avgn vss cparasitic c=3f
.ends
