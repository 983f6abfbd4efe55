# Dewtap datasheet

Dewtap delays a 300 to 600 MHz clock by exactly a quarter period. A receiver squares the
differential input, a clock-gating cell passes it into a five-stage current-starved line, and a
tri-state detector compares the edge out of stage 4 with the next edge out of stage 0. A
current-steering pump moves the control voltage on a 1 pF cap_cmim until stages 1 to 4 delay
one period, so the output of stage 1 is the 90-degree tap. A tapered buffer drives that tap
onto a 300 fF spine.

The figures in this datasheet are from the CI run on the redrawn detector, before the receiver
was set from two rising edges, the line's band-0 capacitor was switched at its vss side, vmon's
reference was given one DC state and the lock window was made from the passives alone. They
were not remade for those changes. The README's results table and power-by-block table carry
the figures of the CI run on the changed cells, and Runs outside CI has their block runs.

Range comes from a 3-bit band of switched cap_cmim on every starved node, and the control
voltage trims within a band. The starving current is linear in vctrl through rppd, and the pump
current is a fixed share (alpha, about 0.66) of the same current, so the loop gain per
reference cycle is KT = alpha (T - Df) / (R Cctrl), set by the period and the passives.

Figures name the run that made them and say whether they come from the schematic or from the extracted layout. The pump and the detector are drawn, and every bench of the analog top simulates their extracted netlists; the other blocks are schematics with estimated wire loads.

## Ports of the analog top

| port | dir | meaning |
|---|---|---|
| ckp, ckn | in | differential clock, vdd/2 +- 0.1 V common mode, 150 mV peak to peak a side or more |
| en | in | IP enable; low turns the bias off |
| gate | in | line gate from the logic, retimed inside on the falling clock edge |
| mode | in | phsamp mode: 0 race (band search), 1 window (lock) |
| preset | in | holds vctrl at vpre |
| pump_en | in | enables detector and pump, retimed by the ref edge |
| b0, b1, b2 | in | band, 0 fastest |
| spine | out | 90-degree tap on the 300 fF spine |
| clk_ctl | out | input clock divided by 8, for the logic |
| clk_lost | out | high when the input clock has stopped; also stops the pump at once |
| early, late | out | phsamp flags, held for the logic's synchronisers |
| vhigh, vlow | out | vmon's flags: vctrl above or below the control window |
| avgp, avgn | out | harmdet average and its 3/8 vdd reference, for a comparator not built yet |
| vdd, vss | supply | 1.14 to 1.26 V |

## Cells

| cell | function | status |
|---|---|---|
| rx | self-biased complementary pairs with cross-coupled squaring | third design, self-biased; 49.7 to 51.8 % duty over vdd/2 +- 0.1 V common mode at every corner and at ss, -40 C, 1.14 V (schematic, Runs outside CI, Receiver, third self-biased attempt) |
| gatesync | two falling-edge flops from gate to the clock-gating cell | first cut, kit cells |
| stage | two starved inverters, 3-bit transmission-gate cap_cmim band on each output | first cut |
| vcbias | linear V-to-I on rppd, starving references at 2 Iref and Iref from their own legs, pump references | second cut, settles a 20 mV step within 7 ns |
| line | stages 0 to 4, a dummy stage, vcbias and dummy tap loads (level) | first cut |
| pfd | tri-state detector, own single-phase halves whose stored nodes a clocked keeper holds through the low phase, NAND-chain reset between mirror-image halves, en retimed by ref | drawn (layout/pfd.py, every track named by hand): 2,321 um2 and 216 fF of wiring from its layout and extraction; DRC and LVS clean (`signoff run signoff/pfd.toml` in the CI run named below, Runs outside CI, Detector redrawn with rising-edge storage) |
| cp | cascoded current-steering pump, replica amplifier, preset gate, reference copied unit for unit | drawn (layout/cp.py): 4,402 um2 with its 11.5 um replica cap_cmim on vrep, 351 fF of wiring from its layout and extraction; DRC and LVS clean (`signoff run signoff/cp.toml` in the CI run named below, Runs outside CI, Drawn pump) |
| bias | beta multiplier on rppd with start-up, ifloor and vpre, core opened with en low | first cut |
| phsamp | race detector and window detector, race clocks gated by mode | second cut, cut for power (0.108 mW at tt in the loop) |
| harmdet | ref-to-tap SR latch, RC average against 3/8 vdd | second cut, cut for power (0.083 mW at tt in the loop) |
| clkmon | retriggerable missing-clock detector | first cut |
| div8 | TSPC divide-by-8 | first cut |
| tapbuf | tapered inverter chain onto 300 fF | second cut, lighter taper (edge 94.7 ps at ss_hot against 100) |
| vmon | window monitor on vctrl: two comparators against a pnp-referenced rppd ladder, hysteresis outside the window | first cut; sets at 0.828 to 0.838 V and 0.317 to 0.321 V, clears at 0.813 to 0.823 V and 0.332 to 0.335 V, 9.4 to 13.5 uW over the three corners (schematic, Runs outside CI, vmon at the corners) |
| dca, dutydet, sacmp | duty-cycle corrector, detector, comparator | not built |
| dewtap_ctrl | start-up sequencer, band search, duty trims, lock supervision, registers (SystemVerilog) | routed in the kit's stock OpenROAD flow: 14,662 um2 at 46 % utilisation, 5,918 instances with tap and fill cells; setup slack 1.41 ns slow and 2.12 ns fast, hold slack 0.317 and 0.078 ns at 75 MHz with a 5 % derate (bench flow, run recorded in Runs outside CI, Logic flow, bench run). The flow stops after routing, because its LVS step fails as installed and no row needs it |

## Specification rows

The locked rows, with their figures at each corner, are in the README's results table. They
come from the CI run of `signoff run` on a clean clone of the commit "Loop under mismatch at
ss_hot on the redrawn detector: CI's samples and two more seeds recorded" (extracted pump and
detector, schematic elsewhere, and model, as marked there). The same run gave these further
figures.

- Loop power at 600 MHz was 2.226 mW at tt, 2.032 mW at ss_hot and 2.515 mW at ff_cold, and
  1.594, 1.494 and 1.791 mW at 300 MHz. The row holds at tt only. Power by block is in the
  table below.
- The loop took 139, 159 and 109 reference cycles to lock at 600 MHz (tt, ss_hot, ff_cold) and
  99, 109 and 69 at 300 MHz, and vctrl settled at 0.51, 0.61 and 0.46 V at 600 MHz. The static
  phase error at 300 MHz, which no row holds, was 47.7, 31.2 and 49.2 ps.
- The loop bench's tail (last 40 cycles, noiseless) wandered 5.7, 4.9 and 3.3 ps peak to peak
  at 600 MHz and 3.0, 4.0 and 9.4 ps at 300 MHz. Its even-odd difference was 0.06, 0.20 and
  0.20 ps at 600 MHz.
- KT from the model lies between 0.0224 (ss_hot, band 2, 540 MHz) and 0.179 (ff_cold, band 4,
  300 MHz) over every band and lock point from 300 to 600 MHz.
- The model's added random jitter at the tap at 600 MHz is 1.78 ps rms at tt, of which
  vcbias's voltage noise on the control path gives 1.60, the stages 0.76, the pump 0.15 and the
  bias reference 0.05 ps (design run of the model bench, Runs outside CI, Model bench on the
  redrawn detector). Input jitter is left out, because the tap follows it, and the receiver's
  share is the plan's 1.5 ps budget rather than a simulation.

## Power by block

Loop bench at 600 MHz, locked, logic excluded, in mW. Each block draws from its own branch of
vdd through an ammeter, and the blocks sum to the total within 0.0001 %. Extracted pump and
detector, schematic elsewhere, CI run named above.

| block | tt | ss_hot | ff_cold |
|---|---|---|---|
| pfd | 0.474 | 0.420 | 0.529 |
| tapbuf with the 300 fF spine | 0.400 | 0.381 | 0.421 |
| stages 0 to 5 | 0.365 | 0.326 | 0.411 |
| rx | 0.258 | 0.200 | 0.327 |
| vcbias | 0.237 | 0.264 | 0.240 |
| phsamp | 0.108 | 0.091 | 0.127 |
| harmdet | 0.083 | 0.072 | 0.095 |
| cp | 0.078 | 0.078 | 0.084 |
| bias | 0.043 | 0.040 | 0.047 |
| clkmon | 0.042 | 0.035 | 0.050 |
| div8 | 0.036 | 0.029 | 0.046 |
| monitor buffer | 0.016 | 0.015 | 0.019 |
| gatesync | 0.033 | 0.029 | 0.037 |
| icg | 0.024 | 0.021 | 0.027 |
| line input dummies | 0.027 | 0.022 | 0.041 |
| vmon | 0.003 | 0.009 | 0.014 |
| total | 2.226 | 2.032 | 2.515 |

The corrector (dca, dutydet and sacmp) is not built and not in these figures.

## Block benches

Own rows of the project, from the same CI run. Every one is met at the three corners except
the three linecont rows marked unmet, which stand in signoff/pending. The pfd and cp rows are
on their extracted netlists; the others on schematics.

| row | figure | limit | tt; ss_hot; ff_cold |
|---|---|---|---|
| vcbias_v0 | vcbias.v0_v | <= 0.33 V | tt 0.221; ss_hot 0.196; ff_cold 0.233 |
| vcbias_linearity | vcbias.linearity_pct | <= 2 % of span | tt 0.297; ss_hot 0.537; ff_cold 0.46 |
| vcbias_step_settle | vcbias.step_settle_ns | <= 7 ns | tt 5.23; ss_hot 5.98; ff_cold 4.48 |
| line_short_pulse_40 | linecont.duty40_fb_pct | >= 30 % | tt 7.49; ss_hot 4.59; ff_cold 0.0161 (unmet) |
| line_short_pulse_60 | linecont.duty60_fb_pct | <= 70 % | tt 69.2; ss_hot 73.1; ff_cold 63 (unmet) |
| line_pretrim_switching_600 | linecont.pre600_swing_min_pct | >= 90 % of vdd | tt 102; ss_hot 95.7; ff_cold 103 |
| line_pretrim_switching_300 | linecont.pre300_swing_min_pct | >= 90 % of vdd | tt 101; ss_hot 87.3; ff_cold 102 (unmet) |
| cp_mismatch | cp.mismatch_pct | <= 5 % | tt 1.4; ss_hot 1.25; ff_cold 1.65 |
| cp_alpha | cp.alpha | >= 0.55 and <= 0.8 Icp/Iref | tt 0.664; ss_hot 0.642; ff_cold 0.696 |
| cp_charge_per_cycle | cp.qnet_fc | >= -1 and <= 1 fC | tt -0.685; ss_hot -0.716; ff_cold -0.547 |
| cp_leak_off | cp.leak_off_na | <= 5 nA | tt 0.0168; ss_hot 0.226; ff_cold 0.0706 |
| cp_preset_settle | cp.preset_ns | <= 107 ns | tt 66.6; ss_hot 76.1; ff_cold 56.1 |
| bias_starts | bias.started | >= 1  | tt 1; ss_hot 1; ff_cold 1 |
| bias_settle | bias.start_en_ns | <= 107 ns | tt 39.9; ss_hot 35.4; ff_cold 43.1 |
| bias_ifloor | bias.ifloor_ua | >= 12 and <= 19 uA | tt 15.2; ss_hot 16.4; ff_cold 14.2 |
| bias_ifloor_headroom | bias.ifloor_droop_pct | <= 5 % | tt 3.15; ss_hot 3.14; ff_cold 3.36 |
| bias_vpre | bias.vpre_v | >= 0.7 and <= 0.8 V | tt 0.748; ss_hot 0.71; ff_cold 0.786 |
| bias_power | bias.power_uw | <= 50 uW | tt 43.3; ss_hot 40.4; ff_cold 47.4 |
| bias_off_current | bias.idd_off_na | <= 200 nA | tt 4.83; ss_hot 5.32; ff_cold 11 |
| pfd_dead_zone | pfd.dead_zone_ps | <= 0 ps | tt 0; ss_hot 0; ff_cold 0 |
| pfd_asymmetry | pfd.balance_ps | >= -20 and <= 20 ps | tt 1.39; ss_hot 1.76; ff_cold 1.05 |
| pfd_duty_balance | pfd.balance_shift_ps | <= 10 ps | tt 0.328; ss_hot 5.13; ff_cold 0.191 |
| pfd_reset_pulse | pfd.reset_pulse_ps | <= 400 ps at ss_hot | ss_hot 356 |
| pfd_gain | pfd.gain_pct | >= 95 and <= 105 % | tt 102; ss_hot 102; ff_cold 102 |
| pfd_peak | pfd.peak_pct | >= 95 % of vdd | tt 102; ss_hot 102; ff_cold 102 |
| pfd_drive_skew | pfd.drive_skew_ps | <= 15 ps | tt 5.37; ss_hot 6.35; ff_cold 5.17 |
| pfd_wake_order | pfd.wake_dn_first | >= 1  | tt 1; ss_hot 1; ff_cold 1 |
| phsamp_line_short | phsamp.d09_pct | >= 85 and <= 95 % of period | tt 87.6; ss_hot 87.6; ff_cold 89.3 |
| phsamp_line_long | phsamp.d11_pct | >= 105 and <= 115 % of period | tt 107; ss_hot 108; ff_cold 111 |
| phsamp_race | phsamp.race_wrong | <= 0  | tt 0; ss_hot 0; ff_cold 0 |
| phsamp_window_early | phsamp.window_early_ps | >= 100 and <= 160 ps | tt 135; ss_hot 135; ff_cold 125 |
| phsamp_window_late | phsamp.window_late_ps | >= 100 and <= 160 ps | tt 135; ss_hot 135; ff_cold 125 |
| harmdet_lock_margin | harmdet.lock_margin_mv | >= 60 mV | tt 142; ss_hot 131; ff_cold 152 |
| harmdet_harmonic_margin | harmdet.harm_margin_mv | >= 60 mV | tt 157; ss_hot 154; ff_cold 162 |
| rx_duty_min | rx.duty_min_pct | >= 47 % | tt 50.2; ss_hot 50.6; ff_cold 50.1 |
| rx_duty_max | rx.duty_max_pct | <= 53 % | tt 50.7; ss_hot 50.8; ff_cold 50.5 |
| rx_power | rx.power_mw | <= 0.45 mW | tt 0.257; ss_hot 0.2; ff_cold 0.325 |
| div8_ratio_300 | div8.ratio_300 | >= 7.99 and <= 8.01 input periods | tt 8; ss_hot 8; ff_cold 8 |
| div8_ratio_600 | div8.ratio_600 | >= 7.99 and <= 8.01 input periods | tt 8; ss_hot 8; ff_cold 8 |
| div8_pass | div8.pass_count | >= 4 frequencies | tt 4; ss_hot 4; ff_cold 4 |
| clkmon_timeout_min | clkmon.timeout_min_ns | >= 6.7 ns | tt 10.1; ss_hot 12.5; ff_cold 8.1 |
| clkmon_timeout_max | clkmon.timeout_max_ns | <= 15 ns | tt 10.1; ss_hot 12.6; ff_cold 8.14 |
| clkmon_recovery | clkmon.recovery_ns | <= 2 ns | tt 0.521; ss_hot 0.784; ff_cold 0.355 |
| clkmon_quiet_300 | clkmon.lost_peak_300_pct | <= 10 % of vdd | tt 0.00202; ss_hot 0.00137; ff_cold 0.00284 |
| clkmon_quiet_600 | clkmon.lost_peak_600_pct | <= 10 % of vdd | tt 0.00165; ss_hot 0.00136; ff_cold 0.002 |
| tapbuf_edge | tapbuf.edge_max_ps | <= 100 ps | tt 62.7; ss_hot 94.7; ff_cold 40.7 |
| vmon_high_set | vmon.high_set_v | >= 0.8 and <= 0.85 V | tt 0.834; ss_hot 0.828; ff_cold 0.838 |
| vmon_high_clear | vmon.high_clear_v | >= 0.8 V | tt 0.819; ss_hot 0.813; ff_cold 0.823 |
| vmon_low_set | vmon.low_set_v | >= 0.3 and <= 0.35 V | tt 0.319; ss_hot 0.317; ff_cold 0.321 |
| vmon_low_clear | vmon.low_clear_v | <= 0.35 V | tt 0.334; ss_hot 0.332; ff_cold 0.335 |
| vmon_power | vmon.power_uw | <= 20 uW | tt 11.2; ss_hot 9.4; ff_cold 13.5 |
| vmon_input_leak | vmon.input_leak_pa | <= 100 pA | tt 0.45; ss_hot 0.241; ff_cold 0.815 |
| vmon_quiet | vmon.flag_mid_pct | <= 10 % of vdd | tt 1.08e-05; ss_hot 3.06e-05; ff_cold 1.21e-05 |
| vmon_clean_edges | vmon.extra_edges | 0 edges | tt 0; ss_hot 0; ff_cold 0 |
| logic_cold_start | logic.cold_start_failures | <= 0  | tt 0 |

## Loop model and logic

| figure | value | source |
|---|---|---|
| model unit tests | 35 passed, 0 failed | `make unit`, CI run |
| meas unit tests | 30 passed, 0 failed | `make unit`, CI run |
| logic bench | 10 of 114 cases fail (listed), cold starts 0 of 27 fail | model and RTL, CI run |
| logic reset test | 0 unknown outputs | RTL in Icarus, CI run |
| dewtap_ctrl size | 846 cells, 123 flops | Yosys generic synthesis, design run |
| planted faults | band bits reversed, pump ratio slip, early and late swapped, and in signoff/cp.toml the missing contact in the drawn pump: each caught | CI run |

## Run time

Seconds a run, from each run's start and end in the CI run named above. The runs shared 8
cores, so each had about one core, and the seconds are close to CPU seconds.

| bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| line | 58 | 64 | 54 |
| linecont | 115 | 107 | 112 |
| vcbias | 64 | 57 | 60 |
| quad | 69 (samples 62 to 83) | 54 | 76 |
| cp | 33 | 36 | 38 |
| bias | 3 | 2 | 3 |
| pfd (extracted) | 53 | 56 | 56 |
| phsamp | 79 | 65 | 65 |
| harmdet | 46 | 39 | 44 |
| rx | 50 | 46 | 49 |
| div8 | 44 | 42 | 48 |
| clkmon | 7 | 8 | 6 |
| tapbuf | 1 | 0 | 1 |
| vmon | 5 | 6 | 5 |
| loop, 600 MHz (extracted) | 428 | 471 | 406 |
| loop, 300 MHz (extracted) | 612 | 694 | 470 |
| loop, ss_hot mismatch samples | | 325 to 1004 | |
| model | 136 | 145 | 142 |
| agree | 468 | 465 | 484 |
| logic, reset | 11, 1 | | |
| flow (one run, two cores) | 361 | | |

The seconds are those of the first CI run on the drawn blocks, before the detector was redrawn
and the model bench gained its balance, vmon, window and clkmon decks; they were not read again
from the CI run named above. In that run the agree bench took 334 to 346 CPU seconds of
characterisation and 269 to 299 of transistor loop a corner (10.0 to 10.8 CPU minutes), and
the whole CI run 33 minutes; the README gives the time of each configuration.

## Known limits of this cut

- A continuous 600 MHz clock of 40 % (or 60 %) duty dies in the line at the lock point, so the
  plan trims the duty on the kept band at vpre before the loop runs, where the line keeps
  switching (rows line_pretrim_switching_600 and _300; the 300 MHz row misses at ss_hot with
  87.3 % of vdd). The corrector that does the trim is not built yet.
- The static phase error is 36.7 to 48.7 ps at the corners, mostly the pump's net charge at
  zero error; the detector's own balance is 1 to 2 ps. One ss_hot mismatch sample never settles
  (the receiver and line duty case of design review P2), and two samples of ten in other seeds
  read 60.2 and 75.1 ps (Runs outside CI, Loop under mismatch at ss_hot on the redrawn detector).
- 200 and 700 MHz inputs lock, because the line reaches them and the logic has no frequency
  reference (design review N2).
- vcbias draws 0.237 mW at tt and cp 0.078 mW, over their shared 0.15 mW budget, and the
  detector 0.474 mW against about 0.2. The loop's power at tt is 2.226 mW against 2.5, which
  leaves 0.27 mW for the corrector, more than its 0.2 mW plan, but not the 2.10 mW planned
  before it.
- At the crossings, bias_ifloor, cp_charge_per_cycle, cp_leak_off, vcbias_step_settle and the
  phsamp window miss their rows (Crossings), and stand in signoff/pending.
