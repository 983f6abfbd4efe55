.subckt line in ref tap fb vctrl ifloor vcn vcp ipn ipp b0 b1 b2 vdd vss

* BIAS
Xbias vctrl ifloor vcn vcp ipn ipp vdd vss vcbias

* STAGES
* Stage 0 shapes the reference edge like every later stage, and stage 5 loads stage 4.
Xstage0 in ref vcn vcp b0 b1 b2 vdd vss stage
Xstage1 ref tap vcn vcp b0 b1 b2 vdd vss stage
Xstage2 tap n2 vcn vcp b0 b1 b2 vdd vss stage
Xstage3 n2 n3 vcn vcp b0 b1 b2 vdd vss stage
Xstage4 n3 fb vcn vcp b0 b1 b2 vdd vss stage
Xstage5 fb n5 vcn vcp b0 b1 b2 vdd vss stage

* INPUT DUMMIES
* Every stage output carries the next stage and four standard input inverters (tapbuf, pfd,
* phsamp, harmdet). The analog top hangs pfd, phsamp and harmdet on ref, tapbuf and harmdet
* on tap, and pfd and phsamp on fb, so the line places the missing ones here: one on ref, two
* on tap, four on n2 and n3, two on fb, and one on n5. The top's routes to those blocks count
* against the 3 fF of wire each output has here, so keep them short or add the same to n2 and n3.
XN_ref0 y_ref0 ref vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP_ref0 y_ref0 ref vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN_tap0 y_tap0 tap vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP_tap0 y_tap0 tap vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN_tap1 y_tap1 tap vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP_tap1 y_tap1 tap vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN_n20 y_n20 n2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP_n20 y_n20 n2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN_n21 y_n21 n2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP_n21 y_n21 n2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN_n22 y_n22 n2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP_n22 y_n22 n2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN_n23 y_n23 n2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP_n23 y_n23 n2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN_n30 y_n30 n3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP_n30 y_n30 n3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN_n31 y_n31 n3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP_n31 y_n31 n3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN_n32 y_n32 n3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP_n32 y_n32 n3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN_n33 y_n33 n3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP_n33 y_n33 n3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN_fb0 y_fb0 fb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP_fb0 y_fb0 fb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN_fb1 y_fb1 fb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP_fb1 y_fb1 fb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN_n50 y_n50 n5 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP_n50 y_n50 n5 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE LOADS
XW1 ref vss cparasitic c=3f
XW2 tap vss cparasitic c=3f
XW3 n2 vss cparasitic c=3f
XW4 n3 vss cparasitic c=3f
XW5 fb vss cparasitic c=3f
XW6 n5 vss cparasitic c=1f
XW7 vcn vss cparasitic c=10f
XW8 vcp vss cparasitic c=10f
XW9 y_ref0 vss cparasitic c=0.3f
XW10 y_tap0 vss cparasitic c=0.3f
XW11 y_tap1 vss cparasitic c=0.3f
XW12 y_n20 vss cparasitic c=0.3f
XW13 y_n21 vss cparasitic c=0.3f
XW14 y_n22 vss cparasitic c=0.3f
XW15 y_n23 vss cparasitic c=0.3f
XW16 y_n30 vss cparasitic c=0.3f
XW17 y_n31 vss cparasitic c=0.3f
XW18 y_n32 vss cparasitic c=0.3f
XW19 y_n33 vss cparasitic c=0.3f
XW20 y_fb0 vss cparasitic c=0.3f
XW21 y_fb1 vss cparasitic c=0.3f
XW22 y_n50 vss cparasitic c=0.3f
XW23 ifloor vss cparasitic c=2f
XW24 ipn vss cparasitic c=2f
XW25 ipp vss cparasitic c=2f
.ends
