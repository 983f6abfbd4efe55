# Dewtap

Dewtap is a quarter-cycle charge-pump delay-locked loop for the strobe timing of a wide
stacked-DRAM PHY. It locks a four-stage current-starved delay line to one period of a 300 to
600 MHz input clock, so that the first stage's output lies exactly 90 degrees after the
reference edge, and drives that tap onto a 300 fF spine. It is built on IHP SG13G2 with the
1.2 V devices, rppd, cap_cmim and the kit's standard cells, for 1.14 to 1.26 V and -40 to 105 C.

The loop's distinguishing technique is a self-biased pump on a linearised line. `vcbias` makes
the starving current linear in the control voltage through an rppd resistor, and the pump
current is a fixed ratio of that same current, so the loop gain per reference cycle,
KT = alpha (T - Df) / (R Cctrl), depends only on the period and the passives, not on the band,
the lock point or the transistors' corner.

```
 ckp ─┐              trim[6:0]     gate ─> gatesync ─┐ (retimed on the falling edge)
      rx ─┬───────────> dca ─────────────────────── icg ─> stage0 ─┬─ ref ─> stage1 ─┬─> stage2 ─> stage3 ─> stage4 ─┬─ fb
 ckn ─┘   │                                                        │                 └─ tap ─ tapbuf ─> spine (300 fF)
          ├─> clkmon ─> clk_lost                                   ├─> pfd <────────────────────────────┤          │
          └─> div8 ─> clk_ctl                                      │    └─ up, dn ─> cp ─> vctrl on Cctrl (1 pF) │  dutydet ─> sacmp ─> duty_high
                                                                   ├─> phsamp <─────────────────────────┘
                                                                   │        └─> early, late
                                                                   └─> harmdet (with tap) ─> sacmp ─> harm_high
 bias (beta multiplier on rppd) ─> ifloor, vpre;  vcbias: vctrl ─> vcn, vcp (stages, dca), ipn, ipp (cp)
```

The logic `dewtap_ctrl` (rtl/, clocked by clk_ctl) starts and calibrates the loop: bias settle,
a binary band search with the race detector, a duty pre-trim on the kept band at vpre, lock, a
final duty trim, and loss-of-lock supervision with restart (Control logic). An event-driven C++
model of the loop runs around the Verilated logic. Its line, pump, bias and noise parameters
are measured from the transistor blocks at the corner, including the detector and pump's charge
balance, vmon's thresholds, the lock window, clkmon's timeout, the line's duty transfer and the
duty detector's poles and offset; only the dca's step per code is still the plan's (Loop model,
Block characterisation for the loop model). It gives the KT, lock
time and random-jitter rows, and its self-checking bench closes the logic's loops.

The pump and the detector are drawn (layout/, one KLayout script a block from the kit's PCells
and cells), each signed off in its own analog configuration (signoff/cp.toml, signoff/pfd.toml),
and every bench of the analog top simulates their extracted netlists. The logic goes through
the kit's stock OpenROAD flow to routing (flow/). The duty-cycle corrector sits between the
receiver and the line gate: `dca` moves the falling edge by a 7-bit code, a step being a fixed
share of T on every band, `dutydet` averages the spine and its complement, and a `sacmp`
decides each trim step on the falling edge of clk_ctl; a second `sacmp` reads the harmonic
monitor. signoff/pending lists every open item.

## Results

Figures marked extracted come from benches that simulate the Magic netlists of the drawn pump
and detector (capacitance only), with every other block as a transistor schematic with
estimated wire loads and junction areas. Figures marked schematic come from benches with no
drawn block in them. Figures marked model come from the event-driven loop model, whose
parameters the model bench measured from the transistor blocks at the same corner in the same
run. tt is 1.2 V and 27 C, ss_hot is ss, 1.14 V, 105 C with wcs passives, and ff_cold is ff,
1.26 V, -40 C with bcs passives.

All figures are from the CI run (`.ci/run`, empty HOME) on a clean clone of the commit
"Logic: range check removed, because it refused 300 MHz at ff 105 C 1.14 V; cold starts on the
ff_hot_low parameters; crossings of the loop, model and pump recorded". The note Figures of the
CI run, generated from that run's logs by `make figures`, gives every row of the specification
and of the project's own configuration at each corner.

| row | source | limit | tt | ss_hot | ff_cold | status |
|---|---|---|---|---|---|---|
| line_delay_min (ns) | schematic | at most 1.58 | 0.964 | 1.22 | 0.788 | met |
| line_delay_max (ns) | schematic | at least 3.50 | 6.2 | 6.67 | 5.73 | met |
| band_overlap (%) | schematic | at least 10 | 67.8 | 53.5 | 74.9 | met |
| quad_error (% of T) | schematic | at most 4 | 0.216 | 0.144 | 0.356 | met |
| quad_error_mismatch (% of T) | schematic | at most 4 | at most 0.846, 20 samples | | | met |
| lock_typical, 600 MHz | extracted | locked | 1 | | | met |
| lock_corners, 600 MHz | extracted | locked | 1 | 1 | 1 | met |
| lock_corners_300, 300 MHz | extracted | locked | 1 | 1 | 1 | met |
| static_phase_error, 600 MHz (ps) | extracted | at most 60 | 47.5 | 39.5 | 47.4 | met |
| static_phase_error_mismatch (ps) | extracted | at most 60 | | 11.0 to 53.1, all five samples lock | | met |
| static_phase_error_stretch (ps) | extracted | at most 25 | 47.5 | 39.5 | 47.4 | stretch, missed, in signoff/pending |
| power, 600 MHz (mW) | extracted | at most 2.5 | 2.282 | | | met |
| kt_min | model | at least 0.02 | 0.0342 | 0.0231 | 0.0607 | met |
| kt_max | model | at most 0.2 | 0.116 | 0.0761 | 0.168 | met |
| lock_time (reference cycles) | model | at most 4000 | 2176 | 2184 | 2176 | met |
| random_jitter (ps rms) | model, estimate | at most 5 | 1.27 | 1.79 | 1.37 | met |
| model_agreement (%) | model and extracted | at most 20 | 2.06 | 8.86 | 12.5 | met |
| logic_bench (failed cases) | model and RTL | 0 | 6 of 117 | | | open, in signoff/pending |
| logic_reset (unknown outputs) | RTL in Icarus | 0 | 0 | | | met |
| flow setup slack, slow and fast (ns) | routed logic, kit Liberty | at least 0 | 1.45 and 2.13 | | | met |
| flow hold slack, slow and fast (ns) | routed logic, kit Liberty | at least 0 | 0.334 and 0.0843 | | | met |
| flow_route (violations) | routed logic | 0 | 0 | | | met |
| duty rows | | | | | | not built, in signoff/pending |
| ripple_jitter_stretch | | | | | | not built, in signoff/pending |

The drawn blocks pass their own configurations: `signoff run signoff/pfd.toml` (drc, lvs,
pex, pfd_gain_extracted 101.5 to 102.2 %) and `signoff run signoff/cp.toml` (drc, lvs, pex,
cp_mismatch_extracted 2.27 % at ss_hot, and the planted missing contact caught by lvs). The
pfd is 2,321 um2 with 216 fF of wiring and the cp 4,402 um2 as drawn (design runs of the same
scripts, Runs outside CI).

The detector was redrawn so that its balance follows the rising edges alone: a clocked keeper
holds each stored node through the low phase, and the two halves are exact mirror images with
every track named by hand. Its balance moves by 5.1 ps at most over fb duty 30 to 70 % and
250 ps edges (extracted, ss_hot), where the first drawing moved by about 20 ps for 50 to 60 %,
and its shortest pulse is 356 ps at ss_hot against 590. The loop's static phase error fell from
62 to 74 ps to 36.7 to 48.7 ps in the CI run on that detector. What remains is mostly the
pump's net charge at zero error, which the model bench measures on the loop's own edges (-35,
-52 and -19 ps at tt, ss_hot and ff_cold, CI run on that detector), while the detector's own
balance is 1 to 2 ps.

On that detector one mismatch sample at ss_hot never settled: its receiver handed the line a
56.5 % clock, the line widened it to fb 65 to 82 %, and the error sawed over 130 ps (design
review P2). The receiver now sets its output from two matched rising edges, and the line's
band-0 capacitor is switched at its vss side, so fb stays within 36.6 to 58.7 % for 44 to 56 %
in under mismatch (schematic, CI run). Every one of CI's five loop samples locks, at 11.0 to 53.1 ps, and so
do the ten samples of two more seeds outside CI, at 10.4 to 71.3 ps (extracted pump and
detector); sample 20002 of the second seed is over 60 ps (Runs outside CI, Loop under mismatch, seeds 1 and 2, on the present
cells; signoff/pending l5_pump_mismatch). The rising edge still moves by 17 to 31 ps with input
duty against the 10 ps row, and 44 % in leaves 31.6 % at ff_cold; both stand in
signoff/pending. vmon's reference has one DC state, and the op bench finds the analog top's
operating point with ngspice's transient fallback off on bands 0, 3 and 6 at vctrl 0.35, 0.6
and 0.8 V, 9 of 9 at every corner (CI run) and at ss, -40 C, 1.14 V (Runs outside CI), by
dynamic gmin stepping (extracted pump and detector). The loop, agree and model benches feed the clock through 50 ohm of rppd,
as the rx and op benches do.

At the four crossings of the specification's ranges the loop locks at 600 and 300 MHz on a
band that can lock there, at 22.5 to 66.6 ps (extracted pump and detector, runs outside CI);
66.6 ps at ss, 105 C with bcs passives and
300 MHz is over 60 (signoff/pending crossing_loop_spe). The model there gives KT 0.0254 to
0.125 (model from the model bench at each crossing). It first refused 300 MHz at ff, 105 C, 1.14 V, through the logic's range check on band
4, which was then removed (Crossings, Loop, model and pump on the present cells).

Loop power by block at 600 MHz, locked, logic excluded (mW, extracted pump and detector, the
loop bench of the same CI run; the blocks sum to the total within 0.0001 %):

| block | tt | ss_hot | ff_cold |
|---|---|---|---|
| pfd | 0.474 | 0.420 | 0.531 |
| tapbuf with the 300 fF spine | 0.400 | 0.381 | 0.418 |
| rx | 0.365 | 0.299 | 0.447 |
| stages 0 to 5 | 0.317 | 0.285 | 0.360 |
| vcbias | 0.223 | 0.260 | 0.220 |
| phsamp | 0.112 | 0.097 | 0.136 |
| harmdet | 0.083 | 0.072 | 0.097 |
| cp | 0.073 | 0.077 | 0.077 |
| bias | 0.043 | 0.040 | 0.047 |
| clkmon, div8, monitor buffer | 0.095 | 0.079 | 0.115 |
| gatesync, icg | 0.057 | 0.050 | 0.066 |
| line input dummies | 0.027 | 0.022 | 0.041 |
| vmon | 0.012 | 0.010 | 0.015 |
| total | 2.282 | 2.091 | 2.570 |

The 2.282 mW at tt leaves 0.22 mW for the corrector under 2.5 mW, against the plan's 2.10 mW
before it. The receiver draws 0.107 mW more than the one before it, and the detector is over
its share (signoff/pending pfd_power and rx_duty_seed1).

The CI run took 48 minutes on 8 cores: 11 s for cp, 2772 s for the analog top (of
which 548 s of planted faults) and 41 s for pfd.

The loop starts from vctrl held at vpre (0.75 V) on band 1 at 600 MHz and band 5 at 300 MHz,
with a phase error, and is released by preset and pump_en. It counts as locked when the last
40 cycles lie within 100 ps, the mean of the last 20 is within 3 ps of the 20 before, and vctrl
is inside 0.35 to 0.80 V. At tt and 600 MHz that took 159 reference cycles in the CI run.
doc/plots/lock.png comes from a `make plots` run of the same deck before the pump and detector
were drawn (139 cycles, schematic), and was not remade. The static phase error is the mean of
the last 20 cycles.

The model's lock time covers the whole start-up from reset release (bias, band search, duty
pre-trim, lock and final trim) through the Verilated logic, worst over 300, 450 and 600 MHz and
40, 50 and 60 % input. Its random jitter is an estimate from .noise and impulse sensitivities
of the blocks, carried through the loop's transfers (Block characterisation for the loop
model), not from a noisy transient; vcbias's voltage noise, on its own flat path after the
control node, is the largest share. The dca and the duty detector are not built, so the model
carries the plan's values for them, and no transistor duty figure exists yet.

The logic bench's 6 misses are listed, not hidden: 200 and 700 MHz inputs lock at every
corner, because nothing on the die separates them from 300 and 600 MHz over the corners and
crossings (design review N2). A vmon flag drops locked after 4 clk_ctl cycles, which brings the
steps onto band 7 at ff_cold within 8 cycles. The crossings are in the note Crossings.

## Set-up and use

Two commands do all the set-up on a fresh machine. The first runs the main job, the whole
transistor loop locking at tt and 600 MHz. The second runs the tests: it builds the C++
measurements, the model and the Verilated logic from source, runs their unit tests, draws the
pump and the detector, then runs `signoff run` on every configuration in signoff/ (the analog
top, cp and pfd), followed by the list of open items.

    bash scripts/setup.sh && make loop
    bash scripts/setup.sh && make test

The main job took about 10 minutes on a fresh clone with nothing else running (Runs
outside CI, Main job on a fresh clone, after the range check was removed). It
prints the loop's figures, locked, spe_ps, power_mw, power by block and lock_cycles among them,
and exits non-zero when the run misses a row at that corner.

`make bench BENCH=line CORNER=ss_hot` runs one bench at one corner while designing, `make unit`
runs the unit tests alone, and `bash scripts/setup.sh --plots && make plots` remakes the plots in
doc/plots. Runs outside CI (the crossings, the loop's tail) are recorded with their commands in the notes Runs outside
CI and Crossings.

The project needs `signoff`, the sign-off command installed on these machines with ngspice and
the kit. Only its last line, SIGNOFF PASS, is a sign-off. Until every row is met it ends in
SIGNOFF OPEN, which means that everything that failed stands in signoff/pending.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one cell a file; line.spice and dewtap.spice are the levels above, included by the decks |
| benches/ | ngspice decks, one a bench; benches/model/ holds the model bench's deck templates; crossings.toml adds the crossing corners for runs outside CI; loop_behavioural.sp is the loop with ideal stand-ins |
| layout/ | KLayout scripts of the drawn pump and detector, and the PNG writer for their plots; `make layout` writes the GDS to build/layout |
| flow/ | dewtap_ctrl through the kit's stock OpenROAD flow to routing, and its timing at the kit's slow and fast corners |
| rtl/ | dewtap_ctrl, the control logic |
| tb/ | the logic's self-checking bench (around the model) and its Icarus reset test |
| meas/ | C++ ngspice raw reader and edge, duty and phase measurements, with their tests |
| model/ | the event-driven loop model around the Verilated logic, its tests, and in model/bench/ the model and agree command bench |
| signoff/ | dewtap.toml (the analog top), cp.toml and pfd.toml (the drawn blocks, kind analog), the limits, one part a block group, and pending |
| tests/ | cases/ (the model's measured parameter files, meas inputs), faults/ (planted faults as patches) |
| doc/ | datasheet, figures of the CI run (generated), block interfaces, logic, model, characterisation, design review, design failures, crossings, runs outside CI, plots |
| scripts/ | set-up, and the writer of Figures of the CI run from one sign-off run's logs (`make figures RUN=... LABEL=...`) |
