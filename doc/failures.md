# Design failures

Each entry is a design that did not work when it was simulated, with its cause and the fix.
Figures are from design runs of the bench named (or of the block's own bench), on the
schematic, at tt unless a corner is named, except those under Logic and model, which come from
the model, and those under Drawn pump and detector, which come from the extracted layout where
they say so.

## Receiver

- **Bazes receiver starved at the ends of the common-mode range.** Both pairs sat in series
  between self-biased tails, so the current was only what the weaker pair passed. At ss_hot with
  0.75 V common mode the output duty was 40.5 % and the delay 860 ps; at tt with 0.45 V, 44 %.
  Fix tried: complementary pairs in parallel, each with its own mirror load.
- **Self-biased tails starved at ss, -40 C, 1.14 V.** With the tail gates on the pair's own
  mirror diode, the two thresholds (about 0.6 V each) added up to more than the supply. Duty
  was 31 % at 0.45 V common mode and there was no output at 0.6 or 0.75 V. Fix: tail gates on
  the rails, which left the receiver rail-biased.
- **Why the two self-biased receivers starved.** Both took the tail gate from a node that
  carries a threshold, so it sat near vdd/2. At ss, -40 C, where both thresholds are about
  0.55 V, the tail then dropped 0.1 V or more, and an input device already in weak inversion at
  0.47 V common mode lost about a decade of current per 65 mV. Fix (third attempt, adopted):
  the two pairs in parallel, each tail gate set by its own pair's current, a quarter of it
  copied from the mirror diodes into about 52 kohm of rppd. A starved pair has no current to
  sense, so its tail gate runs to the rail. Duty 49.7 to 51.8 % at ss, -40 C, 1.14 V.
- **The self-biased receiver is 40 to 150 ps slower than the rail-biased one** (511 against
  385 ps at tt), because a regulated tail carries less current. No row limits it, and ref and fb
  both follow rxo, so the loop does not see it. Not changed.
- **A single rail-biased receiver drifted from 47 to 57 % duty with common mode**, because the
  squaring inverter's trip point sat off the output's mid-level. Fix: a second receiver with
  swapped inputs and a cross-coupled pair between the two squaring inverters.

- **One receiver sample put out 58.3 % duty at ss_hot.** The squaring inverter took the output
  from o's own rise and fall, and o slews slowly (310 to 370 ps from 20 to 80 %) between two
  mirrors whose mismatch sets its up and down currents. Its rise and fall then reach a fixed
  level at different delays: o alone read 46.5 to 55.7 % over ten samples at ss_hot, and out
  46.3 to 54.9 %. Runs with mismatch on one group of devices at a time put almost all of it in
  the input pairs and the mirror loads. The cross-coupled squaring pair switches late in o's
  edge and did not remove it. Fix: out is set by a pulse taken early in the rise of o and reset
  by one taken early in the rise of ob, through a NAND latch and the cross-coupled squaring, so
  only two matched rising edges set the duty. The first stage and its tail sense devices are at
  four times their area, and the sense resistors are 15 % shorter for faster edges on o. CI's
  ten samples at ss_hot read 46.9 to 52.6 %.
- **Larger devices alone were not enough.** The first stage at four times its area left 48.6 to
  53.4 %, and at nine times 44.5 to 57.3 %, because its slower edges on o gave the mismatch more
  time to act (design runs at ss_hot, vdd/2, ten samples).
- **A level latch on trip-high detectors of o and ob was not good enough.** It needs the falling
  receiver to release its input before the rising one sets it, and a sample whose o fell 50 ps
  late took its falling edge from o again (53.1 to 54.7 %). Edge-triggered pulses replaced it.
- **A NAND latch's output rises one gate before its other output falls.** The cross-coupled
  squaring averaged most of this but left 17 ps at ss_hot (51.0 %). A 2.5 um output NMOS takes up
  the late fall, and the duty reads 49.8 to 50.0 % at every corner.
- **One sample of another draw still reads 55.9 %.** With --seed 1 (outside CI), sample 10007
  reads 54.9 to 55.9 %, led by the NMOS input pair and the NMOS mirror loads (51.5 and 51.8 %
  each alone). NMOS loads at four times their area read 55.8 % on it, and a 6 um NMOS pair
  56.9 %. Not fixed (signoff/pending rx_duty_seed1).
- **The receiver is slower and draws more.** Delay 776 ps at tt and 1013 ps at ss_hot, against
  511 and 658, and 0.365 mW at tt against 0.257 (0.443 mW at ff_cold, under the 0.45 mW row). ref
  and fb both follow the receiver, so the loop does not see the delay.

- **The set and reset latch has no DC state.** Between edges both pulse gates rest high, so
  the NAND latch keeps whatever state it holds, and an operating point may land in either. rx
  alone at ss, -40 C, 1.14 V put out vdd with inp below inn, where the cell before gave 0 V. The
  analog top at that corner failed all nine op cases while the bench fed its clock through
  plain 50 ohm resistors, and converges 9 of 9 by dynamic gmin stepping with the rppd sources.
  Holding each pulse on while its own receiver is high and the other low gave the latch one DC
  state and made the failing copy converge, but one op case at tt then failed (band 6 at
  0.35 V with a 0.8 um hold device, band 0 at 0.35 V with 0.3 um), and the hold added 10 to
  18 ps of delay at tt. Not kept. Every op case at every corner already needs dynamic gmin
  stepping with the cell before too, so the top has little margin for Newton alone.

## Tap buffer

- **A wide single-finger PMOS gave no faster rise.** At 28 um the model gives 3.25 mA in one
  finger against 5.78 mA in eight. Fix: 3 um fingers.

## Delay line

- **Every operating point fell back to a transient op.** Band capacitors behind off NMOS
  switches floated (about 3,000 iterations and 2.5 s a run). Fix: keepers on the idle
  capacitor nodes.
- **No operating point at ss -40 C.** A selected capacitor node with its inverter output high
  was set by leakage alone. Fix: transmission-gate band switches with vss keepers.
- **The ipp mirror ran in triode at ss_hot at the top of the window**, so ipp carried 14 % less
  than Iref. Fix: Iref is summed a second time into a wide diode that drives ipp and vcp.
- **Bands narrowed to 8.6 % overlap at ff, 105 C.** V0 falls and ifloor rises with temperature.
  Fix: half of ifloor enters Iref, and the band capacitors were retuned.
- **Continuous clocks lose short pulses.** The line bench measures isolated edges. Under a
  600 MHz clock the line widens the longer phase and narrows the shorter one at every stage:
  bench linecont holds band 1 at the vctrl where the line delays one period (0.49 V at tt,
  0.62 V at ss_hot, 0.43 V at ff_cold, close to where the loop settles) and a 40 % input leaves
  fb at 6.5, 0.3 and 1.4 % duty, a 60 % input at 87.7, 74.3 and 93.8 % (CI run, schematic).
  Design runs with a 50 % input on band 2 at tt kept fb switching down to about 0.42 V. The cause is the slow tail of each starved node's swing, which a short pulse never
  completes. Not fixed yet: the loop locks with a 50 % input, and the case stands in
  signoff/pending.
- **A stage with restored edges was not good enough.** Each half-stage became a starved
  inverter, its band node, two restoring inverters and a finisher that pulls the band node to
  the rail once it has switched. That cured the collapse on the low bands, but at 600 MHz a
  40 or 60 % input still failed at 1.25 T on bands 2 to 5 and at the lock point on band 2 at
  ss_hot, the line drew up to 1.06 mW, and the gain near vpre fell to a sixth. The band
  capacitors behind their transmission gates lag the node (50 to 90 ps) and carry memory
  across short pulses. The stage was not adopted.

- **The line remembered the phase before each edge.** At the continuous lock point (600 MHz,
  band 1, vctrl where a 50 % clock's rising edge takes T from ref to fb) a 56 % input moved the
  rising edge 60 ps early at tt and 71 ps at ss_hot (148 ps in a mismatch sample), and a 44 %
  input left fb at 31.8 and 29.4 %. Each starved node's pull-up has a slow tail: the starving
  PMOS leaves saturation near vdd, and the band capacitor charges late, because both devices of
  its transmission gate are near threshold at mid-rail (k10 lagged mid by 0.3 V at the
  crossing). A phase shorter than about 45 % of T ends before the tail settles, so the next edge
  starts nearer its threshold and comes early, and every stage has a duty gain above 1 (6 points
  in gave 12 to 13 at fb). Fix: the band-0 capacitor, the one band 1 runs on, hangs between the
  node and an NMOS to vss, which always has full gate drive, and an idle one is shorted across.
  fb now stays within 35.4 to 55.0 % at tt and 36.7 to 58.7 % in five samples at ss_hot, and
  line_short_pulse_60 and line_pretrim_switching_300 are met. The rising edge still moves by
  20.7 to 31.4 ps for a 56 % input, against 10, and a 44 % input leaves 31.6 % at ff_cold
  (signoff/pending).
- **Swing finishers removed the memory but cost too much.** Self-timed finishers on each node
  (a local inverter opens them, the next node closes them) cut the move to 8 to 17 ps at tt, but
  drew 0.19 mA more. On the pull-ups alone they gave 9.1 ps at tt and 14.7 ps at ss_hot for
  0.145 mA more, and band 1's lock point at ss_hot moved to 0.832 V, outside the window. A
  finisher gated by the stage input fought the starving device while the slow input passed
  mid-rail, and the delay rose from 1.69 to 2.35 ns. None was adopted.
- **Wider band-0 transmission gates moved band 1 out of reach.** At four times their width the
  move fell to 36 ps at tt, but at ss_hot band 1 no longer reached T at 0.9 V, because a stronger
  switch uncovers the most capacitance where the gate was weakest.
- **Rebalancing the starving devices traded one duty for the other.** N1s at 3.3 and 3.6 um, or
  N1s and P2s 1.1 and 1.2 times wider, moved fb at 50 % by up to 14 points for a 12 % change in
  width, and no setting held both 44 and 56 %. Starving devices of half or twice the width put
  band 1's lock point outside the window at ss_hot or swallowed pulses.
- **The kickback ripple on vcn and vcp adds about 13 ps.** Held from ideal sources in a
  diagnostic copy only, the move at 56 % fell from 60 to 47 ps at tt. 200 fF of cap_cmim on each
  halved the ripple on vcn only and moved the figure by 5 ps.

- **vcbias settled a vctrl step in 15 to 22 ns.** Its Iref/2 diodes drove the starving gates of
  six stages (about 260 fF), vcn was mirrored behind vcp, and M2 ran at about 5 uA at the
  bottom of the window (scratch runs at tt). Fix: the vcp diode runs at 2 Iref and the vcn
  diode at Iref, each fed from d through its own leg, and the follower's bias current is sunk
  again at s, so M2 carries the whole resistor current. The step settles in 4.5 to 6.0 ns at
  the three corners (vcbias bench, design runs), at about 0.09 mW more.
- **The line drifted after the gate opened.** With the old vcbias, at a fixed vctrl of 0.66 V at
  tt, the delay grew by 49 ps over about 10 edges as the starving bias settled. The faster
  vcbias leaves 18 ps within 4 edges, and the agree deck runs the line for 16 periods before
  the pump starts (agree runs at tt).
- **The line's delay lagged vctrl by about 7 ns.** With the old vcbias, the first 3 to 4 cycles
  of a released loop hardly decayed although vctrl already moved a full step each cycle (lag
  fitted in agree runs at tt and ss_hot, 600 MHz, band 1). Fix: the faster vcbias above, with
  which the fitted lag is 2 ns at tt.
- **Pull-down starving only (stage attempt 2).** The starving PMOS devices were removed, with
  N1s at 1.6u and N2s at 3.2u. Rising edges came out about 100 ps a stage slower than falling
  ones, and at tt a 50 % clock was swallowed below 0.75 V. At 0.75 V a 40 % input left 0.0 %
  at fb and a 60 % input 37.1 % (linecont at the lock point, tt). Not adopted.
- **Pull-down starving, balanced (stage attempt 3).** The same with N2s at 2.55u, so isolated
  rise and fall agree within 3 ps. At tt a 40 % input left 0.0 % and a 60 % input 59.8 %; at
  ss_hot a 50 % clock was swallowed at 0.70 V. A starved node reaches only about 0.44 V within
  the short phase, so the next edge peaks below the rail and the pulse shrinks from stage to
  stage. Not adopted.
- **A lighter second inverter (stage attempt 4).** P2 at 3u and N2 at 1.5u, band units of 3 fF on
  the first node and 14 fF on the second. At tt a 40 % input left 0.0 % and a 60 % input
  56.6 %. Not adopted. The best figures stay those of the present stage (7.5 % at tt from a
  40 % input).

## Charge pump and bias

- **Copies of the vcbias diodes ran out of headroom.** The ipp diode needs 1.05 V at 60 uA at
  ss_hot, so a copy cannot stay saturated with vctrl at 0.80 V on 1.14 V. Fix: the pump is
  re-biased through wide, low-overdrive reference units of 2 um length, fed from ipn.
- **A plain NMOS sink moved 6 % over the window.** Fix: a cascoded sink and a cascoded
  reference copy.
- **The up current sat 2 % below the down current**, because the PMOS copy feeding the NMOS
  reference saw a larger drain voltage than the pump's sources. Fix: a device that lowers its
  drain to match.
- **1.5 um PMOS switches dropped about 0.1 V at 28 uA**, so the up current fell 10 % at 0.80 V
  at ss_hot. Fix: 3 um switches.
- **The net charge was 0.52 fC per cycle**, about 56 ps of phase error at that pump current.
  Fix: half-size dummy switches and balanced switch widths, 0.03 to 0.09 fC at mid window.
  The replica amplifier's offset still leaves up to 0.70 fC at the top of the window at ss_hot.
- **The pump leaked 137 nA with en low.** Fix: the inner nodes are tied to the idle branch,
  leaving 0.23 nA or less.
- **The bias start-up kick stayed on** (121 uA), because its pull-down was too weak. Fix: a
  mirror leg senses the running core and turns the kick off through a NOR.
- **The en edge coupled into a long pull-down gate and blocked start-up.** Fix: a narrow
  pull-down with its gate on vdd.
- **The bias drew 614 nA with en low at ff, 105 C, 1.14 V**, because the M2 array leaked with
  the whole supply across it (crossing run). Fix: an NMOS switch on en between the M2 sources
  and rppd, 104 nA at that crossing, the floor current moved by 0.4 %.

## Detectors

- **The harmdet latch stuck high.** Set and reset pulses of three inverters were too short to
  flip the loaded NAND latch. Fix: five-inverter pulses (about 150 ps). The same happened again
  when the pulse chains were cut to three minimum inverters for power (harmonic margin
  -450 mV); five minimum inverters hold both margins at every corner.
- **A smaller phsamp delay never flagged up to 160 ps.** With half the capacitor and twice the
  rppd length, the resistor's own capacitance grew with its length and lengthened the RC. Fix:
  the length set from path-delay runs at the three corners (50 um with 5 fF).
- **The pfd's shortest up and dn pulses were 550 ps**, because the kit flop's reset-to-Q is
  275 ps. Fix: own single-phase state flops, 360 ps at tt.
- **up and upb were 16 to 26 ps apart**, because the transmission gate matched the inverter in
  size. Fix: a smaller gate, 1 to 4 ps with inverter loads and up to 10 ps with the pump.
- **The lock window was 190 to 200 ps wide and spread 1.8:1 over corners** with an RC delay
  alone. Fix: a gate delay subtracted from a larger RC delay.
- **The race read wrong at ss_hot**, because the first ref edge can come 2.9 T after the gate
  opens. Fix: the decision is read at 6.3 T, with a buffer on the decision clock.

- **The lock window spread with the crossings** because it was an RC delay less a gate delay,
  and the two cancel only where gates and passives move together (74/72 ps with ss and bcs
  passives, no flag up to 178 ps with ff and wcs). Fix: each window edge is a race in a small
  mutex between the other input through the RC and the own input through one inverter, both off
  the same input inverter, so only the RC's delay is left. The window then spreads as rppd times
  cap_cmim does (1.53:1 between ss_hot and ff_cold, measured) and reads 105 to 155 ps at the
  sign-off corners and 115 to 145 ps at the crossings, with 2 to 5 ps of margin at ss_hot and
  ff_cold.
- **phsamp's bench had no operating point at ss and -40 C.** It converges with the new window
  detector on the line it was designed against; the cause of the old failure was not isolated.

## Duty corrector

Figures under dca are from design runs of the dca bench or its development copies, at tt,
600 MHz, band 1, duty read at the dca output, unless named.

- **A trim of fixed capacitors on the line's current gives a step that follows the band.** A
  step is a fixed charge over the starving current, while at lock the line's current times T
  follows the band's charge, which spans about 4:1 from band 0 to band 7. Fix: the dca's
  current is a slow copy of the line's current divided by a diode bank whose width the band
  bits set, so one unit is the same share of T on every band (0.400 % at band 1, 600 MHz, and
  0.302 % at band 5, 300 MHz).
- **Ramp cells that follow the input's phases could not trim a 40 % input at lock.** The first
  design delayed the rising edge by a copy of the trimmed cell at mid code, 64 codes plus the
  node's own parasitics (60 to 80 codes more), about 0.85 ns or half of T at 600 MHz, and that
  ramp was cut when the input fell. No sizing within the power budget moved it. Fix: each ramp
  cell is armed by a short pulse on its own input edge and disarms itself when its node crosses
  the sense threshold, and an SR latch makes the output, so no ramp depends on the input's high
  or low time.
- **The two cells ramped on one bias node.** The rising edge moved 73 ps over the codes, because
  the fall cell's ramp kicked the shared gate while the rise cell ramped. Fix: one rppd and
  cap_cmim filter for each cell's starving gate, and sense inverters with a low threshold.
- **Seven kit flip-flops clocked every cycle drew 80 uW.** Fix: the flops are clocked as the
  output falls through one sg13g2_lgcp_1 that opens only while the code differs from them.
  Power went from 0.199 to 0.119 mW at mid code.
- **nmos gate units sat in depletion over the whole ramp**, so bit weights were 0.96, 1.26,
  1.82, 3.11 and 5.41 % for bits 0 to 4 against 22.9 % for bit 6. Fix: pmos gate units with
  source, drain and well at vdd, inverted over the ramp, bit 0 as a bare switch and keeper,
  and each larger unit less its switch's share.
- **Carries that were not monotonic.** The lower bits outweighed the upper ones by 3 to 4 steps,
  since a switch's own capacitance does not scale with its unit. Fix: every switch at 0.13 um
  and each unit trimmed for its switch. The carries are 0.17 to 0.56 steps at tt and ss_hot,
  and -0.02 steps at 63/64 at ff_cold (signoff/pending).
- **No operating point.** An armed cell ramps until it disarms itself, so the arming loop has
  no armed DC state and Newton wandered. The dca and dcc benches point the operating point at
  the disarmed state with a nodeset, and the dca bench also carries a 1 Tohm shunt, without
  which it found none at ss_hot; no dca node without a DC path was found. The analog top finds
  its nine operating points without either (op bench). Listed as dca_op_state.
- **Second pass on the misses, not adopted.** Weak pull-ups on the arming latches' inverted
  nodes, a 10 kohm source resistor under the bias copy's input device (0.5 um wide), a narrower
  band-2 leg, larger bias filters and wider bit-6 units (dca bench, design runs outside CI):
  range at vpre -17.94 % at tt and -16.17 % at ff_cold, rising-edge spread 6.75 ps at ff_cold,
  step at 300 MHz 0.271 % at tt (from 0.302), power 0.1235 mW at tt (from 0.119), and the ss_hot
  run voided by one case's failed operating point. It came out worse, so the first design stays.
  The arming pull-ups alone let the operating points that failed without a nodeset converge at
  the three corners, and the output latch still starts set whatever its nodeset says, so the
  pull-ups are the next DC fix; the range needs a source resistor sized with the 300 MHz step and
  the power row in view.
- **Left open after these attempts** (dca bench, design runs tt9, ss9, ff9 in Runs outside CI):
  range at vpre -16.27 % at tt and -12.9 and +15.7 % at ff_cold against 16.5, rising-edge
  spread 7.25 ps at ff_cold against 5, and step 0.237 % at 300 MHz at ss_hot against 0.3. At
  ss_hot a 40 % input at code 0 at vpre stops the output, below about 20 % duty, where the
  output latch's set and reset pulses overlap.

- **Third pass: the fall cell's ramp reached the rise cell through the shared bias.** With the
  bias device at 1 um and a 20 kohm source resistor the ranges, steps and carries were met at tt
  and ff_cold, but the rising edge spread 9.78 ps over the codes at ff_cold, and still 8.13 ps
  with the dca's vcn on a DC source. The fall cell's drain swing, whose timing moves with the
  code, kicked the rise cell's gate through the one bias node. Fix: one quarter-current bias
  copy and diode bank for each cell, each with a 72 kohm source resistor (2.04 ps at ff_cold).
- **Third pass: the output latch came up set.** Without a nodeset the output latch took either
  state at the operating point, mostly set. A skew towards reset cut the set pulse in the
  transient, and a milder one still came up set at 33 of 36 points. Fix: the latch is also
  reset while the input is low and the fall cell is disarmed, so its only DC state is output
  low. The code flops then came up at code 0 with their clock high and, with a slow
  three-device reset, never loaded; the clock gate is now driven from a gate whose clock is
  low at DC. The bench runs with no nodeset and no shunt, and every operating point converged.
- **Third pass: power.** The kit's and2 cell for the flops' clock alone added 9.7 uA at tt, and
  a wider bias device 0.8 uA of lock current. Fix: half the rise cell, quarter-current bias
  banks and a gate of our own for the clock (0.1184 mW at tt in that form). The final cell draws
  0.1208 mW against 0.12; a weaker output driver and clock-gate pmos broke the lock search and
  were not kept.
- **Third pass, left open: ss_hot at high codes.** At ss_hot the rise cell delays 0.85 T and the
  fall cell needs about 0.6 ns after its crossing (disarm, reset, sense recovery) before it
  takes the next arming pulse, so code 127 at vpre runs into the next cycle: range_hi 13.41
  against 16.5 and rising-edge spread 6.90 ps against 5. A restore pmos on the sense outputs
  gave 22.7 at ss_hot but cut the set and reset pulses where the ramp crosses slowly, and band
  5 at ff_cold lost every edge; at 0.15/0.3 um it still lost band 5 and read 14.2. A shorter
  rise cell (less charge on its node) or a faster recovery that keeps the pulses whole is the
  next step.
- **Third pass: the dca stops on band 5 at ff_cold below 0.45 V.** In the CI run the dcc
  bench found no lock point at 300 MHz at ff_cold: the chain passed edges at vctrl 0.45 V,
  where stage 1 is already shorter than a quarter period (0.77 against 0.83 ns), and at
  0.44 V the dca's output stayed low over 40 ns. The first rising edge at 0.45 V took 5.8 ns
  from rx to ref, so the rise cell's quarter-current ramp on band 5 outlasts a period there.
  Bisecting the lock search toward 0.45 V found no edge below it. The loop deck locks at
  300 MHz at ff_cold, so its lock point lies where the dca still switches. Fix not made: the
  rise cell on band 5 needs more current at ff_cold, which the next pass must weigh against
  the ss_hot recovery and the power row.
- **Fourth pass: the stall on band 5 at ff_cold is a latch that is cleared too soon.** The
  cause given above was wrong. At vctrl 0.40 V the rise cell's node crossed 1.37 ns after the
  input edge, well inside the 3.33 ns period, but the ramp crossed slowly, the arming gate
  cleared the cell and reset its node before the output latch had flipped, and the latch
  climbed to 0.73 V and fell back. Fix found: the rise cell clears only once the latch has
  switched (a handshake into its arming gate), gated off while the latch is held in reset so
  that the DC state stays as in the third pass. A handshake without that gate closed a DC loop
  through the latch, and 24 of 30 operating points at tt came up with the output high. Every
  form that ended the stall drew more current, because the rise node now charges for two more
  gate delays (0.1262 to 0.1341 mW at tt with the half rise cell).
- **Fourth pass: quarter rise cell with the handshake (q9).** 0.1181 mW at tt, every operating
  point low (90 of 90), no lost period at 0.35 V on band 5 at 300 MHz or band 1 at 600 MHz, the
  300 MHz lock point at ff_cold at 0.413 V, and range_hi 27.46 / 36.88 / 21.00 %. But the
  quarter cell does not track the fall cell over the corners: mid code sat at +0.98 and +9.90 %
  at tt and ss_hot (third pass +0.65 and +2.35), so range_lo read -13.35 and -12.93 %,
  rise_shift 11.07 ps at ss_hot, and the code-step run lost 65 edges at ss_hot. Its fixed
  charge (switches, sense gate, wire) is a larger share of a quarter cell. Not adopted.
- **Fourth pass: half rise cell with the handshake, 4 um keepers, 1.2 um fall reset (h1).**
  range_hi 25.32 / 30.30 / 22.27 %, but mid code moved up (+2.52 / +5.12 / +0.39 %), range_lo
  read -15.42 / -16.08 / -15.35 %, rise_shift 9.87 ps at ss_hot, the code-step run lost 3 and 1
  edges at tt and ss_hot, power 0.1228 mW, and 3 of 30 operating points at ff_cold came up
  with the output high. The shorter keepers arm both cells sooner and the handshake holds the
  rise node longer, so the cells no longer cancel at mid code; unit 6 was not retrimmed. Not
  adopted. Still open with every form: code 127 on band 1 at 600 MHz at 0.35 V stops the
  output at ss_hot, because the fall ramp and its recovery outlast T after a rise delay of
  0.85 T. A cell that forces the output edge and restarts its ramp when the next arming pulse
  finds it still armed is the next step, with the handshake and the third pass's half rise
  cell retrimmed at mid code.
- **range_lo at ff_cold was read as met after the third pass.** It reads -16.49 and -16.48 %
  in two runs against at most -16.5, and it was taken off the open list by mistake; it is back
  on it.
- **Lock point read after a falling edge.** With the first cell's output latch set at the
  operating point, the lock searches of the dca and dcc benches timed the first rising edge
  after a falling one rather than through an empty line. With the latch reset at DC the ss_hot
  lock point at 300 MHz moved from 0.754 to 0.564 V, most of the step at 300 MHz there.

- **dutydet: the rppd model's end capacitance.** The kit's rppd carries 0.094 fF a kohm at each
  end (9.07 fF on a 97 kohm unit, read by an ac run), so a ladder of 100 kohm and 200 fF, then
  500 kohm in five units and 25 fF, settled in 278 ns against 213 and drew 11.5 uW. Fix: the
  first resistor in eight 24 kohm units, so the complement inverter charges 2.3 fF, and the
  second in two units, whose end capacitance filters the ripple further.
- **dutydet: the complement's mean against the spine's crossing.** A 0.4 um pmos read 0.415 %
  at 600 MHz and 60 % at tt, and 0.45 um read -0.58 % at ss_hot and 40 %. The error rises with
  duty because the small inverter is weak against the first resistor's current after each edge.
  A wider inverter halves the slope but costs 0.8 uW. Fix: pmos 0.41 um, centred between tt and
  ss_hot (0.355 and 0.347 % against 0.4).
- **dutydet: the comparator's real gate.** Two 2u/0.13u gates as load met every row, but the
  sacmp's input device (4u/0.5u and its dummy) made the ss_hot step settle in 217 ns. Fix: a
  smaller second capacitor, and the bench loads each average with the sacmp's input device.

- **sacmp: the SR latch on the latch nodes.** A NAND latch straight on the regenerating nodes
  loaded them unequally with its state, and +2 mV read low at 0.45 to 0.75 V common mode. Fix: a
  low-threshold inverter on each latch node and a NOR latch behind them.
- **sacmp: kickback on a 100 kohm source.** The input devices' channel charge (about 5 fC) left
  steps of -14 to -43 mV on a 200 fF node, which a 20 ns source does not recover within a 75 MHz
  period. A dummy of the pair's size over-cancelled (+8.3 to +5.0 mV). Fix: dummies of the same
  gate area at half the width, with source and drain on the inverted clock: -0.8 to -1.3 mV,
  and inp within 0.7 mV of its source at the next decision.
- **sacmp: the SR latch starts halfway.** At the operating point the output latch had no
  preferred state; at ss_hot 15 of 30 operating points sat with out and outb both at 0.58 V.
  Skewing the NOR gates did not help: the solver still landed on either state by corner and
  seed. Fix: a clear phase, a delayed copy of clk_ctl that pulls out low late in the precharge,
  so with clk_ctl high the latch has one DC state (out low in 108 of 108 operating points over
  three corners and six seeds). A clear on the out side only loaded rst 2.5 times more than
  set, missed decide_2mv at ff_cold and drew up to 16.4 uW, so both sides are three-input NORs
  of 0.8 um. A long starving device between the clock switch and vss shortened the clear delay
  as it grew, because its channel charge was shared onto the delay node when the switch closed,
  so the long device sits on the delay node and the switch on the rail. out now falls 1.36 to
  3.12 ns after clk_ctl rises, after the logic has sampled it (row sacmp_clear).
- **sacmp: a time step too small in a near-metastable decision at ff_cold.** Mismatch sample 8
  stopped at 73.68 ns, 0.34 to 0.40 ns after clk_ctl fell, with dn and dp both between 0.4 and
  0.9 V. Every node was NaN by then, and the delay node named in the message was only the
  first that the convergence test reported. The latch's companion matrix (G + 2C/h on dn, dp,
  xp, xn and the tail) is singular at a step of twice the regeneration time constant, 76 to
  95 ps with the 1u/0.2u latch devices, and the bench allows a 100 ps step. The clear phase was
  not the cause: over seeds 1 to 60 and the eight 2 mV cases the cell stopped in 3 of 480 runs
  and the cell before the clear phase in 2 of 480. Slower latches of the same gate area drew
  12.76 to 13.21 uW at tt against 12.70, and 0.5u/0.4u left the singular step at 112 ps. Fix:
  the nmos pair at 0.4u/0.5u and the pmos pair at 0.6u/0.3u, singular step 135 to 149 ps at
  ff_cold, 0 of 480 stops, 12.65 uW at tt.

- **vmon had no operating point in mismatch samples at ss, -40 C, 1.14 V.** Its amplifier tails
  were mirrored from the core, so the amplifier had no bias until the core conducted: eight
  monitors in one deck failed gmin and source stepping in 12 of 12 seeds. Two more faults were
  found on the way: a stacked start-up device whose middle node only leakage set, and cap_cmim
  with PLUS (the side of its 55 mohm series resistor) on a node with no DC path. Fix: the tails
  from 1.6 Mohm of rppd to vdd, one start-up device, and PLUS on the rails. Source degeneration
  and ideal resistors in the ladder did not help.
- **The analog top at ss, -40 C, 1.14 V still loses cases in two of three samples** with the new
  vmon (op bench, 4 and 5 of 9). Nodesets on the receiver's input stage fixed one sample and
  a nodeset on the bias the other, while nodesets on the receiver's latch did not, so the
  receiver's self-biased input stage and the bias are the next suspects (signoff/pending
  crossing_op_ss_cold).

- **dca: the carries move with the code latches' details at ff_cold.** The seven kit
  flip-flops, their XOR compare and the clock gate (346 of the cell's 482 devices) were replaced
  by a pass gate and two inverters a bit, open while the fall cell is disarmed. With minimum
  inverters the 63/64 carry read -0.31 steps at ff_cold (+0.35 with the flops); with both
  inverters at the flop's output size (0.74/1.12 um) it read 0.33, and that form was kept. A
  weak keeper on the held node (0.15/1 um) then gave -0.41 and -0.20 steps at the 63/64 and
  31/32 carries, and a clocked feedback inverter -0.17 at 31/32 with the step at 0.440 against
  0.474 % of T (dca bench, schematic, design runs in Runs outside CI, Code latches in the dca). The same figures came
  back at T/200, so the time step is not the cause. None of these devices lies on the fall
  path. Hand decks of the 63 case at ff_cold (schematic, Runs outside CI) traced the keeper's shift to the
  operating point: with the keeper the solver left the fall cell's arming latch half-way
  (armfb 0.58 V, sf 0.58 V, le 0.001 V), without it disarmed (armfb 1.26 V). The dca's bias
  copies settle over about eight periods (dcc_unsettled), so that start still moves the fall
  gate gf by about 1 mV in cycle 4, where the bench reads, and code 63's duty by 0.37 % of T;
  code 64 read the same in both. So dca_monotonic at ff_cold (0.256 steps in the kept form)
  rests on reads taken before the copies settle, from an operating point that a small change
  can move. The clocked feedback's operating point was not looked at.
- **dca: the code latches' held node has no DC path while the pass gate is shut.** In the CI
  run on 8c8bb6d the op bench (schematic with the extracted pump and detector) lost 3 of 9 operating points in mismatch sample 1 at tt and 1 of 9
  in sample 1 at ff_cold (dynamic gmin, true gmin and source stepping all failed), where the
  flops had converged in every case. While gmin stepping passes through states in which the
  arming latch is armed, the pass gate is off and the held node floats. A weak keeper and a
  clocked feedback inverter each gave 9 of 9 in every sample tried (keeper: three samples at
  each corner; clocked feedback: three samples at tt), but each moved the carries at ff_cold below zero (above).
  Not mended: the latches stay as they are and op_converged_mismatch is listed
  (signoff/pending).
- **dca: code 127 at vpre at ss_hot runs into the next cycle**, with the code latches as with
  the flops. The fall cell crosses about 0.15 ns before the next falling input edge while its
  node is still being reset, so that edge's arming pulse is lost and the output runs at two
  periods. dca_range_high read -0.42 % on the latches against 13.41 % with the flops; in a
  hand run of the case on the flops, arming also failed or only half took (armfb held at 0.6 V
  for 0.7 ns), so that figure came from irregular cycles too. Both miss the 16.5 % row
  (signoff/pending dca_range_high). Not mended: it needs a faster recovery of the fall cell.

## Whole loop

- **A mismatch sample at ss_hot never settled.** Its error sawed between -116 and -278 ps with a
  period of 25 to 30 cycles while vctrl ramped down and jumped up (loop bench, CI's sample 3 on
  the redrawn detector, extracted pump and detector). Its receiver alone put out 58.3 % duty
  from a 50 % clock, the line input ran at 56.5 %, and the line widened the high phase stage by
  stage to fb 65 to 82 %, so fb's low phase shrank until a rising edge's delay depended on the
  phase before it. Fix: the receiver set from two matched rising edges and the band-0 capacitor
  switched at its vss side (both above). All five of CI's samples now lock, at 14.2 to 48.4 ps.

- **The loop never reached T on the first preset band.** With band 2 at 600 MHz and tt, vctrl
  ran down to 0.40 V with the error stuck near -200 ps and jumps of 0.06 V. The line was
  losing pulses at the low end of the window (see above). Fix: the revised line, with
  transmission-gate band switches and retuned band capacitors, locked from the same start.
- **A loop pinned at the rail counted as locked.** At ss_hot, band 2 is already late at vpre;
  the pump drove vctrl to 0.87 V and the error sat at 89 ps, inside the window and steady.
  Fix: lock also needs vctrl inside 0.35 to 0.80 V, and the preset band is one below the
  slowest band still early at vpre (band 1 at 600 MHz, band 5 at 300 MHz), which is early at
  every corner.
- **Lock was never declared at ff_cold or at 300 MHz.** The error wanders by up to 10 ps from
  cycle to cycle, so a 5 ps peak-to-peak test over 40 cycles never passed. Fix: the mean of
  the last 20 cycles against the 20 before, within 3 ps.
- **Two of five mismatch samples at ss_hot had no operating point.** Gmin and source stepping
  failed and the transient's own operating point ran out of time step, because the dynamic
  nodes of the pfd and div8 are undefined at DC. Fix: the loop deck sets a 1 Tohm shunt on
  every node (about 1 pA a node), and all five samples converge.
- **One mismatch sample at ss_hot lost its operating point again.** The new devices in vcbias and
  bias shift every later mismatch draw, so the samples are new draws. With the 1 Tohm shunt
  sample 1 failed gmin stepping, source stepping and the transient op, which in a tran runs
  with the clock sources pulsing and so does not help. A 1 Gohm shunt brought sample 1 back and
  lost sample 2, and 0.5 and 4 Gohm lost sample 3 (short design runs of each sample's operating
  point). Not fixed: the shunt only moves the failure. The loop and agree decks keep 1 Gohm, as
  the CI run used, and the cells' storage nodes need a DC state of their own (design review L6).
- **One loop sample of another draw settles at 71 ps.** Seed 2 at ss_hot, sample 20002, locks
  in 149 cycles and settles at 71.27 ps against 60 (extracted pump and detector, Runs outside
  CI, Loop under mismatch, seeds 1 and 2, on the present cells). The error rises with the final
  vctrl over the ten samples (correlation 0.80), so it follows the pump's net charge at zero
  error rather than the detector, whose widths balance within 1 to 2 ps. Not fixed
  (signoff/pending l5_pump_mismatch).
- **The loop at ss, 105 C with bcs passives settles at 66.6 ps at 300 MHz.** It locks in 99
  cycles (52.1 ps at 600 MHz), and the model bench's balance run there puts the extracted pump's
  charge balance at -86.5 ps, against -20.2 to -33.9 ps at the other crossings (Crossings).
  The cause inside the pump was not isolated. Not fixed (signoff/pending crossing_loop_spe).
- **Loop power over its row on the band the search keeps.** The loop deck preset band 1 at
  600 MHz and met the power row at tt with 2.431 mW, but the search keeps the slowest band still
  early at vpre, 0.75 V, which at tt is band 3 or band 2 (band 3's race is a tie). The loop then
  locks just below vpre, where every current scaled from Iref and the band's capacitance are
  about 1.5 times their values at band 1's lock point near 0.46 V. With the deck running the
  search itself the loop reads 2.715 mW on band 2 and 2.812 mW on band 3. Not fixed, after
  four attempts (Runs outside CI, Loop on the band the search keeps; the fourth in The pump's
  switches and the shapes of the detector's edges):
  - vpre at half the supply. The search keeps band 1 at tt (2.430 mW), but band 1's race at
    ss_hot is then a tie, band 0 is kept there and the loop settles at 59.86 ps, because the
    pump's net charge at zero error is spread over a smaller pump current. The 300 MHz pre-trim
    row on band 5 fell to 71.99 % at ss_hot.
  - vpre at 0.527 of the supply, with the ipp path of vcbias at a quarter of Iref. The search
    keeps band 1 at tt (2.377 mW, in a run whose vcbias also had its floor copy at a quarter)
    and at ss_hot, but two of CI's five mismatch samples at ss_hot read band 1 late, keep
    band 0 and settle at 78.97 and 61.40 ps against 60. The 300 MHz pre-trim row read 85.29 %
    at ss_hot. The floor copy at a quarter moved V0 by 6 mV and cost the dca's code-step run at
    ff_cold one period, so it was taken out again.
  - vpre as it is, with vcbias's ipn and ipp paths at a quarter, its vcn and vcp references at
    half and the dummy stage 5 on band 0. The loop keeps band 3 at tt and reads 2.591 mW.
  - vpre at 0.527 of the supply again, with the NMOS halves of the pump's up-side switches
    (The pump's single switches and the drives' edge shapes, under Drawn pump and detector). The
    loop keeps band 1 at tt and reads 2.421 mW and 23.45 ps, and band 1 at ss_hot with 32.04 ps,
    but line_pretrim_switching_300 reads 86.28 % at ss_hot, so it was not kept.

  A vpre that keeps band 1 at tt keeps band 0 at ss_hot in some mismatch samples, because the
  supply ratio moves vpre down with the supply while the slow corner's line needs it higher.
  The pump's charge at zero error, which kept the lock point from moving down, now leaves
  -14.14 ps at 0.47 V at ss_hot (Drawn pump and detector); what stands in the way is the
  pre-trim row at 300 MHz at ss_hot, which must hold at a lower vpre.

## Logic and model

- **A clock loss in the first cycle of lock was not counted.** The lost bit and the loss count
  took a copy of the locked output, one cycle late (scratch smoke bench of the logic). Fix: the
  copy is taken from the next-state value that loads locked.
- **The model killed ref with a short pulse.** It dropped a pulse where it entered the line,
  although the measured shortest pulse is taken at ref. ref then died with the tap and fb,
  nothing flagged the dead line, and locked stayed high after a step from 300 to 600 MHz (logic
  bench, measured parameters at tt). Fix: ref keeps the pulse, and the pulse dies where its
  opening edge has got to, so fb is dead while ref runs.
- **vmon latched on a lock near the top of the window.** Its flag cleared only 10 mV inside the
  window, and the pump's lag put band 3 at 0.798 V (tt, 600 MHz). A noise peak held vhigh, and
  the run went lock, loss, relock, loss and cal_fail. Fix: the hysteresis lies outside the
  window.
- **The pinning case did not pin.** The logic bench picked 700 MHz at ss_hot from the band's
  delay at 0.80 V alone, but the pump's static lag let band 1 lock inside the window there, at
  0.797 V. Fix: the case takes the first frequency at which the band's delay at the window top
  exceeds T by more than the lag, and it must see vhigh reach the logic.
- **A phase-error record lost a comparison when fb went from lagging to early.** A second fb
  overwrote the one still waiting for its ref, and the vctrl-noise rms came out 3.2 % high at
  KT 0.5 (model tests). Fix: a lagging fb is paired with the ref edge before it at once.
- **Ringing and divergence tests from a 50 ps start were off by about 8 %.** A lagging update
  misses the share e/D of the edge already inside stage 1. Fix: the tests start at 0.5 to 2 ps.
- **A coarse line table overstated KT.** Six even points in vctrl read kt_max 0.2025 at ff_cold,
  because the model takes the slope from straight segments of a curve that goes nearly as
  1/(vctrl - V0). Fix: 10 levels spaced evenly in log(vctrl - 0.2 V), 0.179.
- **A vcbias step taken during the preset read 7.5 ns.** The model bench stepped vctrl while the
  preset was still charging 1 pF through the shared bias. Fix: the step comes at 120 ns.

- **A step onto band 7 between T and 1.5 T dropped locked after 10.5 cycles.** At ff_cold a
  step from 300 to 600 or 520 MHz leaves band 7 at 1.37 or 1.19 T at the top of the window, so
  harm_high cannot rise, and at 600 MHz the line drops pulses, so no window flag rises either.
  Only vhigh was left, and it had the window flags' run of 8 cycles behind its synchroniser.
  Fix: a vmon flag drops locked after 4 cycles in a row (6.6 and 6.5 cycles after the step).
  vctrl outside the window is never a lock, and vmon's hysteresis lies outside it.
- **200 MHz locked on band 7 at every corner.** The logic had no frequency reference. Fix: when
  the search keeps band 7, the loop first runs on band 4 for 16 cycles, and vlow for 4 cycles in
  a row sets cal_fail. Band 4 at the bottom of the window (4.07 to 4.60 ns at 0.35 V) lies
  between the periods of 300 and 200 MHz at every corner. Band 3 was not taken, because it also
  refuses the logic bench's line that keeps band 7 at 300 MHz at ss_hot (2.83 ns there).
- **The range check refused 300 MHz at ff, 105 C, 1.14 V.** The model bench at that crossing
  (outside CI) never locked at 300 MHz: the search keeps band 7 there, and band 4 reaches only
  3.00 ns at 0.35 V against 3.33 ns, so vctrl stayed under vlow and cal_fail was set. Band 5
  reaches 3.18 ns there, and band 6 (3.94 ns) is longer than 5 ns at tt, ss_hot and ss, -40 C,
  1.14 V (5.92, 6.32 and 12.6 ns), so it would not refuse 200 MHz. At the top of the window
  band 4 still spreads 1.65:1 (1.61 to 2.65 ns) against the 1.5:1 between 300 and 200 MHz.
  Fix: the range check is removed, so 200 MHz locks again at the three corners, a listed miss,
  and the logic bench holds cold starts at 300, 450 and 600 MHz on the parameters measured at
  ff, 105 C, 1.14 V. With the check gone the model locks at all four crossings (2168 to 2247
  cycles, model on the parameters of the crossing runs).
- **A fast-side range check refused inputs inside the range.** The same check on a fixed band
  watching vhigh refused 600 MHz at ss_hot on band 2 (30 of 114 cases failed). On band 1 it
  refused untrimmed 40 and 60 % inputs at 450 and 600 MHz at ff_cold, because lost pulses give
  the pump up pulses only, while 700 MHz still locked (9 failed). The line at the top of the
  window spreads 1.55:1 over the corners against the 1.17:1 between 600 and 700 MHz. Not
  adopted, and 700 MHz stays a listed miss.
- **The pinning case at tt waited for vhigh.** With the window flags quiet, vctrl creeps past
  0.80 V, because band 2's delay at the top is only 7 ps over the lock point, and vmon's
  measured 0.834 V was reached 40.0 cycles after the step, so no rule in the logic could meet
  the case's 40. The shorter vmon run took it from 49.0 to 45.0 cycles. Fix: vmon's high set
  threshold moved to 0.814 to 0.820 V (26 cycles on the plan's 0.81 V).
- **The reset test stopped reaching S_LOST.** The range check lengthened the first lock, so the
  test's third lock missed its 320-cycle wait and 15 of 16 states were visited. Fix: the wait is
  400 cycles, and all 16 were visited again. With the range check removed the sequencer has 12
  states, and the test visits all 12.

## Drawn pump and detector

- **A detector with no reset delay over-reported small offsets.** Gain read 107.5 % at tt and
  109.6 % at ss_hot, because the leading flop was reset before its output settled. Fix: a
  reset of four gates (nand2, inv_1, nor2, inv_4), the shortest that holds the gain.
- **The first drawn detector failed outright.** One device row with 32 fixed tracks gave
  304 fF of wiring, and the gain read -724 % at tt. Fix: tracks shared by nets that do not
  overlap, the reset gates between the halves, the flops at the ends.
- **rst fell too slowly at ss_hot once drawn.** pre could not precharge in the low phase
  (gain -40 %). Fix: inv_4 drives rst, and 2 um precharge devices.
- **Balance moved to 22 ps at ss_hot extracted.** The down side was not drawn as a mirror of
  the up side. Fix: mirrored device order and a centred reset nand.
- **Drive skew 17.6 ps at ss_hot extracted, against 15,** with the schematic pump as load. On
  the extracted pump with the real bias, as the detector bench runs in CI, the row is met.
- **The first drawn detector followed fb's duty and added about 50 ps of static phase error.**
  Its balance moved from -1.6 to -21.6 ps when fb went from 50 to 60 % duty at ss_hot, and the
  line's fb is not a 50 % clock at the lock point. Cause: the layout script assigned tracks
  first fit and put fbclk beside qdnb, the down half's stored qb, for 25 um (5.07 fF). qb rested
  on a 0.15/0.4 um keeper through the whole low phase of its clock, so every falling fb edge
  kicked it, and how far it had recovered by the next rising edge depended on how long fb
  stayed low. Fix: a clocked keeper holds qb through the low phase and lets go at the rising
  edge, and every track is named by hand with the clocks between a vdd and a vss track. The
  balance now moves by 5.1 ps at most over fb duty 30 to 70 % and 250 ps edges (extracted,
  ss_hot), and the loop's error is 36.7 to 48.7 ps at the corners (Runs outside CI, Detector
  redrawn with rising-edge storage).
- **A mirror drawn device by device left 28.5 ps of balance at ss_hot.** The down half's rows
  started where the up half's did, so refb and fbb ran 6.7 and 5.2 fF, and the tap-load
  inverter that drives them moves the balance about 20 ps a fF at ss_hot. Fix: the down half
  is the exact mirror image of the up half, rows ending together, so every twin track has the
  same span (1.0 to 1.8 ps).
- **A latch as the detector's retimer let the loop run away at ff_cold.** The latch, open while
  ref is high, passed an en that arrived 30 ps before the end of a ref high phase, and the
  detector woke 40 ps after an fb edge that followed the ref fall. It saw ref first, pumped up
  and took vctrl to 1.156 V with 797 ps of error. Fix: the kit flip-flop stays as the retimer,
  outside the pulse loop, and the pfd bench has a wake case with en at the end of a ref high
  phase.
- **The redrawn detector still draws 0.47 mW at tt in the loop,** against about 0.2 planned,
  with 216 fF of wiring. The hand-named channel costs about 0.19 fF a micron over 1,080 um of
  track and drop. A denser drawing (abutted diffusion, local Metal1 in the rows) is the next
  step. Loop power is met without it (2.23 mW at tt).
- **The drawn pump left +1.9 fC a cycle at tt.** With the switches at the far end of the rows,
  up, upb, dn and dnb carried 16 to 29 fF each, unequally. Fix: switches and control inverters
  at the port end of both rows (2.4 to 6.6 fF), -0.64 fC.
- **vctrl beside vpre picked up 21 fF.** The bench's second pump slews vpre at preset, which
  pushed about 0.2 uA into vctrl. Fix: vctrl runs between vdd and gp, 2.1 fF.
- **Larger pump NMOS units alone took the mismatch sigma to 0.57 of before, not half.** Larger
  PMOS units would nearly treble the gate load on gp and slow the pump's response to vctrl;
  not tried.
- **The static phase error came from the detector's drive edges, not from the replica
  amplifier.** The loop settled fb early by 15 to 41 ps at the corners, and the plan put that
  on the replica's offset. A replica with a third of the offset at the top of the window (v3)
  made the loop's error worse (25.5 to 31.4 ps at tt, 59.8 to 71.4 ps in mismatch sample 2 at
  ss_hot; loop deck, extracted pump and detector, design runs), because the loop's own charge at zero error is positive, and the replica's negative
  offset had been taking some of it away. Cause: the pump's PMOS switches change state where up
  and upb rise through a low level and its NMOS switches where dn and dnb fall through a high
  one. up, loaded by a switch and a half, rises slowly, so the up window at that level is
  longer than at mid-swing, and dnb fell 11 ps after dn rose: at tt and 0.67 V the up window
  was 263 ps and the down window 239 ps. The cp bench's simultaneous pulses from kit buffers
  did not show it. Fix, in part: the first inverters of the detector's drives set upb's rise and
  dnb's fall earlier, inside the drive-skew row (12.5 ps of 15 at ss_hot), and the loop's error
  fell to 9.7 to 25.9 ps at 600 MHz and 17.9 to 31.0 ps at 300 MHz (extracted pump and detector,
  CI run on 62e6be9). The cpzero bench now holds
  the detector and pump's zero-charge error over the window; it is still -45 ps at 0.47 V at
  ss_hot (Runs outside CI, The pump's charge at zero error with the detector's drives;
  signoff/pending dewtap:spec:cp_zero_error).
- **The pump's single switches and the drives' edge shapes left 34 to 45 ps at the bottom of
  the window.** With the drives above, the cpzero bench read -41.49, -45.15 and -34.49 ps at
  0.47 V at tt, ss_hot and ff_cold. Two causes, found with meters on the pump's en and idle
  switches and with ideal pulses in design decks (Runs outside CI, The pump's switches and the
  shapes of the detector's edges):
  - The up side's en and idle switches were PMOS alone with their gates at vss. Near the
    bottom of the window they have little overdrive, so a1 rose above vctrl in each up pulse and
    drained into it long after: at 0.47 V and tt the up branch delivered the charge of a 315 ps
    window against 251 ps for the down branch (246 and 251 ps at 0.75 V). The down side's NMOS
    switches lose their overdrive near the top in the same way. Driven by ideal pulses of one
    shape, the pump left no net charge at -28 ps at 0.47 V and +20 ps at 0.75 V.
  - The pump's PMOS switches change state low in the swing and its NMOS switches high in it,
    so the edges' shapes count as well as their mid-swing times: edges twice as slow on up or dn
    moved the balance 12 to 18 ps toward fb early, on upb or dnb 15 to 27 ps toward fb late.
    up, loaded by a switch and a half, rose in 43.6 ps against 17.8 ps for upb.

  Fix: every en and idle switch of the pump is a transmission gate (+2 and +13 ps at 0.47 and
  0.75 V with ideal pulses), and the output stages of upb and dnb are weaker, so their edges
  are as slow as up's and dnb falls slowly through the high level. The detector's balance reads
  only up and dn, so its rows hold. Changes that moved an edge's mid-swing time moved the
  detector's balance or drive skew with it and were not kept: dn's output pull-down at 0.85 um
  (asymmetry 20.4 to 40.4 ps), dnb's first pull-up at 1.55 um (drive skew 20.41 ps at ss_hot),
  dn's gate branch at 0.5 um (asymmetry 21.38 ps), dn's output pull-up at 4.2 um (skew 17.02
  ps). The transmission gates alone, on the drives as they were, made the loop's error worse at
  the lock points (22.96, 35.07 and 18.79 ps against 12.31, 25.88 and 9.66), because there the
  drives' edges had been cancelling the pump's own error at the top of the window.

## Clock path

- **vmon's reference had a second DC state.** The loop netlist's bare operating point failed
  at vmon's pnp core at tt and ended with vhigh high inside the window at ss_hot. The start-up
  was released by the tail bias, which reaches the release threshold at a few percent of the
  working current. Below about half the working current the pnps do not conduct, a and b sit
  equal on equal R2s, and the amplifier has no input, so the core rested there (ladder top
  0.15 V at ss_bcs, 0.23 V at tt, and 4 of 9 operating points of the analog top at ss_bcs).
  Moving the start-up's sense to the ladder top alone still left one state at ff_cold (ladder
  top 0.28 V, vmon 4.6 uA), because at -40 C the pnps stay off up to about 0.6 V. Fix: b's R2 is
  2 % shorter than a's, so b sits below a while the pnps are off and the amplifier raises the
  current; the start-up senses the ladder top, and R1 was trimmed from 124 to 118 um for the
  added Vbe current. Every forced state reaches the same ladder within 1.03 us at all seven
  corners, and the analog top's operating point converges with the right vmon state in 9 of 9
  cases with the transient fallback off (bench op).
- **A weak start-up pull-up made the operating point fragile.** At 0.15/40 um four of nine
  operating points at ss_bcs failed gmin and source stepping, the last iterate unconverged at
  su. Fix: 0.15/10 um.

## Benches

- **A missing threshold crossing would have read as the previous one.** The vmon deck measured
  every crossing under one name in a loop, and a failed measure inside an ngspice loop keeps
  the last value. Fix: each crossing has its own name, so a missing one voids the run.

- **vmon_clean_edges missed with 4 and 4 edges at ss_bcs**, because the edge counts came from
  means and summed to -8.9e-16 beyond eight. Fix: the counts are rounded.
- **cp_leak_off read 5.45 nA at ss, -40 C**, against 0.003 nA. The bench's second pump, which
  times the preset, had en low and its preset off through the DC sweeps, so its output had no DC
  path, every sweep began from ngspice's transient fallback and its first point carried the
  residue. Fix: that pump holds its preset on through the sweeps and is released for the
  transient (0.0033 nA at ss, -40 C).

- **The loop tail scattered by about 20 ps at 300 MHz.** The T/50 step (67 ps) made the tail's
  wander 43 ps at ff_cold and the error jump at each resume of the deck (Runs outside CI). Fix: the deck steps at 20 ps at 300 MHz. The stops every 10 cycles moved no
  figure by more than 1.8 ps, so they stay.

- **dcc: a duty window that ended with the run.** Reading the time above vdd/2 over exactly
  three periods from the settling point, so the chain run could stop there, put the fall of a
  pulse that rose before the window into it (49.78 against 50.28 % at tt, 32.8 % at ss_hot,
  where the first rise fell within one step after the window opened and the crossing search
  did not see it). Fix: the window opens a tenth of a period before the first rise after the
  settling point, every crossing search starts three steps early, and the run keeps its extra
  period.
- **dcc: short lock runs.** Stopping later lock runs 1 ns after the latest tap edge saved about
  9 s a run, but in a mismatch sample at 0.4 V the dca's mid-code pulse on lin was 0.39 ns wide,
  ref reached only 0.72 V and the tap never rose, so the run ended without an edge. The short
  runs were dropped; that sample still has no lock point at 0.4 V with the full run.
- **dcc: faster operating points.** gminfactor 100 and 1000 cost more iterations (416 to 600
  an operating point) than skipping the direct Newton attempt alone (399 to 548), so only
  noopiter is kept.
- **dcc: the chain runs read a duty that has not settled.** Each chain run starts from the
  operating point and reads three periods that open 1.5 periods after the latest first ref
  edge of the lock search. Long hand runs at the bench's own lock point and final code (tt,
  T/200) show the spine still climbing there: at 40 % in and 600 MHz it reads 50.39 % over
  periods 2 to 4 against a settled 51.66 %, and stays within 0.1 % of T only from period 28; at
  40 % in and 300 MHz 51.80 against 53.27 %, settled from period 13; at 60 % in and 600 MHz it
  falls from 50.28 to 49.92 %. The trim's decisions are read on the same periods. Cause: when
  the ramp cells start switching, the period mean of each cell's filtered starving gate (gf,
  gr) drops by 2 to 5 mV within two periods, and it comes back only through its bias copy's
  diode bank at about 1.5 uA, with time constants of 8.7 periods (fall cell) and 7.6 periods
  (rise cell) at 600 MHz. Holding the two diode nodes left only the gate filters' 1.6 periods,
  with the same settled duty. Nothing else in the chain has a slow state: the line multiplies
  the dca's own drift by 1.34 to 1.38 in every period. Starting gf and pbf above their
  operating point did not help, because the operating point is also the settled mean. In the
  product each trim decision comes 128 reference periods after its step, so only the bench is
  hit. Fix not made: bias copies eight times as wide with Rsf and Rsr at 19.5 um and Rgf and
  Rgr at 20 um settled the spine from period 6 on hand decks at tt (about 21 uA more, the settled
  duty moved by -0.17 to +0.29 % of T); copies two and four times as wide settled from period 18
  and 11. It has not been run in the dca or dcc bench, and the dca's power row is already
  missed, so it waits for the next pass of the dca (signoff/pending dcc_unsettled).
- **dcc: T/50 is too coarse at 300 MHz.** The 40 % case at 300 MHz reads 51.80 % over the
  bench's three periods at T/200 against 50.81 % at T/50 at tt, and at ss_hot it has no
  periodic state in 25 periods at T/50 but settles smoothly at T/200; T/500 moves the T/200
  figures by 0.04 % of T or less. The dca's fast internal edges need the finer step, as in the
  loop deck at ff_cold. Not changed yet: a T/200 chain run costs about 1.7 times the CPU a
  period (signoff/pending dcc_unsettled).

- **CI ran past its time.** The stop's CI run on 153aa60 was stopped at 7200 s, with the spec
  check done after 6575 s and the faults still running. The spec check fills the machine from
  start to end, so its length is its total work: the dcc bench under mismatch and the loop bench
  took the most, the model and agree benches' T/200 decks came on top, and the agree bench's
  loop waited for its whole characterisation. The faults start only after the last spec run, and
  the kt_max fault's model runs, two decks at a time, took 1776 s at the three corners. Fix:
  three decks at a time in the model bench, longest first; the agree loop beside the closing
  decks and at T/100; the parts with long runs first in the configuration (Runs outside CI, CI
  time). KLU was tried and not taken: 5 to 12 % faster, but with it the loop deck found no
  operating point in two mismatch samples at tt, and those samples were not run without it.
- **CI ran past its time again with the band search in the loop deck.** The stop's CI run on
  b3e7e9f did not finish within 7200 s. Each of the loop bench's eleven runs now races three
  bands first (about 90 s a race), the 300 MHz runs lock from further away on band 7 (1958 to
  2293 s a run), and the agree bench still ran the model bench's characterisation again at each
  corner. The earlier fix's order of parts never took effect: the locked rows' benches start
  first whatever the include order (Runs outside CI, CI time with the searching loop deck).
  Fix, partly: the agree bench takes the model bench's decks from a keyed store, and the key
  covers only the cells a deck reaches, so the fault check's model runs reuse the decks that
  hold no pump. Not enough: CI's own run of 62ae756 stopped at 7200 s, a `.save` in each deck
  gained little, and the CI run on d162355 still took 125 min 25 s here (Runs outside CI, Saved
  vectors and the deck store's reach; signoff/pending ci_time).
- **The fault check waited in two waves on an idle machine.** signoff gives each of a
  configuration's planted faults the job count over the count of faults, two of eight for each
  of dewtap's three, so the pump fault's model bench ran at two corners and then the third, and
  each corner waited for the whole blocks deck before balance could start. Fix: `make test`
  asks for the core count rounded up to a multiple of three, the blocks deck's AC and DC part,
  which gives vpre, runs first and the closing decks are queued once it and the line deck have
  ended, the tests build on every core and cp and pfd run beside dewtap, and the 300 MHz loop
  steps at 25 ps. The CI run on 8e6bd59 took 70 min 14 s here, its fault check 242 s against
  706 s, on a day when the machine ran unchanged decks 0.71 times as long (Runs outside CI, CI
  time: the fault check's shares and the 300 MHz step). Tried and not taken: `alter` in place
  of a re-read in the op bench, which changed which operating points converge, and KLU, which
  moved the dca's figures.
- **make plots stopped once the power row was missed.** signoff sim exits non-zero when its run
  misses a row of its corner, and the lock plot's recipe stopped on that exit at tt, so
  lock.png could not be remade. Fix: the recipe goes on past that exit and stops instead when
  the run wrote no traces (Runs outside CI, Plots on 62e6be9).
- **Two KLayout runs removed each other's file.** With the layout built on every core, the
  drawings of the detector and the pump start at once. At its start KLayout loads the kit's
  cell library, which writes a preprocessed copy of each cell's code to a fixed name in the
  temporary folder, loads it and removes it. Two runs sharing /tmp can remove the file that the
  other is about to load: CI's run of 86109cf stopped in the layout build with "No such file or
  directory: '/tmp/via_stack_code_pre.py'". Here six drawings at once, six times over, failed 5
  of 36 runs with a shared /tmp and none of 36 with a folder each. Fix: each KLayout run of the
  layout and plot Makefiles gets a temporary folder of its own (Runs outside CI, KLayout runs
  side by side).

## Model

- **The model disagreed with the transistor loop by 24.7 to 42 %,** because its detector had no
  offset, so it settled at zero error while the transistor loop settled 20 to 60 ps early.
  Fix: the charge balance of the detector and pump, measured on the line's own edges at the
  lock point, enters the model as pfd_offset (3.75 to 5.66 %, Runs outside CI, Model bench on the
  redrawn detector).
- **A one-way vctrl ramp misread the charge balance by 30 ps.** The pump's output capacitance
  draws charge as vctrl moves, 15 ps of error's worth at 4 mV a period, with opposite signs
  for the two directions. Fix: the ramp runs through the lock point and back, and the fit
  carries a term in vctrl's change.

- **The agree bench's transistor loop wandered at ff_cold.** With the dca in front of the line,
  the T/50 step did not resolve its fast internal edges at ff_cold, so the ref period ran 1654.9
  to 1676.1 ps on an exactly periodic clock and model_agreement read 28.8 % in CI. The model's
  duty transfer was not the cause: a 48.7 % line input instead of 50 % moved the worst cycle by
  0.01 %. Fix: the agree deck steps at T/200 (4.32 % at ff_cold), and the model carries the
  front end's measured duty at mid code.
- **The front deck's operating point.** Its first form drove en, the band and the trim bits
  through rppd, ran at ff_cold and stopped at tt and ss_hot (trouble with node en). Fix: every
  control through sg13g2_buf_2, as in the loop deck.
- **The front deck had not settled at ff_cold on the third-pass dca.** In the CI run on da1e494
  the model and agree benches stopped at ff_cold, because the line's input duty moved from
  45.32 to 45.46 % between the halves of the last eight of 16 periods (the check asks for
  0.1 %). A 40-period hand run of that deck read 45.375 % over periods 8 to 16 and 45.500 % in
  every four-period window from period 16 on. Fix: the deck runs 32 periods and reads the last
  eight. The model bench at ff_cold then met every row (Runs outside CI); the agree bench was not rerun.
- **dca step: one run with the code switched from 48 to 80.** After the switch the dca's duty at
  the line's input settled over about ten periods at ff_cold, so twelve periods later the halves
  of the last eight read differed by 0.26 % against the bench's 0.1 %. Fix: each code runs from
  its own operating point.
- **dca step: 20 periods a code.** At 600 MHz on band 1 at ff_cold, code 80 still rose 0.025 %
  a period after 18 periods (54.56 % in period 1, 55.48 % in period 18), from the same slow
  recovery of the dca's bias copies as in the dcc bench (Benches). Fix: 32 periods at 600 MHz
  and 16 at 300 MHz, where both codes had settled.
