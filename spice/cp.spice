.subckt cp up upb dn dnb en vctrl preset vpre ipn ipp vdd vss

* MIRROR FROM VCBIAS
* A half-width copy of the ipn diode pulls about Iref/2 from the PMOS reference. Both pump
* currents come from this one path, so up and down stay matched whatever ipp does.
XMN1 gp ipn vss vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* PMOS REFERENCE
* Wide units of low overdrive, so the sources stay saturated at the top of the window.
XMPD1 gp gp vdd vdd sg13_lv_pmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMPD2 gp gp vdd vdd sg13_lv_pmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMPD3 gp gp vdd vdd sg13_lv_pmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u

* NMOS REFERENCE
* The reference branch copies the pump sources unit for unit, four PMOS and four NMOS units
* interleaved with them, so up and down differ only by random mismatch of equal areas.
* The NMOS output conductance moves a plain sink by 6 % over the window, so the sink is
* cascoded and the reference copies the cascode, which keeps both bottom drains equal.
* XMPQ drops the drain of XMPN to where the pump sources sit in mid-window, so the
* reference current carries the same PMOS output-conductance error as the up current.
XMPN1 pq gp vdd vdd sg13_lv_pmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMPN2 pq gp vdd vdd sg13_lv_pmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMPN3 pq gp vdd vdd sg13_lv_pmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMPN4 pq gp vdd vdd sg13_lv_pmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMPQ1 gn gn pq vdd sg13_lv_pmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMPQ2 gn gn pq vdd sg13_lv_pmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMPQ3 gn gn pq vdd sg13_lv_pmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMPQ4 gn gn pq vdd sg13_lv_pmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMND1 xr gn vss vss sg13_lv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMND2 xr gn vss vss sg13_lv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMND3 xr gn vss vss sg13_lv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMND4 xr gn vss vss sg13_lv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMNC1 gn vcas xr vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNC2 gn vcas xr vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNC3 gn vcas xr vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNC4 gn vcas xr vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* CASCODE BIAS
XMPB vcas gp vdd vdd sg13_lv_pmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMNB vcas vcas vss vss sg13_lv_nmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* PUMP SOURCES
* Four units each against three in the PMOS reference, so alpha is about 4/3 of Iref/2.
* The NMOS units are 8u by 4u where 4u by 2u would do, which halves their mismatch.
XMPS1 sp gp vdd vdd sg13_lv_pmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMPS2 sp gp vdd vdd sg13_lv_pmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMPS3 sp gp vdd vdd sg13_lv_pmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMPS4 sp gp vdd vdd sg13_lv_pmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMNS1 xs gn vss vss sg13_lv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMNS2 xs gn vss vss sg13_lv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMNS3 xs gn vss vss sg13_lv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMNS4 xs gn vss vss sg13_lv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMNK1 sn vcas xs vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNK2 sn vcas xs vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNK3 sn vcas xs vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNK4 sn vcas xs vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* UP STEERING
* Both paths have two switches in series, so the source drain sits at the same voltage either way.
* With en low, XMUA ties the inner node to the idle branch, so the open en switch sees almost no
* drain voltage and leaks next to nothing into vctrl.
XMUP a1 upb sp vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMUE vctrl enb a1 vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMUR b1 up sp vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMUA b1 en a1 vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMUT vrep vss b1 vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMUPD a1 up a1 vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u   ; half-size dummy cancels XMUP injection
* Every switch to vctrl or vrep is a transmission gate. A PMOS alone, gate at vss, has little
* overdrive near the bottom of the window and an NMOS alone little near the top: driven by
* ideal pulses of one shape, the pump with single devices left no net charge at -28 ps at
* 0.47 V and +20 ps at 0.75 V, and +2 and +13 ps with both halves (design decks at tt). The
* idle branch carries the same pairs, so sp and sn see one path either way.
XMUEN vctrl en a1 vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u   ; NMOS half of the en switch
XMUTN vrep vdd b1 vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u   ; NMOS half of the idle switch

* DOWN STEERING
XMDN c1 dn sn vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMDE vctrl en c1 vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMDR d1 dnb sn vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMDA d1 enb c1 vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMDT vrep vdd d1 vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMDND c1 dnb c1 vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u   ; half-size dummy cancels XMDN injection
XMDEP vctrl enb c1 vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u   ; PMOS half of the en switch
XMDTP vrep vss d1 vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u   ; PMOS half of the idle switch

* REPLICA AMPLIFIER
* Two 5-transistor followers in parallel, an NMOS pair for the top of the window and a
* PMOS pair for the bottom, because neither pair alone covers 0.35 to 0.80 V at 1.14 V.
* The tails (Iref/3 and Iref/2) let it carry most of a one-sided pump current.
XMTN tn gn vss vss sg13_lv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMTN2 tn gn vss vss sg13_lv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMA1 la vctrl tn vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMA2 vrep vrep tn vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMA3 la la vdd vdd sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMA4 vrep la vdd vdd sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMTP tp ipp vdd vdd sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; about Iref/2
XMB1 lb vctrl tp vdd sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMB2 vrep vrep tp vdd sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMB3 lb lb vss vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMB4 vrep lb vss vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XCR vrep vss cap_cmim w=11.5u l=11.5u   ; holds vrep through one-sided pulses

* PRESET SWITCH
XMGN vctrl preset vpre vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMGP vctrl presetb vpre vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* CONTROL INVERTERS
XMIN1 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMIP1 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMIN2 presetb preset vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMIP2 presetb preset vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends
