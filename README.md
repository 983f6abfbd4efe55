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
duty detector's poles and offset, and the dca's step per code (Loop model, Block
characterisation for the loop model). It gives the KT, lock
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

Figures are from the CI run (`.ci/run`, empty HOME) on a clean clone of commit 0b59798
("Pump and detector drives: ..."), read from the run's logs; rows whose
bench did not run in it name the run they come from. That run exited 0 with SIGNOFF OPEN for
dewtap, every miss on the list (see below). The loop deck runs the band search's races on
transistors before each loop, and the loop figures name the band it kept. The note Figures of
the CI run was generated from the same run (`make figures`); it marks op_converged_mismatch not
measured, because signoff's spec check stops before that row (its runs gave 6 and 8 of 9 in
sample 1 at tt and ff_cold, as before).

| row | source | limit | tt | ss_hot | ff_cold | status |
|---|---|---|---|---|---|---|
| duty_min (%) | schematic | at least 47.5 | 49.79 | 49.34 | 50.07 | met |
| duty_max (%) | schematic | at most 52.5 | 50.19 | 50.39 | 50.51 | met |
| duty_min_mismatch, duty_max_mismatch (%) | schematic | 47.5 to 52.5 | 49.18 to 51.12, ten samples | | | met |
| band kept by the loop deck's search, 600 / 300 MHz | extracted | | 2 / 7 | 1 / 5 | 4 / 7 | |
| loop_band_search (races a run) | extracted | at least 3 | 3 | 3 | 3 | met in all eleven loop runs |
| lock_typical, 600 MHz | extracted | locked | 1 | | | met |
| lock_corners, 600 MHz | extracted | locked | 1 | 1 | 1 | met |
| lock_corners_300, 300 MHz | extracted | locked | 1 | 1 | 1 | met |
| lock cycles, 600 / 300 MHz | extracted | | 119 / 89 | 179 / 119 | 59 / 79 | |
| static_phase_error, 600 MHz (ps) | extracted | at most 60 | 15.79 | 18.89 | 11.99 | met |
| static phase error, 300 MHz (ps), at a 25 ps step | extracted | | 15.24 | 16.99 | 5.87 | |
| static_phase_error_mismatch (ps) | extracted | at most 60 | | 24.48 to 31.15, five samples, each on band 1, all lock | | met (another draw read 71.27 ps outside CI on the cells before the corrector, signoff/pending l5_pump_mismatch) |
| static_phase_error_stretch (ps) | extracted | at most 25 | 15.79 | 18.89 | 11.99 | stretch, met |
| cp_zero_error (ps), worst over 0.47 to 0.75 V | extracted | at most 15 | 14.40 | 17.01 | 12.04 | missed at ss_hot, in signoff/pending |
| power, 600 MHz (mW) | extracted | at most 2.5 | 2.704 (band 2) | | | missed, in signoff/pending (dewtap:spec:power) |
| kt_min | model | at least 0.02 | 0.0342 | 0.0231 | 0.0608 | met |
| kt_max | model | at most 0.2 | 0.1167 | 0.0763 | 0.1684 | met |
| lock_time (reference cycles) | model | at most 4000 | 2331 | 2328 | 2335 | met |
| random_jitter (ps rms) | model | at most 5 | 1.27 | 1.79 | 1.37 | met |
| model_agreement (%) | model and extracted | at most 20 | 9.89 | 2.69 | 13.57 | met |
| logic_bench (failed cases) | model and RTL | 0 | 6 of 117 | | | out of reach, in signoff/pending |
| ripple_jitter_stretch | | | | | | not built, in signoff/pending |

The corrector trims 40 and 60 % inputs at 300 and 600 MHz into the duty rows at every corner
and in every one of the ten mismatch samples at tt in the dcc bench (the receiver, the dca, the
line up to the tap, the tap buffer on its spine, and the duty detector and comparator deciding
each of seven binary steps at the lock point). These figures are read before the chain has
settled, though. Each chain run reads three periods soon after it starts, while the dca's bias
copies are still recovering (time constants of about eight periods), and long runs at the
bench's own final codes at tt settled up to 1.9 % of T away with the earlier code flops
(signoff/pending dcc_unsettled, Design failures, Benches).

The dca's code is now held in seven latches of a pass gate and two inverters, open while the
fall cell is disarmed, in place of seven kit flip-flops with an XOR compare and a clock gate
(482 to 174 devices). That cut the CI run from 110 to 91 minutes, brought the dca inside its
power row (0.1139 mW at tt) and let the dcc bench find its 300 MHz lock point at ff_cold,
where the chain with the flops passed no edge. It cost the op bench two mismatch samples that
lose operating points (6 and 8 of 9 cases; signoff/pending dewtap:spec:op_converged_mismatch):
the latch's held node floats while its pass gate is shut, and the two mends tried moved the
dca's carries at ff_cold below zero (Design failures, Duty corrector). The dca's own rows meet
step_600, step_300, the carries, the code-step run and power at every corner, and miss
range_hi (-0.42 %) and the rising-edge spread (5.31 ps) at ss_hot and range_lo at ff_cold
(-16.29 against -16.5 %); all three are in signoff/pending (schematic, CI run on 8c8bb6d).
Loop power at tt on band 2, the band the search keeps, is 2.704 mW against 2.5, with the dca
at 0.119, the duty detector at 0.0098 and the two comparators at 0.016 mW (extracted pump and
detector, this CI run). The search keeps the slowest band still early at vpre, so the loop
locks just below vpre (vctrl 0.659 V at tt), where every current scaled from Iref is about
1.5 times its value at band 1's lock point near 0.46 V (2.431 mW there, CI run on 8c8bb6d).
The row is listed with four recorded attempts (Design failures, Whole loop; signoff/pending
dewtap:spec:power). The fourth, vpre at 0.527 of the supply, kept band 1 at tt and met the row
there (2.421 mW, design run, schematic with the pump and detector extracted), but left line_pretrim_switching_300 at 86.28 % at ss_hot against
90, a row met at the present vpre.

The model and agree benches met their rows at the three corners in this run. The model takes
the dca's step that the model bench measured on the schematic front end at the 600 MHz lock
point in this run (0.388, 0.419 and 0.474 % of T at tt, ss_hot and ff_cold).

The static phase error is the phase error at which the detector, driving the pump with its own
outputs, leaves no net charge. The cpzero bench holds it at a held vctrl over 0.47 to 0.75 V:
14.40, 17.01 and 12.04 ps at worst at tt, ss_hot and ff_cold (extracted pump and detector, this
CI run), against the 15 ps the plan gives the pump, so the row is listed at ss_hot
(dewtap:spec:cp_zero_error). It read 41.49, 45.15 and 34.49 ps, all at 0.47 V, before the
pump's en and idle switches became transmission gates and the output stages of upb and dnb
were made weaker (Design failures, Drawn pump and detector). The loop's error over CI's five
mismatch samples at ss_hot now spans 24.48 to 31.15 ps (10.87 to 37.79 before), and the
stretch row of 25 ps is met at the three corners.

The logic bench's 6 misses are listed, not hidden: 200 and 700 MHz inputs lock at every
corner, because nothing on the die separates them from 300 and 600 MHz over the corners and
crossings (design review N2), and three recorded attempts and an analysis show the row out of
reach. The crossings are in the note Crossings; they were not rerun on the corrector.

signoff's spec check stops with an error when it reaches the locked logic_bench row, whose
out_of_reach entries are sentences where the command expects paths to attempt records, so the
rows after it in the configuration (the block benches' own rows among them) are not judged in
CI (signoff/pending dewtap:spec:run, a tool row). Their figures come from the same run's logs
and from design runs in Runs outside CI.

`.ci/run` on 0b59798 took 92 min 2 s here on 8 cores with an empty HOME and nothing else running
(the dewtap spec check 5236 s, its faults 232 s; cp, 33 s, and pfd, 102 s, beside it), inside the
120 minutes that CI allows but far from the plan's 30 (signoff/pending ci_time). The run on
62e6be9 took 90 min 6 s and the one on 8e6bd59, without the cpzero bench, 70 min 14 s on a
faster day. This time the loop bench's eleven runs took 16,449 s of run time against 14,205,
as the loops at ss_hot and 600 MHz, nominal and the five samples, lock in 149 to 209 cycles
(159 for the nominal run before); the cpzero
bench's three runs, 1392 s, were again the last the spec check started, 80 minutes into the run
(Runs outside CI, CI run on 0b59798). CI's own runs of two earlier stops did
not finish within 7200 s, and that of the stop on 86109cf failed in its layout build, when two
KLayout runs removed each other's temporary file (Design failures, Benches). The loop bench,
with its band search, is about a third of the spec check's work. The agree bench and the fault
check's model runs take the model bench's characterisation decks from a store rather than
running them again, and the fault check runs the pump fault's three corners at once.

## Set-up and use

Two commands do all the set-up on a fresh machine. The first runs the main job, the whole
transistor loop locking at tt and 600 MHz. The second runs the tests: it builds the C++
measurements, the model and the Verilated logic from source, runs their unit tests and draws the
pump and the detector, on every core, then runs `signoff run` on every configuration in
signoff/: the analog top (dewtap), whose output prints as it runs, and beside it cp and pfd,
whose output prints after it. The list of open items comes last. signoff gives each planted
fault of a configuration an equal share of its jobs, and dewtap plants three, so the tests ask
for the core count rounded up to a multiple of three (nine on eight cores): the pump fault's
model bench then runs its three corners at once.

    bash scripts/setup.sh && make loop
    bash scripts/setup.sh && make test

The main job runs the loop deck at tt and 600 MHz: the band search's three races, then the loop
on the kept band. It prints the loop's figures, band, locked, spe_ps, power_mw, power by block
and lock_cycles among them, and exits non-zero when the run misses a row at that corner. At
present it does: the power row is missed on the kept band (signoff/pending dewtap:spec:power).
On a fresh clone of 0b59798 with an empty HOME and only text editing beside it, it took 18 min
24 s and make stopped with exit status 2, with band 2, locked 1, spe_ps 15.79, power_mw 2.7043
against 2.5 and 119 lock cycles (loop deck, schematic with the pump and detector extracted), the
same as the CI run (Runs outside CI, Main job on 0b59798).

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
