# Dewtap datasheet

Dewtap delays a 300 to 600 MHz clock by exactly a quarter period. A receiver squares the
differential input, a clock-gating cell passes it into a five-stage current-starved line, and a
tri-state detector compares the edge out of stage 4 with the next edge out of stage 0. A
current-steering pump moves the control voltage on a 1 pF cap_cmim until stages 1 to 4 delay
one period, so the output of stage 1 is the 90-degree tap. A tapered buffer drives that tap
onto a 300 fF spine.

Range comes from a 3-bit band of switched cap_cmim on every starved node, and the control
voltage trims within a band. The starving current is linear in vctrl through rppd, and the pump
current is a fixed share (alpha, about 0.66) of the same current, so the loop gain per
reference cycle is KT = alpha (T - Df) / (R Cctrl), set by the period and the passives.

All figures here are from the schematic (no extraction) and name the run that made them.

## Ports of the analog top

| port | dir | meaning |
|---|---|---|
| ckp, ckn | in | differential clock, 0.45 to 0.75 V common mode, 150 mV peak to peak a side or more |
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
| avgp, avgn | out | harmdet average and its 3/8 vdd reference, for a comparator not built yet |
| vdd, vss | supply | 1.14 to 1.26 V |

## Cells

| cell | function | status |
|---|---|---|
| rx | complementary receiver pair with cross-coupled squaring | first cut; rail-biased, not self-biased |
| gatesync | two falling-edge flops from gate to the clock-gating cell | first cut, kit cells |
| stage | two starved inverters, 3-bit transmission-gate cap_cmim band on each output | first cut |
| vcbias | linear V-to-I on rppd, starving references at 2 Iref and Iref from their own legs, pump references | second cut, settles a 20 mV step within 7 ns |
| line | stages 0 to 4, a dummy stage, vcbias and dummy tap loads (level) | first cut |
| pfd | tri-state detector, own single-phase flops, NAND reset with delay, en retimed by ref | first cut |
| cp | cascoded current-steering pump, replica amplifier, preset gate | first cut |
| bias | beta multiplier on rppd with start-up, ifloor and vpre, core opened with en low | first cut |
| phsamp | race detector and window detector | first cut |
| harmdet | ref-to-tap SR latch, RC average against 3/8 vdd | first cut |
| clkmon | retriggerable missing-clock detector | first cut |
| div8 | TSPC divide-by-8 | first cut |
| tapbuf | tapered inverter chain onto 300 fF | first cut |
| dca, dutydet, sacmp, vmon | duty-cycle corrector, detector, comparator, control-window monitor | not built |
| dewtap_ctrl | start-up sequencer, band search, duty trims, lock supervision, registers (SystemVerilog) | first cut, 846 cells and 123 flops in a Yosys generic synthesis, not taken through the kit's flow |

## Specification rows

The locked rows that are built, with their figures at each corner, are in the README's results
table (CI run on a clean clone, schematic). Every one is met. The same runs gave these further
figures.

Loop power at 600 MHz was 1.97 mW at ss_hot and 2.51 mW at ff_cold; the row holds at tt only. In the same runs the
loop took 129, 149 and 99 reference cycles to lock at 600 MHz (tt, ss_hot, ff_cold) and 79,
109 and 109 at 300 MHz, and vctrl settled at 0.51, 0.64 and 0.45 V at 600 MHz.

KT from the kt bench at the five lock points (300, 351, 450, 560 and 600 MHz) lay between
0.027 (ss_hot, 600 MHz) and 0.149 (ff_cold, 300 MHz) when it was run at the three corners
during design. CI does not run it, because no row uses it; `make bench BENCH=kt` does. The kt
rows themselves wait for the model.

## Block benches

Own rows of the project, from the CI run of the commit "Continuous-clock line bench with the short-pulse rows, unmet and listed; provenance of figures in the docs". Every one is met at the three corners except the two linecont rows, which stand unmet in
signoff/pending.

| row | figure | limit | tt; ss_hot; ff_cold |
|---|---|---|---|
| vcbias_v0 | vcbias.v0_v | <= 0.33 V | tt 0.262; ss_hot 0.246; ff_cold 0.268 |
| vcbias_linearity | vcbias.linearity_pct | <= 2 % of span | tt 0.0618; ss_hot 0.322; ff_cold 0.18 |
| cp_mismatch | cp.mismatch_pct | <= 5 % | tt 1.69; ss_hot 1.24; ff_cold 1.9 |
| cp_alpha | cp.alpha | >= 0.55 and <= 0.8 Icp/Iref | tt 0.663; ss_hot 0.64; ff_cold 0.696 |
| cp_charge_per_cycle | cp.qnet_fc | >= -1 and <= 1 fC | tt -0.459; ss_hot -0.705; ff_cold -0.341 |
| cp_leak_off | cp.leak_off_na | <= 5 nA | tt 0.0181; ss_hot 0.226; ff_cold 0.0718 |
| cp_preset_settle | cp.preset_ns | <= 107 ns | tt 64.9; ss_hot 74.7; ff_cold 54.3 |
| bias_starts | bias.started | >= 1  | tt 1; ss_hot 1; ff_cold 1 |
| bias_settle | bias.start_en_ns | <= 107 ns | tt 41.7; ss_hot 16.2; ff_cold 44.3 |
| bias_ifloor | bias.ifloor_ua | >= 12 and <= 19 uA | tt 15.2; ss_hot 16.5; ff_cold 14.2 |
| bias_ifloor_headroom | bias.ifloor_droop_pct | <= 5 % | tt 3.17; ss_hot 3.15; ff_cold 3.37 |
| bias_vpre | bias.vpre_v | >= 0.7 and <= 0.8 V | tt 0.748; ss_hot 0.71; ff_cold 0.786 |
| bias_power | bias.power_uw | <= 50 uW | tt 43.4; ss_hot 40.5; ff_cold 47.5 |
| bias_off_current | bias.idd_off_na | <= 200 nA | tt 18.2; ss_hot 87.9; ff_cold 12.5 |
| pfd_dead_zone | pfd.dead_zone_ps | <= 0 ps | tt 0; ss_hot 0; ff_cold 0 |
| pfd_asymmetry | pfd.balance_ps | >= -20 and <= 20 ps | tt 1.47; ss_hot 1.65; ff_cold 1.26 |
| pfd_gain | pfd.gain_pct | >= 95 and <= 105 % | tt 100; ss_hot 101; ff_cold 100 |
| pfd_drive_skew | pfd.drive_skew_ps | <= 15 ps | tt 3.72; ss_hot 9.72; ff_cold 3.38 |
| pfd_wake_order | pfd.wake_dn_first | >= 1  | tt 1; ss_hot 1; ff_cold 1 |
| phsamp_line_short | phsamp.d09_pct | >= 85 and <= 95 % of period | tt 90.0; ss_hot 90.5; ff_cold 90.4 |
| phsamp_line_long | phsamp.d11_pct | >= 105 and <= 115 % of period | tt 110; ss_hot 112; ff_cold 110 |
| phsamp_race | phsamp.race_wrong | <= 0  | tt 0; ss_hot 0; ff_cold 0 |
| phsamp_window_early | phsamp.window_early_ps | >= 100 and <= 160 ps | tt 135; ss_hot 145; ff_cold 145 |
| phsamp_window_late | phsamp.window_late_ps | >= 100 and <= 160 ps | tt 145; ss_hot 145; ff_cold 125 |
| harmdet_lock_margin | harmdet.lock_margin_mv | >= 60 mV | tt 157; ss_hot 150; ff_cold 162 |
| harmdet_harmonic_margin | harmdet.harm_margin_mv | >= 60 mV | tt 138; ss_hot 130; ff_cold 149 |
| rx_duty_min | rx.duty_min_pct | >= 47 % | tt 50.3; ss_hot 50.2; ff_cold 50.2 |
| rx_duty_max | rx.duty_max_pct | <= 53 % | tt 50.5; ss_hot 50.9; ff_cold 50.3 |
| rx_power | rx.power_mw | <= 0.45 mW | tt 0.289; ss_hot 0.211; ff_cold 0.406 |
| div8_ratio_300 | div8.ratio_300 | >= 7.99 and <= 8.01 input periods | tt 8; ss_hot 8; ff_cold 8 |
| div8_ratio_600 | div8.ratio_600 | >= 7.99 and <= 8.01 input periods | tt 8; ss_hot 8; ff_cold 8 |
| div8_pass | div8.pass_count | >= 4 frequencies | tt 4; ss_hot 4; ff_cold 4 |
| clkmon_timeout_min | clkmon.timeout_min_ns | >= 6.7 ns | tt 10.1; ss_hot 12.5; ff_cold 8.1 |
| clkmon_timeout_max | clkmon.timeout_max_ns | <= 15 ns | tt 10.1; ss_hot 12.6; ff_cold 8.14 |
| clkmon_recovery | clkmon.recovery_ns | <= 2 ns | tt 0.521; ss_hot 0.784; ff_cold 0.355 |
| clkmon_quiet_300 | clkmon.lost_peak_300_pct | <= 10 % of vdd | tt 0.00202; ss_hot 0.00137; ff_cold 0.00284 |
| clkmon_quiet_600 | clkmon.lost_peak_600_pct | <= 10 % of vdd | tt 0.00165; ss_hot 0.00136; ff_cold 0.002 |
| line_short_pulse_40 | linecont.duty40_fb_pct | >= 30 % | tt 6.5; ss_hot 0.307; ff_cold 1.38 (unmet) |
| line_short_pulse_60 | linecont.duty60_fb_pct | <= 70 % | tt 87.7; ss_hot 74.3; ff_cold 93.8 (unmet) |
| tapbuf_edge | tapbuf.edge_max_ps | <= 100 ps | tt 55.5; ss_hot 83.5; ff_cold 36.1 |

## Run time

Seconds a run, from each run's deck and log times: linecont from the CI run named above, the
other benches from the CI run before it, on the same decks and cells. The runs shared 8 cores
eight at a time, so each had about one core, and the seconds are close to CPU seconds.

| bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| line | 109 | 132 | 97 |
| linecont | 105 | 110 | 124 |
| vcbias | 6 | 6 | 6 |
| cp | 50 | 48 | 53 |
| bias | 4 | 3 | 4 |
| pfd | 86 | 77 | 81 |
| phsamp | 140 | 128 | 121 |
| harmdet | 107 | 89 | 104 |
| rx | 23 | 20 | 17 |
| div8 | 74 | 72 | 70 |
| clkmon | 12 | 15 | 13 |
| tapbuf | 1 | 1 | 1 |
| loop, 600 MHz | 606 | 639 | 533 |
| loop, 300 MHz | 539 | 575 | 722 |
| loop, ss_hot mismatch samples | | 467 to 597 | |

The whole CI run took 18 minutes on 8 cores (127 CPU minutes), the planted fault included.
The loop deck takes 8 to 12 CPU minutes a run, over the 6 minutes it was meant to fit; the
device count (about 1,100 transistors, 450 of them in phsamp and harmdet) sets it.

## Known limits of this cut

- A continuous 600 MHz clock of 40 % (or 60 %) duty dies in the line at the lock point, so
  the loop locks only with a near-50 % input until the duty corrector is built and trimmed
  first, or the stage is revised. Bench linecont (band 1, vctrl where the line delays one
  period, schematic, CI run): 40 % in gives 6.5, 0.3 and 1.4 % at fb (tt, ss_hot, ff_cold),
  60 % in gives 87.7, 74.3 and 93.8 %. Rows line_short_pulse_40 and _60 stand unmet.
- In lock the phase error wanders from cycle to cycle in a noiseless run, by 8 to 11 ps peak
  to peak over the last 40 cycles at 600 MHz and up to 43 ps at 300 MHz at ff_cold (CI run). Its source has not been found.
  This is deterministic and is not random jitter.
- vcbias draws about 0.17 mW and cp 0.07 mW at tt, over their shared 0.15 mW budget. The power
  row is still met.
- The receiver is not self-biased.
