# Design failures

Each entry is a design that did not work when it was simulated, with its cause and the fix.
Figures are from design runs of the bench named (or of the block's own bench), on the
schematic, at tt unless a corner is named; none comes from an extracted layout or the model.

## Receiver

- **Bazes receiver starved at the ends of the common-mode range.** Both pairs sat in series
  between self-biased tails, so the current was only what the weaker pair passed. At ss_hot with
  0.75 V common mode the output duty was 40.5 % and the delay 860 ps; at tt with 0.45 V, 44 %.
  Fix tried: complementary pairs in parallel, each with its own mirror load.
- **Self-biased tails starved at ss, -40 C, 1.14 V.** With the tail gates on the pair's own
  mirror diode, the two thresholds (about 0.6 V each) added up to more than the supply. Duty
  was 31 % at 0.45 V common mode and there was no output at 0.6 or 0.75 V. Fix: tail gates on
  the rails. The receiver is therefore not self-biased, which stands open in signoff/pending.
- **A single rail-biased receiver drifted from 47 to 57 % duty with common mode**, because the
  squaring inverter's trip point sat off the output's mid-level. Fix: a second receiver with
  swapped inputs and a cross-coupled pair between the two squaring inverters.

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

## Detectors

- **The harmdet latch stuck high.** Set and reset pulses of three inverters were too short to
  flip the loaded NAND latch. Fix: five-inverter pulses (about 150 ps).
- **The pfd's shortest up and dn pulses were 550 ps**, because the kit flop's reset-to-Q is
  275 ps. Fix: own single-phase state flops, 360 ps at tt.
- **up and upb were 16 to 26 ps apart**, because the transmission gate matched the inverter in
  size. Fix: a smaller gate, 1 to 4 ps with inverter loads and up to 10 ps with the pump.
- **The lock window was 190 to 200 ps wide and spread 1.8:1 over corners** with an RC delay
  alone. Fix: a gate delay subtracted from a larger RC delay.
- **The race read wrong at ss_hot**, because the first ref edge can come 2.9 T after the gate
  opens. Fix: the decision is read at 6.3 T, with a buffer on the decision clock.

## Whole loop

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
