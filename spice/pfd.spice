.subckt pfd ref fb en up upb dn dnb vdd vss

* INPUT INVERTERS
Xrin_n refb ref vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; standard tap load
Xrin_p refb ref vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xfin_n fbb fb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xfin_p fbb fb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xrck refclk refb vdd vss sg13g2_inv_2
Xfck fbclk fbb vdd vss sg13g2_inv_2

* ENABLE RETIMED BY REF
* en low clears at once, so the pump stops without waiting for a ref edge.
Xret enr enrb refclk en en vdd vss sg13g2_dfrbp_1
Xdum dumq dumqb fbclk vss vss vdd vss sg13g2_dfrbp_1   ; matches the retimer's clock load on fb

* STATE FLOPS
Xsup refclk rst qup qupb vdd vss pfd_half
Xsdn fbclk rst qdn qdnb vdd vss pfd_half

* RESET WITH DELAY
* The reset reaches the halves four gates after both flops are set, which holds it back long
* enough that the leading flop's output settles first. Without that delay the gain near balance
* rises to 106 %. The last gate is an inv_4, because rst carries about 20 fF of wiring once drawn
* and a slow fall of rst cuts into the precharge of the next cycle.
* en low holds rst high, so every node of both halves is driven at DC.
Xrnand rsta qup qdn vdd vss sg13g2_nand2_2
Xrd1 rsd1 rsta vdd vss sg13g2_inv_1
Xrnor rstb rsd1 enrb vdd vss sg13g2_nor2_2
Xrdrv rst rstb vdd vss sg13g2_inv_4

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
.ends

* Rising-edge flop with its data tied high and a reset, in true single-phase clocking. pre is
* charged while clk is low and holds while clk is high, so the rising edge pulls qb down in one
* gate, and a reset clears q in three. Weak keepers hold qb (from q) and pre (from nb) while the
* clock is stopped, so both have a DC state.
.subckt pfd_half clk rst q qb vdd vss
Xpr1 pa rst vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; precharges pre and its wiring within the low phase
Xpc1 pre clk pa vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xnr1 pre rst vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; clears pre and its wiring quickly
Xnpa pa rst pre vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u   ; holds pa with clk high in reset
Xpa2 qb pre vdd vdd sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u   ; reset edge, against the qb wiring
Xnc2 qb clk nb vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u   ; clock edge
Xna2 nb pre vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xpnb nb pre vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u   ; holds nb with clk low in reset
Xiqn q qb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; ends the pulse, drives the reset gate and one driver
Xiqp q qb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xkqp qb q vdd vdd sg13_lv_pmos w=0.15u l=0.4u as=0.05p ad=0.05p ps=0.98u pd=0.98u   ; qb keeper, weak against the clock and reset edges
Xkqn qb q vss vss sg13_lv_nmos w=0.15u l=0.4u as=0.05p ad=0.05p ps=0.98u pd=0.98u
Xkpp pre nb vdd vdd sg13_lv_pmos w=0.15u l=0.4u as=0.05p ad=0.05p ps=0.98u pd=0.98u   ; pre keeper, nb is pre inverted
Xkpn pre nb vss vss sg13_lv_nmos w=0.15u l=0.4u as=0.05p ad=0.05p ps=0.98u pd=0.98u
.ends
