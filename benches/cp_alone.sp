cp alone: up and down currents of the pump over the control window, without bias and vcbias

* The pump's two bias gates come from copies of the vcbias diodes that carry the reference
* current vcbias gives at each level, typed in per corner from the schematic pump bench. So the
* drawn pump is judged with no undrawn block in the deck.
.param vc=0.55 iref=26u

* REFERENCE CURRENTS IN UA, FROM THE CORNER
Vr035 r035 0 {iref_035}
Vr055 r055 0 {iref_055}
Vr075 r075 0 {iref_075}
Vr080 r080 0 {iref_080}

Vdd vdd 0 {vdd}
Vddcp vddcp 0 {vdd}
Vss vss 0 0

* BIAS COPIES
Iipn vdd ipn {iref}
XMN ipn ipn vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Iipp ipp vss {iref}
XMP ipp ipp vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Vvpre vpresrc 0 0.75
XRp vpresrc vpre vss rppd w=0.5u l=10u
Xwipn ipn vss cparasitic c=10f
Xwipp ipp vss cparasitic c=10f

* CONTROLS THROUGH THE KIT'S BUFFERS
Vupd upsrc 0 0
Vupbd upbsrc 0 {vdd}
Vdnd dnsrc 0 0
Vdnbd dnbsrc 0 {vdd}
Vpend pensrc 0 {vdd}
Vprd prsrc 0 0
Xbup up upsrc vdd vss sg13g2_buf_2
Xbupb upb upbsrc vdd vss sg13g2_buf_2
Xbdn dn dnsrc vdd vss sg13g2_buf_2
Xbdnb dnb dnbsrc vdd vss sg13g2_buf_2
Xbpen pen pensrc vdd vss sg13g2_buf_1
Xbpr pr prsrc vdd vss sg13g2_buf_1

* PUMP UNDER TEST
Vhold hold 0 {vc}
XRh hold vctrl vss rppd w=2u l=1u
XCc vctrl vss cap_cmim w=25.8u l=25.8u   ; the loop's control capacitor, as in the loop
Xcp up upb dn dnb pen vctrl pr vpre ipn ipp vddcp vss cp

.control
set num_threads=1
let levels = vector(4)
let levels[0] = 0.35
let levels[1] = 0.55
let levels[2] = 0.75
let levels[3] = 0.80
let irefs = vector(4)
let iup = vector(4)
let idn = vector(4)
let i0 = 0
let k = 0
op
let vtop = v(vdd)
set vtop = "$&vtop"
let const.irefs[0] = v(r035)
let const.irefs[1] = v(r055)
let const.irefs[2] = v(r075)
let const.irefs[3] = v(r080)
setplot const

* Each op opens a plot of its own, so the loop keeps its figures in const.
while k < 4
  let vnow = levels[k]
  let inow = irefs[k]*1e-6
  alter vhold dc = $&vnow
  alter iipn dc = $&inow
  alter iipp dc = $&inow
  op
  let const.i0 = i(vhold)
  alter vupd dc = $vtop
  alter vupbd dc = 0
  op
  let const.iup[const.k] = (i(vhold) - const.i0)*1e6
  alter vupd dc = 0
  alter vupbd dc = $vtop
  alter vdnd dc = $vtop
  alter vdnbd dc = 0
  op
  let const.idn[const.k] = (const.i0 - i(vhold))*1e6
  alter vdnd dc = 0
  alter vdnbd dc = $vtop
  setplot const
  let k = k + 1
end

let mismatch_pct = 0
let k = 0
while k < 4
  let mis = 200*abs(iup[k] - idn[k])/(iup[k] + idn[k])
  if mis > mismatch_pct
    let mismatch_pct = mis
  end
  let k = k + 1
end
let iup_055 = iup[1]
let idn_055 = idn[1]
print iup_055 idn_055 mismatch_pct
.endc
.end
