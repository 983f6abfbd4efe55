.subckt vcbias vctrl ifloor vcn vcp ipn ipp vdd vss

* FLOOR CURRENT
XMF ifloor ifloor vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ sinks ifloor below 0.8 V
XMFo fp ifloor vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1:1 copy
XMFp fp fp vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB d fp vdd vdd sg13_lv_pmos w=0.8u l=1u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ follower bias, ifloor/5

* V TO I
* The follower runs at a fixed current, so its Vgs is constant and the resistor sees vctrl
* shifted by a constant. M2 supplies the rest of the resistor current and M3 copies it.
XM1 d vctrl s vss sg13_lv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ wide, low Vgs for V0
XM2 s d vdd vdd sg13_lv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ low Vsg keeps d high
XR s vss vss rppd w=0.5u l=26u $ about 14 kohm
XCc d vdd cap_cmim w=5u l=5u $ dominant pole of the loop

* REFERENCE SUM
* Only half of ifloor enters Iref. The floor rises with temperature while V0 falls, and the
* whole floor left the bands too narrow at 105 C. Iref is summed twice, into the pump's nmos
* diode and into a wider diode, so the ipp and vcp mirrors keep their headroom at 1.14 V.
XM3 ipn d vdd vdd sg13_lv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ matches M2
XMFs ipn fp vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half the floor into Iref
XM4 ns d vdd vdd sg13_lv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ matches M2
XMFt ns fp vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half the floor into Iref
XMS ns ns vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ wider than ipn, lower Vdsat

* PUMP REFERENCES
XMN ipn ipn vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNo ipp ns vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1:1 from the wider diode
XMP ipp ipp vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* STARVING REFERENCES
* Diodes at the stage length so the stage copies them exactly.
XMNv vcp ns vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ Iref/2
XMDp vcp vcp vdd vdd sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stage length
XMPv vcn vcp vdd vdd sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ Iref/2
XMDn vcn vcn vss vss sg13_lv_nmos w=0.5u l=0.26u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ stage length

* WIRE LOADS
XW1 fp vss cparasitic c=1f
XW2 d vss cparasitic c=1f
XW3 s vss cparasitic c=1f
XW4 ns vss cparasitic c=1f
.ends
