.subckt vmon vctrl vhigh vlow vdd vss

* REFERENCE CURRENT
* Sub-1 V bandgap in current mode: each leg carries dVbe/R1 through its pnp and Vbe/R2 through
* its own R2, so the sum is flat in temperature and scales as 1/rppd. The ladder below turns it
* back into volts with rppd, so the sheet resistance cancels. A divider from vdd would move the
* thresholds by 40 mV over the supply range.
* b's R2 is 2 % shorter than a's. With equal R2s the legs sat equal while the pnps were off and
* the amplifier had no input, so the core could rest there; now b sits below a and the
* amplifier raises the current.
XP1 a pg vdd vdd sg13_lv_pmos w=8u l=3u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ long, so the legs match across their Vds
XP2 b pg vdd vdd sg13_lv_pmos w=8u l=3u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ matches XP1
XQ1 vss vss a pnpMPA a=2p p=6u $ one unit
XQ2a vss vss e2 pnpMPA a=2p p=6u $ eight units
XQ2b vss vss e2 pnpMPA a=2p p=6u $ unit of Q2
XQ2c vss vss e2 pnpMPA a=2p p=6u $ unit of Q2
XQ2d vss vss e2 pnpMPA a=2p p=6u $ unit of Q2
XQ2e vss vss e2 pnpMPA a=2p p=6u $ unit of Q2
XQ2f vss vss e2 pnpMPA a=2p p=6u $ unit of Q2
XQ2g vss vss e2 pnpMPA a=2p p=6u $ unit of Q2
XQ2h vss vss e2 pnpMPA a=2p p=6u $ unit of Q2
XR1 b e2 vss rppd w=0.5u l=118u $ dVbe over R1, about 0.85 uA, set for the flattest ladder over temperature
XR2a1 a ra1 vss rppd w=0.5u l=135u $ R2, about 560 kohm in eight pieces
XR2a2 ra1 ra2 vss rppd w=0.5u l=135u $ piece of R2
XR2a3 ra2 ra3 vss rppd w=0.5u l=135u $ piece of R2
XR2a4 ra3 ra4 vss rppd w=0.5u l=135u $ piece of R2
XR2a5 ra4 ra5 vss rppd w=0.5u l=135u $ piece of R2
XR2a6 ra5 ra6 vss rppd w=0.5u l=135u $ piece of R2
XR2a7 ra6 ra7 vss rppd w=0.5u l=135u $ piece of R2
XR2a8 ra7 vss vss rppd w=0.5u l=135u $ piece of R2
XR2b1 b rb1 vss rppd w=0.5u l=132.3u $ 2 % short of XR2a, so b sits below a while the pnps are off
XR2b2 rb1 rb2 vss rppd w=0.5u l=132.3u $ piece of R2
XR2b3 rb2 rb3 vss rppd w=0.5u l=132.3u $ piece of R2
XR2b4 rb3 rb4 vss rppd w=0.5u l=132.3u $ piece of R2
XR2b5 rb4 rb5 vss rppd w=0.5u l=132.3u $ piece of R2
XR2b6 rb5 rb6 vss rppd w=0.5u l=132.3u $ piece of R2
XR2b7 rb6 rb7 vss rppd w=0.5u l=132.3u $ piece of R2
XR2b8 rb7 vss vss rppd w=0.5u l=132.3u $ piece of R2

* LOOP AMPLIFIER
* Non-inverting input on b, so more leg current raises b over a and lifts pg.
XNA1 oa b tail vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long for low offset
XNA2 pg a tail vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches XNA1
XPA1 oa oa vdd vdd sg13_lv_pmos w=1u l=3u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ current density of XP1, so pg sits where the legs need it
XPA2 pg oa vdd vdd sg13_lv_pmos w=1u l=3u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches XPA1
XNT tail nb vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.5 uA
* cap_cmim carries its 55 mohm series resistor at PLUS, so PLUS goes to the rail. On pg it tied
* an inner node to pg by 18 S while pg had no DC path at the initial guess.
XCC vdd pg cap_cmim w=10u l=10u $ dominant pole of the loop

* TAIL BIAS
* The tails run from a resistor off vdd, not from a copy of the leg current, so the amplifier is
* biased before the core conducts. Mirrored from pg, the tails left no operating point at ss,
* -40 C, 1.14 V in most mismatch samples.
XRT1 vdd rt1 vss rppd w=0.5u l=256u $ 1.6 Mohm in twelve pieces, 0.5 to 0.7 uA over the corners
XRT2 rt1 rt2 vss rppd w=0.5u l=256u $ piece of XRT1
XRT3 rt2 rt3 vss rppd w=0.5u l=256u $ piece of XRT1
XRT4 rt3 rt4 vss rppd w=0.5u l=256u $ piece of XRT1
XRT5 rt4 rt5 vss rppd w=0.5u l=256u $ piece of XRT1
XRT6 rt5 rt6 vss rppd w=0.5u l=256u $ piece of XRT1
XRT7 rt6 rt7 vss rppd w=0.5u l=256u $ piece of XRT1
XRT8 rt7 rt8 vss rppd w=0.5u l=256u $ piece of XRT1
XRT9 rt8 rt9 vss rppd w=0.5u l=256u $ piece of XRT1
XRT10 rt9 rt10 vss rppd w=0.5u l=256u $ piece of XRT1
XRT11 rt10 rt11 vss rppd w=0.5u l=256u $ piece of XRT1
XRT12 rt11 nb vss rppd w=0.5u l=256u $ piece of XRT1
XNB nb nb vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ diode for the tails, as XNT

* START-UP
* XNS senses the ladder's top rather than the tail bias, which reached XNS's threshold at a few
* percent of the working current, long before the pnps conduct.
XPU su vss vdd vdd sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak pull-up, well under the sense current at the working point
XNS su high_set vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ holds su low once the ladder runs
XNK pg su vss vss sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ one long device, so no inner node rests on leakage alone

* THRESHOLD LADDER
* Taps from the bottom: 0.340 and 0.343 V for vlow, 0.810 and 0.813 V for vhigh.
XP3 high_set pg vdd vdd sg13_lv_pmos w=8u l=3u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ copy of a leg
XRL1 high_set high_clear vss rppd w=0.5u l=2.585u $ 3 mV of hysteresis
XRL2 high_clear rl1 vss rppd w=0.5u l=134.13u $ 0.343 to 0.810 V in three pieces
XRL3 rl1 rl2 vss rppd w=0.5u l=134.13u $ piece of XRL2
XRL4 rl2 low_clear vss rppd w=0.5u l=134.13u $ piece of XRL2
XRL5 low_clear low_set vss rppd w=0.5u l=2.585u $ 3 mV of hysteresis
XRL6 low_set rl3 vss rppd w=0.5u l=146.48u $ 0 to 0.340 V in two pieces
XRL7 rl3 vss vss rppd w=0.5u l=146.48u $ piece of XRL6

* HIGH COMPARATOR
* vctrl sees only this gate and that of XLI, and nothing is clocked, so no charge is kicked
* back into the control node.
XHI ho vctrl ht vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long for low offset
XHR hd refh ht vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches XHI
XHLd hd hd vdd vdd sg13_lv_pmos w=1u l=3u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror load, as XPA1
XHLo ho hd vdd vdd sg13_lv_pmos w=1u l=3u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches XHLd
XHT ht nb vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.5 uA
XH2P h2 ho vdd vdd sg13_lv_pmos w=1u l=3u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ second stage
XH2N h2 nb vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.25 uA sink
XH3N hb h2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, drives only the flag stage
XH3P hb h2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the n width for a mid trip point
XH4N vhigh hb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, one inverter load outside
XH4P vhigh hb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the n width for a mid trip point

* HIGH HYSTERESIS
* Transmission gates, because at 0.83 V and 1.14 V neither device alone is well on. The cap
* holds refh while the gates switch. Without it their charge lifted refh by 10 mV just as vhigh
* rose, and vhigh chattered at ss_hot.
XHS1N refh hb high_set vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum switch, least charge on refh
XHS1P refh vhigh high_set vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum switch
XHS2N refh vhigh high_clear vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum switch
XHS2P refh hb high_clear vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum switch
XCH vss refh cap_cmim w=8u l=8u $ about 100 fF, PLUS on the rail as at XCC

* LOW COMPARATOR
XLI lo vctrl lt vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ p pair, so it works at 0.33 V, and long for low offset
XLR ld refl lt vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches XLI
XLLd ld ld vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror load
XLLo lo ld vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches XLLd
XLT lt pg vdd vdd sg13_lv_pmos w=2u l=3u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.5 uA
XL2N l2 lo vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ second stage
XL2P l2 pg vdd vdd sg13_lv_pmos w=1u l=3u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.25 uA source
XL3N vlow l2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, one inverter load outside
XL3P vlow l2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the n width for a mid trip point
XL4N lb vlow vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, drives only the switches
XL4P lb vlow vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the n width for a mid trip point

* LOW HYSTERESIS
XLS1 refl lb low_set vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum switch, n alone passes 0.34 V
XLS2 refl vlow low_clear vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum switch
XCL vss refl cap_cmim w=8u l=8u $ about 100 fF, as at refh

* WIRE LOADS
XW1 a vss cparasitic c=3f
XW2 b vss cparasitic c=3f
XW3 e2 vss cparasitic c=2f
XW4 pg vss cparasitic c=5f
XW5 oa vss cparasitic c=1f
XW6 tail vss cparasitic c=1f
XW7 nb vss cparasitic c=3f
XW27 rt1 vss cparasitic c=1f
XW28 rt2 vss cparasitic c=1f
XW29 rt3 vss cparasitic c=1f
XW30 rt4 vss cparasitic c=1f
XW31 rt5 vss cparasitic c=1f
XW32 rt6 vss cparasitic c=1f
XW33 rt7 vss cparasitic c=1f
XW34 rt8 vss cparasitic c=1f
XW35 rt9 vss cparasitic c=1f
XW36 rt10 vss cparasitic c=1f
XW37 rt11 vss cparasitic c=1f
XW8 su vss cparasitic c=1f
XW9 high_set vss cparasitic c=2f
XW10 high_clear vss cparasitic c=1f
XW11 low_clear vss cparasitic c=1f
XW12 low_set vss cparasitic c=1f
XW13 refh vss cparasitic c=1f
XW14 refl vss cparasitic c=1f
XW15 ho vss cparasitic c=1f
XW16 hd vss cparasitic c=1f
XW17 ht vss cparasitic c=1f
XW18 h2 vss cparasitic c=1f
XW19 hb vss cparasitic c=1.5f
XW20 lo vss cparasitic c=1f
XW21 ld vss cparasitic c=1f
XW22 lt vss cparasitic c=1f
XW23 l2 vss cparasitic c=1f
XW24 lb vss cparasitic c=1f
XW25 vctrl vss cparasitic c=2f
.ends vmon
