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
- The dca moves the falling edge by (code - 64) * dca_step * D, with D the present line delay.
  It takes the code at the rising edge, which is the value the logic left while the clock was
  low.
- gatesync retimes gate by two flops on the falling input edge, and the gating latch is open
  while the clock is low, so a pulse enters the line whole or not at all.
- Each stage delays an edge by D(band, v_eff + u) / 4 plus its own noise, and stages 1 to 4
  add the measured duty transfer (below). D is interpolated linearly in the band's table and
  held at the table's ends, and u is the voltage noise on the line's control after the node
  (vcbias and the bias reference it follows), drawn once a reference cycle. An edge advances through a stage at the rate 1 / d(t), so a vctrl
  step also moves the edges that are already inside the line.
- vcbias is one pole: v_eff follows vctrl with vcbias_tau.
- The detector is tri-state on ref and fb rising edges. pump_en is retimed by the next ref edge,
  and pump_en low or clk_lost disables it at once. Each comparison moves vctrl by
  (I_up * t_up - I_down * t_down) / Cctrl, with the shorter pulse lasting pfd_overlap, the
  longer one |e| + pfd_overlap, I_up = pump_current(vctrl) and I_down = I_up * (1 + pump_mismatch).
  The detector's offset then widens one side of every completed comparison by |pfd_offset|
  (down for a positive offset, up for a negative one), so the net width is e - pfd_offset and
  the loop settles with fb pfd_offset + pump_mismatch * pfd_overlap late.
  A pulse that has no partner by its own next edge stays on, and the charge that it has moved
  is applied at that edge, with no offset. The pump's current noise is added to vctrl once a
  comparison. preset pulls vctrl to vpre with preset_tau, and vctrl is clamped to vctrl_min and
  vctrl_max.
- phsamp takes the gate after gatesync, as the line does. In mode 0, after the gate opens, it
  arms on the first ref edge and races the first fb edge against the second ref edge. The
  verdict shows at the third ref edge and holds until the gate falls. No fb edge reads as late.
- In mode 1, early is set at a ref edge when fb has been high for more than window_early.
  late is set at an fb edge when ref has been high for more than window_late. A line that passes
  no edge clocks neither flag.
- harmdet is an SR latch set by ref and reset by the tap, averaged with harm_tau and compared
  with harm_threshold on the falling clk.
- vmon compares vctrl with its four measured thresholds: vhigh rises above vmon_high_set and
  falls below vmon_high_clear, and vlow rises below vmon_low_set and falls above vmon_low_clear.
- The duty detector is two poles (duty_tau1, duty_tau2) on the tap, which carries the spine's
  duty, compared with 0.5 + duty_offset on the falling clk.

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

### Duty transfer of the line

A starved line does not keep duty. Under a running clock at the 600 MHz lock point on band 1 at
tt, a 50 % input leaves fb at 44.8 % and a 44 % input leaves it at 34.7 %, and the rising edge
arrives 31 ps early when the input is at 56 %. The model takes both effects from the model
bench's duty runs (see Block characterisation for the loop model) and applies them to the tap
and to fb. ref keeps its edges as they enter the line.

Each edge carries the input duty delta of the pulse that it belongs to, measured at the line's
input after the dca, and each stage's output gets an extra delay on top of D / 4. With T the
present period, the tap's edges and fb's edges are moved by

    tap rise   s_tap(delta)
    tap fall   s_tap(delta) + (d_spine(delta) - delta) T
    fb rise    s_fb(delta)
    fb fall    s_fb(delta) + (d_fb(delta) - delta) T

where d_spine and d_fb are the measured output duties and s_tap and s_fb the measured shifts
of the rising edge from ref, taken as zero at 50 % input. The tap's part is added in stage 1
and fb's remainder is spread evenly over stages 2 to 4, so no stage takes a large negative
delay. A falling edge that would overtake its rising edge leaves the stage with it, which
gives a pulse of zero width.

The duty detector hangs on the spine behind tapbuf, so the tap carries the spine's duty
(d_spine, measured at the spine on 300 fF). The tap's own duty is printed by the bench but not
used. harmdet reads only the tap's rising edges, which carry s_tap.

The curves are measured at two points for each of 600 MHz (band 1) and 300 MHz (band 5): at
vpre and at the vctrl where the band delays T. Between them the model interpolates linearly in
D / T, because the share of a pulse that the starved edges eat depends on how many stage delays
it lasts, and this also covers the band that the search keeps, which is often not the one the
curves were measured on. Between the two frequencies it interpolates linearly in the period.
Outside 300 to 600 MHz, outside the two points and outside the measured input duties (about
40 to 60 %) the nearest value is held. The curves take their input duty after the line gate,
while the model's delta is the clock's after the dca, so the gate's own shift (about -0.5
points) and any shift of the dca at its middle code are not modelled. The trim takes them out
with the rest on transistors. Pulses that die before fb are still dropped by the pulse rule
above, which is measured separately.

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
vctrl is an error that names the key. Each of the four duty points needs its line_point and its
four curves. A duty curve needs at least 3 pairs, increasing input duty spanning 45 to 55 %,
output duties between 0 and 1, and shifts within 1 ns that are zero at 50 % input.

| key | meaning | source |
|---|---|---|
| corner | corner or crossing name | bench |
| vdd | supply | corner |
| band_delay b v d ... | D of stages 1 to 4 against vctrl, bands 0 to 7 | line deck of the model bench, isolated rising edges |
| pump_current v i ... | pump up current against vctrl | cp on the line's bias, DC |
| pump_mismatch | (I_down - I_up) / I_up at mid window | cp on the line's bias, DC |
| pfd_overlap | shortest up and dn pulse | pfd at zero phase error |
| pfd_offset | fb lag at which a comparison nets no width in the model, so that with the pump's mismatch lag it moves no charge where the transistors move none | pfd and cp on the line's own edges at the 600 MHz lock point |
| cctrl | control capacitance | the netlist's Cctrl |
| vcbias_tau | pole of the starving current after a small vctrl step | vcbias step response |
| min_pulse_ratio | shortest pulse a stage passes, over D / 4 | shortest pulse at ref that reaches fb |
| vpre, preset_tau | preset level and time constant | bias and cp benches |
| vctrl_min, vctrl_max | levels where the pump saturates | cp on the line's bias, DC |
| window_early, window_late | fb lead and lag at which phsamp's window flags rise | phsamp in mode 1 |
| vmon_high_set, vmon_high_clear, vmon_low_set, vmon_low_clear | vctrl at which each flag rises and falls | vmon on a 20 mV/us ramp |
| harm_threshold, harm_tau | harmdet threshold (share of T) and average | plan, harmdet's RC |
| clkmon_timeout | last edge to clk_lost with the clock stopped low | clkmon |
| line_point F L b v | band and vctrl of a duty point, F 600 or 300, L vpre or lock | duty deck of the model bench |
| line_spine_duty F L x y ... | spine duty against the input duty at the line | duty deck, crossings at vdd/2 |
| line_fb_duty F L x y ... | fb duty against the input duty | duty deck |
| line_tap_shift F L x s ..., line_fb_shift F L x s ... | rising edge from ref to the tap and to fb, less its value at 50 % input, s | duty deck |
| dca_step | duty change per code, share of D | dcastep deck of the model bench, codes 48 and 80 on band 1 at the 600 MHz lock point |
| duty_tau1, duty_tau2 | duty detector poles | dutydet's AC response at 2 MHz |
| duty_offset | threshold of the detector and comparator above 0.5, share of T | sacmp's offset over 2 vdd, less dutydet's mean-voltage error |
| input_jitter | rms jitter of each input edge | plan's receiver budget |
| noise_stage W K | each stage's delay noise, s^2/Hz | .noise and impulse sensitivity of a stage |
| noise_pump W K | step of vctrl from the pump's current noise each comparison, V^2/Hz | .noise of cp with the preset switch, over Cctrl |
| noise_vcbias W K | voltage noise on the line's control after the node, referred to vctrl, V^2/Hz | .noise of vcbias's devices at vcn and vcp |
| noise_reference W K | the same for the bias reference that vcbias follows | .noise of the bias block's devices at vcn and vcp |

Each density is one-sided, S(f) = W + K/f, and describes a sequence with one sample a
reference edge. In a noisy run a sample has the variance W * fref / 2 from the white part, and
the flicker part comes from one-pole sources spaced every half decade from fref / 2 down to
fref / 1e7, each carrying K ln(sqrt 10).

The model bench writes tests/cases/params/tt.txt, ss_hot.txt and ff_cold.txt from the block
benches. Until those exist, tests/cases/params/plan.txt stands in. It is hand-written from the
plan and the schematic figures and is not measured. Its line keeps duty and rising-edge delay
at every point. Its band tables follow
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
sampled-time transfers. It is not taken from a noisy transient. Each .noise source takes its
own path, as in section II of the sampled-time paper: the stages' own noise enters the edges,
the pump's current noise q steps the control node and is integrated there, and the voltage
noise u of vcbias and of the reference it follows is added on the line's control after the
node. The last is not integrated, so it reaches the output with the flat transfer KVCDL of
the paper's equation (6), less the loop's slow correction. With z the advance by one reference
cycle and delta the deviation of D from T, edge n sees delta[n] in stages 1 to 4 and
delta[n-1] in stage 0:

    e[n]       = (j + s0)[n] - (j + s0)[n+1] + (s1 + s2 + s3 + s4)[n]
                 + 3/4 delta[n] + 1/4 delta[n-1] + KVCDL (5/4 u[n] - 1/4 u[n+1])
    delta[n+1] = delta[n] - KT e[n] + KVCDL q[n]
    tap[n]     = j[n] + s0[n] + s1[n] + (delta[n] + delta[n-1]) / 4 + KVCDL u[n] / 2

Here j is the input jitter and s0 to s4 the stages' own noise. Solving for delta gives each
source's transfer to the tap:

| source | transfer to the tap, with L = -KT / (z - 1 + KT (3/4 + 1/4 z^-1)) and P = (1 + z^-1) / 4 |
|---|---|
| stage 0 | 1 + P L (1 - z) |
| stage 1 | 1 + P L |
| stages 2 to 4, each | P L |
| vcbias, bias reference (u) | KVCDL (1/2 + P L (5/4 - z/4)) |
| pump (q) | P KVCDL / (z - 1 + KT (3/4 + 1/4 z^-1)) |
| input | 1 + P L (1 - z) |

The rms is the square root of the integral of |H|^2 S(f) over 10 kHz to fref / 2 for the
stages, the pump, vcbias and the reference, and each is also reported alone. The tap follows
the input jitter within a cycle, so that part is not added jitter. It is reported as input_ps
and left out of rms_ps.

For white noise and a small KT the two control paths differ as the sampled-time model says.
Current noise on Cctrl gives KVCDL sigma_q / sqrt(KT (2 - KT)) at fb, 3.2 KVCDL sigma_q at KT =
0.05, and grows as the loop slows. Voltage noise after the node gives KVCDL sigma_u sqrt(5/8)
at fb for KT near zero (the edge spends 3/4 of its flight in one sample and 1/4 in the next),
and the loop's correction adds only a factor near sqrt(2 / (2 - KT)).

## Tests

`make -C model test` runs build/model/model_tests, which prints one line a test and ends with
`N passed, N failed`. The closed-form tests run an ideal loop (linear table, flat pump current,
no pole, no overlap, no mismatch) whose KT is set exactly, at 500 MHz.

| test | check |
|---|---|
| pump_noise_closed_form_kt_0.05, _0.50 | rms e within 3 % of KVCDL sigma_q / sqrt(KT (2 - KT)), 200,000 cycles |
| stage_noise_closed_form_kt_0.05, _0.50 | rms e within 3 % of sigma_s sqrt(8/(2 - KT) + 1 + (1 + KT)^2 + KT^3/(2 - KT)) |
| control_noise_closed_form_kt_0.05, _0.50 | rms e within 3 % of KVCDL sigma_u times the rms of the impulse response of (3/4 + z/4) (z - 1) / (z - 1 + KT) |
| control_noise_flat_kt_0.05_against_0.50 | with control voltage noise the rms e at KT 0.05 is within 15 % of that at KT 0.5 (flat), while with pump current noise of the same size it is over 2.5 times larger (P14) |
| control_noise_estimate_against_noisy_run_600_mhz | jitter()'s vcbias and reference parts within 5 % of the tap's rms in a noisy run, plan parameters, white sources only |
| pump_noise_linear_x2.0, _x0.5 | rms e scales with the noise within 5 %, plan parameters at 600 MHz |
| jitter_estimate_against_noisy_run_600_mhz | jitter() within 5 % of the tap's rms in a noisy run, white sources only |
| pfd_offset_sets_lock_error_40_ps, _-60_ps | an ideal loop at KT 0.2 with the offset ends within 0.5 ps of it |
| no_ringing_kt_0.5, ringing_kt_1.5, no_decay_kt_2.0, divergence_kt_2.2, _2.5 | sign and size of e from cycle to cycle |
| stage0_on_bias_recursion | the two-term recursion above, KT = 0.5 |
| agreement_kt_against_3kt, _kt_over_3, _plan_cctrl_over_3 | agreement_pct over 20 % (R11) |
| fb_lagging_raises_vctrl, pump_up_dominates | sign of the pump |
| short_pulse_dropped, long_pulse_passes | the pulse rule |
| duty_transfer_applied_50_pct, _56_pct | with a known transfer at every point and the pump off at D = T, the tap's duty is the curve's spine duty within 0.1 % and fb lags ref by the curve's fb shift within 0.1 ps |
| params_* | each bad file fails and names its key, a missing or garbled duty curve among them |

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
the kept band's delay at vmon_high_set exceeds T by more than the static lag of the detector
and pump (pfd_offset + pump_mismatch * pfd_overlap) and by less than window_late. The loop then
sits at the rail inside the phase window, and the case passes when vhigh reaches the logic and
locked drops within 40 clk cycles. A band whose delay at vmon_high_set exceeds T by less than the lag locks
inside the window instead (band 1 at ss_hot and 700 MHz settles at 0.797 V and D = 1.005 T).

## Results

`make -C model test` gave 41 passed and 0 failed. `build/model/logic_bench` read
tests/cases/params/tt.txt, ss_hot.txt, ff_cold.txt and ff_hot_low.txt, which the model bench
generated at 01:16 to 01:35 UTC on 2026-12-24 (00:49 UTC for ff_hot_low), with the measured
duty transfer, dutydet and sacmp in and the 7-bit trim, and gave 6 failures in 117 cases and
no failed cold start. The six are `*_out_of_range_200_mhz` and `*_out_of_range_700_mhz` at
every corner, which lock (band 7 at 200 MHz, and band 1, 0 and 3 at 700 MHz at tt, ss_hot and
ff_cold), because the line reaches both frequencies and the logic has no frequency reference.
Every cold start at 40, 50 and 60 % input ends with the tap's (the spine's) mean duty within
50 +- 2.5 % after the final trim, on a line that now turns a 50 % input into 46 to 47 % at the
spine at the 600 MHz lock point.

The results below are from earlier cuts of the model and were not repeated.

With tests/cases/params/plan.txt alone (a scratch folder whose tests/cases/params/ holds only
that file) the logic bench gave 12 failures in 114 cases. They are the 6 out-of-range cases
(band 7 and band 2) and the two steps at every corner, for the reason above, because plan.txt
gives band 7 a delay of 2.19 ns at 0.80 V. plan.txt is hand-written and not measured, and
`build/model/model_figures tests/cases/params/plan.txt` gave:

| figure | value |
|---|---|
| KT | 0.050 (band 0, 550 MHz) to 0.141 (band 4, 300 MHz) |
| lock time, worst of 9 cases | 2176 reference cycles (300 MHz), every case locked |
| added jitter, 300 MHz | 2.05 ps rms (stages 1.67, pump 0.94, vcbias 0.50, reference 0.50), input 1.03 ps left out |
| added jitter, 450 MHz | 2.16 ps rms (stages 1.98, pump 0.74, vcbias 0.32, reference 0.32), input 1.02 ps left out |
| added jitter, 600 MHz | 2.36 ps rms (stages 2.25, pump 0.65, vcbias 0.23, reference 0.23), input 1.01 ps left out |

An earlier cut of the model was run on a copy of plan.txt with min_pulse_ratio set to 0.9. An
override to a band that is slower than T at vpre then sent the loop to D = 2T. The pump is
enabled a clk cycle after the gate opens, so the first fb edge that the detector sees belongs
to the reference edge before the enabling one, and it reads as early. harm_high kept locked
low, and cal_fail came only from the logic's lock time-out after its restarts, about 12,000
reference cycles after the override, because no window or vmon flag stayed on one side.
