.subckt vcbias vctrl ifloor vcn vcp ipn ipp vdd vss

* FLOOR CURRENT
XMF ifloor ifloor vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ sinks ifloor below 0.8 V
XMFo fp ifloor vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1:1 copy
XMFp fp fp vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB d fp vdd vdd sg13_lv_pmos w=0.8u l=1u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ follower bias, ifloor/5

* V TO I
* The follower runs at a fixed current, so its Vgs is constant and the resistor sees vctrl
* shifted by a constant. M2 supplies the resistor current and M3 copies it.
XM1 d vctrl s vss sg13_lv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ wide, low Vgs for V0
XM2 s d vdd vdd sg13_lv_pmos w=8.3u l=0.26u as=2.822p ad=2.822p ps=17.28u pd=17.28u $ short, so its copies load d lightly
XR s vss vss rppd w=0.5u l=26u $ about 14 kohm

* FOLLOWER BIAS RETURN
* The follower's current is sunk again at s, so M2 carries the whole resistor current. Without
* it M2 ran at about 5 uA at the bottom of the window, and d settled too slowly.
XMBk k fp vdd vdd sg13_lv_pmos w=0.8u l=1u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ ifloor/5, matches XMB
XMKd k k vss vss sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ weak inversion
XMK s k vss vss sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ saturated with s near 0.1 V

* REFERENCE SUM
* 0.3 of ifloor enters Iref. The floor rises with temperature while V0 falls, and the whole
* floor left the bands too narrow at 105 C. Iref is summed into the pump's nmos diode and into
* a wider diode, so the ipp mirror keeps its headroom at 1.14 V.
XM3 ipn d vdd vdd sg13_lv_pmos w=8.3u l=0.26u as=2.822p ad=2.822p ps=17.28u pd=17.28u $ matches M2
XMFs ipn fp vdd vdd sg13_lv_pmos w=1.2u l=1u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ 0.3 ifloor into Iref
XM4 ns d vdd vdd sg13_lv_pmos w=8.3u l=0.26u as=2.822p ad=2.822p ps=17.28u pd=17.28u $ matches M2
XMFt ns fp vdd vdd sg13_lv_pmos w=1.2u l=1u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ 0.3 ifloor into Iref
XMS ns ns vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ wider than ipn, lower Vdsat

* PUMP REFERENCES
XMN ipn ipn vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNo ipp ns vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1:1 from the wider diode
XMP ipp ipp vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* STARVING REFERENCES
* vcp and vcn carry the gates of all six stages. Their diodes run at 2 Iref and Iref, as
* repeated instances at the stage length, and each is fed from d through its own leg. With
* Iref/2 diodes and vcn mirrored from vcp, the starving current took 15 to 22 ns at tt to
* follow a 20 mV vctrl step.
XM6 nv d vdd vdd sg13_lv_pmos w=4.15u l=0.26u as=1.411p ad=1.411p ps=8.98u pd=8.98u $ half of M2
XMFw nv fp vdd vdd sg13_lv_pmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ Iref/2 in all
XMSv nv nv vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ short, light load on nv
XMNv0 vcp nv vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ Iref/2
XMNv1 vcp nv vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNv2 vcp nv vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNv3 vcp nv vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDp0 vcp vcp vdd vdd sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stage length
XMDp1 vcp vcp vdd vdd sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDp2 vcp vcp vdd vdd sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDp3 vcp vcp vdd vdd sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM5 vcn d vdd vdd sg13_lv_pmos w=8.3u l=0.26u as=2.822p ad=2.822p ps=17.28u pd=17.28u $ matches M2
XMFv vcn fp vdd vdd sg13_lv_pmos w=1.2u l=1u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ 0.3 ifloor, Iref in all
XMDn0 vcn vcn vss vss sg13_lv_nmos w=0.5u l=0.26u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ stage length
XMDn1 vcn vcn vss vss sg13_lv_nmos w=0.5u l=0.26u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* WIRE LOADS
XW1 fp vss cparasitic c=1f
XW2 d vss cparasitic c=1f
XW3 s vss cparasitic c=1f
XW4 ns vss cparasitic c=1f
XW5 nv vss cparasitic c=1f
XW6 k vss cparasitic c=1f
.ends
