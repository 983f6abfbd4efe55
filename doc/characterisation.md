# Block characterisation for the loop model

The loop model takes every parameter from the transistor blocks at the corner of the run. The
command bench `model` (build/model/dewtap_bench, built by model/bench/Makefile) simulates the
blocks through the header and netlist that signoff gives it, writes params.txt in the run
folder, runs the model on it and prints kt_min, kt_max, lock_cycles and jitter_rms_ps with
their parts. The bench `agree` repeats the same characterisation, then runs the whole transistor
loop from a vctrl offset and compares the model's response with it (step_error_pct).

The decks are templates in benches/model/. The program fills in the header, the netlist, the
project root and the operating points, copies the kit's .spiceinit beside them and runs them two
at a time, one thread each. Every waveform is written to a raw file and measured in C++ with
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
| pulse.sp | single high or low pulses into the line, at two operating points | min_pulse_ratio |
| noise.sp | .noise of two held stages, of vcn and vcp, and of the pump idle and with both halves on | noise keys |
| kick.sp | charge kicks on stage 2's switching nodes at the lock point | noise_stage |

Operating points come from the line table of the same run:

- The band kept at a frequency is the slowest band whose delay at vpre is short of T, as the
  band search keeps it.
- The 600 MHz lock point is the vctrl where that band delays T. The noise and kick decks run
  there.
- pulse.sp runs band 1 at the vctrl where it delays one period at 600 MHz (held to the window
  where it cannot), and the band kept at 300 MHz at vpre.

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
5 mV DC step of vctrl) is subtracted, since noise_bias carries it.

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

### Bias and vcbias

The fractional change of the starving current, taken as the fractional change of the delay,
comes from the noise of vcn and vcp, fully correlated:

    noise_bias S(f) = 1/4 (g_n / I_n sqrt(S_vcn) + g_p / I_p sqrt(S_vcp))^2

This overstates the delay noise a little, because the unstarved part of the delay does not
move. In the deck vctrl is set by a source through an rppd, filtered by a cap_cmim of Cctrl's
size, and that resistor's noise is counted too.

### Control node

The pump is held at the lock point's vctrl through a sense source, with en high and preset low,
so the off preset switch is included. S_on(f) is its output current noise with up and dn both
on, which is its state for the overlap t_ov = pfd_overlap in lock. S_idle(f) is the same with
both off. The charge per reference cycle becomes a step of vctrl on Cctrl, which the model adds
once a comparison:

    sigma_q^2 = 1/2 W_on t_ov + 1/2 W_idle (T - t_ov)
    noise_vctrl W = 2 sigma_q^2 / (Cctrl^2 f_ref)
    noise_vctrl K = (K_on t_ov^2 + K_idle (T - t_ov)^2) / Cctrl^2

### Not included

- The receiver's own noise is not simulated. input_jitter carries the architecture's 1.5 ps
  budget for rx, and the model prints its contribution as jitter_input_ps but leaves it out of
  jitter_rms_ps.
- The noise of stage 0 and of the tap buffer is not simulated on its own. The model gives
  stage 0 the same noise_stage as the others.

## Keys that are not simulated

These keys come from the plan or from a CI bench figure, and the parameter file says so on
each line.

| key | value | source |
|---|---|---|
| window_half | tt 135 ps, ss_hot 145 ps, ff_cold 125 ps | phsamp bench in CI, smaller of window_early_ps and window_late_ps |
| clkmon_timeout | tt 10.1 ns, ss_hot 12.5 ns, ff_cold 8.1 ns | clkmon bench in CI, timeout_min_ns |
| harm_tau | 19 ns | spice/harmdet.spice, 50 kohm against 380 fF |
| harm_threshold | 0.375 | the plan, 3/8 vdd |
| vmon_low, vmon_high, vmon_hyst | 0.35, 0.80, 0.01 V | the plan, vmon is not built |
| dca_step | 0.004 | the plan, dca is not built |
| duty_tau1, duty_tau2 | 15 ns | the plan, dutydet is not built |
| duty_offset | 0.005 | the plan, dutydet and sacmp are not built |
| input_jitter | 1.5 ps | the plan's receiver budget |

The CI figures are those of the block benches table in doc/datasheet.md (schematic). They must
be updated by hand when those benches change.

## Results

The figures below come from one run of the bench `model` at each corner (`signoff sim` on a
configuration that includes signoff/dewtap.toml and signoff/parts/model.toml, `--corner tt`,
`ss_hot` and `ff_cold`). The block figures are from the schematic, and the loop figures are the
model's on those parameters. The parameter files of these runs are kept as
tests/cases/params/tt.txt, ss_hot.txt and ff_cold.txt.

| figure | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| kt_min | at least 0.02 | 0.0363 (band 3, 550 MHz) | 0.0224 (band 2, 540 MHz) | 0.0586 (band 4, 580 MHz) |
| kt_max | at most 0.2 | 0.119 (band 4, 300 MHz) | 0.0734 (band 2, 340 MHz) | 0.179 (band 4, 300 MHz) |
| lock_cycles | at most 4000 | 2175 (600 MHz, 40 %) | 2179 (450 MHz, 40 %) | 2176 (300 MHz, 40 %) |
| jitter_rms_ps | at most 5 | 1.48 | 1.41 | 1.33 |
| jitter_stage_ps | | 0.76 | 0.92 | 0.57 |
| jitter_bias_ps | | 1.25 | 1.04 | 1.19 |
| jitter_vctrl_ps | | 0.21 | 0.21 | 0.16 |
| jitter_input_ps (not in jitter_rms_ps) | | 1.52 | 1.51 | 1.52 |

Every row is met at the three corners. kt_min at ss_hot has the least margin (12 %).

| parameter | tt | ss_hot | ff_cold |
|---|---|---|---|
| band kept at 600 MHz, lock vctrl | 2, 0.615 V | 1, 0.593 V | 4, 0.743 V |
| band kept at 300 MHz | 7 | 5 | 7 |
| pump current at 0.35 and 0.80 V | 9.2, 27.1 uA | 8.9, 23.6 uA | 10.2, 31.6 uA |
| pump current over Iref at 0.575 V | 0.652 | 0.640 | 0.670 |
| pump_mismatch | 1.23 % | 1.39 % | 1.42 % |
| vctrl_min, vctrl_max | 0.084, 0.98 V | 0.105, 0.91 V | 0.067, 1.04 V |
| cctrl | 1.003 pF | 1.103 pF | 0.903 pF |
| vpre | 0.748 V | 0.710 V | 0.786 V |
| preset_tau | 22.6 ns | 28.2 ns | 17.9 ns |
| starving current 10 to 90 %, step to 90 % | 2.33, 2.96 ns | 2.81, 3.56 ns | 1.94, 2.48 ns |
| pfd_overlap | 361 ps | 515 ps | 254 ps |
| min_pulse_ratio | 1.52 | 1.61 | 1.65 |
| noise_stage W, K | 8.5e-34, 2.8e-27 | 1.3e-33, 2.9e-27 | 4.6e-34, 2.0e-27 |
| noise_bias W, K | 6.0e-15, 8.5e-8 | 3.9e-15, 7.3e-8 | 5.5e-15, 6.4e-8 |
| noise_vctrl W, K | 8.8e-18, 8.3e-13 | 9.4e-18, 1.1e-12 | 1.0e-17, 8.2e-13 |

These runs used spice/vcbias.spice and spice/bias.spice as they stood at 03:51 UTC on
2026-12-22, with the follower bias return in vcbias. An earlier run at tt, on the vcbias before
that change and with the vctrl step made while the preset run was still charging its capacitor
from vpre, read the starving current's 10 to 90 % time as 7.5 ns. The two causes were not
separated, and the figure is not kept.

### Agreement with the transistor loop

The bench `agree` starts the whole transistor loop (benches/agree.sp) and the model at 600 MHz
on the band kept there, from the vctrl where that band delays 0.8 T, held to 0.80 V where it
cannot, and compares their phase errors over 100 reference cycles.

| corner | band, start vctrl | starting error, transistors and model | step_error_pct (at most 20) |
|---|---|---|---|
| tt | 2, 0.80 V | -292 ps (-17.5 % of T), -287 ps | 7.9 |
| ss_hot | 1, 0.80 V | -246 ps (-14.7 % of T), -235 ps | 13.1 |
| ff_cold | 4, 0.80 V | -114 ps (-6.8 % of T), -110 ps | 16.7 |

The row is met at the three corners. Note that the kept band locks close to the top of the
window at ff_cold (0.743 V), so the start held to 0.80 V gives only -6.8 % of T, and the figure
is normalised to that small error.

## Planted fault

tests/faults/pump_ratio_slip.patch sizes the pump's mirror input XMN1 like the ipn diode, where
half of it was meant. The bench `model` on a patched copy of the tree at ff_cold read the pump
current over Iref as 1.35 (0.67 unpatched) and kt_max as 0.360 at 300 MHz on band 4, so the
kt_max row fails there. The other three rows still held (kt_min 0.117, lock_cycles 2168,
jitter_rms_ps 1.34).

## Run time

The bench reports the CPU time of its own ngspice runs as charac_cpu_s: 361 s at tt, 371 s at
ss_hot and 346 s at ff_cold, about 6 CPU minutes a corner. The bench `agree` adds the loop run,
which took 508, 480 and 632 CPU seconds at tt, ss_hot and ff_cold (loop_cpu_s), so it needs
15 to 17 CPU minutes a corner and about 13 minutes of wall time. The line deck takes about 45 % of
it, the pulse deck 20 %. Two decks run at a time, so a corner takes about 4 minutes of wall
time. The model's own figures take well under a second.
