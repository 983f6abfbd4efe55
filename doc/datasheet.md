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
| vcbias | linear V-to-I on rppd, starving and pump references | first cut |
| line | stages 0 to 4, a dummy stage, vcbias and dummy tap loads (level) | first cut |
| pfd | tri-state detector, own single-phase flops, NAND reset with delay, en retimed by ref | first cut |
| cp | cascoded current-steering pump, replica amplifier, preset gate | first cut |
| bias | beta multiplier on rppd with start-up, ifloor and vpre | first cut |
| phsamp | race detector and window detector | first cut |
| harmdet | ref-to-tap SR latch, RC average against 3/8 vdd | first cut |
| clkmon | retriggerable missing-clock detector | first cut |
| div8 | TSPC divide-by-8 | first cut |
| tapbuf | tapered inverter chain onto 300 fF | first cut |
| dca, dutydet, sacmp | duty-cycle corrector, detector, comparator | not built |

## Specification rows

RESULTS_SPEC

## Block benches

RESULTS_BLOCKS

## Run time

CPU seconds a run at tt, single-threaded, from RUN_NAME.

RESULTS_CPU

## Known limits of this cut

- A continuous 600 MHz clock of 40 % (or 60 %) duty dies in the line near lock, so the loop
  locks only with a near-50 % input until the duty corrector is built and trimmed first, or
  the stage is revised. A 50 % input passes down to about 0.42 V on band 2 at tt.
- In lock the phase error wanders from cycle to cycle in a noiseless run, by 6 to 12 ps peak
  to peak at 600 MHz and up to 47 ps at 300 MHz at ff_cold. Its source has not been found.
  This is deterministic and is not random jitter.
- vcbias draws about 0.17 mW and cp 0.07 mW at tt, over their shared 0.15 mW budget. The power
  row is still met.
- The receiver is not self-biased.
