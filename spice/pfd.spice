.subckt pfd ref fb en up upb dn dnb vdd vss

* INPUT INVERTERS AND CLOCK BUFFERS
Xrin_n refb ref vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; standard tap load
Xrin_p refb ref vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; refb stays local, so its wire matches fbb's
Xrck_n refclk refb vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u   ; drives one half and the retimer
Xrck_p refclk refb vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
Xfin_n fbb fb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; the same on fb
Xfin_p fbb fb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xfck_n fbclk fbb vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u   ; drives the other half and the dummy
Xfck_p fbclk fbb vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* ENABLE RETIMED BY REF
* enr rises at the ref edge after en, so a waking detector always sees fb first when fb leads.
* A latch open while ref is high does not serve: en late in the high phase let enr rise after an
* fb edge that closely follows the ref fall, and the loop ran vctrl to the rail. en low clears at once.
Xret enr retqb refclk en en vdd vss sg13g2_dfrbp_1
Xdum dumq dumqb fbclk vss vss vdd vss sg13g2_dfrbp_1   ; matches the retimer's clock load on fb

* STATE HALVES
Xsup refclk rst qup qupb vdd vss pfd_half
Xsdn fbclk rst qdn qdnb vdd vss pfd_half

* RESET
* rsta is the NAND of the two states and rst the NAND of rsta and enr, so the reset reaches the
* halves three gates after the lagging qb falls, late enough that the lagging output reaches
* the rail first. en low holds rst high, so every node of both halves is driven at DC.
Xrap rsta qup vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; ends the reset once either q falls
Xrbp rsta qdn vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xran rsta qup rx vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u   ; series pair, drives the rst gate
Xrbn rx qdn vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
Xrdp rst rsta vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u   ; drives rst across the block
Xrep rst enr vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; holds the reset while disabled
Xrdn rst rsta ry vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u   ; series pair, releases rst within the low phase
Xren ry enr vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* OUTPUT DRIVERS
Xoup qupb upb up vdd vss pfd_drive_up
Xodn qdnb dnb dn vdd vss pfd_drive_dn

.ends

* Drive a complementary pair from one half's output. The inverting branch goes through an
* always-on transmission gate in place of the second inverter, so out and outb cross together.
* The pump's PMOS switches change state where up and upb rise through a level near the bottom
* of the swing, its NMOS switches where dn and dnb fall through one near the top, so the edges'
* shapes, not only their mid-swing times, set the charge that the pump delivers at zero phase
* error. Driven by ideal pulses with mid-swing times fixed, twice as slow edges on up or dn
* moved that point 12 to 18 ps toward fb early, on upb or dnb 15 to 27 ps toward fb late
* (design decks at tt). The pump loads up and dnb with half a switch more than upb and dn, so up
* rose slowly; upb and dnb now have weak output stages, and dnb's first pull-up sets its fall
* early against dn. The detector's balance reads only up and dn, so neither moves it.
.subckt pfd_drive_up in out outb vdd vss
Xi1n mid in vss vss sg13_lv_nmos w=0.62u l=0.13u as=0.21p ad=0.21p ps=1.92u pd=1.92u   ; sets when upb rises against up
Xi1p mid in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xi2n out mid vss vss sg13_lv_nmos w=0.9u l=0.13u as=0.31p ad=0.31p ps=2.48u pd=2.48u   ; weak: upb's edges as slow as up's
Xi2p out mid vdd vdd sg13_lv_pmos w=1.8u l=0.13u as=0.61p ad=0.61p ps=4.28u pd=4.28u   ; twice the NMOS, so upb rises and falls alike
Xtgn pass vdd in vss sg13_lv_nmos w=0.35u l=0.13u as=0.12p ad=0.12p ps=1.38u pd=1.38u   ; matches one inverter delay
Xtgp pass vss in vdd sg13_lv_pmos w=0.7u l=0.13u as=0.24p ad=0.24p ps=2.08u pd=2.08u
Xi3n outb pass vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u   ; drives a switch and a half
Xi3p outb pass vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
.ends

.subckt pfd_drive_dn in out outb vdd vss
Xi1n mid in vss vss sg13_lv_nmos w=0.65u l=0.13u as=0.22p ad=0.22p ps=1.98u pd=1.98u   ; sets when dnb rises against dn
Xi1p mid in vdd vdd sg13_lv_pmos w=1.4u l=0.13u as=0.48p ad=0.48p ps=3.48u pd=3.48u   ; sets when dnb falls against dn: early, to widen the down window
Xi2n out mid vss vss sg13_lv_nmos w=1.3u l=0.13u as=0.44p ad=0.44p ps=3.28u pd=3.28u   ; weak: dnb falls slowly through the high level
Xi2p out mid vdd vdd sg13_lv_pmos w=2.6u l=0.13u as=0.88p ad=0.88p ps=5.88u pd=5.88u   ; twice the NMOS, so dnb rises and falls alike
Xtgn pass vdd in vss sg13_lv_nmos w=0.35u l=0.13u as=0.12p ad=0.12p ps=1.38u pd=1.38u   ; matches one inverter delay
Xtgp pass vss in vdd sg13_lv_pmos w=0.7u l=0.13u as=0.24p ad=0.24p ps=2.08u pd=2.08u
Xi3n outb pass vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u   ; drives one pump switch
Xi3p outb pass vdd vdd sg13_lv_pmos w=3.4u l=0.13u as=1.16p ad=1.16p ps=7.48u pd=7.48u   ; as run in the detector and cpzero benches; 4.2 um moved dn's rise by under 1 ps (design run)
.ends

* Rising-edge half with its data tied high and a reset. pre is charged while clk is low and
* holds while clk is high, so the rising edge pulls qb down in one gate, and a reset raises qb
* in two. Every node is driven through the low phase, so the state that a rising edge meets does
* not depend on how long the clock was low.
.subckt pfd_half clk rst q qb vdd vss
Xpr1 pa rst vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u   ; precharges pre within the shortest low phase
Xpc1 pre clk pa vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u   ; in series with pr1
Xnr1 pre rst vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u   ; clears pre quickly
Xnpa pa rst pre vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u   ; holds pa with clk high in reset
Xpa2 qb pre vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; reset edge, against the qb wiring
Xnc2 qb clk nb vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u   ; clock edge
Xna2 nb pre vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u   ; in series with nc2
Xpnb nb pre vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u   ; holds nb with clk low in reset
Xkc qb clk kq vdd sg13_lv_pmos w=0.4u l=0.13u as=0.14p ad=0.14p ps=1.48u pd=1.48u   ; holds qb firmly while clk is low, lets go at its rising edge
Xkq kq q vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.14p ad=0.14p ps=1.48u pd=1.48u   ; in series with kc, off while set
Xkqn qb q vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u   ; holds qb low through a pulse longer than the high phase
Xiqn q qb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; drives the reset gate across the block
Xiqp q qb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xkpp pre nb vdd vdd sg13_lv_pmos w=0.15u l=0.4u as=0.05p ad=0.05p ps=0.98u pd=0.98u   ; pre keeper, nb is pre inverted
Xkpn pre nb vss vss sg13_lv_nmos w=0.15u l=0.4u as=0.05p ad=0.05p ps=0.98u pd=0.98u
.ends
