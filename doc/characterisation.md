# Block characterisation for the loop model

The loop model takes every parameter from the transistor blocks at the corner of the run. The
command bench `model` (build/model/dewtap_bench, built by model/bench/Makefile) simulates the
blocks through the header and netlist that signoff gives it, writes params.txt in the run
folder, runs the model on it and prints kt_min, kt_max, lock_cycles and jitter_rms_ps with
their parts. The bench `agree` takes the same characterisation, then runs the whole transistor
loop from a vctrl offset and compares the model's response with it (step_error_pct).

The decks are templates in benches/model/. The program fills in the header, the netlist, the
project root and the operating points, copies the kit's .spiceinit beside them and runs them three
at a time, one thread each, each process taking the next deck as it ends, the longest first. The
closing decks (pulse, kick, noise, balance, the duty and front decks, the dca steps) take their
operating points from the line's table and from vpre alone, so they are queued as soon as the line
deck and part 1 of the blocks deck (its DC and AC analyses, which give vpre) have ended, and run
beside the rest of the opening decks. Part 1 starts before every other deck. The agree bench's
transistor loop starts at the same moment.
A finished deck goes into a store, build/model_decks, under a key that covers its template and
values, the corner's header, the kit's .spiceinit and the subcircuits that the deck reaches from
its own instances through the files it includes (the netlist, the kit cells, line.spice and
dewtap.spice), with comments, order and a cell given twice left out. A deck whose key is already
there is copied from the store instead of run, and a lock file for each key makes a second bench
at the same corner wait for the first. So the agree bench takes the model bench's decks at the
same corner, and a changed deck, value or reached cell gives a new key and a new run. A change to
a cell that a deck does not reach leaves its key as it was: with a fault planted in the pump,
only balance, the two parts of blocks and noise run again, and balance and noise start once part
1 of blocks has ended. A subcircuit that none of the deck's files defines
stops the bench. The store is not keyed on the
kit or ngspice, which the machine fixes; `make clean` empties it. `make -C model/bench test`
tests the key. Every waveform is written to a raw file and measured in C++ with
meas/. A failed run, a missing plot or a measurement that cannot be made stops the bench with a
non-zero exit, and no figure is printed.

## Decks

| deck | what it simulates | keys |
|---|---|---|
| line.sp | the line behind the kit's clock-gating cell, one isolated rising edge a run, 8 bands at 10 levels from 0.35 to 0.80 V, each run stopped once fb is past 3/4 vdd | band_delay |
| blocks.sp, part 1 (blocks_dc) | DC sweep of the line's vctrl with the pump output held at the same level, up or down held on; vpre at the first point of the up sweep | pump_current, pump_mismatch, vctrl_min, vctrl_max, vpre |
| | AC admittance at 100 MHz of a cap_cmim of XCctrl's size, read from spice/dewtap.spice | cctrl |
| blocks.sp, part 2 (blocks_tran) | pfd and pump at 600 MHz with ref and fb from one source through equal buffers | pfd_overlap |
| | a pump with preset high, its own Cctrl started at 0.35 V | preset_tau |
| | a 20 mV vctrl step at 120 ns, after the preset run has settled, stage 4's starving current read through its forced output | vcbias_tau |
| vmon.sp | vmon on vctrl ramped at 20 mV/us through 10 kohm, from 0.6 V down to 0.2 V, up to 1.0 V and down to 0.6 V | vmon_high_set, vmon_high_clear, vmon_low_set, vmon_low_clear |
| window.sp | two phsamp in mode 1 on one ref, fb leading in one and lagging in the other by 80 ps and 4 ps more each period | window_early, window_late |
| clkmon.sp | clkmon on a 300 MHz clock that stops high for 24 ns and low for 22 ns | clkmon_timeout |
| pulse.sp | single high or low pulses into the line, at two operating points | min_pulse_ratio |
| noise.sp | .noise of two held stages, of vcn and vcp with every device's share, and of the pump idle and with both halves on | noise keys |
| kick.sp | charge kicks on stage 2's switching nodes at the lock point | noise_stage |
| balance.sp | receiver, line gate and line on the band kept at 600 MHz, with the detector and the pump on Cctrl as in the loop, vctrl ramped through the lock point | pfd_offset |
| duty.sp | the line behind the kit's clock-gating cell under a running clock, tapbuf on the tap driving 300 fF of spine, 40, 44, 50, 56 and 60 % at the clock source, 12 periods a case | line_point, line_spine_duty, line_fb_duty, line_tap_shift, line_fb_shift |
| dutydet.sp | dutydet with a comparator as its load, AC at 2 MHz from mid-rail, and 1200 ns on a 600 MHz, 50 % spine from tapbuf | duty_tau1, duty_tau2, duty_offset |
| front.sp | rx, the dca at code 64, gatesync and the line gate, driven as in the agree deck at the 600 MHz lock point of the kept band, with the line as load; 32 periods, the last eight read at vdd/2 and their halves agreeing to 0.1 % | front_fall_shift |
| dcastep.sp | the front deck's circuit at trim codes 48 and 80, a run each, on the 600 MHz duty deck's lock point (band 1); 32 periods, the last eight read at vdd/2 and their halves agreeing to 0.1 % | dca_step |
| sacmp.sp | sacmp at 75 MHz, ten halvings of its differential input at 0.6 V common mode, two decisions a run | duty_offset |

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
- duty.sp runs band 1 at 600 MHz and band 5 at 300 MHz, each at vpre and at the vctrl where its
  table delays T (carried past the table in the same way).
  These are not always the bands that the search keeps (band 3 at tt for 600 MHz), so the model
  interpolates the curves in D / T rather than by band.
- dcastep.sp runs the 600 MHz lock point of duty.sp, so its step can be compared with the dca
  bench's step_600 row, which is taken on the same band. The design runs below also ran band 5
  at 300 MHz; those runs were left out of the bench to keep it within its time.
- The agree bench leaves the dcastep runs out and writes dca_step 0 with a comment, because
  its model and transistor loops both hold the trim at code 64, where the step moves no edge.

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

- **Duty curves** come from the last eight periods of each duty.sp case, read at vdd/2
  crossings. A node's duty is the mean of (fall - rise) / (next rise - rise) over its whole
  periods. The input duty is read at the line's input (the gating cell's output), so the curves
  hold the cell's own distortion of the clock source but not the dca's. The rising-edge delay
  pairs each ref edge with the tap or fb edge nearest to D / 4 or D after it, and the shift is
  that delay less its value interpolated at 50 % input. The two halves of the eight periods
  must agree to 0.5 % of duty and 2 ps, which shows that the line and its bias have settled
  (at tt they hold to 0.1 % from the fourth period). A case in which the tap, the spine or fb
  loses a pulse is left out of the curves and named in the parameter file, and a point with
  fewer than three cases left, or none on either side of 45 to 55 %, stops the bench.
- **Spine as the tap.** The duty detector hangs on the spine behind tapbuf, so the curve that
  the model gives its tap is the spine's. tapbuf's own distortion (spine less tap, -0.6 to
  -2.2 points at 50 % input at tt) is therefore in the model. The tap's duty is printed as
  duty*_in*_tap_pct.
- **duty_tau1 and duty_tau2** are the roots of 1/H(s) = 1 + s (tau1 + tau2) + s^2 tau1 tau2,
  with H = avgp / in of a dutydet read at one AC point of 2 MHz. The rppd bodies and the
  comparator's gates load the filter, so the poles are slower than the bare RC products.
- **dca_step** is (duty at code 80 - duty at code 48) / 32 at the line's input, on band 1 at
  the 600 MHz lock point, where D = T, so the share of T is the model's share of D. Each code
  runs from its own operating point. After a code change the duty at the line's input settles
  over about ten periods at ff_cold, and at 600 MHz code 80 needs about 30 periods there before
  the halves of the last eight agree. The model takes the 600 MHz step at every frequency, which is within 6 % of the 300 MHz step at tt and ff_cold but 25 % above it at
  ss_hot (0.421 against 0.337 %).
- **duty_offset** is sacmp's offset over 2 vdd less dutydet's mean-voltage error, because the
  pair decides on (avgp - avgn) / 2 vdd, which is the spine's mean-voltage duty less 0.5. The
  error is (avgp - avgn) / 2 vdd + 0.5 less the spine's crossing duty over the last 16 periods
  of the 1200 ns run, which must agree with the 16 before to 0.05 % of duty. The offset is
  where sacmp's decision after its second clock flips in a ten-step bisection over +-20 mV.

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
line. They belong to blocks that the model bench does not simulate.

| key | value | source |
|---|---|---|
| harm_tau | 19 ns | spice/harmdet.spice, 50 kohm against 380 fF |
| harm_threshold | 0.375 | the plan, 3/8 vdd |
| input_jitter | 1.5 ps | the plan's receiver budget |

## Results

The figures below come from one run of the bench `model` at each corner on 2026-12-24, between
01:16 and 01:35 UTC (schematic blocks, with the drawn detector and pump extracted):

    signoff sim CONFIG model --corner C --out OUT

CONFIG was a copy of signoff/dewtap.toml whose [library] cells also list dutydet and sacmp,
which the bench now simulates. Once signoff/dewtap.toml listed them itself, its run at tt
wrote the same parameter file. The parameter files of these runs are kept as
tests/cases/params/tt.txt, ss_hot.txt and ff_cold.txt.

| figure | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| kt_min | at least 0.02 | 0.0342 (band 3, 580 MHz) | 0.0231 (band 2, 510 MHz) | 0.0607 (band 4, 560 MHz) |
| kt_max | at most 0.2 | 0.116 (band 5, 300 MHz) | 0.0761 (band 2, 320 MHz) | 0.168 (band 5, 300 MHz) |
| lock_cycles | at most 4000 | 2328 | 2336 | 2328 |
| jitter_rms_ps | at most 5 | 1.27 | 1.79 | 1.37 |
| jitter_stage_ps | | 0.68 | 0.88 | 0.55 |
| jitter_pump_ps | | 0.12 | 0.17 | 0.12 |
| jitter_vcbias_ps | | 1.07 | 1.55 | 1.24 |
| jitter_reference_ps | | 0.05 | 0.05 | 0.05 |
| jitter_input_ps (not in jitter_rms_ps) | | 1.51 | 1.51 | 1.53 |

Every row is met at the three corners. kt_min at ss_hot has the least margin (16 %). The worst
lock case is 300 MHz at 40 % at every corner, and lock_cycles grew from 2176 to 2328 at tt
with the measured duty transfer and the 7-bit trim in. vcbias's own noise, on its flat path
after the node, is the largest part of the jitter at every corner.

| parameter | tt | ss_hot | ff_cold |
|---|---|---|---|
| band kept at 600 MHz, lock vctrl | 3, 0.744 V | 1, 0.568 V | 4, 0.774 V |
| band kept at 300 MHz | 7 | 5 | 7 |
| vpre | 0.748 V | 0.710 V | 0.786 V |
| pump_mismatch | 1.48 % | 1.98 % | 1.57 % |
| pfd_overlap | 256 ps | 357 ps | 182 ps |
| equal widths at (pfd_width_balance_ps) | +1.3 ps | +2.5 ps | +1.2 ps |
| no charge at (charge_balance_ps) | -21.1 ps | -59.2 ps | -16.2 ps |
| pfd_offset | -24.8 ps | -66.2 ps | -19.0 ps |
| pumped charge gain, pump output capacitance | 24.0 uA, 94 fF | 14.2 uA, 99 fF | 31.4 uA, 95 fF |
| fb and ref duty at the lock point | 44.7, 48.9 % | 44.5, 48.6 % | 44.6, 49.0 % |
| vmon high set, high clear | 0.817, 0.808 V | 0.812, 0.803 V | 0.819, 0.811 V |
| vmon low set, low clear | 0.339, 0.347 V | 0.337, 0.345 V | 0.341, 0.347 V |
| window early, late | 125.8, 130.4 ps | 150.2, 161.8 ps | 101.6, 102.9 ps |
| clkmon timeout, stopped low (high) | 10.14 (10.08) ns | 12.58 (12.49) ns | 8.14 (8.10) ns |
| duty_tau1, duty_tau2 | 38.6, 5.59 ns | 44.7, 4.79 ns | 33.0, 5.70 ns |
| dutydet mean-voltage error, sacmp offset | +0.237 %, -0.020 mV | +0.010 %, +0.020 mV | +0.107 %, -0.020 mV |
| duty_offset | -0.238 % | -0.009 % | -0.108 % |
| noise_pump W, K | 6.2e-18, 1.2e-13 | 5.6e-18, 1.1e-13 | 5.8e-18, 9.3e-14 |
| noise_vcbias W, K | 6.6e-15, 2.1e-8 | 7.8e-15, 1.7e-8 | 4.7e-15, 1.7e-8 |
| noise_reference W, K | 1.0e-17, 1.5e-10 | 5.4e-18, 1.7e-10 | 6.1e-18, 1.4e-10 |
| bench resistors' share of vcn's noise at 1 MHz | 0.11 % | 0.17 % | 0.10 % |

The sacmp offset is the nominal device's and is resolved to 0.04 mV by the bisection. The
mismatch that sets the real offset is not drawn in this bench.

The crossing corner ff_hot_low (ff, 1.14 V, 105 C) was run the same way from
benches/crossings.toml at 00:44 UTC, on the same cells, and its file is kept as
tests/cases/params/ff_hot_low.txt. It gave kt_min 0.0344, kt_max 0.101, lock_cycles 2336 and
jitter_rms_ps 1.37. There band 1 cannot delay T at 600 MHz even at 0.30 V, so its 600 MHz lock
curves were taken at 0.30 V, where the line is still short of T.

### Duty transfer

The duty runs of the same three runs, each at the line's measured input duty (a 50 % source
reaches the line at 48.9 to 49.6 %). Shift is fb's rising edge less its delay at 50 % input.

| point | input | tt: spine, fb, shift | ss_hot: spine, fb, shift | ff_cold: spine, fb, shift |
|---|---|---|---|---|
| 600 MHz, vpre | 44 % | 41.8, 42.1 %, -2.1 ps | 41.1, 40.7 %, +3.5 ps | 42.4, 42.6 %, -1.2 ps |
| | 50 % | 47.9, 48.4 % | 47.2, 47.5 % | 48.0, 48.1 % |
| | 56 % | 54.3, 54.7 %, -3.0 ps | 53.1, 53.9 %, -2.9 ps | 54.3, 54.3 %, +1.3 ps |
| 600 MHz, lock | 40 % | 35.2, 25.5 %, -5.7 ps | 35.5, 30.2 %, -0.5 ps | left out (fb rings) |
| | 44 % | 40.0, 34.7 %, -2.0 ps | 40.2, 37.7 %, +2.1 ps | 39.3, 29.8 %, -5.6 ps |
| | 50 % | 46.7, 44.8 % | 46.9, 46.6 % | 46.0, 40.9 % |
| | 56 % | 54.1, 55.2 %, -31.4 ps | 53.6, 55.0 %, -16.7 ps | 53.3, 52.8 %, -29.9 ps |
| | 60 % | 58.6, 61.6 %, -71.2 ps | 58.1, 60.7 %, -45.8 ps | 58.1, 59.4 %, -68.9 ps |
| 300 MHz, vpre | 50 % | 48.5, 47.6 % | 48.1, 46.1 % | 48.9, 48.2 % |
| 300 MHz, lock | 44 % | 40.9, 35.3 %, -7.3 ps | 40.8, 35.4 %, +19.3 ps | 40.8, 33.9 %, -22.0 ps |
| | 50 % | 47.5, 43.9 % | 47.8, 45.4 % | 46.9, 41.4 % |
| | 56 % | 54.8, 53.5 %, -60.1 ps | 54.8, 54.5 %, -55.9 ps | 53.6, 50.8 %, -39.7 ps |
| | 60 % | 59.8, 60.5 %, -148 ps | 60.1, 63.0 %, -179 ps | 58.3, 57.1 %, -104 ps |

The lock points (band 1 at 600 MHz, band 5 at 300 MHz) lie at 0.458 and 0.475 V at tt, 0.568
and 0.595 V at ss_hot, and 0.411 and 0.428 V at ff_cold. At vpre the line is 0.52 to 0.90 T long
on these bands (0.68 T at tt) and keeps fb within 3.5 points of a 50 % input. At the lock point a pulse lasts fewer stage
delays, fb loses 4 to 9 points at 50 % and more at 44 %, and a short low phase lets the next
rising edge through early. The spine runs 0.5 to 2.3 points below the tap at 50 %, which is
tapbuf's own distortion on 300 fF.

### dca step

Runs of the bench `model` on 2026-12-24 with the dcastep deck, at the line table's lock levels
(`signoff sim signoff/dewtap.toml model --corner C -j 1`). The dca bench reads its steps at the
dca's own output at its own lock points.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| 600 MHz, band 1: duty at codes 48 and 80 | 43.77, 56.30 % | 43.95, 57.44 % | 40.31, 55.61 % |
| dca_step (600 MHz) | 0.391 % | 0.421 % | 0.478 % |
| 300 MHz, band 5: duty at codes 48 and 80 | 39.09, 52.34 % | 42.32, 53.11 % | 33.93, 49.31 % |
| 300 MHz step | 0.414 % | 0.337 % | 0.481 % |
| dca bench, step_600 and step_300 (third pass) | 0.395, 0.412 % | 0.422, 0.341 % | 0.469, 0.427 % |

kt_min, kt_max, lock_cycles and jitter_rms_ps came out the same as with the plan's 0.004 at
each corner, and the logic bench's cold starts all pass on the new parameter files. The
parameter files of these runs are kept as tests/cases/params/tt.txt, ss_hot.txt and
ff_cold.txt; their corrector comments still name the 300 MHz step of those runs.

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

With the dca in front of the line the transistor loop was first stepped at T/50, as the loop
deck is. At ff_cold that step does not resolve the dca's fast internal edges, so the period at
its output wandered by up to 10 ps from one cycle to the next on an exactly periodic input
(1657 to 1678 ps over 20 cycles, against 1666.6 to 1667.1 ps at T/200), and each wander landed
whole in that cycle's error. The CI run on the corrector read 6.66, 9.02 and 28.8 % at tt,
ss_hot and ff_cold. The agree deck now steps at T/200, and the model carries the front end's
duty at mid code (front_fall_shift, -23.3 ps at ff_cold, a 48.6 % line input), which the model
adds to the falling edge ahead of the dca's own code step. Design runs on that form read 6.37 %
at tt and 4.32 % at ff_cold (Runs outside CI, Model agreement with the corrector); ss_hot was
not run in that form.

To bring the CI run within its time the loop now runs in its own folder (loop/ in the run's
folder), started as soon as the opening decks are read, beside the closing ones, since it needs
only the line's tables for its band and start. It steps at T/100: at ff_cold that read 4.15 %
against 4.02 % at T/200 on the same tree, with starting errors of -43.39 and -43.88 ps, for
1234 against 1992 CPU s of loop (Runs outside CI, CI time).

## Planted fault

tests/faults/pump_ratio_slip.patch sizes the pump's mirror input XMN1 like the ipn diode, where
half of it was meant. The bench `model` on a patched copy of the tree at ff_cold read the pump
current over Iref as 1.35 (0.67 unpatched) and kt_max as 0.360 at 300 MHz on band 4, so the
kt_max row fails there. The other three rows still held (kt_min 0.117, lock_cycles 2168,
jitter_rms_ps 1.34).

## Run time

The bench reports the CPU time of its own ngspice runs as charac_cpu_s: 634, 633 and 573 s at
tt, ss_hot and ff_cold in the runs above. At tt it read 429 s before the duty decks were added
and 599 s with them alone, so they cost about 170 CPU s a corner. The dutydet deck took 57 CPU s
when run by hand. Two decks ran at a time then, so a corner took 5 to 6 minutes of wall time;
three now run at a time, longest first.
The four dcastep runs add 590 to 730 CPU s a corner, most of it in the two 32-period runs at
600 MHz. With them charac_cpu_s read 1735 s at tt (1076 s just before, with the 32-period
front deck), 1613 s at ss_hot and 1603 s at ff_cold, and a corner took 14 to 16 minutes of wall
time on a shared machine. The bench `agree` runs the same characterisation, so it carries the
same cost, and adds the loop run, about 1300 to 2000 CPU seconds at T/200 (twice what T/50
took) and 1234 at T/100 at ff_cold, beside the closing decks. The
model's own figures take well under a second.
