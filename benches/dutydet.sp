dutydet bench: mean-voltage duty against spine crossing duty, settling, ripple and power

.param t6=1.6667n
.param t3=3.3333n
.param tedge=60p
* Duty steps of the step case, in the low phase of both 600 MHz inputs
.param tup={1n + 180.8*t6}
.param tdown={1n + 330.8*t6}
.param tend={1n + 480.8*t6}

* SUPPLIES
* The cells sit on vdd and everything else on vdrv. Case b's cell has its own ammeter.
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vib vdd vddb 0

* INPUTS: 60 ps pulses into kit buffers
Va src_a 0 pulse(0 {vdd} 1n {tedge} {tedge} {0.4*t6-tedge} {t6})
Vb src_b 0 pulse(0 {vdd} 1n {tedge} {tedge} {0.5*t6-tedge} {t6})
Vc src_c 0 pulse(0 {vdd} 1n {tedge} {tedge} {0.6*t6-tedge} {t6})
Vd src_d 0 pulse(0 {vdd} 1n {tedge} {tedge} {0.4*t3-tedge} {t3})
Ve src_e 0 pulse(0 {vdd} 1n {tedge} {tedge} {0.5*t3-tedge} {t3})
Vf src_f 0 pulse(0 {vdd} 1n {tedge} {tedge} {0.6*t3-tedge} {t3})
Vs40 s40 0 pulse(0 {vdd} 1n {tedge} {tedge} {0.4*t6-tedge} {t6})
Vs60 s60 0 pulse(0 {vdd} 1n {tedge} {tedge} {0.6*t6-tedge} {t6})
Vsel ssel 0 pwl(0 0 {tup} 0 {tup+tedge} {vdd} {tdown} {vdd} {tdown+tedge} 0)
Xba in_a src_a vdrv 0 sg13g2_buf_2
Xbb in_b src_b vdrv 0 sg13g2_buf_2
Xbc in_c src_c vdrv 0 sg13g2_buf_2
Xbd in_d src_d vdrv 0 sg13g2_buf_2
Xbe in_e src_e vdrv 0 sg13g2_buf_2
Xbf in_f src_f vdrv 0 sg13g2_buf_2
Xms mux s40 s60 ssel vdrv 0 sg13g2_mux2_1
Xbs in_s mux vdrv 0 sg13g2_buf_2

* SPINES: tapbuf into 300 fF
Xta in_a sp_a vdrv 0 tapbuf
Xtb in_b sp_b vdrv 0 tapbuf
Xtc in_c sp_c vdrv 0 tapbuf
Xtd in_d sp_d vdrv 0 tapbuf
Xte in_e sp_e vdrv 0 tapbuf
Xtf in_f sp_f vdrv 0 tapbuf
Xts in_s sp_s vdrv 0 tapbuf
XCsa sp_a 0 cparasitic c=300f
XCsb sp_b 0 cparasitic c=300f
XCsc sp_c 0 cparasitic c=300f
XCsd sp_d 0 cparasitic c=300f
XCse sp_e 0 cparasitic c=300f
XCsf sp_f 0 cparasitic c=300f
XCss sp_s 0 cparasitic c=300f

* DETECTORS
Xda sp_a ap_a an_a vdd 0 dutydet
Xdb sp_b ap_b an_b vddb 0 dutydet
Xdc sp_c ap_c an_c vdd 0 dutydet
Xdd sp_d ap_d an_d vdd 0 dutydet
Xde sp_e ap_e an_e vdd 0 dutydet
Xdf sp_f ap_f an_f vdd 0 dutydet
Xds sp_s ap_s an_s vdd 0 dutydet

* COMPARATOR LOAD
* The input device of sacmp (4u/0.5u) on each average. Two 2u/0.13u gates would be a quarter
* of its gate area and would read the settling about 15 % fast.
Xgapa 0 ap_a 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xgana 0 an_a 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xgapb 0 ap_b 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xganb 0 an_b 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xgapc 0 ap_c 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xganc 0 an_c 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xgapd 0 ap_d 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xgand 0 an_d 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xgape 0 ap_e 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xgane 0 an_e 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xgapf 0 ap_f 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xganf 0 an_f 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xgaps 0 ap_s 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xgans 0 an_s 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* WIRE LOADS
Xwa in_a 0 cparasitic c=2f
Xwb in_b 0 cparasitic c=2f
Xwc in_c 0 cparasitic c=2f
Xwd in_d 0 cparasitic c=2f
Xwe in_e 0 cparasitic c=2f
Xwf in_f 0 cparasitic c=2f
Xws in_s 0 cparasitic c=2f
Xwms mux 0 cparasitic c=2f

.control
set num_threads=1
option method=trap
let tstop = 1n + 480.8*1.6667n
tran 10p $&tstop 0 20p
let tlast = time[length(time)-1]
if tlast < 0.999*tstop
  echo "error: dutydet transient stopped at $&tlast s"
  quit 1
end
let vsup = v(vdd)[0]
let vh = 0.5*vsup

* STATIC CASES
* The step case settles to 0.1 % of duty within 200 ns at every corner. A cold start is a step
* of at most 60 % of duty, so by 650 ns every case is within 0.001 % of duty of its final
* value. Each case is read over whole periods from its first rising crossing after 650 ns,
* 60 periods at 600 MHz and 30 at 300 MHz.
let errs = vector(6)
let duties = vector(6)
let k = 0
foreach c a b c d e f
  let nper = 60
  if k > 2
    let nper = 30
  end
  let tw = 650e-9
  meas tran tfirst when v(sp_$c)=$&vh rise=1 td=$&tw
  let tr = tfirst
  let high = 0
  let m = 0
  while m < nper
    meas tran tfall when v(sp_$c)=$&vh fall=1 td=$&tr
    meas tran tnext when v(sp_$c)=$&vh rise=1 td=$&tfall
    let high = high + tfall - tr
    let tr = tnext
    let m = m + 1
  end
  let dcross = high/(tr - tfirst)
  let dcase = v(ap_$c) - v(an_$c)
  meas tran mdiff avg dcase from=$&tfirst to=$&tr
  let dmean = mdiff/(2*vsup) + 0.5
  let duties[k] = 100*dcross
  let errs[k] = 100*(dmean - dcross)
  if k = 1
    meas tran icell avg i(vib) from=$&tfirst to=$&tr
  end
  if k = 3
    meas tran rip pp dcase from=$&tfirst to=$&tr
  end
  let k = k + 1
end

* STEP CASE
* Each final value is the mean over the 18 periods before the next step or the end, 249 ns
* after its step. A settling time well short of that shows the final value was settled.
let dstep = v(ap_s) - v(an_s)
let tu = 1n + 180.8*1.6667n
let td = 1n + 330.8*1.6667n
let tu2 = td - 18*1.6667n
let td2 = tstop - 18*1.6667n
meas tran fup avg dstep from=$&tu2 to=$&td
meas tran fdown avg dstep from=$&td2 to=$&tstop
let band = 0.001*2*vsup
let uplo = fup - band
let uphi = fup + band
let downlo = fdown - band
let downhi = fdown + band

* An overshoot past the far edge of the band is not expected, so those two measures may fail.
let tover_up = tu
let tover_down = td
meas tran tin_up when dstep=$&uplo cross=LAST from=$&tu to=$&td
meas tran tover_up when dstep=$&uphi cross=LAST from=$&tu to=$&td
meas tran tin_down when dstep=$&downhi cross=LAST from=$&td to=$&tstop
meas tran tover_down when dstep=$&downlo cross=LAST from=$&td to=$&tstop

* FIGURES
let error_pct = vecmax(abs(errs))
let settle_ns = 1e9*max(max(tin_up, tover_up) - tu, max(tin_down, tover_down) - td)
let ripple_pct = 100*rip/(2*vsup)
let power_uw = 1e6*icell*vsup
let err600_40_pct = errs[0]
let err600_50_pct = errs[1]
let err600_60_pct = errs[2]
let err300_40_pct = errs[3]
let err300_50_pct = errs[4]
let err300_60_pct = errs[5]
let duty600_40_pct = duties[0]
let duty600_60_pct = duties[2]
let duty300_40_pct = duties[3]
let duty300_60_pct = duties[5]
print error_pct settle_ns ripple_pct power_uw
print err600_40_pct err600_50_pct err600_60_pct err300_40_pct err300_50_pct err300_60_pct
print duty600_40_pct duty600_60_pct duty300_40_pct duty300_60_pct
.endc
.end
