Dewtap model bench: device noise of stage, bias and pump at the lock point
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

* CONTROL VOLTAGE AND BAND
* vctrl sits on its own cap_cmim, as in the analog top. Its source resistor belongs to the bench,
* so its share of the control voltage's noise is left out by name.
Vc vc_src 0 dc @VCTRL1@ ac 1
XRc vc_src vctrl 0 rppd w=0.5u l=4u
XCc vctrl 0 cap_cmim w=@CW@ l=@CL@
Vb0 b0_src 0 @BIT0@
Vb1 b1_src 0 @BIT1@
Vb2 b2_src 0 @BIT2@
XRb0 b0_src b0 0 rppd w=0.5u l=4u
XRb1 b1_src b1 0 rppd w=0.5u l=4u
XRb2 b2_src b2 0 rppd w=0.5u l=4u

* LINE
Vin in_src 0 0
XRin in_src in 0 rppd w=0.5u l=4u
Xline in ref tap fb vctrl ifloor vcn vcp ipn ipp b0 b1 b2 vdd 0 line

* STAGES AT THEIR SWITCHING POINTS
* Two more stages on the line's bias, input static, output held at mid-rail. Xsn pulls
* down through its nmos starving device and Xsp pulls up through its pmos one. The CCVS
* turns the current in each holding source into a voltage that .noise can report, so the
* output is the stage's own current noise in A^2/Hz.
Vsnin snin 0 0
Vspin spin 0 {vdd}
Xsn snin sno vcn vcp b0 b1 b2 vdd 0 stage
Xsp spin spo vcn vcp b0 b1 b2 vdd 0 stage
Vsn sno snh 0
Vsp spo sph 0
Vhn snh 0 {vdd/2}
Vhp sph 0 {vdd/2}
Hsn nsn 0 Vsn 1
Hsp nsp 0 Vsp 1

* PUMP
* Held at the lock point's vctrl through a sense source, enabled, preset low. Up and down are
* both off (idle) or both on (the overlap in lock).
Vpu pu_src 0 0
Xbpu pu pu_src vdd 0 sg13g2_buf_2
Xbpub pub pu_src vdd 0 sg13g2_inv_2
Xbpd pd pu_src vdd 0 sg13g2_buf_2
Xbpdb pdb pu_src vdd 0 sg13g2_inv_2
Xcp pu pub pd pdb vdd vpc 0 vpre ipn ipp vdd 0 cp
Vcs vpc vph 0
Vph vph 0 @VCTRL1@
Hcp ncp 0 Vcs 1

.control
set num_threads=1
set appendwrite

* OPERATING POINT SENSITIVITY
* Three levels 5 mV apart give each holding current against vcn and vcp.
dc vc @VLOW@ @VHIGH@ 0.005
write noise.raw i(vsn) i(vsp) v(vcn) v(vcp)

* SPECTRA
noise v(nsn) vc dec 10 1k 1g
setplot previous
write noise.raw onoise_spectrum
noise v(nsp) vc dec 10 1k 1g
setplot previous
write noise.raw onoise_spectrum
* vcn and vcp with every device's share and the input-referred spectrum, so each source of the
* control voltage's noise can be referred to vctrl on its own.
noise v(vcn) vc dec 10 1k 1g 1
setplot previous
write noise.raw
noise v(vcp) vc dec 10 1k 1g 1
setplot previous
write noise.raw
noise v(ncp) vc dec 10 1k 1g
setplot previous
write noise.raw onoise_spectrum
let vsup = @VDD@
alter vpu dc=$&vsup
noise v(ncp) vc dec 10 1k 1g
setplot previous
write noise.raw onoise_spectrum
.endc
.end
