.subckt dewtap ckp ckn en gate mode preset pump_en b0 b1 b2 t0 t1 t2 t3 t4 t5 t6 spine clk_ctl
+ clk_lost early late vhigh vlow duty_high harm_high vdd vss

* RECEIVER, DUTY TRIM AND CLOCK PATH
* gatesync and the clock-gating cell run on the trimmed clock, the line's own input.
Xrx ckp ckn rxo vdd vss rx
Xdca rxo dcao vcn vcp b0 b1 b2 t0 t1 t2 t3 t4 t5 t6 vdd vss dca
Xsync dcao gate en sgate vdd vss gatesync
Xicg lin dcao sgate vdd vss sg13g2_lgcp_1

* MONITOR CLOCK
* div8 and clkmon hang on their own buffer, because their load on rxo changes from one cycle
* to the next and made the line's edges alternate.
Xmonbuf rxmon rxo vdd vss sg13g2_buf_1
Xdiv rxmon clk_ctl vdd vss div8
Xmon rxmon clk_lost vdd vss clkmon

* LINE
Xline lin ref tap fb vctrl ifloor vcn vcp ipn ipp b0 b1 b2 vdd vss line
Xtap tap spine vdd vss tapbuf

* LOOP
* clk_lost stops the pump at once, ahead of the logic's own reaction.
Xlostb lostb clk_lost vdd vss sg13g2_inv_1
Xpen pen pump_en lostb vdd vss sg13g2_and2_1
Xpfd ref fb pen up upb dn dnb vdd vss pfd
Xcp up upb dn dnb pen vctrl preset vpre ipn ipp vdd vss cp
XCctrl vctrl vss cap_cmim w=25.8u l=25.8u   ; 1.0 pF, sets KT with the pump ratio
Xbias en ifloor vpre vdd vss bias

* MONITORS
Xph ref fb sgate mode early late vdd vss phsamp
Xhd ref tap havgp havgn vdd vss harmdet
Xsharm clk_ctl havgp havgn harm_high vdd vss sacmp
Xvmon vctrl vhigh vlow vdd vss vmon

* DUTY DETECTOR
* It reads the spine, the IP's output, so stage 1 keeps the load of every other stage.
Xdutydet spine davgp davgn vdd vss dutydet
Xsduty clk_ctl davgp davgn duty_high vdd vss sacmp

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
XW10 dcao vss cparasitic c=4f
XW11 havgp vss cparasitic c=3f
XW12 havgn vss cparasitic c=3f
XW13 davgp vss cparasitic c=3f
XW14 davgn vss cparasitic c=3f
XW15 clk_ctl vss cparasitic c=8f
.ends
