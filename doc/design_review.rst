Design review
=============

The plan was reviewed before design work by readers who had no part in it, each hunting one
kind of failure, and fixed. A second reading of the plan and the specification added cases S1
and S2. The table keeps each finding, with the test or run that covers it now. "Not built yet"
means the part that the test needs does not exist, and the case stands in signoff/pending.
Figures in the last column are from the CI run of `signoff run` named in the README, on the
schematic or the model as marked, except the kt bench and the whole phsamp sweep, which are
design runs of the first loop outside CI on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A line gate timed from clk_ctl opened inside the high phase at 600 MHz, so the first
       edge into the line was a runt and the race compared against T minus the gate's offset.
     - high
     - The kit's clock-gating cell sg13g2_lgcp_1 gates the line, and gatesync retimes gate on
       the falling clock edge ahead of it (S2).
     - Bench phsamp: two gate-open cases a corner in CI. The whole sweep (34 offsets, 40 and
       60 % duty, 0.9 T and 1.1 T) ran at tt outside CI with no wrong read where fb switched;
       at 1.1 T and 40 % duty fb never switched (S1). This sweep ran on the cells before the
       vcbias change and was not repeated. Logic-bench cold starts at 300, 450 and 600 MHz
       with 40, 50 and 60 % input lock at every corner (model, CI run, row logic_cold_start).
   * - R2
     - cal_fail judged at mid window fired on valid inputs at ss_hot 600 MHz and ff_cold 300 MHz.
     - high
     - vpre at the fast end (0.75 V), search keeps the slowest band still early at vpre,
       cal_fail only on band 0 or 7 after 128 clk_ctl cycles on one side.
     - Logic-bench cold starts at ss_hot 600 MHz and ff_cold 300 MHz lock; band7_early_300_mhz
       locks on band 7; out_of_range_100_mhz and _1500_mhz and override_unreachable end in
       cal_fail (model, CI run). 200 and 700 MHz lock instead, listed misses (N2).
   * - R3
     - KT left 0.02 to 0.2 because the line's gain varied across the window and the pump
       followed the band.
     - high
     - Self-biased pump on a linearised line: KT = alpha (T - Df) / (R Cctrl).
     - Benches vcbias (linearity within 0.32 % over the window) and kt (KT at 300, 351, 450,
       560 and 600 MHz, 0.027 to 0.149 over the three corners, first loop, outside CI).
       Model rows kt_min and kt_max over every band and lock point from 300 to 600 MHz:
       0.0224 to 0.179 over the three corners (CI run), 0.0254 to 0.125 at the four crossings
       (model bench outside CI, Crossings).
   * - R4
     - The band plan assumed milder corner ratios than the kit's, so band 0 missed
       line_delay_min at ss_hot.
     - high
     - Band 0 at the window top 1.10 ns or less at tt, band 7 at the bottom 4.6 ns or more,
       1.6:1 or more per band.
     - Bench line at tt, ss_hot and ff_cold (line_delay_min, line_delay_max, band_overlap).
   * - R5
     - A duty-adjust step fixed in picoseconds cannot serve both 300 MHz ff_cold and 600 MHz
       ss_hot.
     - high
     - dca built from starved cells on the line's bias, 6 bits of about 0.4 % of T.
     - dcc bench: not built yet.
   * - R6
     - The one-pole duty detector settled too slowly for the trim's step time.
     - medium
     - Two-pole detector, trim from mid code, the detector's poles in the model.
     - The model carries the plan's two poles and offset, and the logic waits 16 clk_ctl
       cycles a step; logic-bench cold starts end within 50 +- 2.5 % (model). The detector
       cell and the dcc bench are not built yet.
   * - R7
     - The comparator was read on the edge that fired it.
     - medium
     - sacmp with an SR output latch, fired on the falling edge of clk_ctl.
     - Not built yet.
   * - R8
     - phsamp had no mode input, and its window shrank inside the static phase error at ff_cold.
     - medium
     - Mode input (race, window), window half-width 100 to 160 ps at every corner.
     - Bench phsamp, window edges at tt, ss_hot and ff_cold (125 to 145 ps).
   * - R9
     - Loss of lock missed a lock at 2T and a stopped input.
     - high
     - harmdet (ref-to-tap duty against 3/8 vdd) and clkmon on the receiver output, which
       stops the pump at once.
     - Benches harmdet (margins of 130 mV or more) and clkmon (timeout 8.1 to 12.6 ns) at
       every corner. Logic-bench cases (model, CI run): the clock stops of 200 ns drop locked
       and relock at D = T at every corner. The steps from 300 to 600 and 520 MHz do so at tt
       and ss_hot, and at ff_cold after 6.6 and 6.5 clk_ctl cycles (N3).
   * - R10
     - A dcc deck running the whole trim through the RC would take about 1,200 CPU minutes.
     - high
     - Short runs for the duty rows, settling in the model, a CPU budget for every deck.
     - CPU minutes of every deck in the datasheet's run table.
   * - R11
     - A comparison on an input phase step cannot fail the 20 % agreement row.
     - medium
     - Start from a preset phase error and normalise the error cycle by cycle.
     - Bench agree, row model_agreement: 7.7, 12.9 and 16.3 % at tt, ss_hot and ff_cold (CI
       run). Model tests: KT against 3 KT and against KT/3 differ by over 20 %.
   * - R12
     - A trim code changed while the clock is high cuts a pulse at the line input.
     - medium
     - The dca latches its code while the clock is low: its code latches are open only while
       the fall cell is disarmed (code flops clocked as the output fell before; latches since
       C6).
     - Row dca_code_step: 0 edges missing or added while the code steps 0 to 127 and back at
       eight phases each way, at tt, ss_hot and ff_cold (schematic, CI runs on 8c8bb6d and
       046a87c).
   * - S1
     - A slow band swallows the clock, so a probe gives no verdict and a dead line can count as
       locked.
     - high
     - Holds for the transistor line, and is worse than the case: at the lock point on band 1
       a 40 % clock leaves 0.3 to 6.5 % duty at fb over the three corners, and a 60 % clock
       74 to 94 %. The band
       search will take anything but early after a fixed wait as late, lock will need ref and
       fb activity, and the model will drop pulses that a stage cannot pass. A stage with
       restored edges was tried and not adopted (design failures).
     - Bench linecont, rows line_short_pulse_40 and line_short_pulse_60, unmet at every
       corner, listed. Logic-bench cases swallowing_band_600_mhz and
       line_dies_while_locked pass at every corner (model, CI run); see L2 and N1.
   * - S2
     - gate reaches the clock-gating cell at an uncontrolled phase, so the first pulse after a
       flush can be cut short.
     - high
     - gatesync retimes gate through two flops on the falling edge of the line's input clock
       ahead of the clock-gating cell, and phsamp uses the retimed gate.
     - Bench phsamp with gatesync in its gate path (two gate-open cases in CI, the whole
       sweep at tt outside CI). The failing version without gatesync was not simulated.

Review of the first loop
------------------------

The first loop on transistors was read again as netlists, benches and waveforms, and the plan
was changed (findings L1 to L9, M1 to M3). Working through the logic bench and the model then
added N1 to N4, which no reviewer outside the work has read yet. Figures are from the schematic
or from the model, as named. Model figures come from the measured parameter files in
tests/cases/params/, which the model bench wrote at tt, ss_hot and ff_cold.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - At the lock point the line widens the longer phase of a continuous clock, so a 40 or
       60 % input dies at fb.
     - high
     - Duty pre-trim on the kept band at vpre, before the loop runs. Four attempts at the stage
       (restored edges, pull-down starving only, the same balanced, a lighter second inverter)
       were not adopted.
     - Bench linecont, rows line_pretrim_switching_600 (met at the three corners) and
       line_pretrim_switching_300 (87.3 % of vdd at ss_hot against 90, unmet, listed). Rows
       line_short_pulse_40 and line_short_pulse_60 at the lock point stay, unmet and listed.
       Logic-bench cold starts from 40 and 60 % input lock at every corner (model).
   * - L2
     - A slow band swallows the first pulse, so a probe has no verdict, and a dead line raises
       no window flag.
     - high
     - A probe with no verdict reads late in dewtap_ctrl. Lock counts only with no window,
       vmon or harm flag. The model drops a pulse that the line cannot pass (N1).
     - Logic-bench cases swallowing_band_600_mhz and line_dies_while_locked at every corner
       (model). The phsamp bench case with fb held still is not built, because the window
       detector as built raises no flag without fb edges (signoff/pending).
   * - L3
     - vcbias settled over tens of ns after a vctrl step.
     - medium
     - The starving diodes run at 2 Iref and Iref from their own legs, and M2 carries the whole
       resistor current. The model carries the measured pole.
     - Bench vcbias, row vcbias_step_settle: 5.23, 5.98 and 4.48 ns at tt, ss_hot and ff_cold
       (CI run); 8.53 ns at ss -40 C 1.14 V, unmet and listed (Crossings). Bench agree.
   * - L4
     - The loop deck's stops every 10 cycles left blips in the error at the T/50 step.
     - medium
     - The tail was rerun at a 20 ps step and without stops (Runs outside CI). The stops moved no
       figure by more than 1.8 ps, and the step moved them by up to 20 ps at ff_cold 300 MHz, so
       the deck steps at 25 ps at 300 MHz (within 1.2 ps of 20 ps at every corner) and keeps T/50
       at 600 MHz.
     - The loop bench prints wander_tail_ps and even_odd_ps: 6.8 to 9.7 ps of wander over the
       three corners at 600 and 300 MHz in the CI run. The agree bench runs one transient with
       no stops.
   * - L5
     - Static phase error under mismatch at ss_hot reached 58.2 ps.
     - high
     - Shorter shortest pulse and matched pump currents, before drawing.
     - The detector's reset lost its loaded inverters (259 against 360 ps at tt on the
       schematic) and the pump's reference copies its sources unit for unit (mismatch sigma
       0.57 of before). After extraction the mismatch part of the error at ss_hot fell from
       33.7 to 22.7 ps at most over seeds 1 and 2, not to half, and the nominal error rose to
       74.1 ps against 60 (Runs outside CI, Loop under mismatch at ss_hot). Open in
       signoff/pending: static_phase_error, its mismatch row and l5_pump_mismatch. Bench loop
       with its ss_hot samples in CI.
   * - L6
     - One mismatch sample at ss_hot found no operating point.
     - high
     - A defined DC state on every storage node.
     - Keepers on the pfd's and div8's storage nodes, and en low drives every node of the pfd.
       The pfd (8 input states) and div8 (input high and low) reach an operating point with
       every node at a rail (schematic, Runs outside CI, Drawn detector and Clock path). The loop
       and agree decks run with no node shunt; the loop bench's ss_hot samples in CI (seed 1)
       and a run of seed 2 outside it (Runs outside CI, Loop under mismatch at ss_hot) cover it.
   * - L7
     - The locked error alternates by 2.5 to 6 ps from cycle to cycle.
     - low
     - div8 and clkmon on their own buffer.
     - dewtap.spice hangs div8 and clkmon on an sg13g2_buf_1 from rxo. The loop bench's
       even_odd_ps read -0.035 ps at tt 600 MHz in a design run (Runs outside CI, Clock path and
       loop deck) and is printed at every corner in CI.
   * - L8
     - The receiver is rail-biased.
     - medium
     - Common mode vdd/2 +- 0.1 V and a third self-biased attempt.
     - The rx bench sweeps the common mode over vdd/2 +- 0.1 V of the corner's supply. The third
       self-biased receiver, with each tail gate set by its own pair's current, holds 49.7 to
       51.8 % at every corner and at ss, -40 C, 1.14 V (schematic, Runs outside CI, Receiver, third
       self-biased attempt) and is now the receiver. Bench rx at every corner in CI.
   * - L9
     - Power before the corrector is close to the limit.
     - medium
     - Power by block in the loop bench, blocks over budget trimmed first.
     - The loop bench prints power by block (P5). With the drawn pump and detector and vmon
       in, loop power at tt went from 2.564 mW to 2.226 mW after the cuts of P5 (design run,
       Runs outside CI), under the limit; the corrector is not in yet.
   * - M1
     - A pre-trim on band 0 gave a code worth far less than 0.4 % of T.
     - high
     - Pre-trim on the kept band at vpre, final trim over +-16 codes in 5 steps.
     - Logic-bench cold starts at 300, 450 and 600 MHz with 40, 50 and 60 % input end within
       50 +- 2.5 % at every corner (model, with the plan's dca step, because the dca is not
       built yet). The dcc bench is not built yet.
   * - M2
     - A loop pinned at the top of the window can sit inside the phase window.
     - high
     - vmon's flags stop the lock count and count towards loss of lock.
     - Logic-bench case step_onto_pinning_band at every corner: vhigh reaches the logic and
       locked drops (model). vmon is built and in the analog top, and its bench holds its
       set and clear levels at every corner (schematic, Runs outside CI, vmon at the corners); the
       model carries its measured thresholds and the detector's measured offset, with which
       the tt case drops locked after 49 clk_ctl cycles and the ss_hot case after 41, against
       the bench's 40 (CI run, listed in signoff/pending under logic_bench).
   * - M3
     - A band override skipped the pre-trim, and cal_fail was judged on bands 0 and 7 only.
     - medium
     - An override restarts from the pre-trim on the set band, and cal_fail is judged there.
     - Logic-bench cases override_early_40_pct, override_band_0 to 7 and
       override_unreachable at every corner (model).
   * - N1
     - The first model dropped a short pulse where it entered the line, so ref died with the
       tap and fb, and no detector could flag a line that lost the clock after a step to
       600 MHz.
     - high
     - The measured shortest pulse is taken at ref, so ref keeps the pulse and it dies further
       down the line. fb then stays dead while ref runs, the pump holds up and vmon or
       harmdet flags it.
     - Logic-bench cases step_300_to_600_mhz, step_300_to_520_mhz and
       line_dies_while_locked (model).
   * - N2
     - The transistor line reaches about 0.74 to 7.0 ns over the corners, so 200 and 700 MHz
       inputs lie inside band 7 and band 0, and the logic has no frequency reference to refuse
       them.
     - medium
     - None. A range check on band 4 refused 200 MHz at the three corners but also 300 MHz at
       ff, 105 C, 1.14 V (band 4 reaches 3.00 ns there at 0.35 V), and was removed. Every
       band's delay at 0.35 V spreads 3.2:1 over the corners and crossings and 1.65:1 at
       0.80 V, against 1.5:1 between 300 and 200 MHz. Nothing refuses 700 MHz: the line at
       the top of the window spreads 1.55:1, rppd times cap_cmim 1.53:1 and clkmon's timeout
       6.7 to 15 ns, against 1.17:1 between 600 and 700 MHz.
     - Logic-bench cases out_of_range_200_mhz and _700_mhz lock at every corner, listed
       misses (model, Design failures, Logic and model). out_of_range_100_mhz and _1500_mhz
       end in cal_fail, and the cold starts at 300, 450 and 600 MHz on the parameters measured
       at ff, 105 C, 1.14 V lock.
   * - N3
     - At ff_cold a step from 300 to 600 or 520 MHz leaves band 7 between T and 1.5 T at the
       top of the window, so harm_high cannot fire and the vmon path drops locked after
       10.5 clk_ctl cycles against 8.
     - low
     - A vmon flag drops locked after 4 clk_ctl cycles in a row. vctrl outside the window is
       never a lock and vmon's hysteresis lies outside it; the window flags keep their 8.
     - Logic-bench cases ff_cold_step_300_to_600_mhz and _520_mhz drop locked after 6.6 and
       6.5 clk_ctl cycles (model, CI run).
   * - N4
     - vmon's hysteresis inside the window held vhigh on a loop locked at 0.798 V.
     - medium
     - The hysteresis lies outside 0.35 to 0.80 V. The vmon cell must keep it there.
     - Logic-bench case override_band_3_600_mhz at tt (model).
   * - P1
     - After extraction the drawn detector's balance followed fb's duty (-1.6 ps at 50 %,
       -21.6 ps at 60 % at ss_hot), because first-fit tracks put fbclk beside the stored qdnb,
       held only by a weak keeper, for 25 um. The loop's error was 62 to 74 ps.
     - high
     - A clocked keeper holds each stored qb through the low phase, so every node that a
       rising edge meets is driven. Tracks named by hand, clocks between a vdd and a vss
       track, the down half the exact mirror image of the up half, reset as a NAND chain
       between the halves.
     - Row pfd_duty_balance (fb duty 30 and 70 %, 250 ps edges), extracted at every corner:
       5.13, 0.33 and 0.19 ps at ss_hot, tt and ff_cold against 10 (design run,
       Runs outside CI, Detector redrawn with rising-edge storage). Loop rows static_phase_error
       and its mismatch row after extraction.
   * - P2
     - One mismatch sample at ss_hot never locks: its receiver hands the line a 56.5 % clock
       and the line widens the high phase to fb 65 to 82 %.
     - high
     - The receiver's output is set by a pulse on the rise of o and reset by one on the rise
       of ob, so only two matched rising edges set its duty. The line's band-0 capacitor is
       switched at its vss side, so its switch has full gate drive and a short phase settles.
     - Rows rx_duty_mismatch_min and _max, ten samples at ss_hot: 46.9 to 52.6 % (schematic,
       CI run); another seed outside CI has one sample at 55.9 % (signoff/pending
       rx_duty_seed1). Rows line_lock_duty_* and line_lock_delay_shift*: fb 35.4 to 58.7 %
       except 31.6 % at ff_cold, and the rising edge moves 17 to 31 ps against 10, listed in
       signoff/pending. Loop row static_phase_error_mismatch: all five samples lock at 14.2
       to 48.4 ps (extracted, CI run). Seeds 1 and 2 outside CI: all ten samples lock, at
       10.4 to 71.3 ps (extracted); sample 20002 is over 60 ps (Runs outside CI, Loop under mismatch,
       seeds 1 and 2, on the present cells; signoff/pending l5_pump_mismatch).
   * - P3
     - The README's main job failed on a fresh clone, because nothing built the drawn
       blocks' GDS, and it would have run the 300 MHz case and five mismatch samples.
     - high
     - make loop and make bench build the C++ and the GDS first, and the main job runs one
       nominal loop at tt and 600 MHz.
     - The two README commands on a fresh clone with an empty HOME (Runs outside CI, Main job on
       a fresh clone, 7 minutes).
   * - P4
     - vmon's pnp core has no reliable operating point.
     - high
     - b's R2 is 2 % shorter than a's, so the amplifier has an input while the pnps are off,
       and the start-up senses the ladder top, so the reference has one DC state.
     - Bench op: 9 of 9 operating points of the analog top with the transient fallback off,
       bands 0, 3 and 6 at 0.35, 0.6 and 0.8 V, with the right vmon state, at every corner
       (extracted, CI run), and 9 of 9 at ss, -40 C, 1.14 V with the clock through rppd
       (Runs outside CI, Operating point at ss, -40 C, 1.14 V). Every case there converges only
       by ngspice's dynamic gmin stepping. The receiver's set and reset latch, which has no DC
       state of its own, is part of the cause, not all of it (Design failures, Receiver). Rows vmon_start_time and vmon_start_state: three
       forced states reach the free monitor's ladder within 0.94 us and 49.5 uV.
   * - P5
     - Power was 2.564 mW at tt before the corrector. The detector and the two monitors drew
       0.97 mW against 0.2 planned.
     - high
     - Power by block in the loop bench. Cuts at tt in the loop: phsamp 0.345 to 0.108 mW
       (minimum-inverter clock paths gated by mode, the input inverter driving the window
       RC), harmdet 0.175 to 0.082 mW (minimum-inverter pulses, small gates, 400 kohm
       divider), tapbuf with the spine 0.423 to 0.401 mW (lighter taper).
     - Loop bench power_BLOCK_mw and power_sum_diff_pct (the parts sum to the total within
       0.0001 %). Row power at tt (CI run). Block rows of phsamp, harmdet and tapbuf at every
       corner.
   * - P6
     - The model agreed with the transistor loop within 24.7 to 42 % only, because its
       detector had no offset; vmon's thresholds, the window and clkmon's timeout were typed
       in.
     - medium
     - The model bench measures at the corner the charge balance of detector and pump on the
       line's own edges at the lock point (a vctrl ramp through it and back), vmon's four
       thresholds, the window's early and late edges and clkmon's timeout; the model
       settles at the measured balance. vmon is among the cells of both benches.
     - Row model_agreement at every corner; model tests pfd_offset_sets_lock_error_40_ps
       and _-60_ps.
   * - P7
     - An input gap shorter than clkmon's timeout leaves dn on for the whole gap.
     - medium
     - The detector cuts a partnerless pulse (P11), after the specification stands.
     - Not built yet.
   * - P8
     - The lock window failed at the crossings and phsamp had no operating point at ss,
       -40 C.
     - medium
     - Each window edge is a race between the other input through the RC and the own input
       through one inverter, so only rppd times cap_cmim is left (1.53:1 over the corners).
     - Rows phsamp_window_early and _late: 105 to 155 ps (schematic, CI run); 115 to 145 ps at
       the four crossings (design runs, Runs outside CI, Lock window from the passives
       alone). The rerun blocks at the crossings are in Runs outside CI and Crossings. The
       loop at 600 and 300 MHz locks at all four crossings on a band that can lock there, at
       22.5 to 66.6 ps (extracted; 66.6 at ss, 105 C, bcs and 300 MHz, signoff/pending crossing_loop_spe);
       the model bench gives KT 0.0254 to 0.125 (model) and, with the range check removed, locks every
       case in 2168 to 2247 cycles (Crossings, Loop, model and pump on the present cells).
   * - P9
     - A detector of kit flip-flops has a shortest pulse near 0.75 to 0.9 ns at ss_hot, and
       the drawn one had 590 ps.
     - high
     - No kit flip-flop in the state path. The reset acts three gates after the lagging qb,
       sized against the drawn wire; the retimer stays a kit flip-flop outside the pulse
       loop.
     - Row pfd_reset_pulse at ss_hot: 356.2 ps extracted against 400 (254.8 at tt, 180.8 at
       ff_cold, design run).
   * - P10
     - Power with the corrector would be 2.76 mW, and the plan named no cut that reaches its
       budget.
     - high
     - Budget 2.30 mW with the corrector, 2.10 before it; the cuts of P5.
     - Loop bench power by block. 2.226 mW at tt before the corrector in the design run
       (Runs outside CI), met against 2.30 but over the 2.10 aimed at. The detector still draws
       0.47 mW at tt (216 fF of wire), against about 0.2 planned (signoff/pending pfd_power).
   * - P11
     - A loss of lock needs 64 comparisons, so a short input gap never drops locked.
     - high
     - The detector cuts a partnerless pulse after about a quarter period.
     - Not built yet.
   * - P12
     - Six trim bits shrink to about 9.2 % at vpre on a band that delays 0.74 T.
     - medium
     - Seven bits at 0.4 %, one more pre-trim step.
     - Not built yet (dca).
   * - P13
     - Nothing held the loop's fb within the detector's balanced duty range.
     - medium
     - A line row: fb within 35 to 65 % for input duty 44 to 56 % at the lock point.
     - Rows line_lock_duty_min and _max and their mismatch rows (linecont, schematic, CI run):
       35.4 to 55.1 % at tt and ss_hot, 36.6 to 58.7 % in five samples at ss_hot, 31.6 % at
       ff_cold (signoff/pending line_lock_duty_min).
   * - P14
     - The model's control-node noise entered only as a random walk on Cctrl, right for the
       pump's current noise but not for voltage noise on the control path.
     - low
     - Each .noise source has its own path: the pump's current noise on Cctrl, the voltage
       noise of vcbias and of the bias reference on the line's control after the node, with
       the flat transfer of equation (6) of the sampled-time paper (Aguiar and Santos,
       Simulation and Modelling of Digital Delay Locked Loops, section II).
     - Model tests control_noise_flat_kt_0.05_against_0.50 and the closed forms at both KT;
       the model bench prints jitter by source at every corner.

Review of the redrawn detector, the receiver and the line
---------------------------------------------------------

The landed design was run again from a clean clone, read as netlists and decks, and run away
from the sign-off corners and frequencies. Q1, Q7 and Q8 concern the pump and the loop deck's
settled figures, which come after the corrector. Figures are from design runs named in Runs
outside CI unless the CI run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Q1
     - The static phase error rests on the pump's net charge at zero error (-0.54 to -0.71 fC a
       cycle, 38 to 47 ps at the lock-point current), because the replica amplifier cannot
       follow vctrl near the top of the window at 1.14 V.
     - high
     - A replica that reaches 0.80 V at 1.14 V with about 1 mV offset sigma, and a pump row of
       the charge at zero error in ps of the lock-point current.
     - cpzero bench and row cp_zero_error, which found the drive edges the larger part (C10);
       not met yet (signoff/pending dewtap:spec:cp_zero_error, l5_pump_mismatch,
       crossing_loop_spe).
   * - Q2
     - The model's line passed duty unchanged, so the logic bench decided every trim step on an
       undistorted tap.
     - high
     - The model bench measures tap and fb duty and the rising edge's shift against input duty
       at vpre and at the lock point, at 600 and 300 MHz, and the model's line applies them.
     - Model bench at every corner; logic-bench cold starts at 40 and 60 % on the measured
       curves; model tests of the applied transfer and of a garbled curve.
   * - Q3
     - linecont read duty as the mean of v(fb); the RC detector reads mean voltage, which
       differs from crossing duty; a detector on the tap would load stage 1 apart.
     - medium
     - Duty is read from vdd/2 crossings. The detector hangs on the spine, and its mean-voltage
       error is a row.
     - linecont reads crossings (duty40_fb_pct 22.53 against 21.67 by the mean at tt). Row
       dutydet_error: 0.355, 0.347 and 0.224 % at tt, ss_hot and ff_cold against 0.4. The dcc
       bench reads the spine's crossings.
   * - Q4
     - The loop drew 2.282 mW at tt before the corrector, and the corrector's parts were not
       costed.
     - high
     - Budget by part: dca with bias and latches 0.12, dutydet 0.01, two sacmps 0.04 mW. The
       loop bench prints each.
     - Rows dca_power 0.1208 (against 0.12, signoff/pending dewtap:spec:dca_power; third-pass
       design run), dutydet_power 0.0098 and sacmp_power 0.0127 mW each at tt (with its clear
       phase); loop power with the corrector in, 2.438 mW at tt (design run on the third-pass
       dca), printed by block as power_dca_mw, power_dutydet_mw and power_sacmp_mw.
   * - Q5
     - The receiver's duty under mismatch reached 55.94 % in another draw; the corrector must
       take that out with the 40 to 60 % input.
     - medium
     - The dca's range at vpre covers 40 to 60 % input plus 6 points with a code of margin.
     - Rows dca_range_low and dca_range_high at vpre (third pass: -16.99 / -20.95 / -16.49 and
       23.09 / 13.41 / 20.88 % at tt, ss_hot, ff_cold; the ss_hot high side and the ff_cold low
       side in signoff/pending; a fourth pass was not adopted);
       the dcc bench's receiver under mismatch
       in the locked rows duty_min_mismatch and duty_max_mismatch (ten samples at tt), whose
       chain runs read the duty before it has settled (signoff/pending dcc_unsettled). The dcc
       cases with mismatch samples at ss_hot are not run (signoff/pending dcc_mismatch_ss_hot).
   * - Q6
     - At ss, -40 C, 1.14 V two of three loop samples had no operating point, at vmon's pnp.
     - high
     - vmon's amplifier tails biased from rppd to vdd, one start-up device, cap_cmim PLUS on
       the rails; the loop deck stops when its operating point fails.
     - Row op_converged_mismatch, three samples at each sign-off corner: met before the
       corrector went in; with the first dca, sample 1 lost cases at every corner (CI run on
       09ffd45). With the dca's and the sacmp's latches given one DC state each, 9 of 9 in every
       sample at tt, ss_hot and ff_cold (design run, Runs outside CI); with the dca's code
       latches (C6), sample 1 at tt converges in 6 of 9 cases and sample 1 at ff_cold in 8 of 9
       (CI run on 8c8bb6d; signoff/pending dewtap:spec:op_converged_mismatch). The op bench at the four
       crossings with three samples before the corrector (Runs outside CI): 9 of 9 everywhere
       but ss, -40 C, 1.14 V, where two samples lose cases (signoff/pending
       crossing_op_ss_cold). The loop deck stops when its operating point fails.
   * - Q7
     - The model settles by the error of its measured charge balance away from the
       transistor loop.
     - medium
     - The balance measured on the loop's own lock point; agree at 450 and 300 MHz.
     - Not built yet (signoff/pending model_settling_residual).
   * - Q8
     - The loop deck reads the static phase error while the phase still drifts.
     - medium
     - A settled value from the tail's drift or a fit of its geometric decay.
     - Not built yet.
   * - Q9
     - Fifteen 0 V meters sat in the product netlist.
     - low
     - spice/ holds no source. scripts/meter.cpp writes a metered copy of the top and the
       line for the loop bench, marked as generated.
     - `make unit` regenerates the copies and compares them byte for byte; the loop run at tt
       printed the same figures to the last digit before and after (Runs outside CI).

Findings while building the corrector
-------------------------------------

These came up in design runs of the corrector's cells and benches (Runs outside CI).

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - The dcc bench reads the spine's duty three periods after each chain run starts, while
       the dca's bias copies still recover (7.6 to 8.7 periods), and steps at T/50, about 1 %
       of T off at 300 MHz. Settled runs at the bench's own final codes differ by up to 1.9 %
       of T (53.27 % at tt, 40 % in, 300 MHz).
     - high
     - Bias copies that settle within a few periods (eight times as wide settled from period
       6 on hand decks), then a bench that reads where the chain has settled at T/200.
     - Not built yet (signoff/pending dcc_unsettled).
   * - C2
     - A near-metastable comparator decision stopped a mismatch sample at ff_cold with a time
       step too small: the latch's companion matrix is singular at twice its regeneration time
       constant, under the bench's 100 ps step.
     - medium
     - A slower latch of the same gate area (nmos 0.4u/0.5u, pmos 0.6u/0.3u).
     - sacmp bench with ten samples at each corner, all runs through; a seed sweep of 480
       runs at ff_cold with no stop (design runs).
   * - C3
     - The dca passes no edge on band 5 at 300 MHz at ff_cold below 0.45 V, so the dcc bench
       finds no lock point there: where the rise cell's ramp crosses slowly, its arming gate
       clears it before the output latch has flipped.
     - high
     - A handshake that clears the rise cell only after the latch has switched, off while the
       latch is held in reset; found in the fourth pass, with cells that missed other rows.
     - Not built yet in the adopted cell (signoff/pending duty_min, duty_max, dcc_lock_below).
   * - C4
     - The CI run does not fit its time: the stop's run on 153aa60 was stopped at 7200 s with
       the spec check done after 6575 s and the faults running. The spec check fills the
       machine, and the faults start only after its last run, so the kt_max fault's model
       runs (1776 s at the three corners, two decks at a time) came on top.
     - high
     - Three decks at a time in the model bench, longest first; the agree loop beside the
       closing decks and at T/100 (4.15 against 4.02 % at ff_cold); the dca step decks at
       T/100 (0.4744 against 0.478 % at ff_cold, lock_time unchanged); the parts with long
       runs first in the configuration. KLU and a 33 ps step for the loop at 300 MHz were
       tried and not taken. The plan's 30 minutes (R10) are still far off.
     - Runs outside CI, CI time and CI run on a2e79b2: 110 min 16 s, exit 0 (signoff/pending
       ci_time).
   * - C5
     - The agree bench's start is held at 0.80 V on the kept band, where the line is only
       80 ps (tt) and 43 ps (ff_cold) fast, not the fifth of a period that R11 asks for, and
       that is close to the static phase error. The normalised comparison then separates KT
       values less well at those corners.
     - medium
     - A start that gives about 0.2 T of error on every corner (another band, or a vctrl
       outside the window held by the preset).
     - Not built yet (signoff/pending agree_start_error); found in the CI run on a2e79b2.
   * - C6
     - The stop's CI run on ddbc5e2 was stopped at 7200 s again: its dewtap configuration took
       7055 s against 6446 s here for the same circuits, so the 8 % spare of the run on
       a2e79b2 was not enough. The dca's seven kit flip-flops, XOR compare and clock gate were
       two thirds of its devices, and every deck that holds the dca (dcc, loop, agree, the
       model's front, duty and step decks, op) simulated them.
     - high
     - Code latches of a pass gate and two inverters a bit (482 to 174 devices in the dca): the
       CI run took 90 min 36 s against 110 min 16 s. The held node has no DC path while the
       pass gate is shut, and the op bench lost cases in two mismatch samples; a keeper and a
       clocked feedback mended that but moved the carries at ff_cold below zero, so
       op_converged_mismatch is listed.
     - Runs outside CI, Code latches in the dca and CI run on 8c8bb6d (signoff/pending
       ci_time, dewtap:spec:op_converged_mismatch).
   * - C7
     - The search keeps band 3 or 2 at tt, 600 MHz, locking near vpre: 2.81 or 2.72 mW.
     - high
     - Not fixed: a lower vpre keeps band 0 at ss_hot under mismatch.
     - Loop deck races its own band; power row (listed).
   * - C8
     - The stop's CI run on b3e7e9f did not finish in 7200 s: the band search adds three races
       to each of the eleven loop runs, and the 300 MHz runs lock from further away on band 7.
       The agree bench also repeated the model bench's characterisation at each corner.
     - high
     - A deck store shared by the model and agree benches, keyed on what each deck reaches;
       nine jobs so that the pump fault's corners run at once; closing decks queued once vpre
       is known; tests built on every core, cp and pfd beside dewtap; 25 ps at 300 MHz.
     - Store tests in `make unit`; Runs outside CI, CI run on 8e6bd59: 70 min 14 s, exit 0
       (signoff/pending ci_time).
   * - C9
     - The layout build on every core failed in a CI run: two KLayout runs at once share the
       kit's fixed temporary file names and remove each other's file.
     - high
     - A temporary folder for each KLayout run in the layout and plot Makefiles.
     - Runs outside CI, KLayout runs side by side: 5 of 36 failed shared, 0 of 36 apart.
   * - C10
     - The loop settled fb early by 15 to 41 ps (CI run on 8e6bd59): the pump's up window at
       its PMOS switching level is 24 ps longer than its down window at tt, from the drive
       edges, and a replica with less offset made the error worse.
     - high
     - The drives' first inverters set upb's rise and dnb's fall earlier (6 to 15 ps);
       matched edge shapes at the pump's gates and the replica are next.
     - cpzero bench and row cp_zero_error (listed); loop runs in Runs outside CI.
   * - C11
     - The detector and pump left no net charge only at -34 to -45 ps at 0.47 V (cpzero): the
       up side's PMOS-only switches lose overdrive low in the window, and up's slow rise and
       dn's slow fall widen the up window at the switches' levels.
     - high
     - Transmission-gate en and idle switches in the pump; weaker output stages for upb and dnb,
       whose shapes the detector's balance does not read.
     - cpzero bench and row cp_zero_error; detector bench rows; Runs outside CI, The pump's
       switches and the shapes of the detector's edges.
