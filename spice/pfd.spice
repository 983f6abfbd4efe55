.subckt pfd ref fb en up upb dn dnb vdd vss

* INPUT INVERTERS
Xrin_n refb ref vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; standard tap load
Xrin_p refb ref vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xfin_n fbb fb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xfin_p fbb fb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xrck refclk refb vdd vss sg13g2_inv_2
Xfck fbclk fbb vdd vss sg13g2_inv_2
Xw_refb refb vss cparasitic c=1f
Xw_fbb fbb vss cparasitic c=1f
Xw_refclk refclk vss cparasitic c=2f
Xw_fbclk fbclk vss cparasitic c=2f

* ENABLE RETIMED BY REF
* en low clears at once, so the pump stops without waiting for a ref edge.
Xret enr enrb refclk en en vdd vss sg13g2_dfrbp_1
Xdum dumq dumqb fbclk vss vss vdd vss sg13g2_dfrbp_1   ; matches the retimer's clock load on fb
Xw_enr enr vss cparasitic c=1f
Xw_enrb enrb vss cparasitic c=0.5f
Xw_dumq dumq vss cparasitic c=0.5f
Xw_dumqb dumqb vss cparasitic c=0.5f

* STATE FLOPS
Xsup refclk rst qup qupb vdd vss pfd_half
Xsdn fbclk rst qdn qdnb vdd vss pfd_half

* RESET WITH DELAY
* Two loaded inverters hold the reset back about 120 ps at tt, so both pump halves turn fully on
* for every comparison and the detector has no dead zone.
Xrnand rsta qup qdn vdd vss sg13g2_nand2_1
Xrd1 rsd1 rsta vdd vss sg13g2_inv_1
Xrd2 rsd2 rsd1 vdd vss sg13g2_inv_1
Xrgate rst rsd2 enr vdd vss sg13g2_nand2_2
Xw_rsta rsta vss cparasitic c=1f
Xw_rsd1 rsd1 vss cparasitic c=6f
Xw_rsd2 rsd2 vss cparasitic c=6f
Xw_rst rst vss cparasitic c=3f

* OUTPUT DRIVERS
Xoup qupb upb up vdd vss pfd_drive
Xodn qdnb dnb dn vdd vss pfd_drive

.ends

* Drives a complementary pair from one flop output. The inverting branch goes through an always-on
* transmission gate in place of the second inverter, so out and outb cross together.
.subckt pfd_drive in out outb vdd vss
Xi1n mid in vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xi1p mid in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xi2n out mid vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u   ; drives the pump switches
Xi2p out mid vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
Xtgn pass vdd in vss sg13_lv_nmos w=0.35u l=0.13u as=0.12p ad=0.12p ps=1.38u pd=1.38u   ; matches one inverter delay
Xtgp pass vss in vdd sg13_lv_pmos w=0.7u l=0.13u as=0.24p ad=0.24p ps=2.08u pd=2.08u
Xi3n outb pass vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xi3p outb pass vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
Xw_mid mid vss cparasitic c=1f
Xw_pass pass vss cparasitic c=1f
.ends

* Rising-edge flop with its data tied high and a reset, in true single-phase clocking. pre is
* charged while clk is low and holds while clk is high, so the rising edge pulls qb down in one
* gate, and a reset clears q in three.
.subckt pfd_half clk rst q qb vdd vss
Xpr1 pa rst vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; no fight with the reset
Xpc1 pre clk pa vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xnr1 pre rst vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpa2 qb pre vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u   ; reset edge
Xnc2 qb clk nb vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u   ; clock edge
Xna2 nb pre vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xiqn q qb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xiqp q qb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xw_pa pa vss cparasitic c=0.5f
Xw_pre pre vss cparasitic c=1f
Xw_nb nb vss cparasitic c=0.5f
Xw_qb qb vss cparasitic c=1.5f
Xw_q q vss cparasitic c=1.5f
.ends
