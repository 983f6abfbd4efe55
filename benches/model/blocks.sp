Dewtap model bench: pump current, control capacitance and vpre (part 1); vcbias pole, preset and detector overlap (part 2)
.include @HEADER@
.include @NETLIST@
.include @KIT@
.include @ROOT@/spice/line.spice
.include @ROOT@/spice/dewtap.spice

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
XRen en_src en 0 rppd w=0.5u l=4u
Xbias en ifloor vpre vdd 0 bias

* CONTROL VOLTAGE
* One source sets the line's vctrl and holds the pump's output at the same level. Its DC value
* is swept for the pump currents, and in transient it steps by 20 mV at 120 ns for the starving
* current's settling. The step waits for the preset run, whose charging current moves the bias.
Vc vc_src 0 dc 0.55 pwl(0 0.55 120n 0.55 120.05n 0.57)
XRc vc_src vctrl 0 rppd w=0.5u l=4u

* LINE WITH ITS STARVING CURRENT
* The line input is held low and fb is forced to mid-rail, so Vfb carries the output inverter
* current of stage 4, set by its starving device.
Vin in_src 0 0
XRin in_src in 0 rppd w=0.5u l=4u
Vb b_src 0 0
XRb b_src b 0 rppd w=0.5u l=4u
Vfb fb 0 {vdd/2}
Xline in ref tap fb vctrl ifloor vcn vcp ipn ipp b b b vdd 0 line

* PUMP ON THE LINE'S BIAS
* The pump output is held at the control level through its own resistor, and Vam reads what
* it pumps. Vn reads a copy of the line's reference current, as the pump's mirror takes it.
Vup up_src 0 0
Vdn dn_src 0 0
Xbup up up_src vdd 0 sg13g2_buf_2
Xbupb upb up_src vdd 0 sg13g2_inv_2
Xbdn dn dn_src vdd 0 sg13g2_buf_2
Xbdnb dnb dn_src vdd 0 sg13g2_inv_2
Xcp up upb dn dnb vdd vpump 0 vpre ipn ipp vdd 0 cp
XCp vpump 0 cap_cmim w=@CW@ l=@CL@
Vam vpump vpa 0
XRp vc_src vpa 0 rppd w=2u l=1u
XMn in_n ipn 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vn in_n 0 {vdd/2}

* PRESET
* A second pump holds preset high and starts its own control capacitor at the window bottom.
Vpr pr_src 0 {vdd}
XRpr pr_src preset 0 rppd w=0.5u l=4u
Xcp2 0 vdd 0 vdd 0 vpr preset vpre ipn ipp vdd 0 cp
XCpr vpr 0 cap_cmim w=@CW@ l=@CL@
.ic v(vpr)=0.35

* DETECTOR OVERLAP
* ref and fb come from one source through equal buffers, so the detector sees zero phase
* error and its outputs are the overlap pulses alone.
Vref pref_src 0 pulse(0 {vdd} 1n 60p 60p 773p 1.6667n)
Xbpr pref pref_src vdd 0 sg13g2_buf_2
Xbpf pfb pref_src vdd 0 sg13g2_buf_2
XWpr pref 0 cparasitic c=5f
XWpf pfb 0 cparasitic c=5f
Xpfd pref pfb pen pup pupb pdn pdnb vdd 0 pfd
Ven2 pen_src 0 pwl(0 0 2n 0 2.06n {vdd})
Xben pen pen_src vdd 0 sg13g2_buf_1
Xcp3 pup pupb pdn pdnb pen vpc 0 vpre ipn ipp vdd 0 cp
XCpc vpc 0 cap_cmim w=@CW@ l=@CL@
Vhold vh_src 0 0.575
XRhold vh_src vpc 0 rppd w=0.5u l=20u

* CONTROL CAPACITOR
* The same drawn cap_cmim as the analog top's, weighed at this corner by its admittance.
XCw cw 0 cap_cmim w=@CW@ l=@CL@
Vcw cw 0 dc 0 ac 1

* Only the vectors written to the raw file are kept, to cut memory and run time.
.save i(vcw) i(vam) i(vn) v(vpump) v(vpre) v(pup) v(pdn) v(vpr) i(vfb)
.control
set num_threads=1
option method=trap
set appendwrite
let vtop = @VDD@
let part = @PART@

* PART 1, DC AND AC: the control capacitor and the pump currents, with vpre at the first point
* of the up sweep. Every later deck of the bench takes vpre from here, so this part runs first.
if part = 1

* CONTROL CAPACITOR
ac lin 1 100meg 100meg
write @NAME@.raw i(vcw)

* PUMP CURRENT
* Up alone, then down alone, over the whole supply, so the saturation levels show.
alter vup dc=$&vtop
dc vc 0.05 @VSWEEP@ 0.025
write @NAME@.raw i(vam) i(vn) v(vpump) v(vpre)
alter vup dc=0
alter vdn dc=$&vtop
dc vc 0.05 @VSWEEP@ 0.025
write @NAME@.raw i(vam) i(vn) v(vpump)
alter vdn dc=0
end

* PART 2, TRANSIENT: the detector's overlap, the preset and the starving current's step.
if part = 2

* OVERLAP
tran 20p 16n 0 20p
write @NAME@.raw v(pup) v(pdn)

* PRESET AND STEP
* The detector's clock is stopped, so the long run takes long steps.
alter @vref[pulse] = [ 0 0 1n 60p 60p 773p 1.6667n ]
tran 100p 200n 0 250p
write @NAME@.raw v(vpr) v(vpre) i(vfb)
end
.endc
.end
