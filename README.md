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
 ckp ─┐                  gate ─> gatesync ─┐ (retimed on the falling edge)
      rx ─┬──────────────────────────────── icg ─> stage0 ─┬─ ref ─> stage1 ─┬─> stage2 ─> stage3 ─> stage4 ─┬─ fb
 ckn ─┘   │                                                │                 └─ tap ─ tapbuf ─> spine (300 fF)
          ├─> clkmon ─> clk_lost                           ├─> pfd <─────────────────────────────────────────┤
          └─> div8 ─> clk_ctl                              │    └─ up, dn ─> cp ─> vctrl on Cctrl (1 pF)      │
                                                           ├─> phsamp <───────────────────────────────────────┘
                                                           │        └─> early, late
                                                           └─> harmdet (with tap) ─> avgp, avgn
 bias (beta multiplier on rppd) ─> ifloor, vpre;  vcbias: vctrl ─> vcn, vcp (stages), ipn, ipp (cp)
```

The logic `dewtap_ctrl` (rtl/, clocked by clk_ctl) starts and calibrates the loop: bias settle,
a binary band search with the race detector, a duty pre-trim on the kept band at vpre, lock, a
final duty trim, and loss-of-lock supervision with restart (Control logic). An event-driven C++
model of the loop runs around the Verilated logic. Its line, pump, bias and noise parameters
are measured from the transistor blocks at the corner, including the detector and pump's charge
balance, vmon's thresholds, the lock window and clkmon's timeout; only those of the corrector
are the plan's until its cells exist (Loop model, Block characterisation for the loop model). It gives the KT, lock
time and random-jitter rows, and its self-checking bench closes the logic's loops.

The pump and the detector are drawn (layout/, one KLayout script a block from the kit's PCells
and cells), each signed off in its own analog configuration (signoff/cp.toml, signoff/pfd.toml),
and every bench of the analog top simulates their extracted netlists. The logic goes through
the kit's stock OpenROAD flow to routing (flow/). The duty-cycle corrector (`dca`, `dutydet`,
`sacmp`) is not built yet; signoff/pending lists it with every other open item.

## Results

Figures marked extracted come from benches that simulate the Magic netlists of the drawn pump
and detector (capacitance only), with every other block as a transistor schematic with
estimated wire loads and junction areas. Figures marked schematic come from benches with no
drawn block in them. Figures marked model come from the event-driven loop model, whose
parameters the model bench measured from the transistor blocks at the same corner in the same
run. tt is 1.2 V and 27 C, ss_hot is ss, 1.14 V, 105 C with wcs passives, and ff_cold is ff,
1.26 V, -40 C with bcs passives.

All figures are from the CI run (`.ci/run`, empty HOME) on a clean clone of the commit "Loop
under mismatch at ss_hot on the redrawn detector: CI's samples and two more seeds recorded".
The commits after it change only documents.

| row | source | limit | tt | ss_hot | ff_cold | status |
|---|---|---|---|---|---|---|
| line_delay_min (ns) | schematic | at most 1.58 | 0.902 | 1.144 | 0.736 | met |
| line_delay_max (ns) | schematic | at least 3.50 | 6.51 | 6.96 | 6.04 | met |
| band_overlap (%) | schematic | at least 10 | 75.1 | 63.5 | 81.1 | met |
| quad_error (% of T) | schematic | at most 4 | 0.239 | 0.157 | 0.354 | met |
| quad_error_mismatch (% of T) | schematic | at most 4 | at most 0.863, 20 samples | | | met |
| lock_typical, 600 MHz | extracted | locked | 1 | | | met |
| lock_corners, 600 MHz | extracted | locked | 1 | 1 | 1 | met |
| lock_corners_300, 300 MHz | extracted | locked | 1 | 1 | 1 | met |
| static_phase_error, 600 MHz (ps) | extracted | at most 60 | 48.7 | 36.7 | 45.5 | met |
| static_phase_error_mismatch (ps) | extracted | at most 60 | | 29.3 to 44.9 in 4 samples, sample 3 never settles (its error swings over 130 ps, mean 112.9) | | open, in signoff/pending |
| static_phase_error_stretch (ps) | extracted | at most 25 | 48.7 | 36.7 | 45.5 | stretch, missed |
| power, 600 MHz (mW) | extracted | at most 2.5 | 2.226 | | | met |
| kt_min | model | at least 0.02 | 0.0363 | 0.0224 | 0.0586 | met |
| kt_max | model | at most 0.2 | 0.119 | 0.0734 | 0.179 | met |
| lock_time (reference cycles) | model | at most 4000 | 2175 | 2195 | 2176 | met |
| random_jitter (ps rms) | model, estimate | at most 5 | 1.78 | 1.58 | 1.32 | met |
| model_agreement (%) | model and extracted | at most 20 | 3.75 | 3.83 | 4.28 | met |
| logic_bench (failed cases) | model and RTL | 0 | 10 of 114 | | | open, in signoff/pending |
| logic_reset (unknown outputs) | RTL in Icarus | 0 | 0 | | | met |
| flow setup slack, slow and fast (ns) | routed logic, kit Liberty | at least 0 | 1.41 and 2.12 | | | met |
| flow hold slack, slow and fast (ns) | routed logic, kit Liberty | at least 0 | 0.317 and 0.078 | | | met |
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
62 to 74 ps to 36.7 to 48.7 ps. What remains is mostly the pump's net charge at zero error,
which the model bench measures on the loop's own edges (-35, -52 and -19 ps at tt, ss_hot and
ff_cold), while the detector's own balance is 1 to 2 ps. One mismatch sample at ss_hot still
never settles, its error swinging over 130 ps (the receiver and line duty case of design review P2), and two samples of ten in
other seeds outside CI read 60.2 and 75.1 ps (Runs outside CI, Loop under mismatch at ss_hot on the
redrawn detector).

Loop power by block at 600 MHz, locked, logic excluded (mW, extracted pump and detector, the
loop bench of the same CI run; the blocks sum to the total within 0.0001 %):

| block | tt | ss_hot | ff_cold |
|---|---|---|---|
| pfd | 0.474 | 0.420 | 0.529 |
| tapbuf with the 300 fF spine | 0.400 | 0.381 | 0.421 |
| stages 0 to 5 | 0.365 | 0.326 | 0.411 |
| rx | 0.258 | 0.200 | 0.327 |
| vcbias | 0.237 | 0.264 | 0.240 |
| phsamp | 0.108 | 0.091 | 0.127 |
| harmdet | 0.083 | 0.072 | 0.095 |
| cp | 0.078 | 0.078 | 0.084 |
| bias | 0.043 | 0.040 | 0.047 |
| clkmon, div8, monitor buffer | 0.095 | 0.079 | 0.114 |
| gatesync, icg | 0.057 | 0.050 | 0.064 |
| line input dummies | 0.027 | 0.022 | 0.041 |
| vmon | 0.003 | 0.009 | 0.014 |
| total | 2.226 | 2.032 | 2.515 |

phsamp, harmdet and tapbuf were cut from 0.94 to 0.59 mW at tt for this, with their rows held
at every corner. The 2.226 mW at tt leaves 0.27 mW for the corrector under 2.5 mW, against the
plan's 2.10 mW before it; the detector is the block over its share (signoff/pending pfd_power).

The CI run took 33 minutes on 8 cores with the machine to itself: about a minute of build, unit
tests and layout, 9 s for cp, 31 minutes for the analog top (of which 7.5 minutes of planted
faults) and 38 s for pfd.

The loop starts from vctrl held at vpre (0.75 V) on band 1 at 600 MHz and band 5 at 300 MHz,
with a phase error, and is released by preset and pump_en. It counts as locked when the last
40 cycles lie within 100 ps, the mean of the last 20 is within 3 ps of the 20 before, and vctrl
is inside 0.35 to 0.80 V. At tt and 600 MHz that took 139 reference cycles in the CI run.
doc/plots/lock.png comes from a `make plots` run of the same deck before the pump and detector
were drawn (139 cycles, schematic), and was not remade. The static phase error is the mean of
the last 20 cycles.

The model's lock time covers the whole start-up from reset release (bias, band search, duty
pre-trim, lock and final trim) through the Verilated logic, worst over 300, 450 and 600 MHz and
40, 50 and 60 % input. Its random jitter is an estimate from .noise and impulse sensitivities
of the blocks, carried through the loop's transfers (Block characterisation for the loop model), not from a noisy
transient; vcbias's voltage noise, on its own flat path after the control node, is the largest
share. The dca and the duty detector are not built, so the model carries the plan's values for
them, and no transistor duty figure exists yet.

The logic bench's 10 misses are listed, not hidden: 200 and 700 MHz inputs lock at every
corner, because the line reaches them and the logic has no frequency reference, at ff_cold a
step from 300 to 600 or 520 MHz drops locked after 10.5 clk_ctl cycles against 8, and at tt and
ss_hot the step onto a pinning band drops locked after 49 and 41 clk_ctl cycles against 40,
because vmon's measured high threshold sits 28 to 34 mV above the plan's. Each block's own rows
are in the datasheet, and the crossings in the note Crossings.

## Set-up and use

Two commands do all the set-up on a fresh machine. The first runs the main job, the whole
transistor loop locking at tt and 600 MHz. The second runs the tests: it builds the C++
measurements, the model and the Verilated logic from source, runs their unit tests, draws the
pump and the detector, then runs `signoff run` on every configuration in signoff/ (the analog
top, cp and pfd), followed by the list of open items.

    bash scripts/setup.sh && make loop
    bash scripts/setup.sh && make test

The main job took about 7 minutes on a fresh clone (Runs outside CI, Main job on a fresh clone). It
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
| doc/ | datasheet, block interfaces, logic, model, characterisation, design review, design failures, crossings, runs outside CI, plots |
| scripts/ | set-up |
