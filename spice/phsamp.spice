.subckt phsamp ref fb gate mode early late vdd vss

* INPUT INVERTERS
Xrin_n refb ref vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; standard tap load
Xrin_p refb ref vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xfin_n fbb fb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xfin_p fbb fb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* CLOCK PATHS
* Nine gates each, more than the three of the window delay. The extra gate delay is taken
* off the RC delay, and since gates spread over the corners more than rppd and cap_cmim do,
* the window half-width stays near 130 ps at every corner.
Xrc1 refc1 refb vdd vss sg13g2_inv_1
Xrc2 refc2 refc1 vdd vss sg13g2_inv_1
Xrc3 refc3 refc2 vdd vss sg13g2_inv_1
Xrc4 refc4 refc3 vdd vss sg13g2_inv_1
Xrc5 refc5 refc4 vdd vss sg13g2_inv_1
Xrc6 refc6 refc5 vdd vss sg13g2_inv_1
Xrc7 refc7 refc6 vdd vss sg13g2_inv_1
Xrc8 refc8 refc7 vdd vss sg13g2_inv_1
Xrc9 refc refc8 vdd vss sg13g2_inv_4
Xfc1 fbc1 fbb vdd vss sg13g2_inv_1
Xfc2 fbc2 fbc1 vdd vss sg13g2_inv_1
Xfc3 fbc3 fbc2 vdd vss sg13g2_inv_1
Xfc4 fbc4 fbc3 vdd vss sg13g2_inv_1
Xfc5 fbc5 fbc4 vdd vss sg13g2_inv_1
Xfc6 fbc6 fbc5 vdd vss sg13g2_inv_1
Xfc7 fbc7 fbc6 vdd vss sg13g2_inv_1
Xfc8 fbc8 fbc7 vdd vss sg13g2_inv_1
Xfc9 fbc fbc8 vdd vss sg13g2_inv_4

* RACE
* arm and second mark the first two ref edges after gate opens. first_fb holds the first fb
* edge after arming, and the decision flop samples it at the second ref edge, delayed by a
* buffer so that a tie sits near zero offset. The result is shown one period later, at the
* third ref edge, so early and late never glitch together.
Xarm refc gate vdd arm armb vdd vss phsamp_flop
Xsecond refc gate arm second secondb vdd vss phsamp_flop
Xthird refc gate second third thirdb vdd vss phsamp_flop
Xfirst fbc gate arm first_fb first_fbb vdd vss phsamp_flop
Xsecd second_d second vdd vss sg13g2_buf_1   ; offsets the decision flop's setup
Xdecide second_d gate first_fb fb_won ref_won vdd vss phsamp_flop
Xre race_early fb_won third vdd vss sg13g2_and2_1
Xrl race_late ref_won third vdd vss sg13g2_and2_1

* WINDOW
* Each side samples the other input delayed by the window half-width, every period.
Xfdel fbb fbw vdd vss phsamp_delay
Xrdel refb refw vdd vss phsamp_delay
Xwe win_early win_earlyb refc fbw gate vdd vss sg13g2_dfrbp_1
Xwl win_late win_lateb fbc refw gate vdd vss sg13g2_dfrbp_1

* CLOCK LOAD BALANCE
* ref clocks four flops and fb two, so two idle flops on fb keep the window edges symmetric.
Xdum1 fbc vss vss dum1 dum1b vdd vss phsamp_flop
Xdum2 fbc vss vss dum2 dum2b vdd vss phsamp_flop

* OUTPUT SELECT
Xme early race_early win_early mode vdd vss sg13g2_mux2_1
Xml late race_late win_late mode vdd vss sg13g2_mux2_1

* WIRE LOADS
Xw_refb refb vss cparasitic c=1.5f
Xw_fbb fbb vss cparasitic c=1.5f
Xw_refc1 refc1 vss cparasitic c=0.5f
Xw_refc2 refc2 vss cparasitic c=0.5f
Xw_refc refc vss cparasitic c=6f
Xw_fbc1 fbc1 vss cparasitic c=0.5f
Xw_refc3 refc3 vss cparasitic c=1.4f
Xw_refc4 refc4 vss cparasitic c=1.4f
Xw_refc5 refc5 vss cparasitic c=1.4f
Xw_refc6 refc6 vss cparasitic c=1.4f
Xw_refc7 refc7 vss cparasitic c=1.4f
Xw_refc8 refc8 vss cparasitic c=1.4f
Xw_fbc3 fbc3 vss cparasitic c=1.4f
Xw_fbc4 fbc4 vss cparasitic c=1.4f
Xw_fbc5 fbc5 vss cparasitic c=1.4f
Xw_fbc6 fbc6 vss cparasitic c=1.4f
Xw_fbc7 fbc7 vss cparasitic c=1.4f
Xw_fbc8 fbc8 vss cparasitic c=1.4f
Xw_fbc2 fbc2 vss cparasitic c=0.5f
Xw_fbc fbc vss cparasitic c=6f
Xw_arm arm vss cparasitic c=2f
Xw_second second vss cparasitic c=2f
Xw_second_d second_d vss cparasitic c=1f
Xw_third third vss cparasitic c=2f
Xw_first first_fb vss cparasitic c=1f
Xw_fbw fbw vss cparasitic c=1f
Xw_refw refw vss cparasitic c=1f
Xw_fb_won fb_won vss cparasitic c=1f
Xw_ref_won ref_won vss cparasitic c=1f
Xw_race_early race_early vss cparasitic c=1f
Xw_race_late race_late vss cparasitic c=1f
Xw_win_early win_early vss cparasitic c=1f
Xw_win_late win_late vss cparasitic c=1f
Xw_armb armb vss cparasitic c=0.3f
Xw_secondb secondb vss cparasitic c=0.3f
Xw_thirdb thirdb vss cparasitic c=0.3f
Xw_first_fbb first_fbb vss cparasitic c=0.3f
Xw_win_earlyb win_earlyb vss cparasitic c=0.3f
Xw_win_lateb win_lateb vss cparasitic c=0.3f
Xw_dum1 dum1 vss cparasitic c=0.3f
Xw_dum1b dum1b vss cparasitic c=0.3f
Xw_dum2 dum2 vss cparasitic c=0.3f
Xw_dum2b dum2b vss cparasitic c=0.3f
.ends

* Window delay from an inverted input to a true output. The RC of rppd and cap_cmim sets most
* of it, because passives track across corners far better than gate delays do.
.subckt phsamp_delay inb out vdd vss
Xdn x inb vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u   ; stiff against R
Xdp x inb vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XR x y vss rppd w=0.5u l=41u   ; 21 kohm
XC y vss cap_cmim w=2.6u l=2.6u   ; 10 fF
Xrn z y vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xrp z y vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xon out z vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xop out z vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xw_x x vss cparasitic c=1f
Xw_y y vss cparasitic c=1f
Xw_z z vss cparasitic c=0.5f
.ends

* Static rising-edge flop with an active-low reset. rstb forces b high and pulls c high
* through a device wider than the slave keeper, so q and qb settle at 0 and 1 in either
* clock phase.
.subckt phsamp_flop clk rstb d q qb vdd vss
Xicn clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xicp clkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xtmn d clkb a vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xtmp d clk a vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xn1p b a vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xn1q b rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xn1n b a n1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xn1r n1 rstb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xkmp1 km1 b vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.27p ad=0.27p ps=2.28u pd=2.28u
Xkmp2 a clkb km1 vdd sg13_lv_pmos w=0.8u l=0.13u as=0.27p ad=0.27p ps=2.28u pd=2.28u
Xkmn2 a clk km2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xkmn1 km2 b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xtsn b clk c vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xtsp b clkb c vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xrsp c rstb vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u   ; reset beats the keeper
Xqn q c vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xqp q c vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xbn qb q vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xbp qb q vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xksp1 ks1 q vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.27p ad=0.27p ps=2.28u pd=2.28u
Xksp2 c clk ks1 vdd sg13_lv_pmos w=0.8u l=0.13u as=0.27p ad=0.27p ps=2.28u pd=2.28u
Xksn2 c clkb ks2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xksn1 ks2 q vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xw_clkb clkb vss cparasitic c=0.5f
Xw_a a vss cparasitic c=0.5f
Xw_b b vss cparasitic c=0.5f
Xw_c c vss cparasitic c=0.5f
Xw_n1 n1 vss cparasitic c=0.2f
Xw_km1 km1 vss cparasitic c=0.2f
Xw_km2 km2 vss cparasitic c=0.2f
Xw_ks1 ks1 vss cparasitic c=0.2f
Xw_ks2 ks2 vss cparasitic c=0.2f
.ends
