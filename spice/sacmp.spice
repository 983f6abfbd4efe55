.subckt sacmp clk inp inn out vdd vss

* CLOCK INVERTER
* The latch evaluates while clk is low and precharges while it is high.
Xck_n clkb clk vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; tail, precharge and the two dummy channels
Xck_p clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; twice the nmos, a sharp start of evaluation

* INPUT PAIR AND TAIL
Xtail tail clkb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; low resistance, so the pair sets the current
Xinp xp inp tail vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 2 um2 of gate for the offset budget
Xinn xn inn tail vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; matches Xinp

* KICKBACK DUMMIES
* Each input device draws its channel charge from its input as the tail turns on, which moved
* a 200 fF source by 14 to 43 mV a decision. A dummy with source and drain on clkb forms the
* same channel in the other phase and gives the charge back. It has the pair's gate area at
* half its width, because its overlap sees the whole clkb swing. That leaves a step of about
* 1.5 mV.
Xdmp clkb inp clkb vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; gate area of Xinp
Xdmn clkb inn clkb vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; gate area of Xinn

* REGENERATIVE LATCH
* dn falls when inp is above inn.
* The nmos pair is narrow and long to keep the regeneration time constant above 65 ps at
* ff_cold. At a time step of twice that constant the trapezoidal companion of the latch is
* singular. With 1u/0.2u devices the constant fell to 38 ps, under half the 100 ps step the
* sacmp testbench allows, and near-metastable decisions ended in NaN and a time step too small.
Xln dn dp xp vss sg13_lv_nmos w=0.4u l=0.5u as=0.136p ad=0.136p ps=1.48u pd=1.48u   ; low gm per unit of node capacitance
Xlp dp dn xn vss sg13_lv_nmos w=0.4u l=0.5u as=0.136p ad=0.136p ps=1.48u pd=1.48u   ; matches Xln
Xhn dn dp vdd vdd sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; restores the losing node, adds little to the loop gain
Xhp dp dn vdd vdd sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; matches Xhn

* PRECHARGE
* The pair drains are reset too, so no charge from the last decision is left on them.
Xrdn dn clkb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; resets within a quarter period at ss_hot
Xrdp dp clkb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; matches Xrdn
Xrxn xp clkb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; as for the latch nodes
Xrxp xn clkb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; as for the latch nodes

* SR LATCH
* Holds the decision while the latch precharges, so out is settled at the next rising clk.
* The inverters keep the latch state off dn and dp. A NAND latch straight on them loaded the
* two nodes by its state, which held the last decision against a 2 mV input.
Xsn set dn vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; low threshold, trips once dn has clearly fallen
Xsp set dn vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; weak, for the low threshold
Xrn rst dp vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; matches Xsn
Xrp rst dp vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; matches Xsp
* Both gates have three inputs, so set and rst see the same load. The spare input of Xholdb
* is tied low.
Xhold out clear rst outb vdd vss sacmp_nor3   ; drives the synchroniser flop
Xholdb outb vss set out vdd vss sacmp_nor3

* CLEAR PHASE
* clear rises a delay after clk and holds out low for the rest of the precharge, so the latch
* has a single DC state while clk is high. Without it the operating point could leave out and
* outb halfway until the first decision. The delay keeps out valid for 1.36 ns after the rising
* clk edge at ff_cold, against the 1 ns input delay the logic is timed with. The long device
* sits on lagb, because on the rail side its channel charge pulled lagb down at once. clear
* falls within two gates of the falling edge, ahead of any decision.
Xlgp lagb clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; quick release at the falling edge
Xlgs lagb vdd lagm vss sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u   ; starves the fall of lagb, sets the clear delay
Xlgn lagm clk vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   ; minimum, keeps the load on clk small
Xlgc vss lagb vss vss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; gate capacitance on lagb
Xcn clear lagb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; pulls clear down fast at the falling edge
Xcp clear lagb vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u   ; long, limits the crossover current of the slow lagb

* WIRE LOADS
Xw_clkb clkb vss cparasitic c=2f
Xw_tail tail vss cparasitic c=0.5f
Xw_xp xp vss cparasitic c=0.5f
Xw_xn xn vss cparasitic c=0.5f
Xw_dn dn vss cparasitic c=1f
Xw_dp dp vss cparasitic c=1f
Xw_set set vss cparasitic c=0.5f
Xw_rst rst vss cparasitic c=0.5f
Xw_out out vss cparasitic c=1f
Xw_outb outb vss cparasitic c=1f
Xw_lagb lagb vss cparasitic c=0.5f
Xw_lagm lagm vss cparasitic c=0.2f
Xw_clear clear vss cparasitic c=0.5f
.ends

* Three-input NOR, a on the rail side of the stack.
.subckt sacmp_nor3 y a b c vdd vss
Xpa m1 a vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.16p ps=2.28u pd=0.8u   ; small, out has half a period to settle
Xpb m2 b m1 vdd sg13_lv_pmos w=0.8u l=0.13u as=0.16p ad=0.16p ps=0.8u pd=0.8u   ; matches Xpa
Xpc y c m2 vdd sg13_lv_pmos w=0.8u l=0.13u as=0.16p ad=0.272p ps=0.8u pd=2.28u   ; matches Xpa
Xna y a vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u   ; about as strong as the stacked pull-up
Xnb y b vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u   ; matches Xna
Xnc y c vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u   ; matches Xna
Xw_m1 m1 vss cparasitic c=0.1f
Xw_m2 m2 vss cparasitic c=0.1f
.ends
