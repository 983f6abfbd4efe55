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

All figures are from the CI run (`.ci/run`, empty HOME) on a clean clone of commit 09ffd45
("Failure note: the dca's second pass, not adopted"), read from the run's logs as each bench
finished. The note Figures of the CI run was not regenerated from this run and still gives the
run before the corrector (commit 11a0f89); `make figures` remakes it from a finished run.

| row | source | limit | tt | ss_hot | ff_cold | status |
|---|---|---|---|---|---|---|
| line_delay_min (ns) | schematic | at most 1.58 | 0.964 | 1.22 | 0.788 | met |
| line_delay_max (ns) | schematic | at least 3.50 | 6.2 | 6.67 | 5.73 | met |
| band_overlap (%) | schematic | at least 10 | 67.8 | 53.5 | 74.9 | met |
| quad_error (% of T) | schematic | at most 4 | 0.217 | 0.144 | 0.356 | met |
| quad_error_mismatch (% of T) | schematic | at most 4 | 0.061 to 0.846, 20 samples | | | met |
| duty_min (%) | schematic | at least 47.5 | 49.76 | 48.14 | 49.27 | met |
| duty_max (%) | schematic | at most 52.5 | 50.27 | 49.95 | 50.63 | met |
| duty_min_mismatch, duty_max_mismatch (%) | schematic | 47.5 to 52.5 | 0 to 100 over the measured samples | | | missed, in signoff/pending |
| lock_typical, 600 MHz | extracted | locked | 1 | | | met |
| lock_corners, 600 MHz | extracted | locked | 1 | 1 | 1 | met |
| lock_corners_300, 300 MHz | extracted | locked | 1 | 1 | 1 | met |
| static_phase_error, 600 MHz (ps) | extracted | at most 60 | 53.9 | 41.5 | 57.5 | met |
| static_phase_error_mismatch (ps) | extracted | at most 60 | | 15.9 to 64.9, five samples, all lock | | missed, in signoff/pending |
| static_phase_error_stretch (ps) | extracted | at most 25 | 53.9 | 41.5 | 57.5 | stretch, missed |
| power, 600 MHz (mW) | extracted | at most 2.5 | 2.432 | | | met |
| kt_min | model | at least 0.02 | 0.0342 | 0.0231 | 0.0607 | met |
| kt_max | model | at most 0.2 | 0.116 | 0.0761 | 0.168 | met |
| lock_time (reference cycles) | model | at most 4000 | 2328 | 2336 | 2328 | met |
| random_jitter (ps rms) | model, estimate | at most 5 | 1.27 | 1.79 | 1.37 | met |
| model_agreement (%) | model and extracted | at most 20 | 6.66 | 9.02 | 28.8 | missed at ff_cold, in signoff/pending |
| logic_bench (failed cases) | model and RTL | 0 | 6 of 117 | | | out of reach, in signoff/pending |
| ripple_jitter_stretch | | | | | | not built, in signoff/pending |

The corrector trims the spine to 50 % within the duty rows at every corner on the nominal draw
(dcc bench: the receiver, the dca, the line up to the tap, the tap buffer on its spine, and the
duty detector and comparator deciding each of seven binary steps at the lock point). Under
mismatch at tt the duty rows miss: some samples' runs found no operating point, and some
trims ended far from 50 % (signoff/pending duty_min_mismatch, duty_max_mismatch). The dca's
arming and output latches have no DC state of their own, which is the suspected cause and the
next piece of work. The dca's own rows miss their range at vpre at tt and ff_cold, its step at
300 MHz at ss_hot, and its rising-edge spread and one carry at ff_cold (signoff/pending, with
two design passes in Design failures, Duty corrector).

Loop power with the corrector in is 2.432 mW at tt, under the 2.5 mW row but over the plan's
2.30, because the detector (0.47 mW against about 0.2 planned) and the receiver were not cut
(signoff/pending pfd_power). The dca draws 0.124 mW, the duty detector 0.0098 mW and the two
comparators 0.0136 mW together at tt (loop bench, power by block in Figures of the CI run).

The operating point of the analog top converges in 9 of 9 cases at every corner on the nominal
draw, but one of three mismatch draws loses cases with the corrector in (signoff/pending
op_converged_mismatch), and the model's agreement with the transistor loop reads 28.8 % at
ff_cold against 20 (signoff/pending model_agreement).

The static phase error rose by 2 to 10 ps with the corrector in, and it still rests on the
pump's net charge at zero error (signoff/pending pump_offset); that is the next piece of work
after the corrector. The loop starts from vctrl held at vpre (0.75 V) on band 1 at 600 MHz and
band 5 at 300 MHz, with a phase error, and is released by preset and pump_en, with the trim at
mid code. It counts as locked when the last 40 cycles lie within 100 ps, the mean of the last
20 is within 3 ps of the 20 before, and vctrl is inside 0.35 to 0.80 V. The deck stops with an
error when its operating point fails. doc/plots/lock.png comes from a `make plots` run of the
same deck before the pump and detector were drawn (schematic), and was not remade.

The model's line carries the transistor line's measured duty transfer and rising-edge shift at
vpre and at the lock point, at 600 and 300 MHz, and its duty detector the measured poles and
mean-voltage error, so the logic bench's cold starts decide every trim step on the distorted
line. The dca's step per code is still the plan's 0.4 % of T in the model (signoff/pending
model_plan_keys). The model's lock time covers the whole start-up from reset release, worst
over 300, 450 and 600 MHz and 40, 50 and 60 % input, with the 7-bit trim's seven pre-trim
steps. Its random jitter is an estimate from .noise and impulse sensitivities of the blocks,
carried through the loop's transfers, not from a noisy transient.

The logic bench's 6 misses are listed, not hidden: 200 and 700 MHz inputs lock at every
corner, because nothing on the die separates them from 300 and 600 MHz over the corners and
crossings (design review N2), and three recorded attempts and an analysis show the row out of
reach. The crossings are in the note Crossings; they were not rerun on the corrector.

In this CI run signoff's spec check stopped with an error when it reached the locked
logic_bench row, whose out_of_reach entries are sentences where the command expects paths to
attempt records, so the rows after it in the configuration (the block benches' own rows, the
corrector's among them) were not judged; their figures above and in Runs outside CI come from
the same run's logs and from design runs (signoff/pending dewtap:spec:run, a tool row).

The analog top's configuration in this CI run had passed 78 minutes on 8 cores when these
figures were read, and was still running its planted faults; cp took 14 s. It is longer than
before because the dcc bench takes 12 to 14 CPU minutes a run and runs thirteen times
(signoff/pending dcc_cpu).

## Set-up and use

Two commands do all the set-up on a fresh machine. The first runs the main job, the whole
transistor loop locking at tt and 600 MHz. The second runs the tests: it builds the C++
measurements, the model and the Verilated logic from source, runs their unit tests, draws the
pump and the detector, then runs `signoff run` on every configuration in signoff/ (the analog
top, cp and pfd), followed by the list of open items.

    bash scripts/setup.sh && make loop
    bash scripts/setup.sh && make test

The main job took about 10 minutes on a fresh clone with nothing else running, before the
corrector was added (Runs outside CI, Main job on a fresh clone, after the range check was
removed); a loop run at tt with the corrector in took about 12 minutes (Runs outside CI,
Analog top with the corrector). The main job was not rerun on a fresh clone after that. It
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
