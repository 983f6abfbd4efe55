.subckt dewtap ckp ckn en gate mode preset pump_en b0 b1 b2 spine clk_ctl clk_lost early late
+ vhigh vlow avgp avgn vdd vss

* SUPPLY BRANCHES
* Every block hangs on its own branch of vdd through a 0 V source, so the loop bench can read
* each block's current. Nothing else touches vdd.
Vrx vdd vdd_rx 0
Vgatesync vdd vdd_gatesync 0
Vicg vdd vdd_icg 0
Vmonbuf vdd vdd_monbuf 0
Vdiv8 vdd vdd_div8 0
Vclkmon vdd vdd_clkmon 0
Vline vdd vdd_line 0
Vtapbuf vdd vdd_tapbuf 0
Vpen vdd vdd_pen 0
Vpfd vdd vdd_pfd 0
Vcp vdd vdd_cp 0
Vbias vdd vdd_bias 0
Vphsamp vdd vdd_phsamp 0
Vharmdet vdd vdd_harmdet 0
Vvmon vdd vdd_vmon 0

* RECEIVER AND CLOCK PATH
Xrx ckp ckn rxo vdd_rx vss rx
Xsync rxo gate en sgate vdd_gatesync vss gatesync
Xicg lin rxo sgate vdd_icg vss sg13g2_lgcp_1

* MONITOR CLOCK
* div8 and clkmon hang on their own buffer, because their load on rxo changes from one cycle
* to the next and made the line's edges alternate.
Xmonbuf rxmon rxo vdd_monbuf vss sg13g2_buf_1
Xdiv rxmon clk_ctl vdd_div8 vss div8
Xmon rxmon clk_lost vdd_clkmon vss clkmon

* LINE
Xline lin ref tap fb vctrl ifloor vcn vcp ipn ipp b0 b1 b2 vdd_line vss line
Xtap tap spine vdd_tapbuf vss tapbuf

* LOOP
* clk_lost stops the pump at once, ahead of the logic's own reaction.
Xlostb lostb clk_lost vdd_pen vss sg13g2_inv_1
Xpen pen pump_en lostb vdd_pen vss sg13g2_and2_1
Xpfd ref fb pen up upb dn dnb vdd_pfd vss pfd
Xcp up upb dn dnb pen vctrl preset vpre ipn ipp vdd_cp vss cp
XCctrl vctrl vss cap_cmim w=25.8u l=25.8u   ; 1.0 pF, sets KT with the pump ratio
Xbias en ifloor vpre vdd_bias vss bias

* MONITORS
Xph ref fb sgate mode early late vdd_phsamp vss phsamp
Xhd ref tap avgp avgn vdd_harmdet vss harmdet
Xvmon vctrl vhigh vlow vdd_vmon vss vmon

* WIRE LOADS
XW1 rxo vss cparasitic c=8f
XW2 lin vss cparasitic c=2f
XW3 vctrl vss cparasitic c=5f
XW4 sgate vss cparasitic c=2f
XW5 pen vss cparasitic c=3f
XW6 lostb vss cparasitic c=0.5f
XW7 ifloor vss cparasitic c=3f
XW8 vpre vss cparasitic c=3f
XW9 rxmon vss cparasitic c=3f
.ends
