Design review
=============

The plan was reviewed before design work by readers who had no part in it, each hunting one
kind of failure, and fixed. A second reading of the plan and the specification added cases S1
and S2. The table keeps each finding, with the test or run that covers it now. "Not built yet"
means the part that the test needs does not exist, and the case stands in signoff/pending.
Figures in the last column are from the CI run of `signoff run` on the schematic, except KT
and the whole phsamp sweep, which are design runs outside CI on the schematic.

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
       at 1.1 T and 40 % duty fb never switched (S1). Model cold start: not built yet.
   * - R2
     - cal_fail judged at mid window fired on valid inputs at ss_hot 600 MHz and ff_cold 300 MHz.
     - high
     - vpre at the fast end (0.75 V), search keeps the slowest band still early at vpre,
       cal_fail only on band 0 or 7 after 128 clk_ctl cycles on one side.
     - Model cold start and logic-bench cases: not built yet.
   * - R3
     - KT left 0.02 to 0.2 because the line's gain varied across the window and the pump
       followed the band.
     - high
     - Self-biased pump on a linearised line: KT = alpha (T - Df) / (R Cctrl).
     - Benches vcbias (linearity within 0.32 % over the window) and kt (KT at 300, 351, 450,
       560 and 600 MHz, 0.027 to 0.149 over the three corners). Model kt_min and kt_max rows:
       not built yet.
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
     - Not built yet.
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
       every corner. Model and logic cases: not built yet.
   * - R10
     - A dcc deck running the whole trim through the RC would take about 1,200 CPU minutes.
     - high
     - Short runs for the duty rows, settling in the model, a CPU budget for every deck.
     - CPU minutes of every deck in the datasheet's run table.
   * - R11
     - A comparison on an input phase step cannot fail the 20 % agreement row.
     - medium
     - Start from a preset phase error and normalise the error cycle by cycle.
     - Not built yet.
   * - R12
     - A trim code changed while the clock is high cuts a pulse at the line input.
     - medium
     - The dca latches its code while the clock is low.
     - Not built yet.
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
       corner. Logic and model cases: not built yet (signoff/pending:
       band_search_no_verdict, model_drops_pulses).
   * - S2
     - gate reaches the clock-gating cell at an uncontrolled phase, so the first pulse after a
       flush can be cut short.
     - high
     - gatesync retimes gate through two flops on the falling edge of the line's input clock
       ahead of the clock-gating cell, and phsamp uses the retimed gate.
     - Bench phsamp with gatesync in its gate path (two gate-open cases in CI, the whole
       sweep at tt outside CI). The failing version without gatesync was not simulated.
