.subckt bias en ifloor vpre vdd vss

* BETA MULTIPLIER
* Weak inversion, K = 8, so the core current is about n ln(8) kT/q over rppd.
XM1 ng ng vss vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM2A pg ng rs vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM2B pg ng rs vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM2C pg ng rs vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM2D pg ng rs vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM2E pg ng rs vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM2F pg ng rs vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM2G pg ng rs vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM2H pg ng rs vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRS rr vss vss rppd w=1u l=114u
XMRS rs en rr vss sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u   ; opens the core with en low, which cuts the M2 leakage at ff 105 C fivefold
XM3 pg pg vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM4 ng pg vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* FLOOR CURRENT
* Five units of the core current, wide for low overdrive, so the output holds up to 0.8 V at 1.14 V.
XMF1 ifloor pg vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMF2 ifloor pg vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMF3 ifloor pg vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMF4 ifloor pg vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMF5 ifloor pg vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* START-UP
* run rises through a mirror leg once the core conducts. Until then the NOR of run and enb
* holds kick high and XMS pulls pg down; with en low, kick stays low so nothing flows.
XMR run pg vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMRL run vdd vss vss sg13_lv_nmos w=0.15u l=30u ad=0.051p as=0.051p pd=0.98u ps=0.98u   ; weak pull-down, gate on vdd so en does not couple into run
XMRO run enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMKP1 kp run vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMKP2 kick enb kp vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMKN1 kick run vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMKN2 kick enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS pg kick vss vss sg13_lv_nmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ENABLE
XMEI enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMEP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMOP pg en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMON ng enb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* PRESET LEVEL
* Divider of eight equal rppd units, 5/8 of vdd, 20 kohm seen from vpre.
XMDS dtop enb vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XRD1 dtop d1 vss rppd w=1u l=41u
XRD2 d1 d2 vss rppd w=1u l=41u
XRD3 d2 vpre vss rppd w=1u l=41u
XRD4 vpre d4 vss rppd w=1u l=41u
XRD5 d4 d5 vss rppd w=1u l=41u
XRD6 d5 d6 vss rppd w=1u l=41u
XRD7 d6 d7 vss rppd w=1u l=41u
XRD8 d7 vss vss rppd w=1u l=41u

* WIRE LOADS
XW1 ng vss cparasitic c=3f
XW2 pg vss cparasitic c=5f
XW3 rs vss cparasitic c=2f
XW15 rr vss cparasitic c=1f
XW4 kick vss cparasitic c=1f
XW13 run vss cparasitic c=1f
XW14 kp vss cparasitic c=0.5f
XW5 enb vss cparasitic c=2f
XW6 dtop vss cparasitic c=2f
XW7 d1 vss cparasitic c=1f
XW8 d2 vss cparasitic c=1f
XW9 d4 vss cparasitic c=1f
XW10 d5 vss cparasitic c=1f
XW11 d6 vss cparasitic c=1f
XW12 d7 vss cparasitic c=1f
.ends
