# Loop model

The model is an event-driven simulator of clock edges around the Verilated `dewtap_ctrl`. It
follows every receiver edge through div8, the duty-adjust stage, the clock gate and the five
line stages, and it feeds the edges out of stage 0 (ref), stage 1 (tap) and stage 4 (fb) to the
detector and pump, phsamp, harmdet and the duty detector. The logic is evaluated at every
rising and falling edge of clk, with its inputs as the analog side has them at that instant.
The code is in model/, one small file a block, and it builds with `make -C model` into
build/model/libdewtap_model.a, build/model/model_tests, build/model/logic_bench and
build/model/model_figures, which prints the figures below for one parameter file.

The loop follows the sampled-time model of Aguiar and Santos (Simulation and Modelling of
Digital Delay Locked Loops, section II). Per reference cycle the phase error obeys

    e[n+1] = (1 - KT) e[n],   KT = KVCDL * Icp / Cctrl

where KVCDL is the slope |dD/dvctrl| of the line delay D of stages 1 to 4. The model does not
use this equation. It is built from the edges, and its tests check that the edges give it back.

## Blocks and their equations

- Reference clock. Rising edges every T and falling edges at duty * T, each moved by white
  Gaussian jitter (input_jitter). T and the duty can change at set times, and the clock can stop
  low and restart at set times.
- div8 gives clk on every 8th rising edge, so it stops when the input stops. clkmon sets
  clk_lost clkmon_timeout after the last input edge and clears it at the next edge.
- The dca moves the falling edge by (code - 32) * dca_step * D, with D the present line delay.
  It takes the code at the rising edge, which is the value the logic left while the clock was
  low.
- gatesync retimes gate by two flops on the falling input edge, and the gating latch is open
  while the clock is low, so a pulse enters the line whole or not at all.
- Each stage delays an edge by D(band, v_eff) / 4 * (1 + b) plus its own noise, where D is
  interpolated linearly in the band's table and held at the table's ends, and b is the common
  bias noise. An edge advances through a stage at the rate 1 / d(t), so a vctrl step also moves
  the edges that are already inside the line.
- vcbias is one pole: v_eff follows vctrl with vcbias_tau.
- The detector is tri-state on ref and fb rising edges. pump_en is retimed by the next ref edge,
  and pump_en low or clk_lost disables it at once. Each comparison moves vctrl by
  (I_up * t_up - I_down * t_down) / Cctrl, with the shorter pulse lasting pfd_overlap, the
  longer one |e| + pfd_overlap, I_up = pump_current(vctrl) and I_down = I_up * (1 + pump_mismatch).
  A pulse that has no partner by its own next edge stays on, and the charge that it has moved
  is applied at that edge. The control-node noise is added once a comparison. preset pulls
  vctrl to vpre with preset_tau, and vctrl is clamped to vctrl_min and vctrl_max.
- phsamp takes the gate after gatesync, as the line does. In mode 0, after the gate opens, it
  arms on the first ref edge and races the first fb edge against the second ref edge. The
  verdict shows at the third ref edge and holds until the gate falls. No fb edge reads as late.
- In mode 1, early is set at a ref edge when fb has been high for more than window_half.
  late is set at an fb edge when ref has been high for more than window_half. A line that passes
  no edge clocks neither flag.
- harmdet is an SR latch set by ref and reset by the tap, averaged with harm_tau and compared
  with harm_threshold on the falling clk.
- vmon compares vctrl with vmon_low and vmon_high. Its hysteresis of vmon_hyst is placed outside
  the control window, so vhigh rises above vmon_high + vmon_hyst and falls below vmon_high, and
  vlow rises below vmon_low - vmon_hyst and falls above vmon_low. A flag that could only fall
  inside the window would stay up on a loop that locks within vmon_hyst of a threshold.
- The duty detector is two poles on the tap (duty_tau1, duty_tau2), compared with
  0.5 + duty_offset on the falling clk.

Every continuous state (vctrl under preset, v_eff, the harmdet average, the two detector poles)
is integrated exactly between events, because its input is piecewise constant or exponential.

### Pulses that a stage cannot pass

min_pulse_ratio is measured as the shortest pulse at ref that still reaches fb, over D / 4. So
ref keeps every pulse, and a shorter one dies further on, because each starved node narrows
it (L2). When the edge that closes a pulse leaves stage 0 less than min_pulse_ratio * D / 4
after the edge that opened it, the opening edge is taken back from the stage it has reached,
and the closing edge ends at that same stage. At the measured ratios (about 1.5) the opening
edge has reached stage 2, so the tap still switches and fb is dead. Every edge enters the line
as the clock and the trim code make it.

A dead fb with a live ref is what the detectors see on transistors: the pfd holds up on, so
vctrl runs to the top of the window and vmon flags it, and the ref-to-tap latch of harmdet no
longer reads a quarter period. The logic bench covers it in `*_line_dies_while_locked` and
`*_step_300_to_*`. An earlier cut of the model dropped the pulse where it entered the line,
so ref died too and no detector could see the dead line.

### Stage 0 on the bias

Stage 0 is starved by the same bias, so an update also moves the next ref edge. The update of
comparison n reaches edge n+1 in stages 1 to 4 but only edge n+2 in stage 0, which gives

    e[n+1] = e[n] - 3/4 KT e[n] - 1/4 KT e[n-1]

The two terms add up to KT, so a small KT settles much as in the sampled-time model, but the
recursion is stable up to KT = 4 rather than 2. The tests that check the
sampled-time model against its closed forms hold stage 0 at its delay at vpre
(`Params::stage0_tracks = false`). Every other run, the figures and the logic bench included,
keeps stage 0 on the bias.

## Parameters

The parameter file is read by `model::load_params`. Each line is a key and its values in SI
units, and `#` starts a comment. An unknown or missing key, a malformed number, a table with
fewer than 5 points, one that does not span 0.35 to 0.80 V or one that is not increasing in
vctrl is an error that names the key.

| key | meaning | source |
|---|---|---|
| corner | corner or crossing name | bench |
| vdd | supply | corner |
| band_delay b v d ... | D of stages 1 to 4 against vctrl, bands 0 to 7 | line deck of the model bench, isolated rising edges |
| pump_current v i ... | pump up current against vctrl | cp on the line's bias, DC |
| pump_mismatch | (I_down - I_up) / I_up at mid window | cp on the line's bias, DC |
| pfd_overlap | shortest up and dn pulse | pfd at zero phase error |
| cctrl | control capacitance | the netlist's Cctrl |
| vcbias_tau | pole of the starving current after a small vctrl step | vcbias step response |
| min_pulse_ratio | shortest pulse a stage passes, over D / 4 | shortest pulse at ref that reaches fb |
| vpre, preset_tau | preset level and time constant | bias and cp benches |
| vctrl_min, vctrl_max | levels where the pump saturates | cp on the line's bias, DC |
| window_half | phsamp window half-width | phsamp bench (CI run) |
| vmon_low, vmon_high, vmon_hyst | vmon thresholds | plan (vmon not built) |
| harm_threshold, harm_tau | harmdet threshold (share of T) and average | plan, harmdet's RC |
| clkmon_timeout | clkmon timeout | clkmon bench (CI run) |
| dca_step | duty change per code, share of D | plan (dca not built) |
| duty_tau1, duty_tau2, duty_offset | duty detector poles and offset | plan (dutydet and sacmp not built) |
| input_jitter | rms jitter of each input edge | plan's receiver budget |
| noise_stage W K | each stage's delay noise, s^2/Hz | .noise and impulse sensitivity of a stage |
| noise_bias W K | common fractional delay noise, 1/Hz | .noise of bias and vcbias |
| noise_vctrl W K | noise injected at vctrl each comparison, V^2/Hz | .noise of cp, Cctrl and the preset switch |

Each density is one-sided, S(f) = W + K/f, and describes a sequence with one sample a
reference edge. In a noisy run a sample has the variance W * fref / 2 from the white part, and
the flicker part comes from one-pole sources spaced every half decade from fref / 2 down to
fref / 1e7, each carrying K ln(sqrt 10).

The model bench writes tests/cases/params/tt.txt, ss_hot.txt and ff_cold.txt from the block
benches. Until those exist, tests/cases/params/plan.txt stands in. It is hand-written from the
plan and the schematic figures and is not measured. Its band tables follow
D = 0.374 ns + 23.3 fC (1 + 0.35 b) / Iref, fitted to the line rows at tt, and its noise
densities are sized to the plan's jitter budget. Its min_pulse_ratio of 1.7 makes a 40 % input
die at the lock point, as the linecont rows show. A design run kept a 50 % clock on band 2
switching down to about 0.42 V, which this one ratio cannot also match, because the real line
narrows a pulse from stage to stage.

## Figures

`model.h` holds what the model bench calls.

| function | result |
|---|---|
| kt_range | KT = \|dD/dv\| * Icp / Cctrl at every band and every lock point of 300 to 600 MHz (10 MHz steps) inside 0.35 to 0.80 V, with the band and frequency of each end |
| lock_cycles | reference cycles from reset release to locked, worst over 300, 450 and 600 MHz and 40, 50 and 60 % duty, with the Verilated logic and noise (a case that does not lock gives the run limit of 8000 and all_locked false) |
| jitter | added random jitter at the tap from 10 kHz to fref / 2 at the lock point of the kept band |
| step_response | phase error per reference cycle from a vctrl offset, pump on at t = 0, no logic and no noise |
| agreement_pct | max over n of \|a[n]/a[0] - b[n]/b[0]\| * 100 |

The phase error is fb minus the nearest ref edge. A lagging fb is paired with the ref edge
before it, and an early fb with the ref edge that follows.

### Jitter transfers

jitter() is an estimate from the benches' .noise and impulse sensitivities carried through the
sampled-time transfers. It is not taken from a noisy transient. With z the advance by one
reference cycle and delta the deviation of D from T, edge n sees delta[n] in stages 1 to 4 and
delta[n-1] in stage 0:

    e[n]       = (j + s0)[n] - (j + s0)[n+1] + (s1 + s2 + s3 + s4)[n]
                 + 3/4 delta[n] + 1/4 delta[n-1] + T (5/4 b[n] - 1/4 b[n+1])
    delta[n+1] = delta[n] - KT e[n] + KVCDL v[n]
    tap[n]     = j[n] + s0[n] + s1[n] + (delta[n] + delta[n-1]) / 4 + T b[n] / 2

Here j is the input jitter, s0 to s4 the stages' own noise, b the common bias noise and v the
control-node noise. Solving for delta gives each source's transfer to the tap:

| source | transfer to the tap, with L = -KT / (z - 1 + KT (3/4 + 1/4 z^-1)) and P = (1 + z^-1) / 4 |
|---|---|
| stage 0 | 1 + P L (1 - z) |
| stage 1 | 1 + P L |
| stages 2 to 4, each | P L |
| bias | T / 2 + P L T (5/4 - z/4) |
| vctrl | P KVCDL / (z - 1 + KT (3/4 + 1/4 z^-1)) |
| input | 1 + P L (1 - z) |

The rms is the square root of the integral of |H|^2 S(f) over 10 kHz to fref / 2 for stages,
bias and vctrl. The tap follows the input jitter within a cycle, so that part is not added
jitter. It is reported as input_ps and left out of rms_ps.

## Tests

`make -C model test` runs build/model/model_tests, which prints one line a test and ends with
`N passed, N failed`. The closed-form tests run an ideal loop (linear table, flat pump current,
no pole, no overlap, no mismatch) whose KT is set exactly, at 500 MHz.

| test | check |
|---|---|
| vctrl_noise_closed_form_kt_0.05, _0.50 | rms e within 3 % of KVCDL sigma_v / sqrt(KT (2 - KT)), 200,000 cycles |
| stage_noise_closed_form_kt_0.05, _0.50 | rms e within 3 % of sigma_s sqrt(8/(2 - KT) + 1 + (1 + KT)^2 + KT^3/(2 - KT)) |
| vctrl_noise_linear_x2.0, _x0.5 | rms e scales with the noise within 5 %, plan parameters at 600 MHz |
| jitter_estimate_against_noisy_run_600_mhz | jitter() within 5 % of the tap's rms in a noisy run, white sources only |
| no_ringing_kt_0.5, ringing_kt_1.5, no_decay_kt_2.0, divergence_kt_2.2, _2.5 | sign and size of e from cycle to cycle |
| stage0_on_bias_recursion | the two-term recursion above, KT = 0.5 |
| agreement_kt_against_3kt, _kt_over_3, _plan_cctrl_over_3 | agreement_pct over 20 % (R11) |
| fb_lagging_raises_vctrl, pump_up_dominates | sign of the pump |
| short_pulse_dropped, long_pulse_passes | the pulse rule |
| params_* | each bad file fails and names its key |

In the ringing and divergence tests the start error is 0.5 to 2 ps. A lagging fb updates vctrl
after the next edge has entered stage 1, so a share e / D of that update misses the edge, and a
small error keeps this below 0.2 %.

## Logic bench

build/model/logic_bench closes the logic's loops around the model at each corner's parameters
and prints `case NAME: pass` or `case NAME: FAIL: why`, then `failures = N`. It exits 0 when it
ran to the end and 2 when a parameter file cannot be read. When a corner's file is missing it
reads plan.txt and says so. Every case has its own fixed seed and a limit in reference cycles.

A cold start passes when locked rises within 4,000 reference cycles of reset release, the line
delays T within 10 %, the mean tap duty after the final trim is within 50 +- 2.5 % and cal_fail
stays low. The cases at 200 and 700 MHz must end in cal_fail without locking. They fail
because the line reaches both frequencies (on band 7 and on one of bands 0 to 3), and the logic
has no frequency reference. 100 and 1,500 MHz lie beyond the line's reach at every corner.

A step from 300 MHz to 600 or 520 MHz must drop locked within 8 clk cycles and relock at D = T.
The pinning case (M2) steps a 600 MHz lock to the first frequency, in 10 MHz steps, at which
the kept band's delay at vmon_high exceeds T by more than the static lag of the pump
(pump_mismatch * pfd_overlap) and by less than window_half. The loop then sits at the rail
inside the phase window, and the case passes when vhigh reaches the logic and locked drops
within 40 clk cycles. A band whose delay at vmon_high exceeds T by less than the lag locks
inside the window instead (band 1 at ss_hot and 700 MHz settles at 0.797 V and D = 1.005 T).

## Results

`make -C model test` gave 29 passed and 0 failed. `build/model/logic_bench` read
tests/cases/params/tt.txt, ss_hot.txt and ff_cold.txt, which the model bench generated from the
schematic block benches, and gave 8 failures in 114 cases:

- `*_out_of_range_200_mhz` and `*_out_of_range_700_mhz` lock at every corner (band 7 at 200 MHz,
  and band 1, 0 and 3 at 700 MHz at tt, ss_hot and ff_cold).
- `ff_cold_step_300_to_600_mhz` and `ff_cold_step_300_to_520_mhz` drop locked 10.5 and 10.6 clk
  cycles after the step.

At ff_cold the search keeps band 7 at 300 MHz, and its delay at the top of the window (2.29 ns)
is 1.37 T at 600 MHz and 1.19 T at 520 MHz. The step leaves the line at 2 T (1.73 T at
520 MHz), where its pulses die before fb, so the pump holds up and vctrl runs from 0.547 V to
the pump's rail (1.04 V) within 12 reference cycles. D falls below 1.5 T 7 reference cycles
(11.7 ns) after the step. harmdet's average starts at 0.245 and would need 13.6 ns at a latch
duty of 0.5 to pass 3/8, and it peaks at 0.344, the stage-1 delay over T at the rail.
harm_high therefore never rises, and only vhigh (with late at 520 MHz) is left. vhigh is first
sampled 1.5 clk cycles after the step and passes the two-flop synchroniser, and the loss needs
8 flagged cycles, so locked falls after 10.5 cycles. The window and vmon path cannot meet 8 clk
cycles, and the two cases stay listed misses.

At tt and ss_hot the kept band (band 7 and band 5) stays above 1.5 T at the rail, at 1.75 T and
1.79 T for 600 MHz and at 1.51 T and 1.55 T for 520 MHz, so harm_high rises and both steps
pass. Note that tt at 520 MHz clears the harmdet threshold by less than 1 %. The model holds D
at its 0.80 V value above the window, so the transistor line at the rail is faster still and
can only sit further below 1.5 T.

With tests/cases/params/plan.txt alone (a scratch folder whose tests/cases/params/ holds only
that file) the logic bench gave 12 failures in 114 cases. They are the 6 out-of-range cases
(band 7 and band 2) and the two steps at every corner, for the reason above, because plan.txt
gives band 7 a delay of 2.19 ns at 0.80 V. plan.txt is hand-written and not measured, and
`build/model/model_figures tests/cases/params/plan.txt` gave:

| figure | value |
|---|---|
| KT | 0.050 (band 0, 550 MHz) to 0.141 (band 4, 300 MHz) |
| lock time, worst of 9 cases | 2176 reference cycles (300 MHz), every case locked |
| added jitter, 300 MHz | 2.14 ps rms (stages 1.67, bias 0.96, vctrl 0.94), input 1.03 ps left out |
| added jitter, 450 MHz | 2.25 ps rms (stages 1.98, bias 0.77, vctrl 0.74), input 1.02 ps left out |
| added jitter, 600 MHz | 2.43 ps rms (stages 2.25, bias 0.66, vctrl 0.65), input 1.01 ps left out |

An earlier cut of the model was run on a copy of plan.txt with min_pulse_ratio set to 0.9. An
override to a band that is slower than T at vpre then sent the loop to D = 2T. The pump is
enabled a clk cycle after the gate opens, so the first fb edge that the detector sees belongs
to the reference edge before the enabling one, and it reads as early. harm_high kept locked
low, and cal_fail came only from the logic's lock time-out after its restarts, about 12,000
reference cycles after the override, because no window or vmon flag stayed on one side.
