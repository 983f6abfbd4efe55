.subckt stage in out vcn vcp b0 b1 b2 vdd vss

* FIRST INVERTER
XP1s a1 vcp vdd vdd sg13_lv_pmos w=6.4u l=0.26u as=2.176p ad=2.176p ps=14.08u pd=14.08u $ starving, 2x Lmin for flicker
XP1 mid in a1 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2:1 against the nmos
XN1 mid in c1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small input load
XN1s c1 vcn vss vss sg13_lv_nmos w=3.2u l=0.26u as=1.088p ad=1.088p ps=7.08u pd=7.08u $ starving, 3.2 Iref

* first band, unit 6.0 fF
* The b1 and b2 caps hang on transmission gates and an idle cap is held at vss, so no cap node
* is left to leakage alone, which kept the operating point from converging at ss and -40 C.
* The b0 cap, the one band 1 runs on at 600 MHz, is switched at its vss side instead. Its
* switch then always has full gate drive, where a transmission gate is nearly off at mid-rail
* and lets the cap catch up only after the node has crossed, which kept a short phase from
* settling. An idle b0 cap is shorted across, so it carries no charge.
XS10 k10 b0 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ to vss, full drive
XT10 mid nb0 k10 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ shorts the idle cap
XU10 mid b0 k10 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ shorts the idle cap
XS11 mid b1 k11 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ scaled with its cap
XT11 mid nb1 k11 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ scaled with its cap
XK11 k11 nb1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper
XS12 mid b2 k12 vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ scaled with its cap
XT12 mid nb2 k12 vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ scaled with its cap
XK12 k12 nb2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper
XC10 mid k10 cap_cmim w=1.5u l=1.5u $ fully switched in, so below one unit
XC11 k11 vss cap_cmim w=1.95u l=3.9u
XC12 k12 vss cap_cmim w=3.9u l=3.9u

* SECOND INVERTER
XP2s a2 vcp vdd vdd sg13_lv_pmos w=12.8u l=0.26u as=4.352p ad=4.352p ps=26.28u pd=26.28u $ starving, twice the first
XP2 out mid a2 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives five inputs
XN2 out mid c2 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives five inputs
XN2s c2 vcn vss vss sg13_lv_nmos w=6.4u l=0.26u as=2.176p ad=2.176p ps=14.08u pd=14.08u $ starving, 6.4 Iref

* second band, unit 11.0 fF, b0 switched at its vss side as on the first
XS20 k20 b0 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ to vss, full drive
XT20 out nb0 k20 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ shorts the idle cap
XU20 out b0 k20 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ shorts the idle cap
XS21 out b1 k21 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ scaled with its cap
XT21 out nb1 k21 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ scaled with its cap
XK21 k21 nb1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper
XS22 out b2 k22 vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ scaled with its cap
XT22 out nb2 k22 vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ scaled with its cap
XK22 k22 nb2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper
XC20 out k20 cap_cmim w=2.0u l=2.0u $ fully switched in, so below one unit
XC21 k21 vss cap_cmim w=2.65u l=5.3u
XC22 k22 vss cap_cmim w=5.3u l=5.3u

* BAND BIT INVERTERS
XIN0 nb0 b0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIP0 nb0 b0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIN1 nb1 b1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIP1 nb1 b1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIN2 nb2 b2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIP2 nb2 b2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* WIRE LOADS
XW1 mid vss cparasitic c=1f
XW2 a1 vss cparasitic c=0.5f
XW3 c1 vss cparasitic c=0.5f
XW4 a2 vss cparasitic c=0.5f
XW5 c2 vss cparasitic c=0.5f
XW6 k10 vss cparasitic c=0.3f
XW7 k11 vss cparasitic c=0.3f
XW8 k12 vss cparasitic c=0.3f
XW9 k20 vss cparasitic c=0.3f
XW10 k21 vss cparasitic c=0.3f
XW11 k22 vss cparasitic c=0.3f
XW12 nb0 vss cparasitic c=0.5f
XW13 nb1 vss cparasitic c=0.5f
XW14 nb2 vss cparasitic c=0.5f
.ends
