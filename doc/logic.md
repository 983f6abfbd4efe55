# Control logic

`dewtap_ctrl` (rtl/dewtap_ctrl.sv) runs the start-up sequence, watches the lock and holds the
register block. It has one clock, clk_ctl, which is the receiver output divided by 8 (37.5 to
75 MHz). Every count below is in clk_ctl cycles, and one cycle is 8 reference cycles. The
clock is taken ahead of the duty trim and the line gate, so it keeps running while the line is
flushed. It stops when the input clock stops.

## Ports

| port | dir | meaning |
|---|---|---|
| clk | in | clk_ctl |
| rst_n | in | reset, asserted asynchronously and released on the second clock edge |
| clk_lost | in | asynchronous reset of the sequencer, from clkmon |
| vhigh, vlow | in | vctrl above 0.80 V or below 0.35 V, from vmon |
| early, late | in | phsamp race verdict (mode 0) or window flags (mode 1) |
| duty_high | in | tap duty above 50 %, from the duty detector's comparator |
| harm_high | in | line delay above 1.5 T or a dead tap, from harmdet |
| band[2:0] | out | line band, 0 is the fastest |
| trim[6:0] | out | dca code, 64 is mid |
| gate | out | 0 flushes the line |
| mode | out | phsamp mode, 0 race and 1 window |
| preset | out | holds vctrl at vpre (0.75 V) |
| pump_en | out | enables the detector and the pump |
| locked, cal_fail | out | status |
| reg_addr[2:0], reg_wdata[7:0], reg_write | in | register port, synchronous to clk |
| reg_rdata[7:0] | out | combinational read of reg_addr |

## Sequence

After reset we settle the bias, search the band, pre-trim the duty at vpre, lock the loop and trim the duty again in
lock. locked rises after the last trim step. Every analog control is a flop loaded from the
next state, so none of them can glitch.

| state | gate | mode | preset | pump_en | what it does |
|---|---|---|---|---|---|
| S_BIAS | 0 | 0 | 1 | 0 | waits for the bias and for vctrl to reach vpre |
| S_SETTLE | 0 | 0 | 1 | 0 | the same wait before a repeated band search |
| S_PROBE_FLUSH | 0 | 0 | 1 | 0 | sets the probe band and flushes the line |
| S_PROBE_RACE | 1 | 0 | 1 | 0 | opens the gate and reads the race |
| S_PRETRIM | 1 | 0 | 1 | 0 | duty pre-trim on the kept band |
| S_LOCK_FLUSH | 0 | 1 | 0 | 0 | releases the preset and flushes the line |
| S_LOCK_FILL | 1 | 1 | 0 | 0 | lets the line fill before the pump starts |
| S_LOCK | 1 | 1 | 0 | 1 | counts clean cycles |
| S_FINAL | 1 | 1 | 0 | 1 | final duty trim with the loop running |
| S_LOCKED | 1 | 1 | 0 | 1 | locked is high |
| S_LOST | 1 | 1 | 0 | 1 | loss of lock with restart disabled, the loop keeps running |
| S_FAIL | 1 | 0 | 1 | 0 | cal_fail is high, vctrl is held at vpre |

The pump starts one cycle after the gate opens (S_LOCK_FILL). By then the line is full and fb
leads ref, so the first comparison gives dn. Starting both together would let the detector see
ref edges with no fb behind them for the first few reference cycles.

## Counters

Each length is a parameter of the module.

| parameter | value | reason |
|---|---|---|
| BIAS_CYCLES | 8 | vctrl settles to vpre within 64 reference cycles |
| FLUSH_CYCLES | 1 | one cycle with the gate low empties the longest line |
| RACE_READ_CYCLES | 3 | the verdict is valid at the synchroniser output 3 cycles after gate rises |
| TRIM_WAIT_CYCLES | 16 | the two-pole duty detector settles within 16 cycles |
| LOCK_COUNT_CYCLES | 32 | clean cycles in a row that mean lock |
| LOSS_CYCLES | 8 | cycles in a row with a window or vmon flag that mean loss of lock |
| VMON_LOSS_CYCLES | 4 | cycles in a row with a vmon flag that mean loss of lock |
| CAL_FAIL_CYCLES | 128 | cycles in a row with a flag on the same side that mean the input is out of range |
| LOCK_TIMEOUT_CYCLES | 224 | longest lock attempt, see below |
| LOCK_RESTARTS | 3 | time-outs in a row that restart the search before cal_fail is set |

The race is read on the edge after the third cycle, and a trim step reads duty_high 19 cycles
after its code changed. The comparator fires on the falling edge of clk, and its result passes
the two-flop synchroniser, so the decision that is read was taken 16.5 cycles after the code
changed. This gives the detector its full 16 cycles.

## Band search

The search holds vctrl at vpre, near the fast end of the window, and probes three bands in a
binary order (4, then 2 or 6, then an odd band). Band 0 is never probed. It is the result when
every probe reads late. Each probe sets its band, flushes the line for one cycle, opens the gate
and reads the race. Only early = 1 reads as early. late, and the absence of any verdict (a band
that swallows the clock), read as late. A probe that reads early keeps its band bit, so the
search ends on the slowest band that is still early at vpre. Its delay is short of T, and the
loop only has to slow the line from there, which keeps it off 2T.

## Frequency range

The logic's only clock comes from the input, so nothing on the die but the line can tell the
input's frequency. An input that no band reaches ends in cal_fail on band 0 or band 7 (see
Calibration failure). Inputs of 200 and 700 MHz lie inside the line's range at every sign-off
corner and lock there. A range check that ran the loop on band 4 whenever the search kept
band 7, and set cal_fail when vctrl stayed under vlow, refused 200 MHz at the three corners, but
it also refused 300 MHz at ff, 105 C, 1.14 V, where band 4 reaches only 3.00 ns at 0.35 V against
the period's 3.33 ns. It was removed. Every band's delay at 0.35 V spreads 3.2:1 over the
corners and crossings (band 4 from 3.00 ns at ff, 105 C, 1.14 V to 9.65 ns at ss, -40 C,
1.14 V), and 1.65:1 at 0.80 V, against the 1.5:1 between 300 and 200 MHz, so no band and no
point of the window separates the two everywhere. The delays are the model bench's line
measurements (schematic) at the corners and crossings (Crossings, Loop, model and pump on the
present cells; Design failures, Logic and model).

## Duty trim

A higher code gives more duty. When duty_high reads 1 (tap duty above 50 %), the bit under
test is cleared. The pre-trim is a 7-bit successive approximation from code 64 on the kept
band, with preset high, pump_en low and the gate open. The final trim runs in lock. It is a
5-bit successive approximation of an offset from -16 to +15 around the pre-trim code, starting
on the pre-trim code itself, and the result is clipped to 0 and 127. The dca takes a new code
only while the clock is low and moves only the falling edge, so a step never moves the locked
edge.

With the trim override set (control bit3), both searches are skipped and the written code is
used.

## Lock

In S_LOCK a cycle is clean when none of early, late, vhigh, vlow and harm_high is up. 32 clean
cycles in a row start the final trim. During the final trim any condition that would be a loss
of lock in S_LOCKED (see Loss of lock) sends the sequencer back to S_LOCK on the pre-trim code.
This is not counted as a loss of lock, because locked has not risen yet.

A dead line passes no edge to phsamp and raises no window flag, so it is caught by vmon (vctrl
runs to a rail) and by harm_high (dead tap). Both need ref edges from stage 0, because the pump
only moves vctrl after a ref edge and the harmdet latch is set by ref. A line that loses the
clock ahead of stage 0 therefore raises no flag at all, and the logic cannot tell it from a
clean lock.

The lock time-out bounds S_LOCK and S_FINAL together. The time from reset release to S_LOCK,
plus the final trim, is 255 cycles (2 for the reset synchroniser, 8 bias, 15 search,
133 pre-trim, 2 flush and fill, 95 final trim). That leaves 245 of
the 500 cycles in the specification's 4,000 reference cycles for phase settling and the lock
count. We take 224. An attempt is thus given nearly all the time that the lock budget leaves
it, about 2.4 times the expected need of 95 cycles (500 reference cycles to settle and the
32-cycle count). A time-out restarts from the band search (through S_SETTLE).
After 3 time-outs in a row the fourth sets cal_fail. Reaching S_LOCKED clears the count.

## Loss of lock

In S_LOCKED any window or vmon flag up for 8 cycles in a row, a vmon flag up for 4 cycles in a
row, or harm_high in a single cycle, is a loss of lock. It sets the lost bit, adds one to the
loss count, and sets the harmonic bit when harm_high caused it. With control bit4 set (the
default) the sequencer waits in S_SETTLE for vctrl to return to vpre and then searches the band
again, because vctrl can be anywhere in the window at that point. With bit4 clear it stays in
S_LOST with the loop running until it is restarted.

A flag passes its synchroniser and must then be seen for the run length, and locked falls at
the edge that completes the run. A vmon flag thus drops locked 5 to 6 cycles after it rises,
and a window flag 9 to 10 cycles after. vmon's flags have the shorter run because vctrl outside
0.35 to 0.80 V is never a lock, vmon's hysteresis lies outside that window and vctrl on 1 pF
does not jump with jitter. The window flags keep 8 cycles, because jitter can raise them for a
single cycle. A frequency step that leaves the line between T and 1.5 T on the slowest band
drives vctrl to the top of the window with no harm_high, and it is caught by vhigh. The same
happens when the supply or the temperature falls after the search, because the band is chosen
once and the loop locks just below vpre (datasheet, Known limits of this cut). The search then
runs again with the line gated, and the spine stops until the loop has locked again. In the
logic bench at ff_cold a step from 300 MHz to 600 or 520 MHz on band 7 drops locked after 6.6
and 6.5 cycles.

A loop that pins only just above the window rises slowly towards vhigh. At tt a step from 600 to
710 MHz on band 2 leaves D = 1.380 ns at the top of the window, 7 ps longer than the 1.373 ns at
which the pump's charge balances (T less 35 ps). vctrl passes vmon's measured 0.834 V 40.0
cycles after the step, so locked falls after 45.0 cycles. No logic rule can act before vhigh
rises. With vhigh set at 0.81 V the same case drops locked after 26.0 cycles.

## Calibration failure

While the pump runs on band 0, on band 7 or on a band set by the override, two counters track
how long a flag has stayed on one side. early or vlow means the line is too fast, and late or
vhigh that it is too slow. 128 cycles in a row on the same side set cal_fail and move the
sequencer to S_FAIL, where it holds vctrl at vpre with the pump off. Nothing is judged at vpre
alone. cal_fail also follows the fourth lock time-out. It is cleared only by a reset, a
restart, clk_lost, clearing the enable bit or a band override.

Note that nothing refuses a fast input that the line can reach. A 700 MHz input locks on band
1, 0 and 3 at tt, ss_hot and ff_cold. A check that refuses it would need a reference between
1.43 and 1.67 ns with a spread under 1.17:1. The line at the top of the window spreads 1.55:1
or more (band 0 at 0.80 V is 0.737 to 1.146 ns). An rppd and cap_cmim time constant spreads
about 1.53:1 over the kit's corners and temperature (rppd 234 to 286 ohm a square with
170 ppm/K, cap_cmim 10 % either way), and clkmon's timeout spreads 6.7 to 15 ns. cal_fail
for a fast input comes only where the line cannot reach T on the band in use.

## Clock loss and reset

rst_n clears two reset synchronisers at once. One resets the register block and the input
synchronisers, and the other resets the sequencer. clk_lost clears the sequencer's synchroniser
alone, so the sequencer is reset while the clock is stopped and restarts from S_BIAS on the
second edge of the returning clock. The register block keeps its contents. A clk_lost while
locked counts as a loss of lock in the lost bit and the loss count. It is seen on the first
returning edge, when the sequencer is still in reset and the register block still holds the
locked state of the last edge.

Each of vhigh, vlow, early, late, duty_high and harm_high passes its own two-flop
synchroniser. The register port is synchronous to clk and has none.

## Registers

Writes take effect on the rising clk edge. Reads are a combinational decode of reg_addr, and
addresses 5 to 7 read 0.

| addr | name | bits | reset |
|---|---|---|---|
| 0 | control | bit0 enable, bit1 restart (reads 0), bit2 band override, bit3 trim override, bit4 restart on loss of lock | 0x11 |
| 1 | band | write sets the override band, read gives the band in use | 0 |
| 2 | trim | bits 6:0, write sets the override code and control bit3, read gives the code in use | 64 |
| 3 | status | bit0 locked, bit1 lost (sticky, write 1 to clear), bit2 cal_fail, bit3 harmonic (sticky, cleared with lost), bit4 searching, bit5 trimming | 0 |
| 4 | loss count | losses of lock, saturating at 255, cleared by any write | 0 |

- enable = 0 holds the sequencer in S_BIAS with the gate shut, preset high and the pump off.
- Writing 1 to restart restarts from S_BIAS.
- Setting bit2, or writing register 1 while bit2 is set, restarts from the pre-trim on the
  override band. cal_fail is then judged on that band. A write that sets bit2 during S_BIAS
  takes effect when the bias wait ends. Clearing bit2 changes nothing until the next search.
- A new loss wins over a clear of lost or of the loss count in the same cycle.

## Verification

These results come from the RTL, run with the commands shown.

| test | command | result |
|---|---|---|
| lint | `verilator --lint-only -Wall rtl/dewtap_ctrl.sv` | no warning |
| synthesis | `yosys -p "read_slang rtl/dewtap_ctrl.sv; synth -top dewtap_ctrl; stat"` | no latch, 130 flops among 887 generic cells |
| reset test | `bash tb/reset.sh` (Icarus) | unknown_outputs = 0 |

The reset test (tb/reset_tb.sv) never initialises a register of the design. It holds rst_n low
for 6 cycles with random inputs from a fixed seed and then runs about 1,700 cycles. It locks,
loses the clock while locked and after, loses lock with restart, fails on a band 7 override with
late held, and ends with random inputs and register writes, a clk_lost glitch, a second reset
and a last clock loss. At every falling clk edge, and once while each clock loss lasts, it
checks the 16 output bits and reads all 8 register addresses. It visits all 12 states of the
sequencer (1,739 cycles, `bash tb/reset.sh`, run on the present RTL).
The closed-loop behaviour is checked by the logic bench around the loop model, and the planted
fault tests/faults/early_late_swapped.patch (early and late swapped in the band search) must
make that bench fail.
