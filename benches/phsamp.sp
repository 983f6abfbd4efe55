phsamp bench: band-search race through the line gate, and the lock window edges
.include ../spice/line.spice
.include ../spice/gatesync.spice

* One run at 0.9 T and one at 1.1 T. In each the gate opens once a case, stride times 50 ps
* later in the clock phase than the case before, and the duty flips after noff cases. The
* control block sets these: stride 1 with noff 34 is the whole sweep over a period at both
* duties, and the default runs one case a run, duty 40 % at 0.9 T and 60 % at 1.1 T.
.param period=1.6667n
.param stride=17
.param noff=1
.param dstart=0
.param phase=0
.param pcase={9*period + stride*50p}
.param tfirst=1.5n

* The control block sets these.
.param band09=0 band11=0 vc09=0.6 vc11=0.5

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vss vss 0 0
Xbias vdd ifloor vpre vdd vss bias

* CONTROL VOLTAGE AND BAND
* The bias of the line settles over tens of nanoseconds, so every setting starts from its
* own operating point, one run at 0.9 T and one at 1.1 T.
Vc vcsrc 0 {phase ? vc11 : vc09}
XRc vcsrc vctrl vss rppd w=0.5u l=4u
.param b09_0={band09 - 2*floor(band09/2)} b09_1={floor(band09/2) - 2*floor(band09/4)} b09_2={floor(band09/4)}
.param b11_0={band11 - 2*floor(band11/2)} b11_1={floor(band11/2) - 2*floor(band11/4)} b11_2={floor(band11/4)}
Vb0 b0src 0 {vdd*(phase ? b11_0 : b09_0)}
Vb1 b1src 0 {vdd*(phase ? b11_1 : b09_1)}
Vb2 b2src 0 {vdd*(phase ? b11_2 : b09_2)}
XRb0 b0src b0 vss rppd w=0.5u l=4u
XRb1 b1src b1 vss rppd w=0.5u l=4u
XRb2 b2src b2 vss rppd w=0.5u l=4u

* CLOCK
* Two sources share their rising edges, and the duty select flips only while the gate is shut.
V40 c40src 0 pulse(0 {vdd} 0.5n 60p 60p {0.4*period - 60p} {period})
V60 c60src 0 pulse(0 {vdd} 0.5n 60p 60p {0.6*period - 60p} {period})
Vdsel dsel 0 pulse({vdd*dstart} {vdd*(1 - dstart)} {tfirst + noff*pcase - 2.5*period} 60p 60p {noff*pcase - 60p} {2*noff*pcase})
Xb40 c40 c40src vdd vss sg13g2_buf_2
Xb60 c60 c60src vdd vss sg13g2_buf_2
Xmux ckm c40 c60 dsel vdd vss sg13g2_mux2_1
Xbck ck ckm vdd vss sg13g2_buf_2
Xwck ck vss cparasitic c=5f

* GATE FROM THE LOGIC
Vgate gsrc 0 pulse(0 {vdd} {tfirst} 60p 60p {6*period - 60p} {pcase})
Xbg gate gsrc vdd vss sg13g2_buf_1

* LINE GATE AND LINE
* The enable clears the synchroniser at the start, so the line begins empty.
Ven ensrc 0 pwl(0 0 0.2n 0 0.26n {vdd})
Xben en ensrc vdd vss sg13g2_buf_1
Xsync ck gate en sgate vdd vss gatesync
Xicg lin ck sgate vdd vss sg13g2_lgcp_1
Xline lin ref tap fb vctrl ifloor vcn vcp ipn ipp b0 b1 b2 vdd vss line
Xwl lin vss cparasitic c=2f
Xws sgate vss cparasitic c=2f

* RACE DETECTOR
Xrace ref fb sgate vss early late vdd vss phsamp

* TAP LOADS
* Standard input inverters for pfd and harmdet on ref, tapbuf and harmdet on tap, pfd on fb.
XNr1 yr1 ref vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPr1 yr1 ref vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNr2 yr2 ref vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPr2 yr2 ref vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNt1 yt1 tap vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPt1 yt1 tap vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNt2 yt2 tap vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPt2 yt2 tap vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNf1 yf1 fb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPf1 yf1 fb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XWy1 yr1 vss cparasitic c=0.3f
XWy2 yr2 vss cparasitic c=0.3f
XWy3 yt1 vss cparasitic c=0.3f
XWy4 yt2 vss cparasitic c=0.3f
XWy5 yf1 vss cparasitic c=0.3f

* WINDOW DETECTOR
* Its own sources, fb moving 10 ps a period away from ref, so each flag is met as the phase
* error grows: the early side from 100 ps early in the 0.9 T run, the late side from 100 ps
* late in the 1.1 T run.
Vwr wrsrc 0 pulse(0 {vdd} 1n 60p 60p {period/2 - 60p} {period})
Vwf wfsrc 0 pulse(0 {vdd} {phase ? 1.1n : 0.9n} 60p 60p {period/2 - 60p} {phase ? period + 10p : period - 10p})
Xbwr wref wrsrc vdd vss sg13g2_buf_2
Xbwf wfbk wfsrc vdd vss sg13g2_buf_2
Xwin wref wfbk vdd vdd wearly wlate vdd vss phsamp
Xwwr wref vss cparasitic c=5f
Xwwf wfbk vss cparasitic c=5f

.control
set num_threads=1
option method=trap
let T = 1.6667e-9

* CASE PLAN
* Set here, read by the netlist through alterparam.
let stride = 17
let nper = 1
let ncase = 1
alterparam stride = $&stride
alterparam noff = $&nper

* LINE SETTINGS
* Band and vctrl that put the first edge through the empty line at 0.9 T and 1.1 T of
* 600 MHz, found for each corner by first-edge runs of the line alone. A search in this
* deck costs more than the bench's two minutes, because the line's bias settles over tens
* of nanoseconds and every setting needs its own operating point. The two delay rows check
* that the settings still hold for the line as it stands.
let tk = $temp
let band_09 = 1
let vctrl_09 = 0.509
let band_11 = 2
let vctrl_11 = 0.570
if tk > 60
  let band_09 = 0
  let vctrl_09 = 0.529
  let band_11 = 1
  let vctrl_11 = 0.482
end
if tk < -10
  let band_09 = 2
  let vctrl_09 = 0.598
  let band_11 = 2
  let vctrl_11 = 0.496
end

* RACE AND WINDOW EDGES
* Each case is read 6.3 periods after its gate opens, after the third ref edge (up to three
* periods pass before the first at ss_hot) and before the synchronised gate can fall. Every case of the first run must read early and every
* case of the second late, exactly one of the two.
alterparam band09 = $&band_09
alterparam band11 = $&band_11
alterparam vc09 = $&vctrl_09
alterparam vc11 = $&vctrl_11
let pc = 9*T + stride*50e-12
let tstop = 1.5e-9 + (ncase - 1)*pc + 6.5*T
if tstop < 1e-9 + 8*T
  let tstop = 1e-9 + 8*T
end
let nside = floor((tstop - 2e-9)/T)
let wrong = 0
let dline = 0*vector(2)
let edges = 0*vector(2)
let ph = 0
while ph < 2
  let ds = ph
  if nper > 1
    let ds = 0
  end
  alterparam phase = $&ph
  alterparam dstart = $&ds
  reset
  tran 10p $&tstop 0 30p
  let vh = 0.5*v(vdd)[0]
  let k = 0
  while k < ncase
    let topen = 1.5e-9 + k*pc
    let tread = topen + 6.3*T
    meas tran ve find v(early) at=$&tread
    meas tran vl find v(late) at=$&tread
    let tf = 0
    meas tran tr when v(ref)=$&vh rise=1 td=$&topen
    meas tran tf when v(fb)=$&vh rise=1 td=$&topen
    let dline[ph] = tf - tr
    if tf = 0
      let dline[ph] = 0
    end
    let got = 0
    if ve > vh
      let got = 1
    end
    let other = 0
    if vl > vh
      let other = 1
    end
    if got = ph
      let wrong = wrong + 1
    else
      if other = got
        let wrong = wrong + 1
      end
    end
    let k = k + 1
  end
  let k = 0
  while k < nside
    let tw = 1e-9 + (k + 0.9)*T
    meas tran we find v(wearly) at=$&tw
    meas tran wl find v(wlate) at=$&tw
    let flag = we
    if ph = 1
      let flag = wl
    end
    if edges[ph] = 0
      if flag > vh
        let edges[ph] = 100 + 10*k - 5
      end
    end
    let k = k + 1
  end
  let ph = ph + 1
end
let race_wrong = wrong
let race_cases = 2*ncase
let d09_pct = 100*dline[0]/T
let d11_pct = 100*dline[1]/T
let window_early_ps = edges[0]
let window_late_ps = edges[1]

print band_09 band_11 vctrl_09 vctrl_11 d09_pct d11_pct race_cases race_wrong window_early_ps window_late_ps
.endc
.end
