Dewtap dca: duty step, range, rising-edge shift, code steps and power, on the line at its lock points
.include ../spice/line.spice

.param vc=0.45 ast=0 ts=6n sp={2.0625*1.6667n}

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vline vddl 0 {vdd}
Vdca vddd 0 {vdd}
Ven en_src 0 {vdd}
XRen en_src en 0 rppd w=0.5u l=4u
Xbias en ifloor vpre vdd 0 bias
Vc vc_src 0 {vc}
XRc vc_src vctrl 0 rppd w=0.5u l=4u

* BAND BITS
Vb0 b0_src 0 {vdd}
Vb1 b1_src 0 0
Vb2 b2_src 0 0
XRb0 b0_src b0 0 rppd w=0.5u l=4u
XRb1 b1_src b1 0 rppd w=0.5u l=4u
XRb2 b2_src b2 0 rppd w=0.5u l=4u

* TRIM CODE
* Every bit source sits on tcom, which steps all seven bits together for the code-step case.
* The steps come 2 1/16 periods apart, so the eight rising and eight falling steps each fall
* at eight phases of the clock.
Vstep tcom 0 pwl(0 0 {ts+0*sp} 0 {ts+0*sp+60p} {ast} {ts+1*sp} {ast} {ts+1*sp+60p} 0 {ts+2*sp} 0 {ts+2*sp+60p} {ast} {ts+3*sp} {ast} {ts+3*sp+60p} 0 {ts+4*sp} 0 {ts+4*sp+60p} {ast} {ts+5*sp} {ast} {ts+5*sp+60p} 0 {ts+6*sp} 0 {ts+6*sp+60p} {ast} {ts+7*sp} {ast} {ts+7*sp+60p} 0 {ts+8*sp} 0 {ts+8*sp+60p} {ast} {ts+9*sp} {ast} {ts+9*sp+60p} 0 {ts+10*sp} 0 {ts+10*sp+60p} {ast} {ts+11*sp} {ast} {ts+11*sp+60p} 0 {ts+12*sp} 0 {ts+12*sp+60p} {ast} {ts+13*sp} {ast} {ts+13*sp+60p} 0 {ts+14*sp} 0 {ts+14*sp+60p} {ast} {ts+15*sp} {ast} {ts+15*sp+60p} 0)
Vt0 t0_src tcom 0
Vt1 t1_src tcom 0
Vt2 t2_src tcom 0
Vt3 t3_src tcom 0
Vt4 t4_src tcom 0
Vt5 t5_src tcom 0
Vt6 t6_src tcom {vdd}
XRt0 t0_src t0 0 rppd w=0.5u l=4u
XRt1 t1_src t1 0 rppd w=0.5u l=4u
XRt2 t2_src t2 0 rppd w=0.5u l=4u
XRt3 t3_src t3 0 rppd w=0.5u l=4u
XRt4 t4_src t4 0 rppd w=0.5u l=4u
XRt5 t5_src t5 0 rppd w=0.5u l=4u
XRt6 t6_src t6 0 rppd w=0.5u l=4u

* CLOCK, DCA, GATE AND LINE
Vclk clk_src 0 pulse(0 {vdd} 1n 60p 60p {0.5*1.6667n-60p} 1.6667n)
Xbuf ck clk_src vdd 0 sg13g2_buf_2
Xdca ck dout vcn vcp b0 b1 b2 t0 t1 t2 t3 t4 t5 t6 vddd 0 dca
Xicg gclk dout vdd vdd 0 sg13g2_lgcp_1
Xline gclk ref tap fb vctrl ifloor vcn vcp ipn ipp b0 b1 b2 vddl 0 line
XWck ck 0 cparasitic c=2f
XWd dout 0 cparasitic c=3f
XWg gclk 0 cparasitic c=3f

.control
set num_threads=1
option method=trap

* NO TRANSIENT FALLBACK
* The dca and the line have an operating point that Newton, gmin or source stepping finds, with
* the output latch low. A zero optran step turns ngspice's transient operating point off, so a
* failed operating point stops the run at once.
optran 1 1 1 0 1u 0
op
let vsup = v(vdd)
let vp = v(vpre)
set vsup = "$&vsup"
set vpreset = "$&vp"
setplot const

* LOCK POINTS
* vctrl where the first edge through an empty line takes one period from ref to fb, on band 1
* for 600 MHz and band 5 for 300 MHz. A secant search on 1/delay starts at 0.80 V and a second
* point, and the lock point is the estimate after three more runs. A run whose fb edge misses
* the window is moved halfway back to the last point that had one.
let vlock = vector(2)
let pers = vector(2)
let pers[0] = 1.6667e-9
let pers[1] = 3.3333e-9
let vsecond = vector(2)
let vsecond[0] = 0.60
let vsecond[1] = 0.70
let m = 0
while m < 2
  if m = 1
    alter vb2 dc=$vsup
  end
  let tper = pers[m]
  let wid = 0.5*tper - 60e-12
  set per = "$&tper"
  set wid = "$&wid"
  alter @vclk[pulse] = [ 0 $vsup 1n 60p 60p $wid $per ]
  let tstop = 3e-9 + 1.5*tper
  set tstop = "$&tstop"
  let vnext = 0.80
  let va = 0
  let ga = 0
  let vb = 0
  let gb = 0
  let k = 0
  while k < 5
    let v = vnext
    alter vc dc=$&v
    tran 20p $tstop 0 20p
    let vh = 0.5*$vsup
    let dref = 1
    meas tran dref trig v(ref) val=$&vh rise=1 targ v(fb) val=$&vh rise=1
    set dd = "$&dref"
    setplot const
    let d = $dd
    if d < 1e-6
      let va = vb
      let ga = gb
      let vb = v
      let gb = 1e-9/d - 1e-9/tper
      if k = 0
        let vnext = vsecond[m]
      else
        let vnext = vb - gb*(vb - va)/(gb - ga)
      end
    else
      let vnext = 0.5*(v + vb)
    end
    if vnext < 0.3
      let vnext = 0.3
    end
    if vnext > 0.9
      let vnext = 0.9
    end
    let k = k + 1
  end
  let vlock[m] = vnext
  let m = m + 1
end
alter vb2 dc=0
let vlock600_v = vlock[0]
let vlock300_v = vlock[1]
print vlock600_v vlock300_v

* DUTY CASES
* Each case runs 7 periods from the operating point, and cycles 4 to 6 are read from vdd/2
* crossings of the dca output. The dca and the line carry no state from one period to the next
* once the code latches have loaded, which they do at the operating point; settle_pct, the
* change in duty from cycle 3 to cycle 6 at mid code, shows it.
* case: code, period index, input duty, vctrl (0 lock, 1 vpre)
let nc = 12
let ccode = vector(12)
let cper = vector(12)
let cduty = vector(12)
let cvpre = vector(12)
compose ccode values 64 48 80 31 32 63 95 96 48 80 127 0
compose cper values 0 0 0 0 0 0 0 0 1 1 0 0
compose cduty values 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.4 0.6
compose cvpre values 0 0 0 0 0 0 0 0 0 0 1 1
let duty = vector(12)
let rise = vector(12)
let settle = 0
let power = 0
let j = 0
while j < nc
  let tper = pers[cper[j]]
  let wid = cduty[j]*tper - 60e-12
  set per = "$&tper"
  set wid = "$&wid"
  alter @vclk[pulse] = [ 0 $vsup 1n 60p 60p $wid $per ]
  if cper[j] = 1
    alter vb2 dc=$vsup
  else
    alter vb2 dc=0
  end
  if cvpre[j] = 1
    alter vc dc=$vpreset
  else
    let v = vlock[cper[j]]
    alter vc dc=$&v
  end
  let c = ccode[j]
  let b = 0
  while b < 7
    let bit = floor(c/2^b) - 2*floor(c/2^(b+1))
    let vb = bit*$vsup
    set vb = "$&vb"
    set bn = "$&b"
    alter vt$bn dc=$vb
    let b = b + 1
  end
  let tstop = 1.2e-9 + 7*tper
  set tstop = "$&tstop"
  let tstep = tper/100
  set tstep = "$&tstep"
  tran $tstep $tstop 0 $tstep
  let vh = 0.5*$vsup
  let dsum = 0
  let rsum = 0
  let d3 = 0
  let k = 3
  while k < 7
    let tr = -1
    let tf = -1
    let tn = -1
    meas tran ti when v(ck)=$&vh rise=$&k
    meas tran tr when v(dout)=$&vh rise=1 td=$&ti
    if tr > 0
      meas tran tf when v(dout)=$&vh fall=1 td=$&tr
    end
    if tf > tr
      meas tran tn when v(dout)=$&vh rise=1 td=$&tf
    end
    * An output that stops switching reads as 0 % duty, so its rows fail.
    let dk = 0
    if tn > tf
      let dk = 100*(tf - tr)/(tn - tr)
    end
    if k = 3
      let d3 = dk
    else
      let dsum = dsum + dk
      let rsum = rsum + tr - ti
    end
    let k = k + 1
  end
  let dm = dsum/3
  let rm = rsum/3
  let dch = abs(dk - d3)
  let tend = ti + tper
  meas tran ip avg i(vdca) from=$&ti to=$&tend
  let pw = -1e3*ip*$vsup
  set dm = "$&dm"
  set rm = "$&rm"
  set dch = "$&dch"
  set pw = "$&pw"
  setplot const
  let duty[j] = $dm
  let rise[j] = $rm
  if j = 0
    let settle = $dch
    let power = $pw
  end
  let j = j + 1
end
print duty rise

* FIGURES
* Steps are read at the dca output, as a share of T.
let step_600_pct = (duty[2] - duty[1])/32
let step_300_pct = (duty[9] - duty[8])/32
let rise_shift_ps = 1e12*(vecmax(rise[0,7]) - vecmin(rise[0,7]))
let carry31 = (duty[4] - duty[3])/step_600_pct
let carry63 = (duty[0] - duty[5])/step_600_pct
let carry95 = (duty[7] - duty[6])/step_600_pct
let dnl_min_lsb = min(carry31, min(carry63, carry95))
let dnl_max_lsb = max(carry31, max(carry63, carry95))
let range_hi_pct = duty[10] - 40
let range_lo_pct = duty[11] - 60
let mid_offset_pct = duty[0] - 50
let settle_pct = settle
let power_mw = power
let vpre_v = $vpreset
print step_600_pct step_300_pct rise_shift_ps carry31 carry63 carry95 dnl_min_lsb dnl_max_lsb
print range_lo_pct range_hi_pct mid_offset_pct settle_pct power_mw vpre_v

* CODE STEPS
* The code steps 0 to 127 and back eight times each at the 600 MHz lock point. Every period
* must give exactly one rising and one falling edge at the dca output.
alter vt6 dc=0
alterparam ast=$vsup
reset
alter vt6 dc=0
alter vb2 dc=0
let v = vlock[0]
alter vc dc=$&v
tran 20p 66n 0 20p
let vh = 0.5*$vsup
* The count runs from 2.75 to 36.75 periods after the first input edge, at code 0 at both ends.
* The output's window is shifted by the mid-code rising delay, so each output edge is counted
* with the input edge that caused it.
let tw0 = 1e-9 + 2.75*1.6667e-9
let tw1 = 1e-9 + 36.75*1.6667e-9
let dr = rise[0]
let hi = v(dout) gt $&vh
let ck1 = v(ck) gt $&vh
let np = length(hi)
let tm = time[1,np-1]
let dh = hi[1,np-1] - hi[0,np-2]
let dc = ck1[1,np-1] - ck1[0,np-2]
let wc = (tm ge tw0)*(tm le tw1)
let wo = (tm ge tw0 + dr)*(tm le tw1 + dr)
let outr = mean(wo*(dh gt 0))*length(wo)
let outf = mean(wo*(dh lt 0))*length(wo)
let ckr = mean(wc*(dc gt 0))*length(wc)
let code_step_extra_edges = abs(outr - ckr) + abs(outf - ckr)
print outr outf ckr code_step_extra_edges
.endc
.end
