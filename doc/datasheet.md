# Dewtap datasheet

Dewtap delays a 300 to 600 MHz clock by exactly a quarter period. A receiver squares the
differential input, a duty-adjust stage trims its duty, a clock-gating cell passes it into a
five-stage current-starved line, and a tri-state detector compares the edge out of stage 4 with the next edge out of stage 0. A
current-steering pump moves the control voltage on a 1 pF cap_cmim until stages 1 to 4 delay
one period, so the output of stage 1 is the 90-degree tap. A tapered buffer drives that tap
onto a 300 fF spine. A two-pole RC detector on the spine and a StrongARM comparator tell the
logic whether the spine's duty is above 50 %, and the logic sets the 7-bit trim by a binary
search, first at vpre on the kept band and then in lock.

A figure that names no run comes from the CI run on commit 0b59798, named in the README and in
Figures of the CI run, which lists every row of the specification and of the project's own
configuration at each corner, with the power by block. That document is generated from the run's logs (scripts/figures.cpp,
`make figures`). Runs outside CI, the crossings among them, are in Runs outside CI and Crossings.

Range comes from a 3-bit band of switched cap_cmim on every starved node, and the control
voltage trims within a band. The starving current is linear in vctrl through rppd, and the pump
current is a fixed share (alpha, about 0.66) of the same current, so the loop gain per
reference cycle is KT = alpha (T - Df) / (R Cctrl), set by the period and the passives.

The pump and the detector are drawn, and every bench of the analog top simulates their
extracted netlists. The other blocks are schematics with estimated wire loads.

## Ports of the analog top

| port | dir | meaning |
|---|---|---|
| ckp, ckn | in | differential clock, vdd/2 +- 0.1 V common mode, 150 mV peak to peak a side |
| en | in | IP enable; low turns the bias off |
| gate | in | line gate from the logic, retimed inside on the falling clock edge |
| mode | in | phsamp mode: 0 race (band search), 1 window (lock) |
| preset | in | holds vctrl at vpre |
| pump_en | in | enables detector and pump, retimed by the ref edge |
| b0, b1, b2 | in | band, 0 fastest |
| t0 to t6 | in | duty trim code, t6 the MSB; mid code 64, a higher code gives a higher duty |
| spine | out | 90-degree tap on the 300 fF spine |
| clk_ctl | out | input clock divided by 8, for the logic |
| clk_lost | out | high when the input clock has stopped; also stops the pump at once |
| early, late | out | phsamp flags, held for the logic's synchronisers |
| vhigh, vlow | out | vmon's flags: vctrl above or below the control window |
| duty_high | out | the spine's duty is above 50 %, decided on the falling edge of clk_ctl and held until the next |
| harm_high | out | the tap lies near T/2 (harmonic lock), decided on the falling edge of clk_ctl and held until the next |
| vdd, vss | supply | 1.14 to 1.26 V |

Every bench drives the clock with 150 mV peak to peak a side, and the 40 and 60 % duty cases of
the corrector are run at that swing. Larger swings with 40 or 60 % duty were seen to stop the
receiver at ss_hot and 600 MHz: in design runs of the rx bench, 300 and 400 mV a side at 40 %
duty left rx's output at vdd, and 600 mV at 40 % or 400 and 600 mV at 60 % left it at vss, so
it passed no edge and clk_ctl and the logic stopped (schematic, Runs outside CI, Input swing).
At 150 mV a side the same runs show a 40 % clock at the top of the common mode, vdd/2 + 0.1 V,
stopping the receiver at ss_hot as well (signoff/pending rx_duty40_cm_high).

## Cells

| cell | function | status |
|---|---|---|
| rx | self-biased complementary pairs; the output is set by a pulse on the rise of o and reset by one on the rise of ob through a NAND latch and cross-coupled squaring | fourth design; duty at every corner and under mismatch in Figures of the CI run; one sample of another draw reads 55.9 % (schematic, Runs outside CI, Receiver set by two rising edges; signoff/pending rx_duty_seed1) |
| gatesync | two falling-edge flops from gate to the clock-gating cell | first cut, kit cells |
| stage | two starved inverters, 3-bit cap_cmim band on each output; the band-0 capacitor is switched at its vss side, the others through transmission gates | second cut; its duty and delay shift at the lock point miss their rows (signoff/pending) |
| vcbias | linear V-to-I on rppd, starving references at 2 Iref and Iref from their own legs, pump references | second cut, settles a 20 mV step within 7 ns |
| line | stages 0 to 4, a dummy stage, vcbias and dummy tap loads (level) | first cut |
| pfd | tri-state detector, own single-phase halves whose stored nodes a clocked keeper holds through the low phase, NAND-chain reset between mirror-image halves, en retimed by ref | drawn (layout/pfd.py, every track named by hand): 2,321 um2 and 216 fF of wiring from its layout and extraction; DRC and LVS clean (`signoff run signoff/pfd.toml` in the CI run of Figures of the CI run, Runs outside CI, Detector redrawn with rising-edge storage) |
| cp | cascoded current-steering pump, replica amplifier, preset gate, reference copied unit for unit | drawn (layout/cp.py): 4,402 um2 with its 11.5 um replica cap_cmim on vrep, 351 fF of wiring from its layout and extraction; DRC and LVS clean (`signoff run signoff/cp.toml` in the CI run of Figures of the CI run, Runs outside CI, Drawn pump) |
| bias | beta multiplier on rppd with start-up, ifloor and vpre, core opened with en low | first cut |
| phsamp | race detector and window detector, race clocks gated by mode; each window edge is a mutex race of the other input through an rppd RC against its own input through one inverter | third cut; window 105 to 155 ps at the sign-off corners and 115 to 145 ps at the crossings (schematic, Runs outside CI, Lock window from the passives alone) |
| harmdet | ref-to-tap SR latch, RC average against 3/8 vdd | second cut, cut for power (0.083 mW at tt in the loop) |
| clkmon | retriggerable missing-clock detector | first cut |
| div8 | TSPC divide-by-8 | first cut |
| tapbuf | tapered inverter chain onto 300 fF | second cut, lighter taper (edge 94.7 ps at ss_hot against 100) |
| vmon | window monitor on vctrl: two comparators against a pnp-referenced rppd ladder whose start-up senses the ladder top, hysteresis outside the window | second cut; one DC state, starts from either state of its reference (vmon bench), thresholds in Figures of the CI run |
| dca | duty-adjust stage: a slow copy of the line's current divided by a diode bank that the band sets, two ramp cells armed by pulses on their own input edges, 7 binary trim units of pmos gate capacitance on the fall cell, an SR output latch, code latches open while the fall cell is disarmed | its range at vpre (code 127 at ss_hot, code 0 at ff_cold) and its rising-edge spread at ss_hot miss their rows (schematic, Runs outside CI, Code latches in the dca; signoff/pending) |
| dutydet | two-pole rppd and cap_cmim averages of the spine and its complement | first design; error against crossing duty 0.22 to 0.36 %, settling 156 to 194 ns (schematic, Runs outside CI, Duty detector) |
| sacmp | StrongARM comparator with kickback dummies and a NOR output latch, fired on the falling edge of clk_ctl | first design; offset 0.04 mV nominal, -4.7 to 13.9 mV over 20 samples of two draws at tt (schematic, Runs outside CI, StrongARM comparator) |
| dewtap_ctrl | start-up sequencer, band search, duty trims, lock supervision, registers (SystemVerilog) | routed in the kit's stock OpenROAD flow: 14,965 um2 (the flow's area_um2); setup slack 1.45 ns slow and 2.13 ns fast, hold slack 0.334 and 0.0843 ns at 75 MHz with a 5 % derate (CI run). The flow stops after routing, because its LVS step fails as installed and no row needs it |

## Main figures

The rows themselves, with their figures at each corner, are in the README's results table,
from the CI run on 0b59798, as is Figures of the CI run. These further
figures come from the same run (loop deck, schematic with the pump and detector extracted,
unless marked model). The loop deck runs the band search's races on transistors first, and
each loop figure is on the band they kept: band 2 at tt, band 1 at ss_hot and band 4 at
ff_cold at 600 MHz, bands 7, 5 and 7 at 300 MHz.

- Loop power at 600 MHz with the corrector in is 2.704, 2.205 and 3.383 mW at tt (band 2),
  ss_hot (band 1) and ff_cold (band 4), the loop locked at vctrl 0.659, 0.589 and 0.782 V. The
  power row is judged at tt and is missed (signoff/pending dewtap:spec:power). The dca draws
  0.119, 0.104 and 0.133 mW of it, the duty detector 0.008 to 0.012 mW and the two comparators
  0.014 to 0.018 mW.
- The loop takes 119, 179 and 59 reference cycles to lock at 600 MHz (tt, ss_hot, ff_cold),
  from vctrl held at vpre on the kept band with the trim at mid code. The static phase error at
  300 MHz, which no row holds, is 15.2, 17.0 and 5.9 ps (bands 7, 5 and 7, the deck stepping
  at 25 ps), in 89, 119 and 79 cycles.
- Every one of the five mismatch samples at ss_hot locks, at 24.5 to 31.2 ps, each on band 1;
  a sample of another draw read 71.3 ps outside CI on the cells before the corrector and the
  redrawn drives (signoff/pending l5_pump_mismatch).
- Duty after the trim is 49.79 to 50.19 % at tt, 49.34 to 50.39 % at ss_hot and 50.07 to
  50.51 % at ff_cold for 40 and 60 % input at 300 and 600 MHz (dcc bench, nominal draw), and
  49.18 to 51.12 % over ten mismatch samples at tt; these are read before the chain has settled
  (signoff/pending dcc_unsettled).
- KT from the model lies between 0.0231 (ss_hot) and 0.168 (ff_cold) over every band and lock
  point from 300 to 600 MHz and the three corners (model).
- The model's added random jitter at the tap at 600 MHz is 1.27, 1.79 and 1.37 ps rms at tt,
  ss_hot and ff_cold (model, estimate from .noise). Input jitter is left out, because the tap follows it,
  and the receiver's share is the plan's 1.5 ps budget rather than a simulation.

## Loop model and logic

| figure | value | source |
|---|---|---|
| model unit tests | 43 passed, 0 failed | `make unit`, CI run on 62e6be9 |
| meas unit tests | 30 passed, 0 failed | `make unit`, CI run on 62e6be9 |
| model bench deck-store tests | 18 passed | `make unit`, CI run on 62e6be9 |
| logic bench | 6 of 117 cases fail, cold starts 0 of 27 fail (listed in signoff/pending) | model and RTL, CI run on 62e6be9 |
| logic reset test | 0 unknown outputs | RTL in Icarus, CI run on 62e6be9 |
| dewtap_ctrl size | 849 generic cells, 125 flops | Yosys generic synthesis, design run on the present RTL |
| planted faults | the missing contact in the drawn pump is caught (signoff/cp.toml). Band bits reversed, pump ratio slip and early and late swapped are each simulated, but signoff cannot judge them, because its spec check stops at the logic_bench row with or without the fault (tool rows in signoff/pending); in its own run the pump ratio slip reads kt_max 0.236 at tt against 0.2 | CI run on 62e6be9 |

## Run time

The README gives the time of each configuration in the CI run. The loop deck is the longest
bench: its three races cost about 4.5 CPU minutes a run, and a run took 12 to 26 minutes at 600
MHz and 24 to 28 minutes at 300 MHz in the CI run on 62e6be9, beside the other runs of the spec
check, on a day when unchanged benches ran about 1.3 times as long as in the CI run on 8e6bd59
(Runs outside CI, CI run on 62e6be9). The agree bench
takes the model bench's characterisation decks from the deck store and runs its own transistor
loop, 1048 to 1595 CPU s a corner in the CI runs on 8c8bb6d and 0c8f7be (signoff/pending
agree_cpu and loop_cpu_300).

## Known limits of this cut

- A continuous 600 MHz clock of 40 % duty leaves fb at 7 to 29 % at the lock point (row
  line_short_pulse_40, schematic, CI run), so the plan trims the duty on the kept band at vpre before the loop
  runs, where the line keeps switching (rows line_pretrim_switching_600 and _300). The corrector
  does that trim; its duty figures are read before its chain has settled (signoff/pending
  dcc_unsettled).
- At the lock point the rising edge through stages 1 to 4 moves by 17 to 31 ps for input duty
  44 to 56 % against 10, and 44 % in leaves fb at 31.6 % at ff_cold against 35 (schematic, CI
  run, signoff/pending).
- The static phase error is 12.0 to 18.9 ps at the corners at 600 MHz and 5.9 to 17.0 ps at
  300 MHz on the bands the search keeps, and 24.5 to 31.2 ps over CI's five mismatch samples at
  ss_hot (extracted pump and detector, CI run on 0b59798), fb early in each. It is the phase
  error at which the detector, driving the pump, leaves no net charge: up to 17.0 ps at 0.60 V
  at ss_hot at a held vctrl against the plan's 15 (cpzero bench, signoff/pending
  dewtap:spec:cp_zero_error); the detector's own width balance is 3.1 to 5.7 ps. Every one of CI's five mismatch samples locks. Two more seeds, run on the cells before
  the corrector with a preset band, locked in every sample too, one sample at 71.3 ps (Runs
  outside CI, Loop under mismatch, seeds 1 and 2). At ss, 105 C with bcs passives and 300 MHz
  the error was 66.6 ps on a preset band (Crossings).
- The band is chosen once, at the supply and temperature of the search, and the loop locks
  just below vpre. A later fall of the supply or the temperature can leave the kept band unable
  to reach T inside the control window. Band 4, which the search keeps at ff_cold and 600 MHz,
  delays 1.725 ns at 0.80 V at ff, -40 C, 1.14 V with bcs passives, and band 3, which it keeps at tt when its
  tied race reads early, delays 1.724 ns at tt, -40 C, 1.14 V, against T = 1.667 ns (line
  bench, schematic, Runs outside CI, Supply and temperature after the search). vctrl then
  passes the window's top, vhigh ends the lock and the logic searches again with the line
  gated, so the spine stops until the loop has locked again.
- 200 and 700 MHz inputs lock, because the line reaches them at every corner and nothing on the
  die separates them from 300 and 600 MHz over the corners and crossings (design review N2).
- The loop's power at tt on the band the search keeps is 2.704 mW, over the 2.5 mW row
  (signoff/pending dewtap:spec:power): the loop locks just below vpre, where the currents
  scaled from Iref are about 1.5 times those at band 1's lock point. The detector draws
  0.465 mW of it against about 0.2 planned, and the receiver 0.358 mW (loop deck on band 2,
  extracted pump and detector, CI run on 0b59798).
- One receiver sample of another draw reads 55.9 % duty against the 53.5 % mismatch row
  (schematic, Runs outside CI, Receiver set by two rising edges; signoff/pending rx_duty_seed1).
- At the crossings, bias_ifloor, cp_charge_per_cycle and vcbias_step_settle miss their rows,
  and the phsamp bench's own line settings miss at some crossings (Crossings). They stand in
  signoff/pending.
