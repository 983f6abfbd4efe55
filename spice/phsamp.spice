.subckt phsamp ref fb gate mode early late vdd vss

* INPUT INVERTERS
Xrin_n refb ref vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; standard tap load
Xrin_p refb ref vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xfin_n fbb fb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xfin_p fbb fb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* CLOCK PATHS
* The first inverter of each path is also the window's undelayed racer, and the window flop is
* clocked three gates later, once the mutex has settled. Minimum inverters, because these
* nodes switch every cycle and only their delay is wanted.
Xrc1 refb refc1 vdd vss phsamp_inv
Xrc2 refc1 refc2 vdd vss phsamp_inv
Xrc3 refc2 refc3 vdd vss phsamp_inv
Xrc4 refc3 refcb vdd vss phsamp_inv
Xfc1 fbb fbc1 vdd vss phsamp_inv
Xfc2 fbc1 fbc2 vdd vss phsamp_inv
Xfc3 fbc2 fbc3 vdd vss phsamp_inv
Xfc4 fbc3 fbcb vdd vss phsamp_inv

* CLOCK GATING BY MODE
* Only the half that mode selects is clocked, so the race flops stand still in lock. Both
* sides pass through the same gate and load, which keeps the race and the window symmetric.
Xmodeb modeb mode vdd vss sg13g2_inv_1
Xrwin rwin refcb modeb vdd vss sg13g2_nor2_1
Xrrace rrace refcb mode vdd vss sg13g2_nor2_1
Xfwin fwin fbcb modeb vdd vss sg13g2_nor2_1
Xfrace frace fbcb mode vdd vss sg13g2_nor2_1

* RACE
* arm and second mark the first two ref edges after gate opens. first_fb holds the first fb
* edge after arming, and the decision flop samples it at the second ref edge, delayed by a
* buffer so that a tie sits near zero offset. The result is shown one period later, at the
* third ref edge, so early and late never glitch together.
Xarm rrace gate vdd arm armb vdd vss phsamp_flop
Xsecond rrace gate arm second secondb vdd vss phsamp_flop
Xthird rrace gate second third thirdb vdd vss phsamp_flop
Xfirst frace gate arm first_fb first_fbb vdd vss phsamp_flop
Xsecd second_d second vdd vss sg13g2_buf_1
Xdecide second_d gate first_fb fb_won ref_won vdd vss phsamp_flop
Xre race_early fb_won third vdd vss sg13g2_and2_1
Xrl race_late ref_won third vdd vss sg13g2_and2_1

* CLOCK LOAD BALANCE
* rrace clocks three flops and frace one, so two idle flops on frace match the race clocks.
Xdum1 frace vss vss dum1 dum1b vdd vss phsamp_flop
Xdum2 frace vss vss dum2 dum2b vdd vss phsamp_flop

* WINDOW
* Each side races the other input, delayed by the window half-width, against its own input in
* a mutex, and a flop clocked after both have arrived holds the winner for a period. Both
* racers of a mutex start from the same input inverter, so the half-width is the RC's own
* delay. A difference of RC and gate delays, as before, tracked only where gates and passives
* moved together (74 ps with ss gates and bcs passives, over 178 ps with ff and wcs).
Xfdel fbb fbw vdd vss phsamp_delay
Xrdel refb refw vdd vss phsamp_delay
Xme1 me1 fbw me2 vdd vss phsamp_nand   ; low when fb's delayed edge wins, early
Xme2 me2 refc1 me1 vdd vss phsamp_nand
Xml1 ml1 refw ml2 vdd vss phsamp_nand   ; low when ref's delayed edge wins, late
Xml2 ml2 fbc1 ml1 vdd vss phsamp_nand
Xde me2 dum_e vdd vss phsamp_inv   ; matches the flop's input on me1
Xdl ml2 dum_l vdd vss phsamp_inv
Xwe win_earlyb win_early rwin me1 gate vdd vss sg13g2_dfrbp_1
Xwl win_lateb win_late fwin ml1 gate vdd vss sg13g2_dfrbp_1

* OUTPUT SELECT
Xme early race_early win_early mode vdd vss sg13g2_mux2_1
Xml late race_late win_late mode vdd vss sg13g2_mux2_1

* WIRE LOADS
* The clock-path inverters abut in one row, so each of their nodes has about 2 um of first metal.
Xw_refb refb vss cparasitic c=1.5f
Xw_fbb fbb vss cparasitic c=1.5f
Xw_refc1 refc1 vss cparasitic c=0.3f
Xw_refc2 refc2 vss cparasitic c=0.3f
Xw_refc3 refc3 vss cparasitic c=0.3f
Xw_refcb refcb vss cparasitic c=1.5f
Xw_fbc1 fbc1 vss cparasitic c=0.3f
Xw_fbc2 fbc2 vss cparasitic c=0.3f
Xw_fbc3 fbc3 vss cparasitic c=0.3f
Xw_fbcb fbcb vss cparasitic c=1.5f
Xw_modeb modeb vss cparasitic c=1f
Xw_rwin rwin vss cparasitic c=1.5f
Xw_fwin fwin vss cparasitic c=1.5f
Xw_rrace rrace vss cparasitic c=2f
Xw_frace frace vss cparasitic c=2f
Xw_arm arm vss cparasitic c=2f
Xw_second second vss cparasitic c=2f
Xw_second_d second_d vss cparasitic c=1f
Xw_third third vss cparasitic c=2f
Xw_first_fb first_fb vss cparasitic c=1f
Xw_fbw fbw vss cparasitic c=1f
Xw_refw refw vss cparasitic c=1f
Xw_me1 me1 vss cparasitic c=1f
Xw_me2 me2 vss cparasitic c=1f
Xw_ml1 ml1 vss cparasitic c=1f
Xw_ml2 ml2 vss cparasitic c=1f
Xw_dum_e dum_e vss cparasitic c=0.3f
Xw_dum_l dum_l vss cparasitic c=0.3f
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

* Minimum inverter of the clock paths.
.subckt phsamp_inv in out vdd vss
Xn out in vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   ; smallest width, delay only
Xp out in vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends

* Mutex half. A is the racer, B the other half's output.
.subckt phsamp_nand y a b vdd vss
Xpa y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; small, it drives its twin, a flop input and a dummy
Xpb y b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xna y a m vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xnb m b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xw_m m vss cparasitic c=0.2f
.ends

* Window delay from an inverted input to a true output. The input inverter drives R itself,
* so its delay is common to both racers and only the RC of rppd and cap_cmim is left.
.subckt phsamp_delay inb out vdd vss
XR inb y vss rppd w=0.5u l=25u   ; about 13 kohm, sets the half-width with C
XC y vss cap_cmim w=1.85u l=1.85u   ; 5 fF, the rest of y's load is rppd's own
Xrn out y vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; small, y slews slowly
Xrp out y vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xw_y y vss cparasitic c=1f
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
