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
final duty trim, and loss-of-lock supervision with restart (doc/logic.md). An event-driven C++
model of the loop runs around the Verilated logic. Its line, pump, bias and noise parameters
are measured from the transistor blocks at the corner, and those of the corrector and vmon are
the plan's until the cells exist (doc/model.md, doc/characterisation.md). It gives the KT, lock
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

All figures are from the CI run (`.ci/run`, empty HOME) on a clean clone of the commit "Open
list after the first CI run on the drawn blocks: static phase error, power and model agreement
listed with their figures and the runs that isolate the drawn detector as the cause". The
commits after it change only documents.

| row | source | limit | tt | ss_hot | ff_cold | status |
|---|---|---|---|---|---|---|
| line_delay_min (ns) | schematic | at most 1.58 | 0.902 | 1.14 | 0.736 | met |
| line_delay_max (ns) | schematic | at least 3.50 | 6.51 | 6.96 | 6.04 | met |
| band_overlap (%) | schematic | at least 10 | 75.1 | 63.5 | 81.1 | met |
| quad_error (% of T) | schematic | at most 4 | 0.264 | 0.164 | 0.362 | met |
| quad_error_mismatch (% of T) | schematic | at most 4 | 0.033 to 0.826, 20 samples | | | met |
| lock_typical, 600 MHz | extracted | locked | 1 | | | met |
| lock_corners, 600 MHz | extracted | locked | 1 | 1 | 1 | met |
| lock_corners_300, 300 MHz | extracted | locked | 1 | 1 | 1 | met |
| static_phase_error, 600 MHz (ps) | extracted | at most 60 | 70.7 | 74.1 | 62.0 | open, in signoff/pending |
| static_phase_error_mismatch (ps) | extracted | at most 60 | | 61.5 to 124.8 in 5 samples, sample 3 not locked | | open, in signoff/pending |
| static_phase_error_stretch (ps) | extracted | at most 25 | 70.7 | 74.1 | 62.0 | stretch, missed |
| power, 600 MHz (mW) | extracted | at most 2.5 | 2.564 | | | open, in signoff/pending |
| kt_min | model | at least 0.02 | 0.0363 | 0.0224 | 0.0586 | met |
| kt_max | model | at most 0.2 | 0.119 | 0.0734 | 0.179 | met |
| lock_time (reference cycles) | model | at most 4000 | 2175 | 2179 | 2176 | met |
| random_jitter (ps rms) | model, estimate | at most 5 | 1.48 | 1.40 | 1.32 | met |
| model_agreement (%) | model and extracted | at most 20 | 24.7 | 35.6 | 42.0 | open, in signoff/pending |
| logic_bench (failed cases) | model and RTL | 0 | 9 of 114 | | | open, in signoff/pending |
| logic_reset (unknown outputs) | RTL in Icarus | 0 | 0 | | | met |
| flow setup slack, slow and fast (ns) | routed logic, kit Liberty | at least 0 | 1.41 and 2.12 | | | met |
| flow hold slack, slow and fast (ns) | routed logic, kit Liberty | at least 0 | 0.317 and 0.078 | | | met |
| flow_route (violations) | routed logic | 0 | 0 | | | met |
| duty rows | | | | | | not built, in signoff/pending |

The drawn blocks pass their own configurations: `signoff run signoff/pfd.toml` (drc, lvs,
pex, pfd_gain_extracted 99.5, 95.9 and 100.6 %) and `signoff run signoff/cp.toml` (drc, lvs,
pex, cp_mismatch_extracted 1.03, 2.27 and 0.94 %, and the planted missing contact caught by
lvs). The pfd is 1,676 um2 and the cp 4,402 um2 as drawn (layout areas from the same CI run).

Drawing the detector cost the loop its static phase error. With both blocks as schematics the
error was 12.4, 24.5 and 8.0 ps; the drawn detector adds about 50 ps, because its balance
follows fb's duty where the schematic's does not (doc/runs.md, Static phase error of the drawn
detector). Its wiring also takes the loop's power at tt 0.064 mW over the limit, and the
model, whose detector has no offset, no longer agrees with the transistor loop. These rows are
open in signoff/pending with their figures.

The CI run took 38 minutes on 8 cores, with two design runs sharing the cores: about a minute
of build, unit tests and layout, 10 s for cp, 36 minutes for the analog top (of which about
4 minutes of planted faults) and 40 s for pfd. The run before it, of the same design with the
machine to itself, took 33 minutes (31 for the analog top).

The loop starts from vctrl held at vpre (0.75 V) on band 1 at 600 MHz and band 5 at 300 MHz,
with a phase error, and is released by preset and pump_en. It counts as locked when the last
40 cycles lie within 100 ps, the mean of the last 20 is within 3 ps of the 20 before, and vctrl
is inside 0.35 to 0.80 V. At tt and 600 MHz that took 149 reference cycles in the CI run.
doc/plots/lock.png comes from a `make plots` run of the same deck before the pump and detector
were drawn (139 cycles, schematic), and was not remade. The static phase error is the mean of
the last 20 cycles.

The model's lock time covers the whole start-up from reset release (bias, band search, duty
pre-trim, lock and final trim) through the Verilated logic, worst over 300, 450 and 600 MHz and
40, 50 and 60 % input. Its random jitter is an estimate from .noise and impulse sensitivities
of the blocks, carried through the loop's transfers (doc/characterisation.md), not from a noisy
transient. The dca and the duty detector are not built, so the model carries the plan's values
for them, and no transistor duty figure exists yet; vmon's thresholds are its bench's.

The logic bench's 9 misses are listed, not hidden: 200 and 700 MHz inputs lock at every corner,
because the line reaches them and the logic has no frequency reference, at ff_cold a step from
300 to 600 or 520 MHz drops locked after 10.5 clk_ctl cycles against 8, and at tt the step onto
a pinning band drops locked after 50 clk_ctl cycles against 40, because vmon's measured high
threshold sits 34 mV above the plan's. Each block's own
rows are in doc/datasheet.md, and the crossings in doc/crossings.md.

## Set-up and use

Two commands do all the set-up on a fresh machine. The first runs the main job, the whole
transistor loop locking at tt and 600 MHz. The second runs the tests: it builds the C++
measurements, the model and the Verilated logic from source, runs their unit tests, draws the
pump and the detector, then runs `signoff run` on every configuration in signoff/ (the analog
top, cp and pfd), followed by the list of open items.

    bash scripts/setup.sh && make loop
    bash scripts/setup.sh && make test

`make bench BENCH=line CORNER=ss_hot` runs one bench at one corner while designing, `make unit`
runs the unit tests alone, and `bash scripts/setup.sh --plots && make plots` remakes the plots in
doc/plots. Runs outside CI (the crossings, the loop's tail) are recorded in doc/runs.md and
doc/crossings.md with their commands.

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
