Dewtap whole loop on transistors on the band that its own race search keeps
.include metered/line.spice
.include metered/dewtap.spice
.include ../spice/vmon.spice

.param fref_mhz=600
.param tref={1u/fref_mhz}
.param tedge=60p

* BAND
* The deck keeps the band that the logic's search keeps, found below by the same race on these
* transistors. probe is 1 while a race runs: the preset stays on, and the gate opens at topen.
* The gate-clock flops start in either state at the operating point and can pass the first edges,
* so the gate is held low for three periods first, which flushes those edges and lets the dca's
* period settle before the race.
.param band=4
.param probe=0
.param bit0={band - 2*floor(band/2)}
.param bit1={floor(band/2) - 2*floor(band/4)}
.param bit2={floor(band/4)}
.param topen={2n + 3*tref}
.param trel={probe > 0.5 ? 1u : 20n}
.csparam tref={tref}
.csparam trel={trel}

* SUPPLIES
* The IP's supply is measured alone, so the bench's own drivers sit on vdrv.
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* INPUT CLOCK: 150 mV peak to peak a side about 0.6 V, 50 ohm rppd sources, 60 ps edges
Vckp ckp_s 0 pulse({0.6-0.075} {0.6+0.075} 2n {tedge} {tedge} {tref/2-tedge} {tref})
Vckn ckn_s 0 pulse({0.6+0.075} {0.6-0.075} 2n {tedge} {tedge} {tref/2-tedge} {tref})
XRckp ckp_s ckp 0 rppd w=5u l=0.96u
XRckn ckn_s ckn 0 rppd w=5u l=0.96u
XWckp ckp 0 cparasitic c=50f
XWckn ckn 0 cparasitic c=50f

* CONTROLS FROM THE LOGIC, through standard-cell drivers
Ven en_s 0 {vdd}
Vgate gate_s 0 pwl(0 {(1-probe)*vdd} {topen} {(1-probe)*vdd} {topen+tedge} {vdd})
Vmode mode_s 0 {(1-probe)*vdd}
Vpreset preset_s 0 pwl(0 {vdd} {trel} {vdd} {trel+tedge} 0)
Vpump pump_s 0 pwl(0 0 {trel+tref} 0 {trel+tref+tedge} {vdd})
Vb0 b0_s 0 {bit0*vdd}
Vb1 b1_s 0 {bit1*vdd}
Vb2 b2_s 0 {bit2*vdd}
Vtrim0 trim0_s 0 0
Vtrim1 trim1_s 0 {vdd}
Xden en en_s vdrv 0 sg13g2_buf_2
Xdgate gate gate_s vdrv 0 sg13g2_buf_2
Xdmode mode mode_s vdrv 0 sg13g2_buf_2
Xdpreset preset preset_s vdrv 0 sg13g2_buf_2
Xdpump pump_en pump_s vdrv 0 sg13g2_buf_2
Xdb0 b0 b0_s vdrv 0 sg13g2_buf_2
Xdb1 b1 b1_s vdrv 0 sg13g2_buf_2
Xdb2 b2 b2_s vdrv 0 sg13g2_buf_2
* Mid trim code 64, the code the logic starts from: t6 high, t0 to t5 low.
Xdt0 t0 trim0_s vdrv 0 sg13g2_buf_2
Xdt1 t1 trim0_s vdrv 0 sg13g2_buf_2
Xdt2 t2 trim0_s vdrv 0 sg13g2_buf_2
Xdt3 t3 trim0_s vdrv 0 sg13g2_buf_2
Xdt4 t4 trim0_s vdrv 0 sg13g2_buf_2
Xdt5 t5 trim0_s vdrv 0 sg13g2_buf_2
Xdt6 t6 trim1_s vdrv 0 sg13g2_buf_2

* DEVICE UNDER TEST
Xdut ckp ckn en gate mode preset pump_en b0 b1 b2 t0 t1 t2 t3 t4 t5 t6 spine clk_ctl clk_lost
+ early late vhigh vlow duty_high harm_high vdd 0 dewtap

* LOADS: the spine, and the logic's inputs on the monitor outputs
XCspine spine 0 cparasitic c=300f
Xlclk lclk clk_ctl vdrv 0 sg13g2_inv_1
Xllost llost clk_lost vdrv 0 sg13g2_inv_1
Xlearly learly early vdrv 0 sg13g2_inv_1
Xllate llate late vdrv 0 sg13g2_inv_1
Xlhigh lhigh vhigh vdrv 0 sg13g2_inv_1
Xllow llow vlow vdrv 0 sg13g2_inv_1
Xlduty lduty duty_high vdrv 0 sg13g2_inv_1
Xlharm lharm harm_high vdrv 0 sg13g2_inv_1

* SAVED VECTORS
* Only what the control section reads is kept, because a run holds over a hundred periods of the
* whole top. Eight copies of the first race side by side ran about 9 % slower with every node
* kept (Runs outside CI, Saved vectors and the deck store's reach).
.save v(vdd) v(xdut.vctrl) v(xdut.fb) v(xdut.ref) v(early) v(late) i(Vdd)
+ i(v.xdut.vrx) i(v.xdut.vgatesync) i(v.xdut.vicg) i(v.xdut.vmonbuf) i(v.xdut.vdiv8)
+ i(v.xdut.vclkmon) i(v.xdut.xline.vvcbias) i(v.xdut.xline.vstages) i(v.xdut.xline.vdummies)
+ i(v.xdut.vtapbuf) i(v.xdut.vpen) i(v.xdut.vpfd) i(v.xdut.vcp) i(v.xdut.vbias) i(v.xdut.vphsamp)
+ i(v.xdut.vharmdet) i(v.xdut.vvmon) i(v.xdut.vdca) i(v.xdut.vdutydet) i(v.xdut.vsacmp)

.control
set num_threads=1

* BAND SEARCH
* Three races as the logic runs them: band 4, then 2 or 6, then the odd band, each from its own
* operating point with the line flushed and vctrl at vpre. Only early sets a bit, and late or no
* verdict leaves it clear. gatesync passes the opening within two periods, and the race shows at
* the third ref edge after that, so each race stops six periods after topen. The races step at
* T/50 without the 25 ps cap of the loop run at 300 MHz, because only their sign is read.
let kept = 0
let probe_bit = 4
let races = 0
let race_verdicts = 0
let tprobe = 2n + 9*tref
let tpstep = tref/50
while probe_bit > 0.5
  let trial = kept + probe_bit
  set trialv = "$&trial"
  alterparam band=$trialv
  alterparam probe=1
  reset
  tran $&tpstep $&tprobe 0 $&tpstep
  let v_probe = v(xdut.vctrl)[0]
  let probe_ok = 0
  if v_probe > -1
    if v_probe < 2
      let probe_ok = 1
    end
  end
  if probe_ok < 1
    echo "loop: the operating point of the race on band $trialv failed"
    quit 1
  end
  let raced_early = v(early)[length(time)-1]
  let raced_late = v(late)[length(time)-1]
  echo "loop: race on band $trialv reads early $&raced_early V, late $&raced_late V"
  set won = 0
  set verdict = 0
  if raced_early > 0.5*v(vdd)[0]
    set won = 1
    set verdict = 1
  end
  if raced_late > 0.5*v(vdd)[0]
    set verdict = 1
  end
  setplot const
  destroy all
  if $won > 0
    let kept = trial
  end
  let races = races + 1
  if $verdict > 0
    let race_verdicts = race_verdicts + 1
  end
  let probe_bit = floor(probe_bit/2)
end
set keptv = "$&kept"
alterparam band=$keptv
alterparam probe=0
reset
let band = kept

* RUN IN CHUNKS
* The transient stops every 10 cycles after the first 50 to test for lock, and ends once the
* loop holds lock or after nmax cycles, so a fast corner does not pay for the slow one.
let nmax = 400
let tstop = trel + nmax*tref
let tstep = tref/50

* A T/50 step at 300 MHz (67 ps) left about 20 ps of integration noise on the locked phase
* error at ff_cold, and 33 ps moved it by 6.9 ps, so the step is capped at 25 ps there: against
* 20 ps that moved the static phase error by 1.2 ps or less at the three corners and no lock
* count (Runs outside CI, CI time: the fault check's shares and the 300 MHz step). At 600 MHz a
* 20 ps step moved no tail figure by more than 1.3 ps, and T/50 is kept.
if tstep > 35p
  let tstep = 25p
end

let tcheck = trel + 50*tref
stop when time > $&tcheck
tran $&tstep $&tstop 0 $&tstep

* OPERATING POINT
* A failed operating point leaves every node NaN and the transient runs on, so the deck stops
* here unless vctrl started at a real level. A NaN fails both comparisons.
let v_start = v(xdut.vctrl)[0]
let op_ok = 0
if v_start > -1
  if v_start < 2
    let op_ok = 1
  end
end
if op_ok < 1
  echo "loop: the operating point failed, vctrl starts at $&v_start"
  quit 1
end

let err = vector(nmax)*0
let n = 0
let locked = 0
let lock_cycles = 0
let tail = 40
let vh = 0.5*v(vdd)[0]
let checks = 0
while checks < 80
  let tnow = time[length(time)-1]

  * PHASE ERROR: each fb rise against the nearest ref rise
  while trel + (n + 2)*tref < tnow
    let t0 = trel + (n + 0.5)*tref
    let tf = -1
    let tr = -1
    meas tran tf when v(xdut.fb)=$&vh rise=1 from=$&t0
    let t1 = tf - tref/2
    meas tran tr when v(xdut.ref)=$&vh rise=1 from=$&t1
    if tf < t0
      let err[n] = 1e4
    else
      let err[n] = (tf - tr)*1e12
    end
    let n = n + 1
  end

  * LOCK: the last 40 cycles inside the narrowest window, the mean of the last 20 within
  * 3 ps of the 20 before, and vctrl inside its window, so a loop pinned at a rail never
  * counts as locked. The error wanders a few ps from cycle to cycle, so its mean is judged.
  let worst = 0
  let lo = 1e6
  let hi = -1e6
  let mean_new = 0
  let mean_old = 0
  let k = n - tail
  while k < n
    if abs(err[k]) > worst
      let worst = abs(err[k])
    end
    if err[k] < lo
      let lo = err[k]
    end
    if err[k] > hi
      let hi = err[k]
    end
    if k < n - 20
      let mean_old = mean_old + err[k]/20
    else
      let mean_new = mean_new + err[k]/20
    end
    let k = k + 1
  end
  let vnow = v(xdut.vctrl)[length(time)-1]
  let inside = 0
  if vnow > 0.35
    if vnow < 0.80
      let inside = 1
    end
  end
  if worst < 100
    if abs(mean_new - mean_old) < 3
      if inside > 0
        let locked = 1
        let lock_cycles = n
        break
      end
    end
  end
  if tnow > tstop - tref
    break
  end

  let tcheck = tnow + 10*tref
  delete all
  stop when time > $&tcheck
  resume
  let checks = checks + 1
end

* FIGURES at the end of the run
let tnow = time[length(time)-1]
let spe_ps = abs(mean_new)
let err_start_ps = err[0]
let worst_tail_ps = worst
let wander_tail_ps = hi - lo
let run_cycles = n
let vctrl_end = v(xdut.vctrl)[length(time)-1]

* EVEN-ODD DIFFERENCE over the same tail
let sum_even = 0
let sum_odd = 0
let k = n - tail
while k < n
  if k - 2*floor(k/2) < 0.5
    let sum_even = sum_even + err[k]
  else
    let sum_odd = sum_odd + err[k]
  end
  let k = k + 1
end
let even_odd_ps = (sum_even - sum_odd)/(tail/2)

* POWER over the last 20 cycles, IP supply only
let tp0 = tnow - 20*tref
let tp1 = tnow - tref/100
meas tran idd avg i(Vdd) from=$&tp0 to=$&tp1
let power_mw = -idd*v(vdd)[0]*1e3

* POWER BY BLOCK over the same cycles, from the 0 V source in each block's supply branch
meas tran i_rx avg i(v.xdut.vrx) from=$&tp0 to=$&tp1
meas tran i_gatesync avg i(v.xdut.vgatesync) from=$&tp0 to=$&tp1
meas tran i_icg avg i(v.xdut.vicg) from=$&tp0 to=$&tp1
meas tran i_monbuf avg i(v.xdut.vmonbuf) from=$&tp0 to=$&tp1
meas tran i_div8 avg i(v.xdut.vdiv8) from=$&tp0 to=$&tp1
meas tran i_clkmon avg i(v.xdut.vclkmon) from=$&tp0 to=$&tp1
meas tran i_vcbias avg i(v.xdut.xline.vvcbias) from=$&tp0 to=$&tp1
meas tran i_stages avg i(v.xdut.xline.vstages) from=$&tp0 to=$&tp1
meas tran i_dummies avg i(v.xdut.xline.vdummies) from=$&tp0 to=$&tp1
meas tran i_tapbuf avg i(v.xdut.vtapbuf) from=$&tp0 to=$&tp1
meas tran i_pen avg i(v.xdut.vpen) from=$&tp0 to=$&tp1
meas tran i_pfd avg i(v.xdut.vpfd) from=$&tp0 to=$&tp1
meas tran i_cp avg i(v.xdut.vcp) from=$&tp0 to=$&tp1
meas tran i_bias avg i(v.xdut.vbias) from=$&tp0 to=$&tp1
meas tran i_phsamp avg i(v.xdut.vphsamp) from=$&tp0 to=$&tp1
meas tran i_harmdet avg i(v.xdut.vharmdet) from=$&tp0 to=$&tp1
meas tran i_vmon avg i(v.xdut.vvmon) from=$&tp0 to=$&tp1
meas tran i_dca avg i(v.xdut.vdca) from=$&tp0 to=$&tp1
meas tran i_dutydet avg i(v.xdut.vdutydet) from=$&tp0 to=$&tp1
meas tran i_sacmp avg i(v.xdut.vsacmp) from=$&tp0 to=$&tp1
let power_rx_mw = i_rx*v(vdd)[0]*1e3
let power_gatesync_mw = i_gatesync*v(vdd)[0]*1e3
let power_icg_mw = i_icg*v(vdd)[0]*1e3
let power_monbuf_mw = i_monbuf*v(vdd)[0]*1e3
let power_div8_mw = i_div8*v(vdd)[0]*1e3
let power_clkmon_mw = i_clkmon*v(vdd)[0]*1e3
let power_vcbias_mw = i_vcbias*v(vdd)[0]*1e3
let power_stages_mw = i_stages*v(vdd)[0]*1e3
let power_dummies_mw = i_dummies*v(vdd)[0]*1e3
let power_tapbuf_mw = i_tapbuf*v(vdd)[0]*1e3
let power_pen_mw = i_pen*v(vdd)[0]*1e3
let power_pfd_mw = i_pfd*v(vdd)[0]*1e3
let power_cp_mw = i_cp*v(vdd)[0]*1e3
let power_bias_mw = i_bias*v(vdd)[0]*1e3
let power_phsamp_mw = i_phsamp*v(vdd)[0]*1e3
let power_harmdet_mw = i_harmdet*v(vdd)[0]*1e3
let power_vmon_mw = i_vmon*v(vdd)[0]*1e3
let power_dca_mw = i_dca*v(vdd)[0]*1e3
let power_dutydet_mw = i_dutydet*v(vdd)[0]*1e3
let power_sacmp_mw = i_sacmp*v(vdd)[0]*1e3
let power_blocks_mw = power_rx_mw + power_gatesync_mw + power_icg_mw + power_monbuf_mw + power_div8_mw + power_clkmon_mw + power_vcbias_mw + power_stages_mw + power_dummies_mw
let power_blocks_mw = power_blocks_mw + power_tapbuf_mw + power_pen_mw + power_pfd_mw + power_cp_mw + power_bias_mw + power_phsamp_mw + power_harmdet_mw + power_vmon_mw
let power_blocks_mw = power_blocks_mw + power_dca_mw + power_dutydet_mw + power_sacmp_mw
let power_sum_diff_pct = 100*(power_blocks_mw - power_mw)/power_mw

print band races race_verdicts locked spe_ps power_mw lock_cycles run_cycles err_start_ps worst_tail_ps wander_tail_ps even_odd_ps vctrl_end
print power_rx_mw power_gatesync_mw power_icg_mw power_monbuf_mw power_div8_mw power_clkmon_mw power_vcbias_mw power_stages_mw power_dummies_mw
print power_tapbuf_mw power_pen_mw power_pfd_mw power_cp_mw power_bias_mw power_phsamp_mw power_harmdet_mw power_vmon_mw
print power_dca_mw power_dutydet_mw power_sacmp_mw power_blocks_mw power_sum_diff_pct

* TRAJECTORY for the lock plot
wrdata loop_vctrl.txt v(xdut.vctrl)
let cycle = vector(n)
let error_ps = err[0,n-1]
setscale cycle
wrdata loop_error.txt error_ps
.endc
.end
