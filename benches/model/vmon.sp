Dewtap model bench: vmon thresholds, vctrl ramped at 20 mV/us through 10 kohm, down, up and down
.include @HEADER@
.include @NETLIST@
.include @KIT@

* SUPPLIES
Vdd vdd 0 {vdd}

* CONTROL NODE
* Held at 0.6 V while the reference starts, then down past the low threshold, up past both and
* down past the high one, so each threshold is met once from each flag state.
Vramp src 0 pwl(0 0.6 5u 0.6 25u 0.2 65u 1.0 85u 0.6)
Xrs src vctrl 0 rppd w=0.5u l=19u
Xcctrl vctrl 0 cap_cmim w=25.8u l=25.8u

* MONITOR AND ITS LOADS
Xdut vctrl vhigh vlow vdd 0 vmon
Xloadh hb vhigh vdd 0 sg13g2_inv_1
Xloadl lb vlow vdd 0 sg13g2_inv_1
Xwh vhigh 0 cparasitic c=5f
Xwl vlow 0 cparasitic c=5f

* Only the vectors written to the raw file are kept, to cut memory and run time.
.save v(vctrl) v(vhigh) v(vlow)
.control
set num_threads=1
tran 5n 85u 0 20n
write vmon.raw v(vctrl) v(vhigh) v(vlow)
.endc
.end
