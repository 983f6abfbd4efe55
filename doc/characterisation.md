# Block characterisation for the loop model

The loop model takes every parameter from the transistor blocks at the corner of the run. The
command bench `model` (build/model/dewtap_bench, built by model/bench/Makefile) simulates the
blocks through the header and netlist that signoff gives it, writes params.txt in the run
folder, runs the model on it and prints kt_min, kt_max, lock_cycles and jitter_rms_ps with
their parts. The bench `agree` repeats the same characterisation, then runs the whole transistor
loop from a vctrl offset and compares the model's response with it (step_error_pct).

The decks are templates in benches/model/. The program fills in the header, the netlist, the
project root and the operating points, copies the kit's .spiceinit beside them and runs them two
at a time, one thread each, each process taking the next deck as it ends. Every waveform is written to a raw file and measured in C++ with
meas/. A failed run, a missing plot or a measurement that cannot be made stops the bench with a
non-zero exit, and no figure is printed.

## Decks

| deck | what it simulates | keys |
|---|---|---|
| line.sp | the line behind the kit's clock-gating cell, one isolated rising edge a run, 8 bands at 10 levels from 0.35 to 0.80 V, each run stopped once fb is past 3/4 vdd | band_delay |
| blocks.sp | DC sweep of the line's vctrl with the pump output held at the same level, up or down held on | pump_current, pump_mismatch, vctrl_min, vctrl_max |
| | AC admittance at 100 MHz of a cap_cmim of XCctrl's size, read from spice/dewtap.spice | cctrl |
| | pfd and pump at 600 MHz with ref and fb from one source through equal buffers | pfd_overlap |
| | a pump with preset high, its own Cctrl started at 0.35 V | vpre, preset_tau |
| | a 20 mV vctrl step at 120 ns, after the preset run has settled, stage 4's starving current read through its forced output | vcbias_tau |
| vmon.sp | vmon on vctrl ramped at 20 mV/us through 10 kohm, from 0.6 V down to 0.2 V, up to 1.0 V and down to 0.6 V | vmon_high_set, vmon_high_clear, vmon_low_set, vmon_low_clear |
| window.sp | two phsamp in mode 1 on one ref, fb leading in one and lagging in the other by 80 ps and 4 ps more each period | window_early, window_late |
| clkmon.sp | clkmon on a 300 MHz clock that stops high for 24 ns and low for 22 ns | clkmon_timeout |
| pulse.sp | single high or low pulses into the line, at two operating points | min_pulse_ratio |
| noise.sp | .noise of two held stages, of vcn and vcp with every device's share, and of the pump idle and with both halves on | noise keys |
| kick.sp | charge kicks on stage 2's switching nodes at the lock point | noise_stage |
| balance.sp | receiver, line gate and line on the band kept at 600 MHz, with the detector and the pump on Cctrl as in the loop, vctrl ramped through the lock point | pfd_offset |

Operating points come from the line table of the same run:

- The band kept at a frequency is the slowest band whose delay at vpre is short of T, as the
  band search keeps it.
- The 600 MHz lock point is the vctrl where that band delays T. The noise and kick decks run
  there.
- pulse.sp runs band 1 at the vctrl where it delays one period at 600 MHz (held to the window
  where it cannot), and the band kept at 300 MHz at vpre.
- balance.sp runs the band kept at 600 MHz, from the vctrl where its table delays T + 120 ps to
  where it delays T - 120 ps (carried past the table on its end segments, within 0.30 to
  0.90 V).

## Definitions

- **band_delay** is ref to fb at mid-rail for a rising edge into an empty line. The levels
  (0.35, 0.375, 0.405, 0.438, 0.476, 0.52, 0.571, 0.63, 0.70 and 0.80 V) are spaced evenly in
  log(vctrl - 0.2 V), because the starved delay goes nearly as 1 / (vctrl - V0) and the model
  takes KVCDL from the slope of the table segment that holds the lock point. The ff_cold
  table of the results below gives kt_max 0.179. Thinned to six of its own levels (0.35,
  0.405, 0.476, 0.571, 0.70 and 0.80 V) it gives 0.201 in the same model, above the
  specification's 0.2, so the table must not be made coarser.
- **pump_current** is the up current at 0.35 to 0.80 V in 50 mV steps, interpolated on the
  measured pump output voltage. pump_mismatch is (I_down - I_up) / I_up at 0.575 V.
- **vctrl_min and vctrl_max** are where the down and up currents, divided by the line's
  reference current at the same vctrl, fall to 90 % of their ratio at 0.575 V.
- **pfd_overlap** is the shorter of the mean up and dn pulse widths at mid-rail over the last
  four cycles at zero phase error.
- **preset_tau** is the time that vctrl takes to cover 63 % of the way from 0.35 V to vpre.
- **vcbias_tau** is the starving current's 10 to 90 % time divided by ln 9, as for one pole.
  The time from the step to 90 % is printed as vcbias_t90_ns.
- **pfd_offset** comes from balance.sp, which drives the receiver with the agree deck's clock,
  so the detector sees the loop's own ref and fb (their duty and edges) at the lock point. The
  line runs 16 periods at the start level, and vctrl then ramps over 26 periods so the error
  sweeps about 240 ps through zero. For each ref edge the error e is fb minus ref at mid-rail,
  the net width is the integral of up less that of dn over vdd (0.45 T before ref to 0.55 T
  after, as the pfd bench takes it), and the charge is the integral of the pump's output
  current through a 0 V ammeter. Each is fitted as gain (e - balance) by least squares. The
  widths balance where the detector alone balances (printed as pfd_width_balance_ps). The
  charge balances where the loop settles, because it also holds the pump's switching charge
  and mismatch. The model carries the pump's mismatch lag (pump_mismatch * pfd_overlap) itself,
  so pfd_offset is the charge balance less that lag, and the model settles at the charge
  balance. fb's and ref's duty in the ramp are printed as fb_duty_pct and ref_duty_pct. A
  balance outside the swept errors by more than 10 ps stops the bench.
- **vmon thresholds** are vctrl at the first crossing of vdd/2 by each flag in the ramp that
  meets it, as the vmon bench's rows take them. A flag high at 0.6 V after start-up stops the
  bench. The flags' edges over the ramps are printed as vmon_edges (4 when neither chatters).
- **window_early and window_late** lie halfway between the error of the last period that left
  the flag low and the first that raised it, each flag read 0.8 T after its ref edge, so they
  are resolved to +-2 ps.
- **clkmon_timeout** runs from the last falling edge to lost rising with the clock stopped low,
  as the model stops its input. The timeout with the clock stopped high is printed as
  clkmon_timeout_high_ns.
- **min_pulse_ratio** is the shortest pulse at ref that still takes fb across mid-rail, divided
  by D/4 at that point. A four-step bisection on a log scale between 0.7 and 3 D/4 searches
  each of high and low pulses at both points (resolution about 9 %), and the largest of the
  four ratios is kept. A ratio above 3 stops the bench. The pulse passes four stages, each of
  which narrows it, so the ratio is larger than one stage alone would need.

## Noise estimate

ngspice's devices are silent in transient and ngspice has no periodic noise analysis, so the
three noise keys are estimates from simulated sensitivities and from .noise at fixed bias
points. The .noise runs use the default solver, because KLU breaks .noise. Every density is
single-sided. The stage and vctrl keys describe sequences sampled once a reference cycle at
600 MHz, which is how the model draws them. Their white parts hold at 600 MHz only, which is
where the random_jitter row is judged.

Each .noise spectrum S(f) is fitted as W + K/f by least squares over 10 kHz to 300 MHz, every
point weighted by 1/S^2. A term that comes out negative is set to zero and the other refitted.

### Stage

Two extra stages hang on the line's bias at the lock point, with a static input and the output
held at vdd/2 by a source. The stage with its input low pulls down through its NMOS starving
device, the other pulls up through its PMOS one. A CCVS turns the current in each holding
source into a voltage for .noise, so S_n(f) and S_p(f) are current densities in A^2/Hz. The bias
part (g_n^2 S_vcn for the NMOS stage, g_p^2 S_vcp for the PMOS one, with the slopes g from a
5 mV DC step of vctrl) is subtracted, since the control voltage's keys carry it.

In kick.sp one rising edge a run passes the line at the lock point. Five runs put a charge q of
0.5 fC (20 uA for 25 ps) on stage 2's mid node, and five on its output, evenly over the
node's 20 to 80 % swing widened by 1.5 times that swing on either side. The impulse sensitivity
at the kick's centroid tau is Gamma(tau) = (shift of the fb edge) / q. For a rising stage edge the mid node
falls through the first inverter's NMOS starving device, a half-width copy of the second's at
the same current density, so it carries half of S_n. The output rises through the PMOS one.

    sigma_w^2 = 1/2 (W_n / 2) Int Gamma_mid^2 dtau + 1/2 W_p Int Gamma_out^2 dtau
    noise_stage W = 2 sigma_w^2 / f_ref
    noise_stage K = (K_n / 2) (Int Gamma_mid dtau)^2 + K_p (Int Gamma_out dtau)^2

The assumptions are:

- The noise during a transition equals the noise at the held bias point, so the starving
  current is taken as constant over the swing.
- White noise is uncorrelated over the swing, and flicker noise is constant over one edge.
- The two nodes are independent, and stage 2 stands for every stage.

### Control voltage: vcbias and its reference

vcbias turns vctrl into vcn and vcp, and follows the bias block's floor current. Their noise is
voltage noise on the line's control after the node, which the model adds to v_eff once a
reference cycle and does not integrate. noise.sp runs .noise at vcn and at vcp with one point a
summary, so ngspice writes every device's share. The shares of each run must add up to its
output noise within 2 % at every frequency, or the bench stops. Each share is referred to vctrl
by that run's gain from its input source (onoise over inoise). A stage's edge passes one
inverter starved from vcn and one from vcp, so a device moves the delay by KVCDL times the mean
of its two referred shares, which one source drives alike:

    S_u(f) = sum over devices of (1/2 (a_vcn + a_vcp))^2

with a the referred amplitude. The devices of the bias block (xbias) make noise_reference,
every other device noise_vcbias. The vctrl source resistor and the enable resistor belong to
the bench, not the loop, and are left out. Their share of vcn's noise at 1 MHz is printed as
control_noise_bench_share. The referred density averaged over one flight of an edge through a
line that delays T is the density of the sequence the model draws at fref, so S_u is fitted
as W + K/f directly.

### Pump current on the control node

The pump is held at the lock point's vctrl through a sense source, with en high and preset low,
so the off preset switch is included. S_on(f) is its output current noise with up and dn both
on, which is its state for the overlap t_ov = pfd_overlap in lock. S_idle(f) is the same with
both off. The charge per reference cycle becomes a step of vctrl on Cctrl, which the model adds
once a comparison:

    sigma_q^2 = 1/2 W_on t_ov + 1/2 W_idle (T - t_ov)
    noise_pump W = 2 sigma_q^2 / (Cctrl^2 f_ref)
    noise_pump K = (K_on t_ov^2 + K_idle (T - t_ov)^2) / Cctrl^2

### Not included

- The receiver's own noise is not simulated. input_jitter carries the architecture's 1.5 ps
  budget for rx, and the model prints its contribution as jitter_input_ps but leaves it out of
  jitter_rms_ps.
- The noise of stage 0 and of the tap buffer is not simulated on its own. The model gives
  stage 0 the same noise_stage as the others.

## Keys that are not simulated

These keys come from the plan or from a cell's netlist, and the parameter file says so on each
line. They belong to blocks that are not built yet or that the model bench does not simulate.

| key | value | source |
|---|---|---|
| harm_tau | 19 ns | spice/harmdet.spice, 50 kohm against 380 fF |
| harm_threshold | 0.375 | the plan, 3/8 vdd |
| dca_step | 0.004 | the plan, dca is not built |
| duty_tau1, duty_tau2 | 15 ns | the plan, dutydet is not built |
| duty_offset | 0.005 | the plan, dutydet and sacmp are not built |
| input_jitter | 1.5 ps | the plan's receiver budget |

## Results

The figures below come from one run of the bench `model` at each corner, on the blocks as they
stood at 03:56 to 04:10 UTC on 2026-12-23 (schematic, with the drawn detector and pump
extracted):

    signoff sim signoff/dewtap.toml model --corner C -j 1 --out build/model/model_C_4

The block figures are from the schematic and the extracted drawn blocks, and the loop figures
are the model's on those parameters. The parameter files of these runs are kept as
tests/cases/params/tt.txt, ss_hot.txt and ff_cold.txt.

| figure | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| kt_min | at least 0.02 | 0.0363 (band 3, 550 MHz) | 0.0224 (band 2, 540 MHz) | 0.0586 (band 4, 580 MHz) |
| kt_max | at most 0.2 | 0.119 (band 4, 300 MHz) | 0.0734 (band 2, 340 MHz) | 0.179 (band 4, 300 MHz) |
| lock_cycles | at most 4000 | 2175 | 2195 | 2176 |
| jitter_rms_ps | at most 5 | 1.78 | 1.58 | 1.32 |
| jitter_stage_ps | | 0.76 | 0.92 | 0.57 |
| jitter_pump_ps | | 0.15 | 0.15 | 0.11 |
| jitter_vcbias_ps | | 1.60 | 1.28 | 1.18 |
| jitter_reference_ps | | 0.05 | 0.04 | 0.04 |
| jitter_input_ps (not in jitter_rms_ps) | | 1.52 | 1.51 | 1.52 |

Every row is met at the three corners. kt_min at ss_hot has the least margin (12 %). vcbias's
own noise, now on its flat path after the node, is the largest part of the jitter at every
corner, and most of it is flicker (W 4.6e-15 to 8.0e-15 V^2/Hz, K 1.5e-8 to 1.8e-8 V^2 referred
to vctrl). The pump's current noise integrated on Cctrl gives 0.11 to 0.15 ps.

| parameter | tt | ss_hot | ff_cold |
|---|---|---|---|
| band kept at 600 MHz, lock vctrl | 2, 0.615 V | 1, 0.593 V | 4, 0.743 V |
| band kept at 300 MHz | 7 | 5 | 7 |
| pump_mismatch | 1.48 % | 1.98 % | 1.57 % |
| pfd_overlap | 256 ps | 357 ps | 183 ps |
| equal widths at (pfd_width_balance_ps) | +1.3 ps | +2.3 ps | +1.2 ps |
| no charge at (charge_balance_ps) | -35.1 ps | -51.6 ps | -18.9 ps |
| pfd_offset | -38.9 ps | -58.6 ps | -21.8 ps |
| pumped charge gain, pump output capacitance | 18.0 uA, 94 fF | 15.4 uA, 92 fF | 29.9 uA, 96 fF |
| fb and ref duty at the lock point | 45.4, 49.8 % | 45.6, 49.9 % | 44.8, 49.5 % |
| vmon high set, high clear | 0.834, 0.819 V | 0.828, 0.813 V | 0.838, 0.823 V |
| vmon low set, low clear | 0.319, 0.334 V | 0.317, 0.332 V | 0.321, 0.335 V |
| window early, late | 133.8, 138.5 ps | 126.5, 133.8 ps | 129.5, 127.0 ps |
| clkmon timeout, stopped low (high) | 10.14 (10.08) ns | 12.58 (12.49) ns | 8.14 (8.10) ns |
| noise_pump W, K | 5.3e-18, 8.7e-14 | 5.8e-18, 1.1e-13 | 5.7e-18, 8.7e-14 |
| noise_vcbias W, K | 5.8e-15, 1.5e-8 | 8.0e-15, 1.8e-8 | 4.6e-15, 1.6e-8 |
| noise_reference W, K | 4.1e-18, 1.5e-10 | 7.4e-18, 1.7e-10 | 4.9e-18, 1.4e-10 |
| bench resistors' share of vcn's noise at 1 MHz | 0.14 % | 0.16 % | 0.10 % |

The detector alone balances within 2.3 ps of zero error on the loop's own edges. The pump moves
the balance by 20 to 54 ps, because it delivers net charge at zero error, so the loop settles
fb early by the charge balance. The line table, pump current, cctrl, vpre, preset_tau, the vcbias
step and min_pulse_ratio are printed by every run and kept in its parameter file.

### Agreement with the transistor loop

The bench `agree` starts the whole transistor loop (benches/agree.sp) and the model at 600 MHz
on the band kept there, from the vctrl where that band delays 0.8 T, held to 0.80 V where it
cannot, and compares their phase errors over 100 reference cycles, each normalised to its own
starting error. The runs below used the drawn detector and pump as extracted at the time of each
run (the detector was being redrawn, so each corner met a slightly different layout):

    signoff sim signoff/dewtap.toml agree --corner C -j 1 --out build/model/agree_C_4

| corner | band, start vctrl | starting error, transistors and model | detector and pump balance | pfd_offset | step_error_pct (at most 20) |
|---|---|---|---|---|---|
| tt | 2, 0.80 V | -274 ps (-16.4 % of T), -287 ps | -35.1 ps | -38.9 ps | 3.7 |
| ss_hot | 1, 0.80 V | -172 ps (-10.3 % of T), -235 ps | -51.6 ps | -58.6 ps | 3.8 |
| ff_cold | 4, 0.80 V | -101 ps (-6.0 % of T), -110 ps | -19.4 ps | -22.3 ps | 5.7 |

The row is met at the three corners. Before the model's detector carried the offset the same
comparison gave 24.7, 35.6 and 42.0 % in CI and 24.1 % at tt on the first redrawn detector,
because the model settled at zero error and the transistors 20 to 60 ps early.

Two differences remain. The starting errors differ by 13, 63 and 9 ps, because the line under a
running clock at 0.80 V is not as fast as its isolated edge in the table. And at tt the
transistor loop crosses the measured balance: at cycle 99 it reads -32.5 ps against the model's
-40.0 ps, and an exponential fitted to its cycles 50 to 100 ends near -22 ps, against -35 ps
for the model. The balance deck's own fit holds -35.6 ps whether it takes every comparison or
only those within 30 ps of the balance, so the 13 ps lies between the two decks. It was not
traced.

## Planted fault

tests/faults/pump_ratio_slip.patch sizes the pump's mirror input XMN1 like the ipn diode, where
half of it was meant. The bench `model` on a patched copy of the tree at ff_cold read the pump
current over Iref as 1.35 (0.67 unpatched) and kt_max as 0.360 at 300 MHz on band 4, so the
kt_max row fails there. The other three rows still held (kt_min 0.117, lock_cycles 2168,
jitter_rms_ps 1.34).

## Run time

The bench reports the CPU time of its own ngspice runs as charac_cpu_s: 405, 449 and 408 s at
tt, ss_hot and ff_cold in the model runs above (320, 358 and 372 s in the agree runs), 5.3 to
7.5 CPU minutes a corner. At ss_hot the
balance deck took 124 s, the line deck 85 s, the pulse deck 43 s, the blocks deck 38 s, the
window deck 34 s, the kick deck 23 s, the noise deck 6 s, and the vmon and clkmon decks 2.5
and 2.0 s. Two decks run at a time, so a corner takes about 3.5 minutes of wall time. The bench
`agree` adds the loop run, 278, 325 and 387 CPU seconds (loop_cpu_s), so it needs 10 to 13 CPU
minutes a corner, against the 8 of the plan. The model's own figures take well under a second.
