# Runs outside CI

These runs are not part of `signoff run`. Each one was made with `signoff sim` on the
schematic (transistor netlists with estimated wire loads and junction areas, no extraction).
CPU time is the user and system time of the whole `signoff sim` call.
Run folders are under build/cross/, which git ignores, so each deck variant is described
here well enough to be remade from benches/loop.sp.

## Tail of the locked loop

In a noiseless locked run the phase error moved by 8 to 11 ps peak to peak over the last
40 cycles at 600 MHz and by 43 ps at 300 MHz at ff_cold. We reran the tail with a finer time
step and without the stops of the lock test, to tell the simulator's share from the circuit's.

The deck was benches/loop.sp as it stood before the step cap below, with even_odd_ps added.
Two copies of it served as variants:

- **step 20 ps**: the same deck with the transient's step and maximum step set to 20 ps for
  the whole run, stops included.
- **no stops**: one transient over a fixed count of cycles (the deck's own lock count at that
  corner), then the same phase-error and lock tests once at the end. This copy also prints the
  even-odd difference of the ref, fb and rxo periods over the tail.

Every run used the cells of commit 81a0aff with vcbias as committed there (the version
before its step-response rework). All runs were made on 22 December 2026.

| variant | command | corner | lock cycles | spe_ps | wander_tail_ps | even_odd_ps | CPU s |
|---|---|---|---|---|---|---|---|
| deck | `signoff sim signoff/dewtap.toml loop --corner tt --samples 0 --at fref_mhz=600 --out build/cross/l4_deck_tt600` | tt, 600 MHz | 129 | 12.37 | 8.8 | -2.49 | 526 |
| no stops | `signoff sim build/cross/l4.toml loopnostop --corner tt --samples 0 --at fref_mhz=600 --at ncycles=129 --out build/cross/l4_nostop_tt600` | tt, 600 MHz | (129 run) | 12.08 | 7.4 | -2.18 | 516 |
| step 20 ps | `signoff sim build/cross/l4.toml loopstep --corner tt --samples 0 --at fref_mhz=600 --out build/cross/l4_step_tt600` | tt, 600 MHz | 139 | 10.49 | 6.5 | -2.73 | 749 |
| deck | `signoff sim signoff/dewtap.toml loop --corner ff_cold --samples 0 --at fref_mhz=300 --out build/cross/l4_deck_ffcold300` | ff_cold, 300 MHz | 109 | 5.03 | 42.6 | 4.52 | 706 |
| no stops | `signoff sim build/cross/l4.toml loopnostop --corner ff_cold --samples 0 --at fref_mhz=300 --at ncycles=109 --out build/cross/l4_nostop_ffcold300` | ff_cold, 300 MHz | not locked at 109 | 6.85 | 44.3 | 6.11 | 676 |
| step 20 ps | `signoff sim build/cross/l4.toml loopstep --corner ff_cold --samples 0 --at fref_mhz=300 --out build/cross/l4_step_ffcold300` | ff_cold, 300 MHz | 69 | 1.42 | 23.0 | 1.99 | 652 |

build/cross/l4.toml includes signoff/dewtap.toml and adds the two variants as benches
loopstep and loopnostop, with the same may_fail as the loop bench.

### What the reruns show

At tt and 600 MHz the step of T/50 (33 ps) is fine. Read over the same cycles 89 to 128 from
each run's loop_error.txt, the 20 ps step gives 11.1 ps of static phase error, 9.0 ps of
wander and -2.6 ps even-odd, against 12.37, 8.8 and -2.49 ps from the deck. The stops add a
step of about +1 ps at each resume (cycles 81, 91, 101 and so on) and shift the other cycles
by less than 0.7 ps.

At ff_cold and 300 MHz the step of T/50 (67 ps) is too coarse. The error scatters by about
+-20 ps from cycle to cycle in both the deck and the no-stop copy, and the two differ from the
first stop on, which marks numerical noise rather than a circuit effect. With a 20 ps step the
same loop settles smoothly, locks 40 cycles earlier and ends in a clean alternation of 0.1 and
2.7 ps. Its wander of 23 ps comes from the settling that is still inside the tail, because the
lock test passed at its first check. The jumps at every tenth cycle that were seen at ff,
105 C, 1.14 V and 300 MHz did not appear in the crossing run at ff_hot_low with the capped step
(Crossings).

The step moves the 300 MHz figures by more than 2 ps (static phase error by 3.6 ps, wander by
20 ps), and the stops move no figure by more than 1.8 ps. The deck therefore caps the step at
20 ps where T/50 exceeds 35 ps, which is the 300 MHz case. A cap on the measured tail alone
cannot be set in ngspice, because a resumed transient keeps the maximum step that it started
with. The cap over the whole 300 MHz run cost 1.46 times the CPU a cycle at ff_cold, but the run
locked in 69 cycles instead of 109 and took less CPU in all.

What remains in a clean run is circuit behaviour:

- At tt and 600 MHz the tail still settles by about 2.6 ps between its two halves, because the
  lock test accepts a drift of up to 3 ps. Most of the 8.8 ps of wander is this settling.
- The error alternates by 2.5 ps from cycle to cycle at both corners (even_odd_ps -2.5 at tt
  600 MHz, 2.0 at ff_cold 300 MHz with the 20 ps step). This is finding L7 of the design review.

A second no-stop run at tt and 600 MHz on the same cells also printed the even-odd difference
of the periods of rxo, ref and fb over the tail:

    signoff sim build/cross/l4.toml loopnostop --corner tt --samples 0 --at fref_mhz=600 --at ncycles=129 --out build/cross/l7_nostop_tt600

| signal | even-odd period difference (ps) |
|---|---|
| rxo | -1.46 |
| ref | -2.84 |
| fb | +1.83 |

Its other figures equal the first no-stop run (580 CPU s). The input source is ideal in
period, so the alternation is already present at the receiver output, where the first stage of
div8 toggles at half the clock rate. It roughly doubles by ref. fb carries it with the opposite
sign one period later, and the error, whose cycle-to-cycle change is the fb period less the ref
period, alternates by the sum. This agrees with L7.

To test the fix that L7 names, we repeated that run on a copy of dewtap.spice in which div8 and
clkmon hang on their own sg13g2_buf_1 (with 3 fF of wire) instead of on rxo. The command was
the same, run from a copy of the tree (build/cross/snap2) with --out build/cross/l7_buffer_tt600.

| figure | rxo shared | div8 and clkmon buffered |
|---|---|---|
| rxo period even-odd (ps) | -1.46 | -0.002 |
| ref period even-odd (ps) | -2.84 | 0.021 |
| fb period even-odd (ps) | +1.83 | -0.119 |
| even_odd_ps | -2.18 | 0.25 |
| spe_ps | 12.08 | 13.05 |
| wander_tail_ps | 7.4 | 6.9 |

The buffer removes the alternation (540 CPU s). dewtap.spice is not changed by this work.

## The capped step at 300 MHz

benches/loop.sp now steps at 20 ps at 300 MHz and at T/50 at 600 MHz. We ran the capped deck
at 300 MHz at the other two sign-off corners from a copy of the tree that holds the cells of
commit 81a0aff and the new deck (build/cross/snap). The ff_cold run is the step 20 ps run above,
which is the same deck at 300 MHz.

    cd build/cross/snap && signoff sim signoff/dewtap.toml loop --corner tt --samples 0 --at fref_mhz=300 --out ../l4_cap_tt300

| corner | locked | lock cycles (before) | spe_ps | wander_tail_ps | even_odd_ps | CPU s (before) |
|---|---|---|---|---|---|---|
| tt | 1 | 89 (79) | 11.74 | 4.9 | 3.12 | 875 (539) |
| ss_hot | 1 | 79 (109) | 13.03 | 9.8 | 4.14 | 679 (575) |
| ff_cold | 1 | 69 (109) | 1.42 | 23.0 | 1.99 | 652 (722) |

The lock rows at 300 MHz stay met. The figures in brackets are from the CI run named in the
datasheet, whose times are wall seconds on a shared machine.

## Crossings

The figures of these runs are in Crossings. All ran on 22 December 2026 with
benches/crossings.toml, on the schematic.

| run | benches and corners | cells | CPU min |
|---|---|---|---|
| build/cross/blocks | rx, div8, clkmon, tapbuf, bias, cp, pfd, harmdet at the four crossings | commit 81a0aff | 19 |
| build/cross/linebenches | line, vcbias, linecont, phsamp at the four crossings | final vcbias, mended bias | 34 |
| build/cross/pumpbenches | cp, pfd, bias at the four crossings | final vcbias, mended bias | 12 |
| build/cross/loop600_* and loop300_* | loop at 600 and 300 MHz at the four crossings | final vcbias, mended bias | 114 |
| build/cross/phsampp_* | phsamp with presets of its own at each crossing | final vcbias, mended bias | 10 |

"Final vcbias" is spice/vcbias.spice as reworked for its step response, which was then
committed unchanged in 2edbaf1. The mended bias is spice/bias.spice with the en switch XMRS (MD5
44e18cf2).

Design probes were made from a copy of the tree in build/cross/fix (cells of commit 81a0aff,
with the bias mend where named):

- bias with its branches on separate supplies, en low, ff_hot_low (probe_biasleak);
- bias with the en switch at all seven corners (probe_bias_sw_all), and with a longer preset
  switch at ff_hot_low (probe_bias_l1, rejected, because the off current only fell to 571 nA
  and vpre fell to 0.695 V);
- pfd at ss_cold with the mended bias, with and without a 1 Tohm node shunt;
- cp at ss_cold with its sweeps printed (probe_cpleak_sscold).

The mend was checked at the sign-off corners on the final vcbias with
`signoff sim signoff/dewtap.toml cp --corner tt --out build/cross/mend_cp_tt`, and likewise for
cp and pfd at tt, ss_hot and ff_cold (6 CPU minutes in all). Every row holds.

| row | tt | ss_hot | ff_cold |
|---|---|---|---|
| cp_mismatch (%) | 1.72 | 1.28 | 1.92 |
| cp_alpha | 0.663 | 0.640 | 0.696 |
| cp_charge_per_cycle (fC) | -0.460 | -0.706 | -0.342 |
| cp_leak_off (nA) | 0.018 | 0.226 | 0.072 |
| cp_preset_settle (ns) | 64.9 | 74.7 | 54.3 |
| pfd_dead_zone (ps) | 0 | 0 | 0 |
| pfd_asymmetry (ps) | 1.47 | 1.65 | 1.26 |
| pfd_gain (%) | 100.1 | 100.7 | 100.5 |
| pfd_drive_skew (ps) | 3.72 | 9.72 | 3.38 |
| pfd_wake_order | 1 | 1 | 1 |

The bias rows at these corners are in Crossings. The line, linecont, phsamp and loop
benches also contain bias and were not rerun at the sign-off corners with the mend.

## Operating points of the ss_hot mismatch samples

After vcbias and bias changed, the loop bench's samples at ss_hot were redrawn, and one of
them found no operating point. These runs were made outside CI on 22 December 2026 (schematic).

    signoff sim signoff/dewtap.toml loop --corner ss_hot --samples 5 -j 7 --out build/lead/ssmm

On the 1 Tohm shunt (commit 9f61413 with the bias and vcbias of that commit): sample 1 found no
operating point; samples 2 to 5 locked with spe_ps 37.3, 23.5, 13.7 and 15.3, and the nominal
ss_hot run gave 24.4 ps.

Each sample's generated deck (run.sp and cells.spice from the run folder) was then cut down to
its operating point and 2 ns of transient, with the node shunt changed, and run by hand with
`ngspice -b run.sp` in build/lead/:

| shunt | sample 1 | sample 2 | sample 3 | samples 4, 5 and nominal tt, ss_hot, ff_cold |
|---|---|---|---|---|
| 1 Tohm | no operating point | converges | converges (CI run) | converge |
| 10 Gohm | no operating point | not run | not run | not run |
| 4 Gohm | converges | converges | no operating point | converge |
| 1 Gohm | converges | no operating point (CI run) | converges (CI run) | converge (CI run) |
| 0.5 Gohm | converges | converges | no operating point | converge |

The same cut-down deck of sample 1 with the older vcbias, or with the older bias, also failed,
and so did a .nodeset on div8's dynamic nodes and an explicit optran of 10 us. A deck that
retries a failed start on another shunt does converge, but signoff voids any run whose log
holds an ngspice error, so it was not adopted.

## Design runs of the new benches

These were made outside CI on 22 December 2026 while the benches were built. All are on the
schematic unless marked model. The CI run named in the README repeated every bench below
except where said.

- Agree bench, transistor half alone: a scratch driver of bench::transistor_step, with the
  header and netlist that `signoff sim` gives a command bench at the corner, 600 MHz, band 1,
  100 cycles, on the vcbias before its change. At tt from 0.66 V the error fell from -317 ps to
  -14 ps, a fitted KT of 0.033 over the first 30 cycles (0.045 near lock). At ss_hot from
  0.80 V it fell from -183 ps to -36 ps, and from 0.50 V from +215 ps to +2 ps. Each run took
  400 to 480 CPU seconds. The fitted lag of the delay behind vctrl was 7 ns, and 2 ns with the
  new vcbias at tt. Not repeated by CI, which runs the whole agree bench instead.
- Model bench on a copy of the tree with tests/faults/pump_ratio_slip.patch applied, at
  ff_cold (`signoff sim` with a configuration that includes signoff/dewtap.toml and
  signoff/parts/model.toml): kt_max 0.360 (Block characterisation for the loop model). CI repeats it as the
  planted fault.
- Quad bench, 20 samples at tt (`signoff sim signoff/dewtap.toml quad --corner tt --samples 20`):
  worst 0.826 % of T, the same as the CI run.
- vcbias, line, cp and loop at tt 600 MHz after the vcbias change, each with
  `signoff sim signoff/dewtap.toml BENCH --corner C`: every row met, loop locked with
  spe_ps 12.41 and power_mw 2.251.
- Three attempts at the stage, each in a scratch copy with linecont and line at tt (and ss_hot
  for the second): figures in Design failures.
- Logic bench (model, `./build/model/logic_bench` and scratch builds in build/): on plan.txt
  alone it gave 12 failures in 114 cases; with the measured parameter files 10, then 8 after
  the vmon and pinning-case fixes. Scratch runs of the override case at tt 600 MHz on 12 other
  seeds all relocked with no cal_fail (vctrl at most 0.803 V), and of the pinning case at
  ss_hot 710 MHz on 8 other seeds all dropped locked after 29 to 31 clk_ctl cycles through
  vhigh alone. The early/late patch on a copy raised the failures to 78 (24 cold starts).

## Logic flow, first run

The stock flow to detailed routing and the timing script at each corner, by hand, outside the
sign-off configuration:

    cd build/flow && FLOW_SRC=/work/main TMPDIR=/tmp make -f $FLOW_HOME/Makefile DESIGN_CONFIG=/work/main/flow/config.mk WORK_HOME=/work/main/build/flow NUM_CORES=4 route
    ROUTED_ODB=build/flow/results/ihp-sg13g2/dewtap_ctrl/base/5_route.odb CORNER_LIB=sg13g2_stdcell_slow_1p08V_125C.lib openroad -exit flow/timing.tcl
    ROUTED_ODB=build/flow/results/ihp-sg13g2/dewtap_ctrl/base/5_route.odb CORNER_LIB=sg13g2_stdcell_fast_1p32V_m40C.lib openroad -exit flow/timing.tcl

Setup slack 1.41 ns (slow) and 2.12 ns (fast), hold slack 0.317 and 0.078 ns, 0 violations after
detailed routing, about 9 minutes on 4 cores. OpenROAD reports a design area of 14,662 um2 at
46 % utilisation and 5,918 instances with tap and fill cells. These are figures of the routed
logic, not of a transistor simulation.

## Logic flow, bench run

`flow/run.sh` as the sign-off bench, on one core, outside CI:

    FLOW_CORES=1 signoff sim -j 1 signoff/dewtap.toml flow --out build/lead/flow

The first try of the bench routed and timed the block, then stopped on the area, because the
script looked for `u^2` where OpenROAD prints `um^2`. After that fix the bench gave setup slack
1.4126 ns (slow) and 2.1243 ns (fast), hold slack 0.3168 and 0.0775 ns, 0 routing violations,
14,662 um2 and 5,918 instances, in 536 s. These are the figures of the hand run, as expected
from the same flow and constraints.

## vmon at the corners

Schematic, seed 1, one thread, with a copy of signoff/dewtap.toml that already included the vmon
part (now the configuration itself):

    signoff sim signoff/dewtap.toml vmon --corner C -j 1 --out build/h_vmon/C
    signoff sim signoff/dewtap.toml vmon --corner ss_hot --at temp=-40 -j 1 --out build/h_vmon/ss_cold
    signoff sim signoff/dewtap.toml vmon --corner ff_cold --at temp=105 --at vdd=1.14 -j 1 --out build/h_vmon/ff_hot_low
    signoff sim signoff/dewtap.toml vmon --corner tt --at vdd=1.14,1.26 -j 1 --out build/h_vmon/tt_vdd

| where | high set / clear (V) | low set / clear (V) | power (uW) | leak (pA) | extra edges |
|---|---|---|---|---|---|
| tt | 0.834 / 0.819 | 0.319 / 0.334 | 11.2 | 0.45 | 0 |
| ss_hot | 0.828 / 0.813 | 0.317 / 0.332 | 9.4 | 0.24 | 0 |
| ff_cold | 0.838 / 0.823 | 0.321 / 0.335 | 13.5 | 0.81 | 0 |
| ss, -40 C, 1.14 V, wcs | 0.833 / 0.818 | 0.319 / 0.334 | 9.7 | 0.07 | 0 |
| ff, 105 C, 1.14 V, bcs | 0.836 / 0.822 | 0.321 / 0.335 | 11.9 | 3.7 | 0 |
| tt, 1.14 V | 0.833 / 0.818 | 0.319 / 0.333 | 10.7 | 0.51 | 0 |
| tt, 1.26 V | 0.835 / 0.819 | 0.320 / 0.334 | 11.8 | 0.37 | 0 |

The flags stay below 0.001 % of vdd with vctrl at 0.6 V. The thresholds move by under 2 mV from
1.14 to 1.26 V, because the ladder hangs on a pnp reference and is not divided from vdd. The
worst margins are 12 mV on vmon_high_set (ff_cold) and 13 mV on vmon_high_clear (ss_hot). No
mismatch or extracted run was made.

The model's vmon keys (tests/cases/params, written by model/bench/characterise.cpp) now carry
the clear levels of this run and 15 mV of hysteresis. The logic bench, built outside the tree
and run on the old and the new files, failed 8 and 9 of 114 cases. The new miss is
tt_step_onto_pinning_band_730_mhz: locked drops 50.0 clk_ctl cycles after the step against the
bench's 40 (32.0 on the plan's 0.80 V), because vctrl must climb to 0.834 V before vhigh sets.

## Receiver, third self-biased attempt

Schematic, seed 1, one thread. The rx bench drives 600 MHz, 50 % duty, 150 mV a side through
50 ohm of rppd at five common modes from vdd/2 - 0.1 V to vdd/2 + 0.1 V of the corner's supply,
and loads rxo as the analog top does (gatesync, icg, and the buffer to div8 and clkmon).

    signoff sim signoff/dewtap.toml rx --corner C -j 1 --out build/h_rx/final/C
    signoff sim signoff/dewtap.toml rx --corner ss_hot --at temp=-40 -j 1 --out build/h_rx/final/ss_cold
    signoff sim signoff/dewtap.toml rx --corner ff_cold --at temp=105 -j 1 --out build/h_rx/final/ff_hot

| where | rail-biased rx: duty, power | self-biased rx: duty, delay, power |
|---|---|---|
| tt | 50.32 to 50.53 %, 0.265 mW | 50.23 to 50.74 %, 511 ps, 0.257 mW |
| ss_hot | 50.33 to 50.85 %, 0.186 mW | 50.60 to 50.83 %, 658 ps, 0.200 mW |
| ff_cold | 50.26 to 50.31 %, 0.392 mW | 50.05 to 50.52 %, 416 ps, 0.325 mW |
| ss, -40 C, 1.14 V, wcs | 49.61 to 51.78 %, 0.157 mW | 49.70 to 51.84 %, 742 ps, 0.165 mW |
| ff, 105 C, 1.26 V, bcs | not run | 49.94 to 50.58 %, 423 ps, 0.355 mW |

The self-biased receiver holds 47 to 53 % everywhere, so it replaced the rail-biased one in
spice/rx.spice. With the input stopped after 12 cycles (direct ngspice at tt and at ff, -40 C,
1.26 V) its output and bias stayed within 1 uV over 15 ns, so the bias loop does not oscillate
when the clock is lost. No mismatch samples were run.

## Drawn detector

Seed 1, no mismatch, one thread. Schematic runs use signoff/dewtap.toml with spice/pfd.spice
before it lost its wire loads to the layout; extracted runs use the Magic netlist of
build/layout/pfd.gds.

    signoff sim signoff/dewtap.toml pfd --corner C -j 1 --out build/h_pfd/C
    signoff run signoff/pfd.toml

The reset lost its two loaded inverters. With no delay at all the gain read 107.5 % at tt and
109.6 % at ss_hot, so the reset now runs through nand2, inv_1, nor2 and inv_4, the shortest
path found that holds the gain.

| reset_pulse_ps (shortest pulse at balance) | tt | ss_hot | ff_cold |
|---|---|---|---|
| before, schematic with estimated wire loads | 360.0 | 513.3 | 251.8 |
| after, schematic, no wire loads | 258.9 | 355.0 | 188.3 |
| after, extracted | 412.8 | 590.4 | 291.7 |

The earlier detector was never extracted, so the extracted pulse has no like-for-like
comparison; its drawn wiring (rst, refclk, enr and qupb carry 15 to 20 fF each) makes it about
60 % longer than the schematic's.

| figure | limit | tt sch | ss_hot sch | ff_cold sch | tt ext | ss_hot ext | ff_cold ext |
|---|---|---|---|---|---|---|---|
| dead_zone_ps | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| balance_ps | +-20 | 1.45 | 1.67 | 1.25 | -13.89 | -2.86 | -11.89 |
| gain_pct | 95 to 105 | 100.50 | 100.71 | 100.84 | 99.52 | 96.29 | 100.60 |
| peak_pct | | 102.2 | 102.2 | 102.1 | 101.3 | 101.2 | 101.3 |
| drive_skew_ps | 15 | 3.20 | 8.79 | 3.10 | 11.43 | 17.61 | 8.99 |

The extracted drive skew at ss_hot misses (signoff/pending). In its own configuration, on the
extracted pump with its bias gates from copies of the vcbias diodes (bench pfd_alone), the
detector passes drc, lvs (132 devices, 9 ports) and pex, and pfd_gain_extracted reads 99.53,
95.92 and 100.61 % at tt, ss_hot and ff_cold; pfd.area_um2 is 1,676 and its wiring 198 fF.

Storage nodes: for en, ref and fb each held low or high (8 cases) an operating point and a
5 ns transient from every storage node of both halves at 0.6 V ended with every node within
10 uV of a rail (schematic, tt only, deck build/h_pfd/l6/pfd_dc.sp).

## Drawn pump

Seed 1, two threads. The pump's reference now copies the sources unit for unit, interleaved
with them, and the NMOS units are 8/4 um.

    signoff sim signoff/dewtap.toml cp --corner C -j 2 --out build/h_cp/C
    signoff sim signoff/cp.toml cp --corner tt,ss_hot,ff_cold -j 2 --out build/h_cp/ext
    signoff sim signoff/dewtap.toml cp --corner ss_hot --samples 20 --seed 1 -j 2 --out build/h_cp/mc20_after

| corner | mismatch | alpha | qnet (fC) | leak (nA) | preset (ns) | qnet extracted (fC) |
|---|---|---|---|---|---|---|
| tt | 1.40 % | 0.664 | -0.44 | 0.018 | 64.9 | -0.64 |
| ss_hot | 1.25 % | 0.642 | -0.72 | 0.23 | 74.7 | -0.63 |
| ff_cold | 1.65 % | 0.696 | -0.32 | 0.07 | 54.3 | -0.54 |

Under mismatch at ss_hot (20 samples, seed 1, schematic), the sigma of the up/down mismatch
fell from 1.53, 1.29, 1.14 and 1.11 % to 0.87, 0.72, 0.64 and 0.63 % at vctrl 0.35, 0.55, 0.75
and 0.80 V, 0.56 to 0.57 of before; the worst sample went from 3.60 to 2.18 %. The earlier
pump ran through a copy of the configuration with the committed netlist.

The reference currents that vcbias gives at the four levels (iref_035 to iref_080, uA) were
read from the schematic pump bench, one thread each:

    signoff sim signoff/dewtap.toml cp --corner C -j 1 --out build/lead/cp_C

| corner | 0.35 V | 0.55 V | 0.75 V | 0.80 V |
|---|---|---|---|---|
| tt | 13.35 | 26.20 | 39.39 | 42.75 |
| ss_hot | 13.56 | 24.74 | 36.00 | 38.67 |
| ff_cold | 13.88 | 28.66 | 44.01 | 47.94 |

They are typed into signoff/cp.toml and signoff/pfd.toml, whose benches (cp_alone, pfd_alone)
bias the drawn pump from copies of the vcbias diodes, because bias and vcbias are not drawn.
`signoff run signoff/cp.toml` passes drc, lvs (64 devices, 12 ports), pex and the fault
cp_missing_contact, which lvs catches as a missing gate on ipn; cp_mismatch_extracted reads
1.03, 2.27 and 0.94 % at tt, ss_hot and ff_cold; cp.area_um2 is 4,402 and its wiring 351 fF.
The patch pump_ratio_slip was applied to a scratch copy, and the rebuilt GDS matched the
patched schematic; the model bench was not run on it outside CI.

## Clock path and loop deck

Schematic, seed 1, one thread.

    signoff sim signoff/dewtap.toml div8 --corner C -j 1 --out build/h_clk/div8b_C
    signoff sim signoff/dewtap.toml loop --corner tt --samples 0 -j 1 --out build/h_clk/loop_tt

div8 with keepers divides by exactly 8 at 250, 300, 600 and 700 MHz at every corner, through
the monitor buffer as in the analog top (slowest edge at its input 110, 145 and 127 ps). Alone,
with its input held high or low and no initial condition, it reaches an operating point at
every corner with every node at a rail.

The loop deck without its node shunt, with vmon in the analog top and div8 and clkmon on
their own buffer (pfd of 20:02, before its last layout change, and the schematic pump):

| fref | locked | spe_ps | even_odd_ps | power_mw | lock_cycles |
|---|---|---|---|---|---|
| 600 MHz | 1 | 6.995 | -0.035 | 2.346 | 139 |
| 300 MHz | 1 | 7.455 | 0.14 | 1.667 | 89 |

CPU time 868 s for both. A bare operating point of the loop netlist with no shunt did not
converge at tt (vmon's pnp core), converged at ss_hot for mismatch seeds 1 to 5, and at ss_hot
nominal and at tt from vctrl 0.6 V it ended with vhigh high inside the window (decks in
build/h_clk/opl). Inside the loop deck's transient it converges.

## Loop under mismatch at ss_hot

The loop bench at ss_hot and 600 MHz on the extracted pump and detector, with no node shunt,
five mismatch samples a seed, outside CI:

    signoff sim signoff/dewtap.toml loop --corner ss_hot --samples 5 --seed 1 --at fref_mhz=600 -j 3 --out build/lead/loop_ss_seed1
    signoff sim signoff/dewtap.toml loop --corner ss_hot --samples 5 --seed 2 --at fref_mhz=600 -j 6 --out build/lead/loop_ss_seed2

| run | locked | spe_ps | even_odd_ps | lock_cycles |
|---|---|---|---|---|
| nominal | 1 | 74.06 | 0.16 | 159 |
| seed 1, samples 1 to 5 | all 1 | 86.44, 53.01, 55.45, 86.22, 67.94 | -0.32 to 0.20 | 119 to 189 |
| seed 2, samples 1 to 5 | all 1 | 62.87, 57.32, 85.81, 91.47, 96.74 | 0.05 to 0.31 | |

Every sample found its operating point with no node shunt, where the first loop lost one
sample in five whatever shunt it used. The mismatch part, a sample's error less the nominal
74.06 ps, reaches 21.1 ps (seed 1) and 22.7 ps (seed 2), against 33.7 ps in the first loop
(58.2 less 24.5 ps), so it fell to 0.67 of before, not to half. The nominal error itself rose
from 24.5 ps on the schematic with estimated wire loads to 74.06 ps after extraction, over the
60 ps of static_phase_error; its cause is not isolated yet (signoff/pending). Power at ss_hot
was 2.33 mW.

## Static phase error of the drawn detector

The first CI run on the drawn blocks put the static phase error at 70.7, 74.1 and 62.0 ps at tt,
ss_hot and ff_cold (600 MHz), against 12.4, 24.5 and 8.0 ps on the schematics with estimated
wire loads. Design runs at ss_hot, 600 MHz, one thread each, with copies of the configuration
that take one block back to its schematic (no wire loads):

    signoff sim build/lead/diag/no_pfd.toml loop --corner ss_hot --samples 0 --at fref_mhz=600 -j 1 --out build/lead/diag/run_no_pfd
    signoff sim build/lead/diag/no_cp.toml loop --corner ss_hot --samples 0 --at fref_mhz=600 -j 1 --out build/lead/diag/run_no_cp

| detector | pump | spe_ps |
|---|---|---|
| extracted | extracted | 74.06 |
| schematic | extracted | 21.76 |
| extracted | schematic | 64.97 |

So the drawn detector adds about 45 to 50 ps. In the detector's own bench at ss_hot (bench
pfd_alone, copies in build/lead/diag) its balance stays put with 250 ps edges (-1.4 ps against
-1.6 ps with 60 ps edges), but moves to -21.6 ps when fb runs at 60 % duty; the schematic
detector moves by 0.5 ps for the same change (1.19 against 1.67 ps). The line's fb is not a
50 % clock at the lock point (line_short_pulse rows), so the drawn detector's sensitivity to
fb's duty is the first suspect. Its cause inside the layout is not isolated yet.

    signoff sim build/lead/diag/pfd_diag.toml pfd_duty60 --corner ss_hot -j 1 --out build/lead/diag/pfd_duty60
    signoff sim build/lead/diag/pfd_diag.toml pfd_duty60 --corner ss_hot --schematic -j 1 --out build/lead/diag/pfd_duty60_sch
    signoff sim build/lead/diag/pfd_diag.toml pfd_slow --corner ss_hot -j 1 --out build/lead/diag/pfd_slow

## Drawn detector, second pass on its duty sensitivity

Design runs at ss_hot, seed 1, on copies of the detector's duty benches with fb at 40, 50 and
60 % duty and a configuration that reads its layout from its own folder (build/h_pfd2/diag.toml):

    signoff sim build/h_pfd2/diag.toml pfd_duty40 pfd_duty50 pfd_duty60 --corner ss_hot -j 2 --out build/h_pfd2/NAME

Cause, by moving extracted capacitors of the committed netlist to ground one at a time (ngspice
on the signoff deck, build/h_pfd2/x): qdnb, the down flop's qb, runs on the Metal3 track beside
fbclk for 25 um (5.07 fF), where qupb sees 0.45 fF of refclk. qdnb rests on its keeper while fb
is low, so every fbclk edge kicks it. Grounding that one capacitor moves the 60 % balance from
-21.6 to +9.1 ps. At 50 % the same coupling had cancelled a second asymmetry, the heavier ref
clock path (7.4 fF from refclk to enrb). At ss_hot each side's wiring is worth 70 to 90 ps of
detector delay, so a few fF of difference move the balance by 3 to 5 ps each.

A candidate layout (clocks on their own track under vdd with an empty track below, each up-side
net on the same track as its down-side twin, drivers beside their flop, enrb on the track above
vss, supply tracks over the whole width) gave:

| | balance 40 % | balance 50 % | balance 60 % | drive skew tt / ss_hot | loop spe_ps at ss_hot |
|---|---|---|---|---|---|
| committed layout | -23.58 | -1.56 | -21.63 | 11.4 / 17.6 | 74.06 |
| candidate | -3.24 | 13.38 | 8.43 | 16.8 / 30.9 | 31.16 (samples 1 and 2: 27.8, 38.5) |

The candidate passed drc, lvs and pfd_gain_extracted (96.7 to 100.2 %), 1,834 um2 with 198.7 fF
of wiring, so no power was saved. It was not kept: its drive skew misses the 15 ps row at tt and
ss_hot, because a faster qb edge speeds the inverting branch of the driver and not the
transmission-gate branch, and the 40 % case still moves 16.6 ps. The loop ran at ss_hot only,
and was stopped during its third sample.

## Reruns after the last CI run

The last CI run (`.ci/run` on a clean clone with an empty HOME, exit 0) was of the commit
"layout/pfd.py: take the output path that make passes". After it, the pump's own bench gained
the loop's control capacitor on vctrl, as its next stage, and a comment of spice/rx.spice was
reworded. These were rerun, not the whole CI:

    signoff run signoff/cp.toml
    signoff sim signoff/dewtap.toml rx --corner tt -j 1 --out build/lead/rx_tt

signoff/cp.toml passed (drc, lvs, pex, faults), with cp_mismatch_extracted 1.0276, 2.2665 and
0.9450 % as before, because the bench takes only operating points. The receiver at tt gave duty
50.23 to 50.74 % and 0.257 mW, as in CI. Before that CI run, `signoff run signoff/pfd.toml`
passed after layout/pfd.py took its output path from make, with the same area.

## Main job on a fresh clone

The README's main job ran on a clone of main (commit "Main job and make bench build the C++ and
the drawn blocks' GDS first"), in a fresh folder with an empty HOME, while three design runs
shared the machine:

    bash scripts/setup.sh && make loop

It took 7 min 07 s (422 s of CPU on one thread). It built the C++ and the GDS of the pump and
the detector, then ran one loop at tt and 600 MHz with nominal devices and the extracted pump
and detector of that commit: locked 1, spe_ps 70.7, power_mw 2.564, lock_cycles 149. It exited
with status 2, because signoff sim reports the rows that the run missed (static_phase_error and
power). The detector and power work below came after it.

The same command on a fresh clone of the commit "README and datasheet: figures of the CI run on
the redrawn detector, power by block at the three corners, run times", with an empty HOME and
the machine to itself, took 7 min 14 s (428 s of CPU). On the redrawn detector and the cut
monitors it printed locked 1, spe_ps 48.7, power_mw 2.226 and lock_cycles 139 with power by
block, and exited 0.

The same command on a fresh clone of the commit "Receiver set by two rising edges, band-0
capacitor switched at its vss side, vmon with one DC state, lock window from the passives, op
bench, logic range check; runs and pending rows", with an empty HOME, while a CI run shared the
machine, took 11 min 13 s (556 s of CPU) and exited 0. It printed locked 1, spe_ps 47.72,
power_mw 2.2826 and lock_cycles 159 (extracted pump and detector, the rest schematic).

## Detector redrawn with rising-edge storage

Seed 1, no mismatch, one thread a run. Schematic runs add --schematic; extracted runs use the
Magic netlist of build/layout/pfd.gds. The pfd bench gained fb at 30 and 70 % duty, ref and fb
with 250 ps edges (10 to 90 %), a second wake case (fb 750 ps ahead, en at the end of a ref
high phase) and an ammeter in the detector's supply.

    signoff sim signoff/dewtap.toml pfd --corner ss_hot,tt,ff_cold -j 3 --out build/pfd/xN
    signoff sim signoff/dewtap.toml pfd --corner ss_hot,tt,ff_cold --schematic -j 3 --out build/pfd/final_sch

Schematic design steps at ss_hot. A clocked keeper on qb (a PMOS pair gated by the clock and by
q) replaced the weak static keeper, so qb is driven through the whole low phase and let go at the
rising edge. The reset went from a kit nand2 with an inverter pair (402.7 ps shortest pulse) to
a plain NAND chain (337.8 ps). Making the coincidence path faster than the lagging output's rise
raised the gain to 105 to 106 %, because the lagging pulse becomes a runt.

Drawn attempts, extracted (pulse is the shortest pulse at balance, shift the worst move of the
balance over fb duty and edge rate):

| run | change | wiring fF | pulse ss / tt / ff (ps) | balance ss / tt / ff (ps) | shift ss (ps) | skew ss / tt / ff (ps) | gain ss (%) |
|---|---|---|---|---|---|---|---|
| x1 | first hand-named track table, kit reset gates | 197.1 | 676 / 459 / 324 | 98 / 12.5 / 9.2 | 19.9 | 34 / 21 / 16 | fails |
| x2 | stronger q inverter, nand2_2 on rsta | 184.3 | 459 / 328 / 230 | 16.8 / 13.3 / 9.3 | 12.3 | 37 / 23 / 18 | 102.4 |
| x5 | clock buffers in the halves, one OAI reset | 198.9 | 587 / 415 / 290 | 6.3 / 8.7 / 6.5 | 12.4 | 34 / 21 / 16 | 86.6 |
| x6 | reset as a NAND chain of PCells between the halves | 192.4 | 404 / 290 / 205 | 9.3 / 7.7 / 5.4 | 8.8 | 33 / 20 / 15 | 101.9 |
| x10 | drivers sized per side against the pump's load | 194.0 | 387 / 278 / 197 | 8.2 / 6.9 / 4.7 | 6.2 | 4.9 / 3.4 / 3.5 | 102.3 |
| x11 | retimer back to sg13g2_dfrbp_1 | 212.8 | 392 / 280 / 200 | 10.9 / 8.8 / 6.1 | 6.8 | 4.9 / 3.5 / 3.5 | 102.2 |
| x12 | down half drawn device by device as a mirror | 211.4 | 392 / 281 / 200 | 28.5 / 19.9 / 14.3 | 7.9 | 4.6 / 2.9 / 3.3 | 101.6 |
| x13 | down half the exact mirror of the up half | 214.0 | 395 / 283 / 201 | 1.65 / 1.32 / 1.00 | 8.9 | 6.2 / 5.4 / 5.2 | 101.5 |
| x15 | rsta pull-down 3 um, pa2 5 um (kept) | 215.6 | 356 / 255 / 181 | 1.76 / 1.39 / 1.05 | 5.1 | 6.4 / 5.4 / 5.2 | 102.0 |
| x16 | smaller clock buffers (not kept) | | | | 7.2 | | |

The balance follows the wire on refb and fbb at about 20 ps a fF at ss_hot, because the
0.5/1 um tap-load inverter drives them (x11: 6.7 and 6.1 fF, 10.9 ps; x12: 6.7 and 5.2 fF,
28.5 ps). Only when the down half became the exact mirror of the up half, so that every twin
track has the same span, did the balance come back to the schematic's 1 to 2 ps.

The kept detector (x15), `--out build/pfd/final` and `build/pfd/final_sch`:

| figure | limit | ss_hot ext | tt ext | ff_cold ext | ss_hot sch | tt sch | ff_cold sch |
|---|---|---|---|---|---|---|---|
| balance_ps | +-20 | 1.76 | 1.39 | 1.05 | 0.38 | 0.49 | 0.33 |
| balance_shift_ps | 10 | 5.13 | 0.33 | 0.19 | 2.17 | 0.93 | 0.26 |
| reset_pulse_ps | 400 at ss_hot | 356.2 | 254.8 | 180.8 | 210.4 | 154.9 | 113.0 |
| gain_pct | 95 to 105 | 102.03 | 101.6 | 101.7 | 107.63 | 105.5 | 104.31 |
| drive_skew_ps | 15 | 6.35 | 5.37 | 5.17 | 7.45 | 5.49 | 4.90 |
| wake_dn_first | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| pfd_power_uw | | 438.5 | 491.2 | 546.8 | 280.8 | 317.5 | 358.2 |

The schematic alone misses the gain row, because the reset and the drivers are sized against
the drawn wire; the drawn block is judged extracted. The committed detector before this change,
in the new bench (extracted, a copy of the configuration reading the old files), found no
balance within 24 ps at 30 % fb duty at ss_hot, moved 18.5 ps at 70 %, and had a 590 ps pulse.

    signoff run signoff/pfd.toml -j 3
    signoff run signoff/cp.toml -j 3

Both passed. pfd_gain_extracted reads 101.54 to 102.24 %, the detector is 2,320.9 um2 with
215.6 fF of wiring, and the pump's GDS, now drawn through the shared geometry module, is
identical to the one before it by XOR. The planted missing contact is still caught by lvs. The
pump ratio patch applied to a scratch copy builds a layout that matches its patched schematic
(lvs only).

Loops at 600 MHz, nominal devices, on the kept detector:

    signoff sim signoff/dewtap.toml loop --corner C --samples 0 --at fref_mhz=600 -j 1 --out build/pfd/loop3_C

| corner | locked | spe_ps | lock_cycles | power_mw | power_pfd_mw | spe_ps, detector as schematic |
|---|---|---|---|---|---|---|
| ss_hot | 1 | 36.69 | 159 | 2.032 | 0.420 | 20.07 |
| tt | 1 | 48.70 | 139 | 2.226 | 0.474 | 49.19 |
| ff_cold | 1 | 45.45 | 109 | 2.515 | 0.529 | |

The last column comes from a copy of the configuration without the detector's layout key
(build/pfd/no_pfd_layout.toml). At tt the drawing costs nothing and the 49 ps come from the rest
of the loop; at ss_hot the drawing adds about 17 ps. The detector's own balance is 1.4 ps at
tt, so the loop's error there is not the detector's balance. An earlier schematic (latch
retimer, OAI reset) gave 30.9 ps at tt; what the loop sees there and the bench does not was not
isolated.

A latch open while ref is high was tried as the retimer and dropped: at ff_cold, en arriving
30 ps before the end of a ref high phase released the detector 40 ps after an fb edge, the
detector saw ref first and the loop ran vctrl to 1.156 V with an error of 797 ps (run
build/pfd/loop_ff_cold, deck rerun by hand in build/pfd/dbg_ff). The bench's second wake case
reads 0 for that latch at ff_cold and 1 for the kit flip-flop at every corner.

## Power by block and the monitor cuts

Every block of the analog top now draws from its own branch of vdd through a 0 V source, and
the line splits internally into vcbias, stages 0 to 5 and the input dummies. The loop bench
prints each block's power over the same last 20 cycles as power_mw; the parts summed to the
total within 0.0001 % in every run.

    signoff sim signoff/dewtap.toml loop --corner C --samples 0 --at fref_mhz=600 -j 1 --out build/power/loop_C_cut2
    signoff sim signoff/dewtap.toml BENCH --corner C -j 1 --out build/power/BENCH_C_cut2

Cuts, with the loop's figures at tt (mW):

| cut | before | after |
|---|---|---|
| phsamp: minimum-inverter clock paths gated by mode, so the race flops stand still in lock; the input inverter drives the window RC itself (R 50 um, C 5 fF) | 0.3452 | 0.1079 |
| harmdet: pulse chains of five minimum inverters, small NANDs in the pulse and latch, divider 400 kohm | 0.1752 | 0.0823 |
| tapbuf: taper 1.5 / 4.5 / 13 um NMOS (was 1.8 / 5.5 / 15) | 0.4231 | 0.4007 |

Their block rows at tt / ss_hot / ff_cold after the cuts (schematic): phsamp window early
135 / 135 / 125 ps and late 135 / 135 / 125 ps (100 to 160), race_wrong 0, d09 87.6 / 87.6 /
89.3 %, d11 106.8 / 107.9 / 111.0 %; harmdet lock margin 141.8 / 131.4 / 152.1 mV and harmonic
margin 157.3 / 154.3 / 162.3 mV (60); tapbuf edge 62.7 / 94.7 / 40.7 ps (100). The new minimum
inverter nodes carry 0.3 fF of wire each, an estimate for cells abutted in one row. A race
sweep of 8 gate-open offsets at 40 and 60 % duty, 0.9 T and 1.1 T (the phsamp deck by hand
with a stride of 4) gave 0 wrong reads of 16 at each corner; in the last 1.1 T case at 40 %
fb never switched and the race read late, which is right.

Two attempts were not kept: a harmdet pulse of three minimum inverters (about 60 ps) never
completed the latch's flip (harmonic margin -450 mV), and a phsamp delay with half the capacitor
and twice the rppd length never flagged up to 160 ps, because rppd's own capacitance grew with
its length.

Loop power by block (mW, 600 MHz, locked, the pump and the detector extracted), before the cuts
on the detector of that time and after them on the detector being drawn (pfd.spice of 03:00 at
tt and ss_hot). The ff_cold columns are copies of the deck rerun by hand on the earlier
extracted detector, because the 03:00 detector did not lock there (its latch retimer, above).

| block | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| phsamp | 0.3452 | 0.1079 | 0.2991 | 0.0912 | 0.4054 | 0.1283 |
| harmdet | 0.1752 | 0.0823 | 0.1558 | 0.0718 | 0.1994 | 0.0954 |
| tapbuf with spine | 0.4231 | 0.4007 | 0.3995 | 0.3812 | 0.4466 | 0.4216 |
| pfd | 0.4540 | 0.4617 | 0.4112 | 0.4112 | 0.5092 | 0.5098 |
| total | 2.5642 | 2.2175 | 2.3213 | 2.0194 | 2.8981 | 2.4934 |

phsamp's window alone was also run at the crossings, in design decks outside the project (a
phsamp with its standard input loads, fb moving 2 ps a period, the first flagged offset read),
each run by plain ngspice with the kit's .spiceinit beside it:

    ngspice -b build/power/design/winx_new_C.sp
    ngspice -b build/power/design/winx_old_C.sp

| crossing | early / late, cut phsamp (ps) | early / late, phsamp before the cut (ps) |
|---|---|---|
| ss, -40 C, 1.14 V | 144 / 144 | 160 / 164 |
| ff, 105 C, 1.14 V | 140 / 134 | 146 / 146 |
| ss with bcs passives | 74 / 72 | 76 / 76 |
| ff with wcs passives | no early flag up to 178 / 178 | no flag up to 178 |

The cut phsamp's ss-with-bcs figure comes from winx_new_ss_bcs0.sp, which starts fb at 0 ps,
because the deck starting at 60 ps flagged on its first sample. Both miss the 100 to 160 ps
window where passives and transistors are skewed apart
(crossing_phsamp). The line bench and the other cut blocks were not run at the crossings.

vmon's own power moved between runs of the same netlist (11.2 uW at tt in one run, 3.2 uW in
another, 2.1 uW at ss_hot), which fits a reference that does not always start (vmon_startup).

## Model bench on the redrawn detector

Seed 1, one thread a run, schematic blocks with the extracted pump and detector; the loop
figures are the model's, from parameters the same run measured.

    signoff sim signoff/dewtap.toml model --corner C -j 1 --out build/model/model_C_4
    signoff sim signoff/dewtap.toml agree --corner C -j 1 --out build/model/agree_C_4

The detector alone balances within 2.3 ps of zero error on the loop's own edges at the lock
point, at fb duty 45 %. What moves the loop is the extracted pump, which delivers net charge at
zero error, so the loop settles with fb early. The balance deck runs the receiver, the gate, the
line at its 600 MHz band, the detector and the pump on their own control capacitor, and ramps
vctrl through the lock point and back. A ramp one way only read -6.2 ps one way and -35.8 ps the
other at tt, because the pump's output capacitance (about 94 fF) draws charge as vctrl moves; the
fit now carries a term for it.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| charge balance, ps | -35.1 | -51.6 | -18.9 |
| detector width balance, ps | +1.3 | +2.3 | +1.2 |
| pfd_offset in the model, ps | -38.9 | -58.6 | -21.8 |
| fb duty at lock, % | 45.4 | 45.6 | 44.8 |
| vmon high set / clear, V | 0.834 / 0.819 | 0.828 / 0.813 | 0.838 / 0.823 |
| vmon low set / clear, V | 0.319 / 0.334 | 0.317 / 0.332 | 0.321 / 0.335 |
| window early / late, ps | 133.8 / 138.5 | 126.5 / 133.8 | 129.5 / 127.0 |
| clkmon timeout, clock stopped low, ns | 10.14 | 12.58 | 8.14 |
| kt_min | 0.0363 | 0.0224 | 0.0586 |
| kt_max | 0.119 | 0.0734 | 0.179 |
| lock_cycles | 2175 | 2195 | 2176 |
| jitter_rms_ps (estimate) | 1.78 | 1.58 | 1.32 |
| of it stages / pump / vcbias / bias reference, ps | 0.76 / 0.15 / 1.60 / 0.05 | 0.92 / 0.15 / 1.28 / 0.04 | 0.57 / 0.11 / 1.18 / 0.04 |
| input jitter, left out of the total, ps | 1.52 | 1.51 | 1.52 |
| step_error_pct (agree) | 3.75 | 3.83 | 5.66 |
| characterisation CPU, s | 405 | 449 | 408 |

The detector was still being redrawn while the agree runs went, so each corner met a slightly
different drawing of it (checksums in build/model/chain.log); the model runs are on the kept
detector. At tt the transistor loop settles about 13 ps later than the model: at cycle 99 it
reads -32.5 ps against the model's -40.0 ps, and exponential fits over cycles 50 to 100 end near
-22 ps against -35 ps. That residual was not traced.

The agreement was run once more at the three corners on the kept detector before the CI run,
one thread each, and gave 3.75, 3.83 and 4.28 % at tt, ss_hot and ff_cold, the figures that the
CI run then gave:

    signoff sim signoff/dewtap.toml agree --corner C -j 1 --out build/lead/agree_C

The flat transfer of control-voltage noise, from the model's tests on an ideal loop at 500 MHz
with KVCDL 2 ns/V over 200,000 cycles: 1 mV rms of white noise on the line's control gives
1.594 ps rms at KT 0.05 and 1.689 ps at KT 0.5 (closed forms 1.589 and 1.683), while the same
noise as pump charge on the node gives 6.400 and 2.311 ps (closed forms 6.405 and 2.309).

The logic bench on the new parameter files (build/model/logic_bench) fails 10 of 114 cases. The
eight out-of-range and ff_cold step cases are as before. tt_step_onto_pinning_band_710_mhz now
drops locked after 49.0 clk_ctl cycles and ss_hot_step_onto_pinning_band_680_mhz after 41.0,
against the bench's 40, because the detector's offset moved the frequency at which the loop
pins and vhigh sets only at the measured 0.834 and 0.828 V.

## Loop under mismatch at ss_hot on the redrawn detector

The loop bench at ss_hot and 600 MHz on the kept detector and the drawn pump, both extracted,
five samples a seed. The first command draws the samples that CI draws; the other two seeds
run outside CI.

    signoff sim signoff/dewtap.toml loop --corner ss_hot --samples 5 --at fref_mhz=600 -j 3 --out build/lead/loop_ss_mc_x15
    signoff sim signoff/dewtap.toml loop --corner ss_hot --samples 5 --seed 1 --at fref_mhz=600 -j 3 --out build/lead/loop_ss_seed1
    signoff sim signoff/dewtap.toml loop --corner ss_hot --samples 5 --seed 2 --at fref_mhz=600 -j 6 --out build/lead/loop_ss_seed2

| run | locked | spe_ps, samples 1 to 5 | power_mw |
|---|---|---|---|
| nominal | 1 | 36.69 | 2.032 |
| CI's samples | 1, 1, 0, 1, 1 | 44.93, 34.04, 112.9 (never settles), 29.26, 39.93 | 1.970 to 2.053 |
| seed 1 | all 1 | 60.23, 44.27, 43.15, 30.84, 33.20 | 2.010 to 2.051 |
| seed 2 | all 1 | 49.32, 34.77, 75.05, 47.62, 40.27 | |

Sample 3 of CI's draw is the sample of design review P2. Its error saws over 130 ps in the tail
(worst 232.9 ps) with vctrl at 0.52 V, inside the window, and even-odd 2.3 ps, where every
locked sample reads 0.3 ps or less. The other fourteen samples lock. Less the nominal error,
the mismatch part reaches 8.2 ps in CI's draw, 23.5 ps with seed 1 and 38.4 ps with seed 2,
so two samples of the fifteen are over the 60 ps row (60.23 and 75.05 ps) besides the one that
never settles. On the first drawn detector the samples read 53.0 to 96.7 ps over seeds 1 and 2
(section Loop under mismatch at ss_hot above); the mismatch part there was 21 to 23 ps with a
590 ps pulse, and the pump has not changed since.

## Receiver set by two rising edges

The rx bench as in CI (600 MHz, 50 % input, 150 mV a side through 50 ohm of rppd, five common
modes over vdd/2 +- 0.1 V, loaded as in the analog top), on the receiver whose output a pulse on
the rise of o sets and a pulse on the rise of ob resets. Schematic. The first line's figures are
the three sign-off corners, the second CI's ten samples at ss_hot, the third ten more samples of
another draw, the last the crossings.

    signoff sim signoff/dewtap.toml rx --corner tt,ss_hot,ff_cold --samples 0 -j 1 --out build/rx/final
    signoff sim signoff/dewtap.toml rx --corner ss_hot --samples 10 -j 2 --out build/rx/final_mc
    signoff sim signoff/dewtap.toml rx --corner ss_hot --samples 10 --seed 1 -j 2 --out build/rx/final_mc_seed1
    signoff sim benches/crossings.toml rx --corner ss_cold,ff_hot_low,ss_bcs,ff_wcs --samples 0 -j 1 --out build/rx/cross

| corner | duty (%) | delay (ps) | power (mW) | before: duty, delay, power |
|---|---|---|---|---|
| tt | 49.98 to 50.00 | 776 | 0.365 | 50.23 to 50.74, 511, 0.257 |
| ss_hot | 49.82 to 49.83 | 1013 | 0.303 | 50.60 to 50.83, 658, 0.200 |
| ff_cold | 49.95 to 49.96 | 656 | 0.443 | 50.05 to 50.52, 416, 0.325 |
| ss_cold | 49.99 to 50.00 | 1059 | 0.291 | |
| ff_hot_low | 49.78 to 49.79 | 712 | 0.357 | |
| ss_bcs | 49.86 to 49.87 | 953 | 0.318 | |
| ff_wcs | 49.93 to 49.94 | 690 | 0.413 | |

Under mismatch at ss_hot, duty over the five common modes:

| sample | duty (%) | sample, --seed 1 | duty (%) |
|---|---|---|---|
| 1 | 51.15 to 51.70 | 10001 | 49.25 to 50.38 |
| 2 | 47.61 to 47.80 | 10002 | 51.73 to 52.66 |
| 3 | 49.16 to 49.44 | 10003 | 49.38 to 49.85 |
| 4 | 49.65 to 49.73 | 10004 | 51.91 to 51.93 |
| 5 | 49.77 to 50.16 | 10005 | 50.65 to 51.10 |
| 6 | 50.85 to 51.43 | 10006 | 47.89 to 48.17 |
| 7 | 51.31 to 51.54 | 10007 | 54.94 to 55.94 |
| 8 | 49.14 to 49.20 | 10008 | 48.17 to 48.36 |
| 9 | 52.15 to 52.56 | 10009 | 48.82 to 49.29 |
| 10 | 46.93 to 47.60 | 10010 | 47.68 to 47.86 |

The receiver before this change read 46.34 to 54.91 % over CI's ten samples (the same command
on the old cell, build/rx/base_mc). Delay under mismatch is 979 to 1050 ps and power 0.29 to
0.31 mW. Sample 10007 misses the 53.5 % row. Runs with mismatch on one group of devices at a time
(direct ngspice on copies of the bench's decks with the kit's mismatch libraries and signoff's
seeds, vdd/2, ss_hot) put 51.5 % of it in the NMOS input pair and 51.8 % in the NMOS mirror loads
alone. The eight design attempts are in Design failures (Receiver). No 300 MHz duty was measured.

## Line at the lock point under a continuous clock

The linecont bench's new section finds the vctrl at which a continuous 50 % clock's rising edge
takes exactly T from ref to fb on band 1 at 600 MHz, then runs 50, 44 and 56 % input there for
30 cycles and measures cycles 20 to 27 edge by edge. Schematic.

    signoff sim signoff/dewtap.toml linecont line quad vcbias --corner tt,ss_hot,ff_cold -j 2 --samples 0 --out build/line/final2
    signoff sim signoff/dewtap.toml linecont --corner ss_hot --samples 5 -j 2 --out build/line/final2_mc
    signoff sim benches/crossings.toml linecont line --corner ss_cold,ff_hot_low,ss_bcs,ff_wcs -j 2 --samples 0 --out build/line/cross2
    signoff sim signoff/dewtap.toml model --corner tt,ss_hot,ff_cold -j 2 --out build/line/model2

The same benches on the stage before the change are build/line/base, build/line/base_mc and
build/line/cross (the tt figures of the old stage are from build/line/try_tt).

| figure | limit | tt | ss_hot | ff_cold | old stage, tt / ss_hot / ff_cold |
|---|---|---|---|---|---|
| line_lock_duty_min (%) | at least 35 | 35.36 | 37.90 | **31.63** | 31.79 / 29.42 / 30.00 |
| line_lock_duty_max (%) | at most 65 | 55.03 | 55.08 | 52.85 | 57.33 / 58.56 / 53.80 |
| line_lock_delay_shift (ps) | at most 10 | **31.39** | **20.69** | **29.24** | 60.05 / 70.78 / 39.04 |
| shift at 44 % (ps) | | 5.78 | 1.86 | 6.07 | 6.53 / 17.53 / 1.40 |
| lock vctrl (V) | | 0.4631 | 0.5710 | 0.4174 | 0.4853 / 0.5804 / 0.4461 |
| line_short_pulse_40 (%) | at least 30 | **21.67** | **28.78** | **7.056** | 7.489 / 4.595 / 0.016 |
| line_short_pulse_60 (%) | at most 70 | 61.23 | 60.17 | 59.71 | 69.24 / 73.14 / 63.03 |
| line_pretrim_switching_600 (% of vdd) | at least 90 | 103.78 | 103.02 | 103.87 | 102.40 / 95.70 / 103.26 |
| line_pretrim_switching_300 (% of vdd) | at least 90 | 101.26 | 95.58 | 101.54 | 100.78 / 87.27 / 101.56 |
| line_delay_min (ns) | at most 1.58 | 0.964 | 1.224 | 0.788 | 0.902 / 1.144 / 0.736 |
| line_delay_max (ns) | at least 3.5 | 6.20 | 6.67 | 5.73 | 6.51 / 6.96 / 6.04 |
| band_overlap (%) | at least 10 | 67.8 | 53.5 | 74.9 | 75.1 / 63.5 / 81.1 |
| quad_error (% of T) | at most 4 | 0.217 | 0.144 | 0.356 | 0.239 / 0.157 / 0.354 |
| kt_min, model | at least 0.02 | 0.0342 | 0.0231 | 0.0607 | 0.0363 / 0.0224 / 0.0586 |
| kt_max, model | at most 0.2 | 0.116 | 0.0761 | 0.168 | 0.119 / 0.0734 / 0.179 |

Under mismatch at ss_hot (five samples of the new stage's draw) fb reads 36.65 to 58.67 % and
the rising edge moves by 17.28 to 31.25 ps for a 56 % input. The old stage's draw read 25.23 to
68.33 % and 57.0 to 148.2 ps. At the crossings fb reads 32.3 to 57.3 % and the edge moves by 23.3
to 28.4 ps at ss_cold, ss_bcs and ff_wcs; at ff_hot_low band 1 is shorter than T even at
0.35 V, so the lock section prints nothing there. The line's own rows hold at every crossing,
with band overlap 37.9 % or more. The vcbias rows did not change. quad's 20-sample row at tt was
not rerun on the new stage outside CI. The model run's lock time and jitter came from a tree that
also held other blocks' unfinished changes and are not quoted.

## vmon's reference with one DC state

Schematic, nominal devices. The vmon bench now also starts three more monitors from forced
states of the reference (no current, legs at 0.2 V with the start-up off, full current).

    signoff sim signoff/dewtap.toml vmon --corner tt,ss_hot,ff_cold -j 2 --out build/mon/vmon_g_sign
    signoff sim benches/crossings.toml vmon --corner ss_cold,ff_hot_low,ss_bcs,ff_wcs -j 2 --out build/mon/vmon_g_cross

| corner | high set (V) | high clear | low set | low clear | power (uW) | start (us) | start spread (uV) |
|---|---|---|---|---|---|---|---|
| tt | 0.8174 | 0.8090 | 0.3397 | 0.3472 | 12.18 | 0.834 | 15.3 |
| ss_hot | 0.8135 | 0.8055 | 0.3381 | 0.3462 | 10.07 | 0.937 | 6.0 |
| ff_cold | 0.8197 | 0.8115 | 0.3406 | 0.3478 | 14.90 | 0.736 | 49.5 |
| ss_cold | 0.8176 | 0.8093 | 0.3395 | 0.3470 | 11.48 | 1.025 | 26.4 |
| ff_hot_low | 0.8198 | 0.8122 | 0.3411 | 0.3483 | 11.55 | 0.901 | 11.3 |
| ss_bcs | 0.8148 | 0.8074 | 0.3392 | 0.3466 | 12.22 | 0.844 | 7.5 |
| ff_wcs | 0.8164 | 0.8076 | 0.3389 | 0.3465 | 12.40 | 0.849 | 29.9 |

Input leak is 0.06 to 3.5 pA and no flag chatters at any corner. The old cell set at 0.828 to
0.838 V and 0.317 to 0.321 V. Design decks with four monitors on one supply, each forced into one
state by .ic and released, showed the old reference resting with its ladder top at 0.15 V at
ss_bcs and 0.23 V at tt after 20 us (build/mon/design). The three attempts are in Design
failures (Whole loop).

The op bench runs a plain operating point of the analog top with ngspice's transient fallback
off (`optran 1 1 1 0 1u 0`, a zero step; a deck with no DC solution then logs no transient op),
on bands 0, 3 and 6 with vctrl held at 0.35, 0.6 and 0.8 V through 100 kohm of rppd:

    signoff sim signoff/dewtap.toml op --corner tt,ss_hot,ff_cold -j 2 --out build/mon/op_e_sign
    signoff sim benches/crossings.toml op --corner ss_cold,ff_hot_low,ss_bcs,ff_wcs -j 2 --out build/mon/op_e_cross

On the old vmon 4 of 9 cases at ss_bcs landed in the resting state. With the new vmon, the stage
before the band-0 change and the new phsamp, every one of the 9 cases converged with the right
vmon state at all seven corners (vmon 8.8 to 11.8 uA at the operating point).

## Lock window from the passives alone

Design decks (two phsamps in window mode on one ref, fb leading or lagging 2 ps more each period
from 70 ps) first measured the kit's passives: rppd times cap_cmim is 1.227 of tt at ss_hot
(wcs) and 0.804 at ff_cold (bcs), 1.53:1, and within 0.82 to 1.20 at the crossings. A 100 to
160 ps window therefore leaves about 2 % a side even with no gate delay in it. The kept window
detector races the other input through the RC against the own input through one inverter.

    signoff sim signoff/dewtap.toml phsamp --corner tt,ss_hot,ff_cold -j 2 --out build/mon/ph_e_sign
    signoff sim benches/crossings.toml phsamp --corner ss_cold,ff_hot_low,ss_bcs,ff_wcs -j 2 --out build/mon/ph_e_cross

| corner | window early / late (ps) | before (first runs) |
|---|---|---|
| tt | 125 / 125 | |
| ss_hot | 155 / 155 | |
| ff_cold | 105 / 105 | |
| ss_cold | 145 / 145 | 144 / 144, and no operating point in the bench |
| ff_hot_low | 115 / 115 | 140 / 134 |
| ss_bcs | 115 / 115 | 74 / 72 |
| ff_wcs | 145 / 135 | no early flag up to 178 |

The bench reads the window in 10 ps steps. The sign-off corners above are from the runs with the
resistor at 25 um on the stage before the band-0 change (build/mon/ph_i_sign_headstage), the
crossings from build/mon/ph_f_cross. At the crossings the bench's line settings, chosen by
temperature for the sign-off corners, miss the line rows (ss_cold d09 0 %, d11 188 %) and read
1 or 2 wrong races. A design deck of one phsamp in window mode at tt drew 123.8 uW against
118.2 uW before.

## Pump bench with a DC state for its preset pump

    signoff sim benches/crossings.toml cp --corner ss_cold,tt,ss_hot,ff_cold -j 2 --out build/lead/cp_fix

The bench's second pump now holds its preset on through the DC sweeps. cp_leak_off reads 0.0033 nA
at ss_cold (5.45 nA before), 0.017 nA at tt, 0.226 at ss_hot and 0.071 at ff_cold, and no sweep
needs the transient fallback. The other figures at ss_cold: cp_mismatch 2.10 %, alpha 0.607,
charge per cycle -0.521 fC, preset 76.8 ns; at the sign-off corners cp_mismatch 1.25 to 1.65 %,
alpha 0.642 to 0.696, charge per cycle -0.545 to -0.714 fC, preset 54.8 to 75.1 ns (extracted
pump, schematic bias and vcbias).

## Logic: range check and the vmon loss rule

The logic bench and model are C++ around the Verilated logic; no ngspice.

    make all && build/model/logic_bench
    bash tb/reset.sh
    SIGNOFF_DIR=build/logic/flow FLOW_CORES=1 bash flow/run.sh

With the parameter files measured before the vmon change, 4 of 117 cases failed: the three
out_of_range_700_mhz cases and tt_step_onto_pinning_band_710_mhz (45.0 clk_ctl cycles against
40). On a copy of the parameter files with vmon's high set at 0.81 V the pinning cases took 26.0
and 28.0 cycles and 3 of 117 failed. The steps from 300 to 600 and 520 MHz at ff_cold dropped
locked after 6.6 and 6.5 clk_ctl cycles, and 200 MHz ended in cal_fail at every corner; over 20
seeds and 40, 50 and 60 % duty at each corner, 200 MHz ended in cal_fail in 60 of 60 runs and 300
and 320 MHz locked in 60 of 60. The model's lock time was 2376, 2195 and 2384 reference cycles at
tt, ss_hot and ff_cold (2175, 2195, 2176 before). The three attempts at 700 MHz are in Design
failures (Logic and model). The flow routed with no violation, setup slack 1.484 and 2.152 ns
and hold slack 0.323 and 0.080 ns at the slow and fast corners, 15,822 um2 and 6,475 cells.

## Loop under mismatch on the new receiver and line

    signoff sim signoff/dewtap.toml loop --corner ss_hot --samples 5 --at fref_mhz=600 -j 5 --out build/lead/loop_ss_mc1

On the receiver set by two rising edges and the line with the band-0 capacitor switched at its
vss side (extracted pump and detector), every one of CI's five samples at ss_hot locked: 20.31,
36.44, 31.89, 48.44 and 14.16 ps, in 139 to 169 cycles (extracted pump and detector, the rest
schematic). The CI run on the same cells read the same five figures. The nominal run read 39.70 ps and
2.091 mW. The sample that never settled before (design review P2) is among them. Seeds 1 and 2
were not run on these cells.

The phsamp bench's line settings were re-derived for the new line from the model bench's band
tables (build/line/model2) and rerun (`signoff sim signoff/dewtap.toml phsamp --corner
tt,ss_hot,ff_cold --samples 0 -j 3 --out build/lead/phsamp`): d09 89.6 to 90.3 %, d11 110.0 to
110.3 %, race 0, window 105 to 155 ps. The op bench at the three sign-off corners gave 9 of 9
converged with the right vmon state (build/lead/op). The logic bench on the parameter files that
the model bench measured on the new line, vmon and phsamp fails 3 of 117 cases, the three
out_of_range_700_mhz cases.

## Loop under mismatch, seeds 1 and 2, on the present cells

The loop bench at ss_hot and 600 MHz on the commit "Benches: input clock through 50 ohm rppd
sources in the loop, agree and balance decks", with the extracted pump and detector and every
other block as schematic, five mismatch samples a seed, outside CI:

    signoff sim signoff/dewtap.toml loop --corner ss_hot --samples 5 --seed 1 --at fref_mhz=600 -j 2 --out build/seeds/seed1
    signoff sim signoff/dewtap.toml loop --corner ss_hot --samples 5 --seed 2 --at fref_mhz=600 -j 1 --out build/seeds/seed2
    signoff sim signoff/dewtap.toml loop --corner ss_hot --samples 0 --at fref_mhz=600 -j 1 --out build/seeds/nominal

Every sample deck loads the kit's ss mismatch libraries with wcs passives at 1.14 V and 105 C.
A `--samples 5` call also runs the nominal deck, and it printed the same figures as the
separate nominal run. CPU is the user and system time of each ngspice run. For samples 10001
and 20001 only the wall time is known.

| sample | locked | spe_ps | mismatch part (ps) | lock_cycles | wander_tail_ps | power_mw | vctrl_end (V) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| nominal | 1 | 39.54 | | 149 | 5.5 | 2.091 | 0.605 | 357 |
| 10001 | 1 | 43.69 | +4.15 | 149 | 5.1 | 2.103 | 0.622 | 329 (wall) |
| 10002 | 1 | 48.38 | +8.84 | 149 | 5.7 | 2.109 | 0.616 | 345 |
| 10003 | 1 | 27.56 | -11.98 | 159 | 6.1 | 2.076 | 0.577 | 354 |
| 10004 | 1 | 12.22 | -27.32 | 149 | 4.0 | 2.078 | 0.594 | 337 |
| 10005 | 1 | 46.42 | +6.88 | 149 | 5.5 | 2.092 | 0.614 | 355 |
| 20001 | 1 | 46.12 | +6.58 | 159 | 5.6 | 2.084 | 0.602 | 341 (wall) |
| 20002 | 1 | 71.27 | +31.73 | 149 | 5.1 | 2.087 | 0.617 | 339 |
| 20003 | 1 | 10.41 | -29.13 | 159 | 4.4 | 2.077 | 0.577 | 388 |
| 20004 | 1 | 35.12 | -4.42 | 149 | 5.8 | 2.088 | 0.601 | 397 |
| 20005 | 1 | 55.65 | +16.11 | 149 | 6.3 | 2.089 | 0.615 | 438 |

All ten samples lock in 149 or 159 cycles from a starting error of -156 to -194 ps. The
mismatch part is a sample's error less the nominal 39.54 ps. It spans -27.3 to +8.8 ps with
seed 1 and -29.1 to +31.7 ps with seed 2, and the ten samples have a standard deviation of
18.9 ps about a mean of 39.7 ps. Sample 20002 reads 71.27 ps, over the 60 ps of
static_phase_error_mismatch, a row that CI judges on its own draw only.

The error is still falling by 0.09 to 0.15 ps a cycle when the deck declares lock. A geometric
fit to the last three 20-cycle means puts every settled error 1 to 4 ps lower, so sample 20002
stays over 60 ps. The error grows with the final vctrl (correlation 0.80 over the ten samples).
The deck has no noise source, so the 4.0 to 6.3 ps of wander over the last 40 cycles is the
settling slope, and the tail scatters 0.22 to 0.33 ps rms about a straight line. This is not
random jitter. Power is 2.076 to 2.109 mW, against 2.091 mW nominal.

The seeds are the ones used in Loop under mismatch at ss_hot on the redrawn detector. The
receiver and line have changed since then, and the draw follows the order of instances, so a
sample id here need not be the same draw as the one with that id there.

## Operating point at ss, -40 C, 1.14 V

The op bench at the crossing, on the commit "Benches: input clock through 50 ohm rppd sources in
the loop, agree and balance decks", schematic with the extracted pump and detector, nominal
devices, and copies of its generated deck under build/rxop/dbg run by ngspice directly.

    signoff sim benches/crossings.toml op --corner ss_cold -j 1 --out build/rxop/op_ss_cold

| deck | receiver | converged |
|---|---|---|
| op bench, rppd clock sources | present | 9 of 9, dynamic gmin stepping in every case |
| copy, plain 50 ohm sources | present | 0 of 9 (dynamic gmin, true gmin and source stepping fail) |
| copy, plain 50 ohm, band 0, three vctrl | present | 0 of 3 |
| same | cell of 7545a21 | 3 of 3 |
| same | present first stage, squaring of 7545a21 | 3 of 3 |
| same | first stage of 7545a21, present pulses and latch | 3 of 3 |
| same | latch held by its inputs (attempt below) | 3 of 3 |

The receiver alone at ss, -40 C, 1.14 V (0.525 and 0.675 V through 50 ohm, two inv_1 loads)
settles with out at 1.14 V while inp is below inn, with both pulse gates inactive (sb and rb
at vdd). Two attempts held each pulse on while its own receiver is high and the other low, one
NMOS in parallel and one PMOS in series on each gate. They were run with

    signoff sim signoff/dewtap.toml rx --corner tt,ff_cold --samples 0 -j 2 --out build/rxop/rx_M2
    signoff sim signoff/dewtap.toml rx --corner ss_hot --samples 10 -j 2 --out build/rxop/rx_mc
    signoff sim signoff/dewtap.toml op --corner tt,ss_hot,ff_cold -j 2 --out build/rxop/op_after
    signoff sim benches/crossings.toml op --corner ss_cold -j 1 --out build/rxop/op_ss_cold_after

| hold NMOS | tt duty (%) | tt delay (ps) | ff_cold power (mW) | ss_hot samples (%) | op tt; ss_hot; ff_cold; ss_cold |
|---|---|---|---|---|---|
| none (present) | 49.981 to 49.995 | 775.7 | 0.443 | 46.93 to 52.56 | 9; 9; 9; 9 |
| 0.8 um | 49.947 to 49.984 | 793.5 | 0.4482 | not run | 8 at tt (copy), band 6 at 0.35 V fails |
| 0.3 um | 49.945 to 49.983 | 785.9 | 0.4456 | 47.60 to 52.62 | 8; 9; 9; 9, band 0 at 0.35 V fails at tt |

The present cell's tt figures are from a run of the same bench into build/rxop/rx_before_tt,
its ff_cold power and ss_hot samples from the CI run of Receiver set by two rising edges.
Neither attempt was kept (Design failures, Receiver). No run outside build/rxop used them.

## Logic without the range check

The logic bench and the reset test on the RTL with the range check removed, design runs before
CI, model on the parameter files in tests/cases/params (the three sign-off corners and
ff_hot_low, copied from the crossing run of the model bench):

    make -C model
    build/model/logic_bench
    bash tb/reset.sh
    build/model/model_figures tests/cases/params/tt.txt

The logic bench ran 117 cases with 6 failures, the 200 and 700 MHz inputs at each corner, which
lock on band 7 and on bands 0 to 3. The three cold starts at ff_hot_low (300, 450 and 600 MHz,
50 % input) lock, and cold_start_failures is 0. The reset test read unknown_outputs = 0 over
1,592 cycles and visited all 12 states. The model's lock time on the sign-off corners' files is
2176, 2184 and 2176 cycles at tt, ss_hot and ff_cold, where CI's model bench read 2384, 2184 and
2384 with the range check. The CI run after the change read 2176, 2184 and 2176 on its own
parameters, and 6 of 117 logic-bench cases failed, the same six.

## Main job on a fresh clone, after the range check was removed

The README's main job on a clone of main (commit "Docs: sources named on the runs outside CI,
failure notes for the two phase-error misses, corrector headroom from the CI run"), in a fresh
folder with an empty HOME, with nothing else running:

    bash scripts/setup.sh && make loop

It took 9 min 50 s and exited 0. The loop at tt and 600 MHz (nominal devices, extracted pump and
detector) read locked 1, spe_ps 47.48, power_mw 2.282 and lock_cycles 159, the figures of the CI
run.

## Corrector, 7-bit logic, measured line duty and vmon: design runs

These runs built the duty corrector and the changes that came with it. Each was run from the
project root, one ngspice thread a run. Folders named runs/... were scratch folders beside the
checkout (run folders, scratch signoff configurations that list the cells and benches named,
and development copies of decks); they are not kept. A scratch configuration of kind models
carries the three sign-off corners of the limits file, or includes benches/crossings.toml.

### Supply meters out of the product netlist
#### Build and unit tests

    make all && make unit

Exit 0. Generator tests 6 passed, 0 failed; meas 30 passed, 0 failed; model 41 passed, 0 failed.
The regenerated build/metered/dewtap.spice and line.spice equal benches/metered/ byte for byte.
A one-line change to benches/metered/line.spice made `make unit` stop with exit 2 and the
message "benches/metered/line.spice differs from spice/line.spice metered: run make meter".

#### Loop at tt, 600 MHz, before and after

Before: a copy of the working tree with the meters still in spice/ (runs/meter/base),
after `make layout` there:

    cd runs/meter/base && signoff sim signoff/dewtap.toml loop --corner tt --samples 0 --at fref_mhz=600 -j 1 --out runs/meter/loop_tt_base

After: the product netlists without sources and benches/loop.sp on benches/metered/, after `make layout`:

    signoff sim signoff/dewtap.toml loop --corner tt --samples 0 --at fref_mhz=600 -j 1 --out runs/meter/loop_tt

Both exited 0 (8 min 32 s and 8 min 44 s of wall time, one thread). run.sp and cells.spice of the
two runs are identical, and so is every printed figure:

| figure | tt, 600 MHz |
|---|---|
| locked | 1 |
| spe_ps | 47.48 |
| power_mw | 2.2824324 |
| lock_cycles | 159 |
| power_rx_mw | 0.36505536 |
| power_gatesync_mw | 0.03302532 |
| power_icg_mw | 0.023712744 |
| power_monbuf_mw | 0.016376364 |
| power_div8_mw | 0.036408324 |
| power_clkmon_mw | 0.04181502 |
| power_vcbias_mw | 0.22326876 |
| power_stages_mw | 0.31734516 |
| power_dummies_mw | 0.027079176 |
| power_tapbuf_mw | 0.40019244 |
| power_pen_mw | 2.0120112e-06 |
| power_pfd_mw | 0.47434464 |
| power_cp_mw | 0.073433772 |
| power_bias_mw | 0.043330104 |
| power_phsamp_mw | 0.112262184 |
| power_harmdet_mw | 0.082596456 |
| power_vmon_mw | 0.012184092 |
| power_blocks_mw | 2.282431928 |
| power_sum_diff_pct | -2.06792017e-05 |

These equal the figures document of the CI run at its printed digits (power 2.282 mW, spe 47.48
ps, every block's power at tt).

#### Operating-point bench against the meter-less top

benches/op.sp prints each case's vmon current from i(v.xdut.vvmon), and it still includes spice/.

    signoff sim signoff/dewtap.toml op --corner tt -j 1 --out runs/meter/op_tt

Exit 1 after 1 min 23 s: `Error: RHS "i(v.xdut.vvmon)*1e6" invalid`, and op_converged and
op_vmon_state were not measured. A copy of the deck with its two includes on benches/metered/
(runs/meter/op_metered.sp, absolute include paths, scratch configuration
runs/meter/op_metered.toml that includes signoff/dewtap.toml):

    signoff sim runs/meter/op_metered.toml op_metered --corner tt -j 1 --out runs/meter/op_metered_tt

Exit 0 after 2 min 50 s: op_converged 9, vmon_state_right 9.

### Duty-adjust stage
Every run was made from the project root with the scratch configuration runs/dca/scratch.toml
(kind models, the three corners of the limits file, cells stage, vcbias, bias and dca, one
thread). spice/dca.spice is written by runs/dca/gen.py; its parameters at each run are
given. "duty" is at the dca output, from vdd/2 crossings, 600 MHz, 50 % input unless said.

#### Development runs (tt)

| run | command | design | printed |
|---|---|---|---|
| dev1, dev2 | `signoff sim runs/dca/scratch.toml dcadev --corner tt --out runs/dca/dev2` | first design: ramp-up cells, nmos units, flops on `a`, line at vctrl 0.45 V, band 1 | codes 64/0/32/48/80/96/127: duty 54.3/18.4/30.1/42.7/63.7/70.3/87.2 %, rise 978/1030/1019/1000/960/958/956 ps, power 0.199 mW at mid |
| dev3 | `... noline --corner tt --out .../dev3` (noline.sp, vcbias only) | same | rise 983 to 954 ps over the codes without the line: the rise shift is inside the dca |
| dev4 | `... split --corner tt --out .../dev4` (split.sp, split supplies) | low-threshold sense, pb cap | mid code: bias 5.5 uA, cells 72 uA, flops 67 uA, logic 22 uA |
| dev5 | same, `--out .../dev5` | gated flop clock, smaller gates | bias 5.4, cells 42.6, flops 7.2, logic 17.6 uA; mid duty 58.1 %; rise 880 to 850 ps |
| dev6 | same, `--out .../dev6` | filtered gate per cell, 1.5 um rise reset | mid 54.5 %; rise 844 to 835 ps; 0->64: 0.36 %/code; 96->127: 0.53 %/code |
| dev7 | same, `--out .../dev7` | all switches 0.13 um, bit weights | bits 0,1,2,3,4 and 6: 0.96, 1.26, 1.82, 3.11, 5.41 and 22.94 % |
| dev8 | same, `--out .../dev8` | pmos units at vdd, WS 10 | bits 0,1,2,3,4 and 6: 0.443, 0.578, 0.858, 1.41, 2.57 and 12.29 %; rise 566 ps |
| tt1 | `signoff sim runs/dca/scratch.toml dca --corner tt --out runs/dca/tt1` | first full bench, first design | step_600 0.279, step_300 0.420, rise_shift 3.6 ps, carries -3.9/-2.7/-3.1, range_lo -6.2, range_hi 15.5, power 0.0916 mW, 8 min 11 s |
| tt2 | same, `--out .../tt2` | first design, bits 1-4 at 0.85, legs at 0.6, WS 8 | step_600 0.081, step_300 0.430, carries -12.2/-3.3/-17.4, range -10.0/+10.3, extra edges 15 (window count then unshifted), power 0.086 mW |
| dev9 to dev13 | `... split2 --corner tt --out .../devN` (split2.sp) | edge-armed cells (second design) | dev10: mid 60.7 %, 0->64 0.54 %/code, code 96 lost a pulse; dev11: cells 41, logic 63 uA; dev13: codes 64/0/31/32/63/95/96/127 duty 50.05/21.5/35.4/36.8/49.3/62.9/64.3/74.0 %, rise 1107 to 1102 ps, 0.129 mW |
| tt3 | `signoff sim runs/dca/scratch.toml dca --corner tt --out runs/dca/tt3` | second design, pmos units, WS 11.2, legs 0.14/0.37/0.76 | vlock600 0.4568, vlock300 0.4579, step_600 0.389, step_300 0.284, rise_shift 3.44 ps, carries 0.48/0.66/0.10, range_lo -14.8, range_hi 19.7, mid offset 0.35, settle 0.13, power 0.129 mW, edges 1 (window not yet shifted by the rise delay), 7 min 6 s |
| ss3 | same, `--corner ss_hot --out .../ss3` | same | operating point failed at ss_hot (pmos units with source, drain and well at vdd); an op-only bisection (op_*.sp in ss3/spec/dca/ss_hot) converged with the units removed or as nmos at vss |
| tt4 | `signoff sim runs/dca/scratch.toml dca --corner tt --out runs/dca/tt4` | nmos units at vss, legs 0.14/0.70/1.45, smaller logic | operating point failed, no figures |
| ff4 | same, `--corner ff_cold --out .../ff4` | same netlist as tt4, bench without .nodeset | vlock600 0.5095, vlock300 0.5117, step_600 0.303, step_300 0.275, rise_shift 1.64 ps, carries -0.11/0.54/0.02, range_lo -12.7, range_hi 15.4, mid offset -0.19, settle 0.12, power 0.132 mW, extra edges 0 |
| ss5 | same, `--corner ss_hot --out .../ss5` | bench with .nodeset | operating point failed (killed) |
| tt5 | same, `--corner tt --out .../tt5` | bench with .nodeset, WS 11.2, bit 5 8.35 um | vlock600 0.4295, vlock300 0.4578, step_600 0.398, step_300 0.346, rise_shift 3.12 ps, carries -0.16/0.60/-0.06, range_lo -16.12, range_hi 19.18, mid offset 0.00, settle 0.010, power 0.121 mW, edges 0 (outr 34, outf 34, ckr 34) |
| ss6 | same, `--corner ss_hot --out .../ss6` | tt5 netlist, bench with rshunt | vlock600 0.522, band 5 lock search failed (vlock300 read 1.0), step_600 0.408, rise spread 3.0 ps over codes 31 to 96, carries -0.2/+1.0/+0.1 steps, 40 % input at code 0 at vpre gave no output edges, run voided by the failed measures; 6 min 28 s |
| tt7 | same, `--corner tt --out .../tt7` | WS 10.9, bit 5 8.5 um, output driver 0.45/0.9 | band 1 lock search read 0.740 (a failed point inside the sweep), band 5 read 1.0, so the lock-point figures are void; at vpre: range_lo -16.27, range_hi 19.39; edges 0 |

#### Final design (spice/dca.spice as written by gen.py now) and final bench

| run | command | printed |
|---|---|---|
| tt9 | `signoff sim runs/dca/scratch.toml dca --corner tt --out runs/dca/tt9` | vlock600 0.4315, vlock300 0.5210, step_600 0.400, step_300 0.302, rise_shift 2.96 ps, carries 31/32 0.24, 63/64 0.17, 95/96 0.34 (dnl_min_lsb 0.17), range_lo -16.27, range_hi 19.39, mid offset -0.09, settle 0.136, power 0.119 mW, vpre 0.748, edges 0 (outr 34, outf 34, ckr 34); 7 min 18 s |
| ss9 | same, `--corner ss_hot --out runs/dca/ss9` | vlock600 0.5204, vlock300 0.7731, step_600 0.406, step_300 0.237, rise_shift 2.59 ps, carries 0.18/0.56/0.31, range_lo -20.93, range_hi 17.29, mid offset 3.07, settle 0.085, power 0.106 mW, vpre 0.710, edges 0; the 40 % input at code 0 at vpre gave no output edges (duty read 0); 7 min 7 s |
| ff9 | same, `--corner ff_cold --out runs/dca/ff9` | vlock600 0.3913, vlock300 0.4541, step_600 0.413, step_300 0.325, rise_shift 7.25 ps, carries 0.34/-0.02/0.65, range_lo -12.91, range_hi 15.74, mid offset -1.69, settle 0.281, power 0.134 mW, vpre 0.786, edges 0; 7 min 4 s |

After ff9 only the comments of the three band legs in spice/dca.spice changed (gen.py); the
devices are those simulated in tt9, ss9 and ff9.

Duty by case (tt9, ss9), codes 64, 48, 80, 31, 32, 63, 95, 96 at the 600 MHz lock point, 48 and
80 at the 300 MHz lock point, then vpre: 40 % input at codes 0 and 127, 60 % at 0 and 127:

- tt9: 50.0 (row 0, from step and offset), 43.41, 56.21, 37.19, 37.28, 49.84, 62.59, 62.73 | 43.78, 53.45 | 23.42, 59.39, 43.73, 79.78 %; rise 1.0940 to 1.0911 ns
- ss9: 45.63, 58.62, 38.04, 38.11, 52.85, 62.67, 62.79 (codes 48 to 96) | 46.59, 54.18 | 0, 57.29, 39.07, 78.42 %; rise 1.3583 to 1.3565 ns

### Duty detector and linecont from crossings
All runs from the project root, one ngspice thread each.

#### linecont at tt, duty from crossings

    signoff sim signoff/dewtap.toml linecont --corner tt --out runs/dutydet/linecont_tt

The command also started five mismatch samples at tt in parallel; they were stopped by pid
(exit code -15) to keep to one simulation at a time, so the three mismatch rows read "not
measured" in this run. The nominal tt run finished (4 min 17 s).

Figures printed at tt (new, from vdd/2 crossings) against the mean-voltage figures of the same
run (the avg measures a40, a60, atap and afb that the deck still makes) and doc/figures.md:

| figure | mean over vdd | from crossings |
|---|---|---|
| duty40_fb_pct (row line_short_pulse_40, at least 30) | 21.67 (doc/figures.md 21.67) | 22.53, still missed |
| duty60_fb_pct (row line_short_pulse_60, at most 70) | 61.23 (doc/figures.md 61.23) | 62.45, met |
| pre600_40_tap_pct / fb | 38.97 / 37.67 | 39.68 / 38.35 |
| pre600_60_tap_pct / fb | 58.88 / 57.80 | 59.48 / 58.48 |
| pre300_40_tap_pct / fb | 38.87 / 37.11 | 39.01 / 37.30 |
| pre300_60_tap_pct / fb | 58.86 / 57.51 | 59.01 / 57.70 |

Other figures of that run, unchanged in method: vlock_v 0.45036, swing40_pct 88.645,
swing60_pct 102.83, lock_fb_duty_min_pct 35.36, lock_fb_duty_max_pct 55.027,
lock_delay_shift_ps 31.39, pre600_swing_min_pct 103.78, pre300_swing_min_pct 101.256.

#### dutydet bench

Scratch configuration runs/dutydet/scratch.toml (kind models, the three corners of the
lock, cells tapbuf and dutydet, includes signoff/parts/dutydet.toml).

    signoff sim runs/dutydet/scratch.toml dutydet --corner tt --out runs/dutydet/t1_tt
    -> no figures: a bench fault (a name substitution made `if` a node name); see FAILURES.md
    signoff sim runs/dutydet/scratch.toml dutydet --corner tt --out runs/dutydet/t2_tt
    -> no static figures (meas avg v(a,b) refused); first design (100 k / 200 fF, 5 x 97 k /
       25 fF): icell 9.57 uA (11.5 uW), the step case not settled within 250 ns
    signoff sim runs/dutydet/scratch.toml dutydet --corner tt --out runs/dutydet/t3_tt
    -> 8 x 24 k / 54 fF, 2 x 97 k / 14 fF, complement 0.15/0.4 um:
       error_pct 0.41526 (600 MHz: 0.111, 0.271, 0.415 at 40, 50, 60 %; 300 MHz: 0.165,
       0.238, 0.274), settle_ns 166.12, ripple_pct 0.092605, power_uw 9.8138
    signoff sim runs/dutydet/scratch.toml dutydet --corner tt,ss_hot -j 2 --out runs/dutydet/t4
    -> complement pmos 0.45 um:
       tt: error_pct 0.14346 (600: -0.142, 0.004, 0.143; 300: 0.003, 0.069, 0.104),
           settle_ns 166.1, ripple_pct 0.092664, power_uw 9.915
       ss_hot: error_pct 0.58128 (600: -0.581, -0.278, 0.037; 300: -0.178, -0.060, 0.048),
           settle_ns 183.68, ripple_pct 0.058387, power_uw 8.1336

Design-space runs by hand (ngspice -b on decks in runs/dutydet/diag, built from the
header of t2_tt with SPICE_USERINIT_DIR=runs/dutydet/t2_tt/spice; ideal pulse sources
drive copies of the cell, so these are sizing aids and not bench figures):
- rtest.sp, rtest2.sp: a w=0.5u l=190u rppd reads 96.6 kohm and 9.07 fF at each end.
- gen.py: power at 600 MHz 50 % from the tapbuf-driven spine, step settling and 300 MHz
  ripple of the ladder, per variant and corner (results in the .log files beside each deck).
- noload_tt.sp: the complement inverter alone draws 1.41 uW.
- inv.sp, invsweep.py, sweep2.py: mean of inb against the ideal source at 40, 50, 60 %.

    signoff sim runs/dutydet/scratch.toml dutydet --corner tt,ss_hot -j 2 --out runs/dutydet/t5
    signoff sim runs/dutydet/scratch.toml dutydet --corner ff_cold --out runs/dutydet/t5_ff
    -> complement pmos 0.41 um, C2 3u x 3u, two 2u/0.13u gates on each average:
       tt: error_pct 0.35662 (600: 0.057, 0.213, 0.357; 300: 0.130, 0.201, 0.237),
           settle_ns 166.11, ripple_pct 0.092621, power_uw 9.8349
       ss_hot: error_pct 0.34741 (600: -0.306, 0.020, 0.347; 300: -0.002, 0.125, 0.237),
           settle_ns 183.76, ripple_pct 0.05835, power_uw 8.0503
       ff_cold: error_pct 0.22592 (600: 0.096, 0.175, 0.226; 300: 0.096, 0.124, 0.140),
           settle_ns 139.66, ripple_pct 0.17572, power_uw 11.72

Kickback with the real comparator (diag/kick.sp, by hand, tt, spice/sacmp.spice as found at
00:33 UTC, clocked at 75 MHz from a kit buffer, spine at 600 MHz 50 %, C2 3u x 3u, against a
twin detector with two 2u/0.13u gates): avgp moves 272 mV peak to peak around each decision,
but at the six decision instants read, avgp is within 1.4 mV and (avgp - avgn)/(2 vdd) within
0.03 % of duty of the twin, and the mean of (avgp - avgn)/(2 vdd) moves by -0.009 % of duty.

Load check (diag/ldsweep.py, ideal step and ideal 300 MHz source, by hand): with the sacmp
input device (4u/0.5u) instead of two 2u/0.13u gates, C2 3u x 3u settled in 217 ns at ss_hot.
With C2 2u x 2u: 201 ns at ss_hot with the sacmp device, ripple 0.114 % at ff_cold with it and
0.189 % with the light gates.

    signoff sim runs/dutydet/scratch.toml dutydet --corner tt,ss_hot -j 2 --out runs/dutydet/t6
    signoff sim runs/dutydet/scratch.toml dutydet --corner ff_cold --out runs/dutydet/t6_ff
    -> C2 2u x 2u, the sacmp input device (4u/0.5u) on each average:
       tt: error_pct 0.35522 (600: 0.057, 0.213, 0.355; 300: 0.130, 0.201, 0.236),
           settle_ns 179.42, ripple_pct 0.074183, power_uw 9.8349
       ss_hot: error_pct 0.34724 (600: -0.305, 0.020, 0.347; 300: -0.002, 0.125, 0.237),
           settle_ns 193.47, ripple_pct 0.049458, power_uw 8.0503
       ff_cold: error_pct 0.2239 (600: 0.098, 0.174, 0.224; 300: 0.097, 0.125, 0.138),
           settle_ns 156.39, ripple_pct 0.13672, power_uw 11.72 (the power row is judged at tt)

Final files (comments changed since t6, no element or measure):

    signoff sim runs/dutydet/scratch.toml dutydet --corner tt,ss_hot,ff_cold -j 2 --out runs/dutydet/final
    -> the same figures as t6 and t6_ff at every corner, to every printed digit.
       `signoff sim` judged the power row at ff_cold as well (11.72 uW, missed) although the row
       names corners = ["tt"]; the row at tt reads 9.8349 uW.

linecont.sp had one comment shortened after its run; no measure changed.

### StrongARM comparator
Every simulation run is from the project root with the scratch configuration
runs/sacmp/scratch.toml (kind models, the three corners of the limits file, cell sacmp,
signoff/parts/sacmp.toml included). One ngspice thread a run; at most two runs at once.

#### Final cell and bench

| run | command | corner | figures |
|---|---|---|---|
| final_tt | `signoff sim runs/sacmp/scratch.toml sacmp --corner tt --samples 10 -j 2 --out runs/sacmp/final_tt` | tt nominal | cases_2mv 8, cases_50mv 12, decide_2mv 8, decide_50mv 12, resolve_ns 3.2196, offset_mv 0.039062, kickback_mv 1.4623, kickback_peak_mv 47.978, kickback_rest_mv 0.5293, kickback_held_mv 0.2009, kickback_low_mv 1.3777, kickback_low_rest_mv 0.7385, kickback_low_held_mv 0.3957, power_uw 9.2386 |
| final_tt | same run | tt, 10 samples (seed 1) | offset_mv 2.2266, 13.867, 1.2109, 0.82031, -2.6953, 8.6328, 5.2734, 6.2109, 1.8359, 0.74219 (samples 1 to 10; sigma 4.79, mean 3.8); decide_2mv 4 to 6 of 8 (offsets above 2 mV); decide_50mv 12 in every sample; resolve_ns 2.9498 to 3.9869; kickback_rest_mv 0.2099 to 0.9058; kickback_held_mv 0.2068 to 0.6205; power_uw 9.034 to 9.3081. 3 min 11 s wall, 4 min 46 s CPU for 11 runs |
| final_ss_hot | `signoff sim runs/sacmp/scratch.toml sacmp --corner ss_hot --samples 0 --out runs/sacmp/final_ss_hot` | ss_hot | decide_2mv 8, decide_50mv 12, resolve_ns 3.1717, offset_mv -0.039062, kickback_mv 1.4407, kickback_peak_mv 42.078, kickback_rest_mv 0.4616, kickback_held_mv 0.1955, kickback_low_mv 1.1679, kickback_low_rest_mv 0.6418, kickback_low_held_mv 0.3559, power_uw 8.3754; 26 s CPU |
| final_ff_cold | same with `--corner ff_cold --out runs/sacmp/final_ff_cold` | ff_cold | decide_2mv 8, decide_50mv 12, resolve_ns 2.8207, offset_mv -0.89844, kickback_mv 1.4674, kickback_peak_mv 59.784, kickback_rest_mv 0.5904, kickback_held_mv 0.1998, kickback_low_mv 1.5321, kickback_low_rest_mv 0.7683, kickback_low_held_mv 0.416, power_uw 10.262; 28 s CPU |
| mc4_tt_seed2 | `signoff sim runs/sacmp/scratch.toml sacmp --corner tt --samples 10 --seed 2 -j 2 --out runs/sacmp/out4_tt_mc_seed2` (deck of try4, same circuit and figures) | tt, 10 samples (seed 2) | offset_mv -2.3047, 2.5391, 5.8203, 0.42969, 8.0859, -4.6484, 1.1328, 0.039062, -0.27344, 0.19531 (mean 1.1); row met, 8.0859 worst |

Every row of signoff/parts/sacmp.toml was met at tt, ss_hot and ff_cold, and
sacmp_offset_mismatch (10 samples, +-24 mV) at tt with seed 1 and seed 2. Over the 20 samples
the offset has a mean of +2.5 mV and a sigma of 4.4 mV, and 16 of 20 are positive. Whether
that mean is a systematic shift or the draw was not tested further.

The same figures came from the try4 and try5 runs (`--out runs/sacmp/out4_<corner>`,
`out5_<corner>`, `out4_tt_mc`), which differ from the final deck in comments and in the
run-failure check only.

Failure check: a copy of the deck (diag/failtest2.sp) whose second case asks for a negative stop
time stopped with "error: sacmp transient stopped at 0 s" and exit code 1.

#### Diagnostics on the final cell

Copies of a run's deck, run by hand with `SPICE_USERINIT_DIR=<run>/spice ngspice -b FILE` in
runs/sacmp/diag.

| file | corner | what | result |
|---|---|---|---|
| off_first.sp | ff_cold | offset search reading the first decision after the operating point | +1.1328 mV |
| off_fourth.sp | ff_cold | the same, fourth decision | +0.97656 mV |
| off_second_stiff.sp | ff_cold | second decision, sources 500 ohm instead of 100 kohm | -1.1328 mV |
| iso_first.sp, iso_second.sp | ff_cold | first and second decision with two inverters and a NAND latch in place of the inverters and NOR latch, so the latch state cannot load the inverters' outputs | +1.0547 and -0.89844 mV |

The bench's own search (second decision, 100 kohm) reads -0.89844 mV at ff_cold. The
threshold moves by about +-1 mV with the decision it is read on, also with stiff sources, so it
is a memory inside the cell at ff_cold, not kickback left on the sources, and not the SR
latch's state either (the isolated latch reads the same). Its source was not found. At tt and
ss_hot the search reads +-0.039 mV.

#### Earlier attempts

| run | command | corner | figures |
|---|---|---|---|
| try1_tt | `signoff sim runs/sacmp/scratch.toml sacmp --corner tt --out runs/sacmp/out_tt` | tt | void: "TSTOP is invalid" (bench vectors lost, FAILURES 2); the log shows +2 mV read low at 0.45, 0.6 and 0.75 V (NAND SR latch on the latch nodes, FAILURES 1) |
| try2_tt | same | tt | inverters and NOR latch, dummies 4u/0.5u: cases 8, decide_2mv 8, decide_50mv 8, resolve_ns 2.8941, offset_mv 0.039062, kickback_mv 46.362 (then the largest excursion), kickback_held_mv 0.3362, power_uw 9.8373 |
| d1 to d5 in diag | hand runs of the try2 deck | tt | d3 and d5: kickback dummy size, see Design failures, Duty corrector (sacmp kickback) |
| d6_tt, d6_ff | hand runs, dummies 2u/1u, 2.2u/0.9u, 2.4u/0.833u, common mode 0.25 to 0.8 V | tt, ff_cold | 2u/1u: step -0.65 to -1.42 mV and inp within 0.45 mV of its source at the next decision over 0.45 to 0.8 V; +2.4 to +3.4 mV step and -2.1 to -2.6 mV at 0.25 V |
| try3 tt, ss_hot, ff_cold | `--out runs/sacmp/out_<corner>`, dummies 2u/1u, 50 mV cases at 0.3 to 0.75 V only | all | tt: decide 8/8, resolve 3.2196, offset 0.039062, kickback_rest 0.6778 (all cases), power 9.2386. ss_hot: 8/8, 3.1717, -0.039062, 0.5848, 8.3754. ff_cold: 8/8, 2.8207, -0.89844, 0.7155, 10.262 |
| mc_tt | `--samples 10 -j 2 --out runs/sacmp/out_tt_mc` | tt | void in every sample: the resolve measure was aimed at the expected node, which never fell when the offset beat 2 mV. Fixed: timed on the node the flop read, tdone in may_fail |
| mc2_tt | same, 50 mV cases at 0.25 to 0.8 V common mode | tt | offset samples -2.6953 to 13.867 (sigma 4.79); resolve_ns 4.8999 nominal, up to 5.62 with mismatch, from the 0.25 V +-25 mV case (inputs down to 0.225 V, below the range); kickback_rest_mv 1.3714 over all cases. Cases moved to 0.275 to 0.775 V, kickback figures split at 0.4 V |

### Logic with a 7-bit trim
Three trees were used. `base` is a copy of the project root taken before any edit (no other change of
the model in it yet). `mine` is `base` with only the files of this work replaced: rtl/dewtap_ctrl.sv,
tb/logic_bench.cpp, tb/reset_tb.sv, model/dca.h, model/logic.h, model/sim.h, doc/logic.md.
`fault` is `mine` with tests/faults/early_late_swapped.patch applied. The tree the project root itself
held another worker's model change in progress (line duty tables), whose parameter files did not
load yet, so the logic bench could not run there during this work (see the last section).

#### Baseline, 6-bit trim (base)

    cd runs/logic/base && make all                  # 57 s
    cd runs/logic/base && build/model/logic_bench   # 21 s

117 cases, cold_start_failures = 0, failures = 6 (200 and 700 MHz out of range at tt, ss_hot,
ff_cold, each "locked ... does not end in cal_fail"; 200 MHz locks at cycle 2177, 2185, 2169).

    cd runs/logic/base && build/model/model_figures tests/cases/params/{tt,ss_hot,ff_cold}.txt

lock_cycles = 2176 (tt), 2184 (ss_hot), 2176 (ff_cold), all_locked = 1, worst case 300 MHz 40 %.

    cd runs/logic/base && SIGNOFF_DIR=runs/logic/reset_base bash tb/reset.sh

1592 clock cycles, 14 output bits (the count printed then), 12 states, unknown_outputs = 0.

    cd runs/logic/base && TMPDIR=/tmp yosys -p "read_slang rtl/dewtap_ctrl.sv; synth -top dewtap_ctrl; stat"

849 cells, 125 flops.

#### 7-bit trim (mine)

    verilator --lint-only -Wall rtl/dewtap_ctrl.sv        # in the project root: no warning
    cd runs/logic/mine && make all                  # 30 s, no error
    cd runs/logic/mine && build/model/logic_bench   # 26 s

117 cases, cold_start_failures = 0, failures = 6: the same six cases as the baseline and no
other (verdicts compared line by line with the cycle numbers masked). Every lock moves 152
reference cycles later (one pre-trim step of 19 clk_ctl cycles), e.g. tt 200 MHz now locks at
cycle 2329.

    cd runs/logic/mine && build/model/model_figures tests/cases/params/{tt,ss_hot,ff_cold}.txt

lock_cycles = 2328 (tt), 2336 (ss_hot), 2328 (ff_cold), all_locked = 1, worst case 300 MHz 40 %.
Under the budget of 2484 and the limit of 4000. These come from the stored parameter files in
tests/cases/params, not from a fresh `model` bench of each corner.

    g++ -std=c++17 -O2 -Imodel ../probe/trim_codes.cpp build/model/libdewtap_model.a -pthread -o ../probe/trim_codes
    ../probe/trim_codes                                   # log in probe/trim_codes.log

Final codes over 300/450/600 MHz and 40/50/60 % at the three corners: 90 to 91 at 40 %, 65 at
50 %, 39 to 40 at 60 %; tap duty after lock 50.12 to 50.51 %. probe/first_changes (tt, 600 MHz,
40 %) shows the sequence 64, 96, 80, 88, 92, 90, 91, 90 (7 pre-trim steps, 152 reference cycles
apart), then 98, 94, 92, 91, 90 in lock (5 final steps), locked at reference cycle 2313.

    cd runs/logic/mine && SIGNOFF_DIR=runs/logic/reset_out bash tb/reset.sh    # 0.4 s

1739 clock cycles, 1741 checks of 16 output bits and 8 register reads, 12 sequencer states
visited, locked seen, cal_fail seen, unknown_outputs = 0.

    cd runs/logic/mine && TMPDIR=/tmp yosys -p "read_slang rtl/dewtap_ctrl.sv; synth -top dewtap_ctrl; stat"

887 generic cells, 130 flops (39 DFFE_PN0P, 4 DFFE_PN1P, 84 DFF_PN0, 3 DFF_PN1), no latch
(only the PROC_DLATCH pass name mentions one).

#### Planted fault

    patch -p1 --dry-run < tests/faults/early_late_swapped.patch      # applies, rc 0
    cd runs/logic/fault && patch -p1 < tests/faults/early_late_swapped.patch && make all
    cd runs/logic/fault && build/model/logic_bench  # 10 s

cold_start_failures = 26, failures = 83. The fault is caught. The RTL edit moved no line, so
the patch needed no refresh.

#### Flow (mine)

    cd runs/logic/mine && FLOW_CORES=2 SIGNOFF_DIR=runs/logic/flow_out bash flow/run.sh

9 min 18 s wall (23:54 to 00:04 UTC), 2 cores: setup_slack_slow_ns = 1.4571,
hold_slack_slow_ns = 0.3287, setup_slack_fast_ns = 2.1362, hold_slack_fast_ns = 0.0824,
route_violations = 0, area_um2 = 15578, cell_count = 6420. No flow setting was changed.

#### Integration with the model change in progress (snap2)

A copy of the project root taken at 00:34 UTC (both changes in progress), with the plan's identity
line tables (the `line_*` lines of tests/cases/params/plan.txt) appended to the four corner
parameter files in the copy only, so that they load:

    cd runs/logic/snap2 && make all && build/model/logic_bench    # 16 s

cold_start_failures = 0, failures = 6, the same six cases and lock cycles as in `mine`. This
checks that the 7-bit logic builds and runs with the new model source. It says nothing about the
measured line tables, which did not exist yet.

#### On the regenerated corner parameters (snap3)

the project root at 00:44 UTC: `make all` built (no-op), and `build/model/logic_bench` stopped with
"params ff_hot_low: cannot run: tests/cases/params/ff_hot_low.txt:48: key line_point 600 vpre:
missing", because tt, ss_hot and ff_cold had been regenerated with the measured line tables
(header "generated by build/model/dewtap_bench model ... run 2026-12-24 00:25 UTC" for tt) and
ff_hot_low not yet. A copy taken then, with the plan's identity line tables appended to
ff_hot_low.txt only (in the copy):

    cd runs/logic/snap3 && make all && build/model/logic_bench    # 16 s

117 cases, cold_start_failures = 0, failures = 6, the same six cases.

    cd runs/logic/snap3 && build/model/model_figures tests/cases/params/{tt,ss_hot,ff_cold}.txt

lock_cycles = 2328 (tt), 2336 (ss_hot), 2328 (ff_cold), all_locked = 1, worst 300 MHz 40 %.

    ../probe/trim_codes_snap3     # probe/trim_codes.cpp built against snap3; log probe/trim_codes_snap3.log

Final codes 92 to 95 at 40 %, 67 to 70 at 50 %, 41 to 45 at 60 % input; tap duty after lock
49.56 to 49.93 %; highest code reached 112.

#### In the project root, all four corner files regenerated (00:51 UTC)

    make all                         # nothing to rebuild in model/, build of 23:52
    build/model/logic_bench          # 15 s

117 cases, cold_start_failures = 0, failures = 6: tt, ss_hot and ff_cold out_of_range at 200 and
700 MHz, each "locked ... does not end in cal_fail" (200 MHz locks at cycle 2329, 2337, 2321).

    build/model/model_figures tests/cases/params/{tt,ss_hot,ff_cold,ff_hot_low}.txt

lock_cycles = 2328 (tt), 2336 (ss_hot), 2328 (ff_cold), 2336 (ff_hot_low), all_locked = 1,
worst case 300 MHz 40 % at each.

    SIGNOFF_DIR=runs/logic/reset_main bash tb/reset.sh

unknown_outputs = 0 (1739 cycles, 16 output bits, 12 states, locked and cal_fail seen).

Planted fault on a copy of this state:

    cd runs/logic/fault_main && patch -p1 < tests/faults/early_late_swapped.patch && make all && build/model/logic_bench

cold_start_failures = 26, failures = 83.

### Model line with the measured duty
All runs from the project root, ngspice one thread a run, two at a time at most.

#### Baseline, before the change (tt)

    signoff sim signoff/dewtap.toml model --corner tt --out runs/model/base_tt

kt_min 0.0341887, kt_max 0.116362, lock_cycles 2176 (worst 300 MHz 40 %), jitter_rms_ps 1.27382,
band_600 3, band_300 7, charac_cpu_s 429.37. 5 min 49 s wall.

#### Duty deck tried by hand (tt)

benches/model/duty.sp filled by hand in runs/model/deck_try from base_tt's header, netlist
and kit cells (band 1 at 600 MHz, band 5 at 300 MHz, vpre 0.747757 V, lock 0.463 and 0.4757 V),
20 periods a case, step T/80:

    PDK=ihp-sg13g2 ngspice -b -r duty600_batch.raw duty600.sp   (and duty300.sp)

duty600 took 141 CPU s. Duty at every node held to 0.1 % from the fourth period on, and the
rising-edge delay to 0.2 ps, so the bench was cut to 12 periods (last 8 read) and step T/50.
At 600 MHz lock: 49.3 % in gave tap 49.1, spine 47.0, fb 45.2 %; 43.3 % in gave fb 35.4 %.

#### Duty transfer in the bench, no corrector keys yet

    signoff sim signoff/dewtap.toml model --corner tt --out runs/model/tt
    signoff sim signoff/dewtap.toml model --corner ss_hot --out runs/model/ss_hot

| figure | tt | ss_hot |
|---|---|---|
| kt_min | 0.034186 | 0.0231089 |
| kt_max | 0.116362 | 0.0760983 |
| lock_cycles (worst case) | 2328 (300 MHz 40 %) | 2336 (300 MHz 40 %) |
| jitter_rms_ps | 1.27375 | 1.79115 |
| 600 MHz lock, 44 % source: spine, fb | 40.02, 34.70 % | 40.16, 37.67 % |
| 600 MHz lock, 50 % source: spine, fb | 46.71, 44.80 % | 46.86, 46.61 % |
| 600 MHz lock, 56 % source: spine, fb, fb shift | 54.07, 55.24 %, -31.4 ps | 53.56, 55.00 %, -16.7 ps |
| 300 MHz lock, 50 % source: fb | 43.87 % | 45.43 % |
| charac_cpu_s | 599.1 (170 s more than base_tt) | 581.9 |

Wall 7 min 7 s and 5 min 57 s.

#### Logic bench trial on the new tt file (others with tt's duty block appended, trial only)

    cd runs/model/lb_trial && the project root/build/model/logic_bench

failures 7 (the six out-of-range cases and ss_hot_step_onto_pinning_band_690_mhz, 41.0 clk
cycles against 40), cold_start_failures 0.

#### Corrector decks tried by hand (tt)

In runs/model/corr_try, on the cells as they stood at 00:11 UTC:

- dutydet.sp: AC at 2 MHz gave poles of 66.4 and 22.7 ns (R1 C1 alone is 20 ns: the rppd
  bodies and the comparator's gates load the filter). After 400 ns the detector still moved
  0.1 % between windows, so the run was made 1200 ns (57 CPU s).
- sacmp.sp: offset -0.0195 mV at 0.6 V common mode, ten halvings.
- dca.sp (parked in runs/model/dca_parked, not in the bench): the kit cells of the dca
  had to be added to kit.spice. Gate duty still drifted 0.1 % a period after 10 periods, and
  code 64 moved the duty from 50.2 % to 57.5 % (vpre) and 54.8 % (lock), so the cell was not
  taken as finished.

#### Corrector keys in the bench, every corner

scratch.toml is signoff/dewtap.toml with "dutydet" and "sacmp" added to [library] cells
(signoff/dewtap.toml itself stops with "dutydet is not in library.cells").

    signoff sim runs/model/scratch.toml model --corner tt --out runs/model/tt2
    signoff sim runs/model/scratch.toml model --corner ss_hot --out runs/model/ss_hot2
    signoff sim runs/model/scratch.toml model --corner ff_cold --out runs/model/ff_cold2   (stopped, see FAILURES.md)
    signoff sim runs/model/scratch.toml model --corner ff_cold --out runs/model/ff_cold3
    signoff sim runs/model/crossings.toml model --corner ff_hot_low --out runs/model/ff_hot_low

crossings.toml is benches/crossings.toml including scratch.toml. dca_step was the plan's value.

| figure | tt | ss_hot | ff_cold | ff_hot_low |
|---|---|---|---|---|
| kt_min | 0.034186 | 0.0231089 | 0.060739 | 0.03435 |
| kt_max | 0.116362 | 0.0760983 | 0.167983 | 0.101267 |
| lock_cycles | 2328 | 2336 | 2328 | 2336 |
| jitter_rms_ps | 1.27375 | 1.79115 | 1.36587 | 1.36866 |
| duty_tau1_ns, duty_tau2_ns | 41.54, 5.72 | 47.56, 5.47 | 35.13, 5.91 | 32.37, 10.67 |
| dutydet_error_pct | 0.0291 | 0.0096 | 0.1068 | 0.0463 |
| sacmp_offset_mv | -0.0195 | 0.0195 | -0.0195 | -0.0195 |
| duty_offset_pct | -0.0299 | -0.0088 | -0.1076 | -0.0472 |
| charac_cpu_s | 573.7 | 620.2 | 594.5 | 570.6 |

Every row met. The dutydet cell differed between these runs (its owner was still sizing it:
C2 3u x 3u at tt, 2u x 2u and a narrower complement pmos later). At ff_hot_low band 1 cannot
delay T at 600 MHz inside 0.30 V, so its "lock" point sits at 0.30 V.

Logic bench on these four files (copied to tests/cases/params/):

    make all && build/model/logic_bench

failures 6 of 117 (tt, ss_hot and ff_cold out_of_range_200_mhz and _700_mhz, the listed
misses), cold_start_failures 0. `make -C model test`: 41 passed, 0 failed.

#### dca deck by hand on the redrawn dca (tt, 00:50 UTC)

runs/model/corr_try, 16 periods a case: gate duty at codes 0, 64, 127 was 33.98, 51.24,
69.09 % at vpre and 22.84, 49.53, 73.38 % at the lock point (clock 50.32 %), so 0.276 % and
0.398 % of T a code. Code 0 at the lock point still moved 0.02 % a period. 168 CPU s, so the
bench runs 10 periods a case.

#### dca deck in the bench (taken out again)

    signoff sim runs/model/scratch.toml model --corner tt --out runs/model/tt3       (stopped: dca code 64 had no operating point)
    signoff sim runs/model/scratch.toml model --corner ss_hot --out runs/model/ss_hot3   (stopped by pid behind it)
    signoff sim runs/model/scratch.toml model --corner tt --out runs/model/tt4
    signoff sim runs/model/scratch.toml model --corner ss_hot --out runs/model/ss_hot4   (stopped: dca not settled)
    signoff sim runs/model/scratch.toml model --corner ff_cold --out runs/model/ff_cold4 (stopped by pid)

tt4 (codes 0 and 127 only, 10 periods): gate duty 32.59 / 68.41 % at vpre and 25.06 / 70.73 %
at the lock point, clock 50.32 %, so 0.282 % and 0.360 % of T a code; dutydet_error 0.237 %,
duty_offset -0.238 %; kt_min 0.034186, kt_max 0.116362, lock_cycles 2328, jitter_rms_ps
1.27375; charac_cpu_s 700.9. See FAILURES.md for ss_hot.

#### Final runs (the parameter files kept)

Bench without the dca deck, on the cells as they stood at 01:16 UTC (dutydet of 00:43 UTC, the
same in all four runs below):

    runs/model/final_runs.sh
    = signoff sim runs/model/scratch.toml model --corner C --out runs/model/C_final, C = tt, ss_hot, ff_cold
    signoff sim runs/model/crossings.toml model --corner ff_hot_low --out runs/model/ff_hot_low   (00:44 UTC, above)

| figure | tt | ss_hot | ff_cold | ff_hot_low |
|---|---|---|---|---|
| kt_min (band, MHz) | 0.034186 (3, 580) | 0.0231089 (2, 510) | 0.060739 (4, 560) | 0.03435 (4, 520) |
| kt_max (band, MHz) | 0.116362 (5, 300) | 0.0760983 (2, 320) | 0.167983 (5, 300) | 0.101267 (5, 330) |
| lock_cycles (worst 300 MHz 40 %) | 2328 | 2336 | 2328 | 2336 |
| jitter_rms_ps | 1.27375 | 1.79115 | 1.36587 | 1.36866 |
| duty_tau1_ns, duty_tau2_ns | 38.63, 5.59 | 44.68, 4.79 | 32.97, 5.70 | 32.37, 10.67 |
| dutydet_error_pct | 0.2373 | 0.0096 | 0.1068 | 0.0463 |
| sacmp_offset_mv | -0.0195 | +0.0195 | -0.0195 | -0.0195 |
| duty_offset_pct | -0.2382 | -0.0088 | -0.1076 | -0.0472 |
| charac_cpu_s | 634.3 | 633.0 | 572.8 | 570.6 |
| wall | 5 min 34 s | 5 min 54 s | 5 min 10 s | 5 min 12 s |

Every row met at every corner. params.txt of each copied to tests/cases/params/ (header line
kept). ff_cold leaves out 40 % at the 600 MHz lock point (fb did not settle).

    make all && build/model/logic_bench
    failures = 6 (of 117 cases), cold_start_failures = 0
    make -C model test: 41 passed, 0 failed

#### Check on the project configuration (tt)

signoff/dewtap.toml had meanwhile gained dca, dutydet and sacmp in [library] cells:

    signoff sim signoff/dewtap.toml model --corner tt --out runs/model/tt_project

All four rows met (kt_min 0.034186, kt_max 0.116362, lock_cycles 2328, jitter_rms_ps 1.27375),
5 min 3 s wall, and params.txt is the same as tt_final's apart from the run line.

### vmon and the operating point under mismatch
Schematic with the extracted pump and detector (build/layout as found), seed as signoff sets it,
one thread per run. The mismatch draw follows the order of instances, and vmon now holds more
instances than before, so a sample id after the change need not be the same draw as before it.

#### Op bench at ss, -40 C, 1.14 V before the change

    signoff sim runs/op/scratch.toml op --corner ss_cold --samples 3 -j 2 --out runs/op/op0_ss_cold

scratch.toml includes benches/crossings.toml and adds a row on op.op_converged with samples = 3.
20.9 CPU minutes for the four runs.

| run | converged | vmon state right | ladder top (V) |
|---|---|---|---|
| nominal | 9 | 9 | 0.8156 |
| sample 1 | 0 | 0 | |
| sample 2 | 5 | 5 | 0.8039 |
| sample 3 | 1 | 1 | 0.8315 |

Every converged case logged dynamic gmin stepping. A failed case fails dynamic gmin, true gmin
and source stepping, and the ngspice error voids the run, so the row reads "not measured".

#### Standalone vmon decks

Copies of the kit's corner header with mismatch libraries (`.option seed=N`), eight monitors on
one supply, each with vctrl at 0.6 V through 19 um of rppd and inv_1 loads, plain op with the
transient fallback off (scripts and decks in runs/op/diag, cell variants in
runs/op/var):

    N=8 ./sweep.sh CELL CORNER FIRST_SEED LAST_SEED TAG

| cell | corner | seeds | all eight converged |
|---|---|---|---|
| committed vmon | ss_cold | 1 to 12 | 0 of 12 |
| one XNK in place of the stack | ss_cold | 1 to 4 | 0 of 4 |
| same, ideal resistors in place of rppd | ss_cold | 1 to 3 | 0 of 3 |
| one XNK, cap_cmim PLUS on the rail | ss_cold | 1 to 4 | 0 of 4 |
| committed vmon, cap_cmim PLUS on the rail | ss_cold | 1 to 4 | 0 of 4 |
| one XNK, PLUS on the rail, 40 kohm leg degeneration | ss_cold | 1 to 2 | 0 of 2 |
| one XNK, PLUS on the rail, ideal 0.5 uA tail bias | ss_cold | 1 to 3 | 3 of 3 |
| new vmon (tail bias from 1.6 Mohm of rppd) | ss_cold | 1 to 4 | 4 of 4 |
| new vmon | tt, ss_hot, ff_cold, ss_bcs, ff_wcs, ff_hot_low | 0 to 2 each | 3 of 3 at each |

Seed 0 is the nominal draw. Every converged deck used dynamic gmin stepping, none converged by
Newton alone. A single committed vmon at ss_cold converged in 6 of 6 seeds (seeds 0 to 5), one of
them only by source stepping.

#### vmon bench on the new cell

    signoff sim signoff/dewtap.toml vmon --corner tt -j 1 --out runs/op/vmon_tt
    signoff sim signoff/dewtap.toml vmon --corner ss_hot -j 1 --out runs/op/vmon_ss_hot
    signoff sim signoff/dewtap.toml vmon --corner ff_cold -j 1 --out runs/op/vmon_ff_cold

| figure | row | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| high_set_v (V) | 0.80 to 0.85 | 0.8166 | 0.8120 | 0.8194 |
| high_clear_v (V) | >= 0.80 | 0.8078 | 0.8035 | 0.8110 |
| low_set_v (V) | 0.30 to 0.35 | 0.3393 | 0.3373 | 0.3405 |
| low_clear_v (V) | <= 0.35 | 0.3467 | 0.3454 | 0.3474 |
| power_uw | <= 20 | 12.06 | 9.92 | 14.83 |
| input_leak_pa | <= 100 | 0.414 | 0.226 | 0.737 |
| flag_mid_pct | <= 10 | 1.1e-5 | 3.1e-5 | 1.2e-5 |
| extra_edges | 0 | 0 | 0 | 0 |
| start_us | <= 2 | 0.696 | 0.933 | 0.559 |
| start_spread_uv | <= 1000 | 7.5 | 15.8 | 57.9 |
| CPU s | | 26 | 31 | 33 |

Every vmon row is met at the three corners. The committed cell gave 0.8174 / 0.8090 V (tt) and
0.8135 / 0.8055 V (ss_hot) for high set and clear, so the high clear margin at ss_hot fell from
5.5 to 3.5 mV.

#### Op bench under mismatch on the new cell

Three mismatch samples and the nominal draw at every sign-off corner and crossing. The row
op_converged_mismatch (signoff/parts/vmon.toml) carries the samples at tt, ss_hot and ff_cold;
at the crossings `--corner` puts it there.

    signoff sim benches/crossings.toml op --corner ss_cold --samples 3 -j 1 --out runs/op/op1_ss_cold
    signoff sim signoff/dewtap.toml op --corner ff_cold --samples 3 -j 1 --out runs/op/op1_ff_cold
    signoff sim signoff/dewtap.toml op --corner tt,ss_hot --samples 3 -j 1 --out runs/op/op1_tt_ss_hot
    signoff sim benches/crossings.toml op --corner ss_bcs,ff_wcs,ff_hot_low --samples 3 -j 1 --out runs/op/op1_cross3

Converged cases of 9 (op_converged) and cases with the right vmon state (vmon_state_right),
nominal / samples 1, 2, 3, with the ladder top of each draw:

| corner | op_converged | vmon_state_right | ladder top (V) | cases found by source stepping |
|---|---|---|---|---|
| tt | 9 / 9, 9, 9 | 9 / 9, 6, 6 | 0.814 / 0.815, 0.799, 0.837 | 0 |
| ss_hot | 9 / 9, 9, 9 | 9 / 9, 6, 6 | 0.810 / 0.812, 0.796, 0.832 | 8 (sample 3) |
| ff_cold | 9 / 9, 9, 9 | 9 / 9, 9, 6 | 0.817 / 0.817, 0.802, 0.841 | 3 (nominal), 7 (sample 2) |
| ss_cold | 9 / **4**, 9, **5** | 9 / 4, 6, 2 | 0.812 / 0.813, 0.797, 0.835 | 0 |
| ff_hot_low | 9 / 9, 9, 9 | 9 / 9, 9, 6 | 0.818 / 0.820, 0.804, 0.841 | 0 |
| ss_bcs | 9 / 9, 9, 9 | 9 / 9, 6, 6 | 0.811 / 0.813, 0.798, 0.833 | 0 |
| ff_wcs | 9 / 9, 9, 9 | 9 / 9, 6, 6 | 0.814 / 0.814, 0.798, 0.838 | 5 (nominal), 3 (sample 2) |

No case at any corner converged by Newton alone: every log notes dynamic gmin stepping for every
case, and the cases not found by it were found by source stepping. At ss_cold samples 1 and 3
lose 5 and 4 cases, and the ngspice error voids those runs, so the row reads "not measured"
there. The vmon_state_right misses are threshold shifts of the draw, not a wrong DC state: in
the draws whose ladder top sits at 0.796 to 0.799 V, vhigh is up at vctrl 0.8 V, and in those
at 0.832 to 0.841 V, vlow is up at 0.35 V (the three cases at that vctrl in each). Draws at
0.802 and 0.804 V read right.

CPU time: 13.6 min for the four ss_cold runs (about 200 s a run, longer for the failing
samples), 8.8 min for ff_cold (130 s a run), 11.7 min for the eight tt and ss_hot runs (90 s a
run), 18.8 min for the twelve crossing runs (95 s a run). The row's nine sample runs in CI add
15 to 20 CPU minutes. Before the change the four ss_cold runs took 20.9 min.

#### What blocks ss_cold samples 1 and 3

Copies of the failing decks with one case each and nodesets taken from a converged case of the
same sample (band 0, vctrl 0.35 V), run by ngspice directly (decks in runs/op/diag):

| nodeset on | sample 1, band 0, 0.6 V | sample 3, band 0, 0.8 V |
|---|---|---|
| none | fails | fails |
| every node but vmon's | converges (gmin stepping) | converges (gmin stepping) |
| vmon only | stopped before it finished | fails |
| rx input stage and tail bias (12 nodes) | converges by Newton alone | fails |
| rx latch and squaring (lt, ltb, ls, lr, ia, ib, outb) | fails | not run |
| line, bias, cp and pfd | not run | converges by Newton alone |
| bias only (24 nodes) | fails | converges (gmin stepping) |
| line only | not run | converges (gmin stepping) |

So after the vmon change the remaining losses at ss_cold sit in other self-biased blocks: the
receiver's input stage in sample 1 and the bias in sample 3. The receiver's set/reset latch is not
what blocks them, so rx was not changed.

The tail bias current of the new cell, from a standalone copy with a meter in series with XRT1
(nominal draw): 0.604 uA at tt, 0.517 at ss_hot, 0.715 at ff_cold, 0.521 at ss_cold, 0.614 at
ff_hot_low, 0.624 at ss_bcs and 0.590 at ff_wcs.


### Analog top with the corrector

Design runs from the project root on the working tree of the corrector's commit, one thread a
run, at tt.

| run | command | figures |
|---|---|---|
| loop, 600 MHz, first integration | `signoff sim signoff/dewtap.toml loop --corner tt --samples 0 --at fref_mhz=600 -j 1` in a copy of the tree with an earlier dca (before its code flops were gated) | locked 1, spe_ps 47.585, power_mw 2.4289, lock_cycles 149, power_dca_mw 0.1256, power_dutydet_mw 0.0098, power_sacmp_mw 0.0127 (both comparators), power_sum_diff_pct -1.5e-05; 12 min 25 s |
| op | `signoff sim signoff/dewtap.toml op --corner tt --samples 0 -j 1` | op_converged 9, vmon_state_right 9, with the final dca and no nodeset; 1 min 51 s |
| agree | `signoff sim signoff/dewtap.toml agree --corner tt --samples 0 -j 1` | step_error_pct 6.66 (model_agreement met), band 3, loop_cpu_s 540; 14 min 20 s wall, 19 CPU minutes. The first try failed with "unknown subckt dca", because the agree bench's cell list lacked the dca |
| dcc, first form | same with `dcc` | the comparator fired 3.5 periods into the chain run read low at +26 mV: a copy that printed avgp and avgn showed them crossing within the first 5.8 ns, because the spine is still low for the two cycles before the first edge arrives and pulls the detector off the levels it was started at. Fix: a separate decision run that fires 20 ps in |
| dcc, two runs a step | same with `dcc` | 600 MHz: 49.47 % from 40 % (code 115) and 49.12 % from 60 % (code 26), lock point 0.455 V. The 300 MHz cases read 16.5 % because the third read cycle's fall lay past the run's end (the means gave about 50 %); the chain run was lengthened to 6.5 periods. 10 min 48 s, 68 runs |
| dcc, final form, three corners | `signoff sim signoff/dewtap.toml dcc --corner C --samples 0 -j 1` for tt, ss_hot and ff_cold | duty_min_pct / duty_max_pct 49.76 / 50.27 at tt, 48.14 / 49.95 at ss_hot, 49.27 / 50.63 at ff_cold; final codes (40 and 60 % at 600, then at 300 MHz) 117, 28, 102, 46 at tt, 127, 29, 104, 36 at ss_hot, 120, 31, 107, 45 at ff_cold; duty_drift_pct 0.71, 2.27 and 1.65; first ref edge of the lock search at up to 2.5, 6.4 and 3.7 ns at 600 MHz; 11 min 44 s, 13 min 30 s and 13 min 45 s, three runs at once. An earlier form that read from 2.5 periods found no lock point at ss_hot, where the first ref edge comes at 6.4 ns |

### Corrector third pass, comparator clear phase, faster dcc bench, model agreement

Design runs of 24 December, each in its own copy of the tree (`rsync` of the working tree
without build and .git, then `make all` and `make layout`), one ngspice thread a run, at most
three runs of a copy at once on the shared machine. CPU figures are user time from
`/usr/bin/time -v` and compare to about 10 %.

#### dca, third pass

Development decks ran the dca bench's cases at fixed lock points from a variant root holding a
copy of spice/ (`signoff sim SCRATCH.toml BENCH --corner C --samples 0 -j 1`, a scratch
configuration with the cells stage, vcbias, bias and dca). Each variant's figures and cause
are in Design failures (Duty corrector). The final cell in the bench:

    signoff sim signoff/dewtap.toml dca --corner C --samples 0 -j 1

| row | limit | first pass (CI run) tt / ss_hot / ff_cold | third pass tt / ss_hot / ff_cold |
|---|---|---|---|
| range_lo (%) | at most -16.5 | -16.23 / -20.94 / -12.85 | -16.99 / -20.95 / -16.49 |
| range_hi (%) | at least 16.5 | 19.38 / 17.29 / 15.67 | 23.09 / 13.41 / 20.88 |
| step_600 (% of T) | 0.3 to 0.5 | 0.398 / 0.406 / 0.405 | 0.395 / 0.422 / 0.469 |
| step_300 (% of T) | 0.3 to 0.5 | 0.301 / 0.237 / 0.320 | 0.412 / 0.341 / 0.427 |
| rise_shift (ps) | at most 5 | 2.89 / 2.59 / 7.02 | 2.49 / 6.90 / 2.04 |
| dnl_min (steps) | at least 0 | 0.174 / 0.176 / -0.011 | 0.22 / 0.30 / 0.28 |
| power (mW, tt) | at most 0.12 | 0.119 | 0.1208 |
| CPU a corner | | about 7 min | 5.7 / 5.7 / 5.9 min |

The bench runs with no nodeset, no shunt and the transient fallback off, and every operating
point converged. The op bench on the same cell (`op`, nominal) found 9 of 9 with
vmon_state_right 9 at the three corners.

#### sacmp with the clear phase

    signoff sim signoff/dewtap.toml sacmp --corner tt,ss_hot,ff_cold --samples 10 -j 1

| figure | before, tt / ss_hot / ff_cold | clear phase, tt / ss_hot / ff_cold |
|---|---|---|
| cases starting with out low (of 20) | 0 / 10 / 0 | 20 / 20 / 20 |
| decide 2 mV / 50 mV | 8/12 at each | 8/12 at each |
| resolve_ns | 3.2196 / 3.1717 / 2.8207 | 3.2215 / 3.1728 / 2.8221 |
| offset_mv | 0.039 / -0.039 / -0.898 | -0.039 / -0.039 / -1.055 |
| kickback_rest_mv | 0.529 / 0.462 / 0.590 | 0.525 / 0.454 / 0.566 |
| power_uw | 9.24 / 8.38 / 10.26 | 12.70 / 11.31 / 14.17 |
| clear_ns | | 2.016 / 3.117 / 1.361 |

Worst mismatch offsets over ten samples: 13.63 mV at tt (13.87 before), 13.09 at ss_hot and
12.54 at ff_cold; lowest clear_ns 1.314 (ff_cold). ff_cold sample 8 stopped with a time step
too small at xbck.net1 (73.68 ns, case 0.75 V and -2 mV); it stops at the same time with gear
integration and with 1 fF more on the delay node, and the cell before the clear phase runs that
seed through. The cause and the fix are in the next section.

#### op bench under mismatch, before the third-pass dca

    signoff sim signoff/dewtap.toml op --corner tt,ss_hot,ff_cold --samples 3 -j 1

op_converged for samples 1, 2 and 3 (sample numbers name different draws from row to row,
because added devices move the draw of every instance after them):

| netlist | tt | ss_hot | ff_cold |
|---|---|---|---|
| CI run on 09ffd45 | 8, 9, 9 | 8, 9, 9 | 4, 9, 9 |
| arming keepers in the dca | 9, 9, 9 | 9, 6, 9 | 9, 9, 4 |
| keepers and the sacmp clear phase | 9, 9, 9 | 9, 9, 9 | 9, 9, 2 |

Every failed case ended in source stepping on nodes of the dca or the clock path it drives.
Hand reruns of the failing cases (the run's deck with only those cases, lines appended after
the netlist so that every draw stays) converged with a nodeset on the dca's arming and sense
nodes in 5 of 5 at ff_cold sample 3 of the keeper netlist, and in the clear-phase netlist only
with nodesets on the dca's output latch and harmdet's latch as well (3 of 3). Weak nmos or
pmos keepers on the arming, sense and set nodes each mended 2 to 5 cases, never all.

#### dcc bench

Profile of the old deck at tt (its run.sp with `rusage all` after every `tran`): 798 CPU s over
69 runs, 197 s of operating points (380 to 470 iterations each, every one after 100 failed
direct Newton iterations), 524 s of transient, 77 s of parsing after each `reset`. Lock runs
took 97 s, chain runs 463 s and decision runs 162 s.

    signoff sim signoff/dewtap.toml dcc --corner C --samples 0 -j 1

| deck | corner | duty_min / duty_max (%) | codes 40/600, 60/600, 40/300, 60/300 | runs | CPU |
|---|---|---|---|---|---|
| old, keeper dca | tt | 49.618 / 50.375 | 121, 28, 104, 46 | 69 | 785 s |
| old, keeper dca | ss_hot | 45.737 / 50.244 | 116, 28, 106, 36 | 70 | 963 s |
| new, keeper dca | tt | 49.618 / 50.413 | 121, 28, 104, 48 | 47 | 534 s |
| new, keeper dca | ss_hot | 45.735 / 50.196 | 116, 28, 106, 36 | 46 | 588 s |

With the keepers the 40 % case at 600 MHz at ss_hot missed falling edges at code 117 and above
and read 45.7 %; before the keepers it reached code 127 at 48.14 %. The new deck skips the
direct Newton attempt (noopiter), walks the lock grid from 0.5 V and stops at the first
bracket, decides a step by the sign of the detector's means where they differ by more than
50 mV (the worst comparator offset in its mismatch samples is 13.6 mV), and reuses the kept
step's duty for the final code. A nodeset file written by the deck cannot reach a later run,
because `reset` rebuilds the circuit from the stored deck without reading an `.include` again.

Ten mismatch samples at tt on the keeper dca (`--samples 10 -j 3`, 5981 CPU s in all):

| sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| duty_min (%) | 49.151 | 49.707 | 47.098 | none | 49.380 | 48.614 | 49.853 | 45.930 | 45.612 | 49.278 |
| duty_max (%) | 49.865 | 50.571 | 49.700 | none | 50.648 | 50.975 | 50.348 | 50.449 | 50.044 | 50.101 |
| code 40/600 | 100 | 121 | 127 | | 104 | 127 | 121 | 127 | 127 | 116 |

Sample 4 has no lock point: at 0.4 V the dca's mid-code pulse on lin is 0.39 ns wide, ref peaks
at 0.72 V and the tap never rises. In samples 3, 6, 8 and 9 the 40 % case at 600 MHz ends on
code 127 with the detector's means still 49 to 146 mV apart, so the range runs out.

#### Model agreement with the corrector

The CI run's agree folders were read back with a small tool that runs the model from a run's
parameter file and compares it with the run's waveform (6.661, 9.016 and 28.81 %, the CI
figures). The ref period's spread was 0.83, 0.52 and 4.29 ps (1 sigma) at tt, ss_hot and
ff_cold. The CI ff_cold deck cut to 20 cycles and rerun by hand (`ngspice -b -r agree.raw
agree.sp`) gave rising-edge periods of 1657.42 to 1677.86 ps at the dca output at T/50 (235.8
CPU s) and 1666.63 to 1667.12 ps at T/200 (477.8 CPU s), on an exact 1666.67 ps input.

    signoff sim signoff/dewtap.toml agree --corner C --samples 0 -j 1

| form | tt | ss_hot | ff_cold |
|---|---|---|---|
| CI run, T/50 | 6.66 | 9.02 | 28.81 |
| T/200 | not run | not run | 4.32 (loop 1280 CPU s) |
| T/200 and front_fall_shift in the model | 6.37 | not run | 4.32 |

The front deck read a line input of 48.60 % at ff_cold (front_fall_shift -23.3 ps, 68 CPU s) and
52.03 % at ss_hot by hand.

#### Checks on the integrated tree (third-pass dca, clear-phase sacmp, new dcc deck)

From a copy of the working tree, one thread a run:

| run | command | figures |
|---|---|---|
| dcc, tt | `signoff sim signoff/dewtap.toml dcc --corner tt --samples 0 -j 1` | duty_min 49.870, duty_max 50.648 %; codes 112, 28, 106, 53; vlock 0.45494 / 0.47595 V; drift 0.97 %; 47 runs |
| dcc, ss_hot | same, `--corner ss_hot` | duty_min 49.262, duty_max 50.251 %; codes 100, 30, 105, 45; vlock 0.56222 / 0.59072 V; drift 1.58 %; 49 runs |
| dcc, ff_cold | same, `--corner ff_cold` | stopped: at 300 MHz the lock run at 0.4 V passed no edge to ref within 14 ns (the 0.5 V run's first ref edge came at 6.29 ns). A hand run of the 600 MHz points at 0.5 and 0.4 V passed edges (tap at 2.26 and 2.60 ns). The deck now retries such a point halfway toward the one above |
| op under mismatch | `signoff sim signoff/dewtap.toml op --corner tt,ss_hot,ff_cold --samples 3 -j 2` | op_converged 9 in every sample and every nominal run at the three corners; op_vmon_state 9 nominal |
| agree, ss_hot | `signoff sim signoff/dewtap.toml agree --corner ss_hot --samples 0 -j 1` | step_error_pct 8.77 (row 20), band 1, loop_cpu_s 1058.7 |
| loop, tt, 600 MHz | `signoff sim signoff/dewtap.toml loop --corner tt --samples 0 --at fref_mhz=600 -j 1` | static_phase_error 56.26 ps (row 60), power 2.438 mW (row 2.5), power_dca_mw 0.1250, power_dutydet_mw 0.0098, power_sacmp_mw 0.0160 (both comparators), lock in 129 cycles |
| dcc, ff_cold, bisecting lock search | `signoff sim signoff/dewtap.toml dcc --corner ff_cold --samples 0 -j 1` | 600 MHz lock found; at 300 MHz on band 5 edges at 0.5 and 0.45 V (stage 1 delay 0.67 and 0.77 ns against 0.83), none at 0.4, 0.425, 0.4375 V and the bisection below 0.45 V; the deck stopped with "no lock point above the lowest vctrl that passes an edge" |
| hand run, ff_cold, band 5, 300 MHz, 0.44 V | that run's deck with one 40 ns transient at vc 0.44 V (`ngspice -b d.sp` with the run's spice folder as SPICE_USERINIT_DIR) | rxo rises at 0.62 ns; dcao, lin and ref never rise (lin at most 24 uV from 20 to 40 ns) |
| main job on a fresh clone | `bash scripts/setup.sh && make loop` in a `mktemp -d` clone of da1e494 with an empty HOME | locked 1, spe_ps 56.26, power_mw 2.4382, lock in 129 cycles; 20 min 22 s wall |
| front deck, ff_cold, 40 periods | the CI run's model/ff_cold/front.sp with 40 periods and `wrdata` of lin (`ngspice -b f40.sp` with the run's spice folder as SPICE_USERINIT_DIR) | line input duty over four-period windows from period 8: 45.375, 45.375, then 45.500 % in every window from period 16 to 40 |
| model, ff_cold, 32-period front deck | `signoff sim signoff/dewtap.toml model --corner ff_cold --samples 0 -j 2` | front_duty_pct 45.58, front_fall_shift_ps -73.59; kt_min 0.0607, kt_max 0.168, lock_time 2335, random_jitter 1.366 ps rms, every row met. model_agreement at ff_cold on this form was not run |

### Comparator latch, settling of the corrector chain

Design runs of 24 December, on copies of the tree at 257a40f (`rsync` without build and .git,
then `make all` and `make layout`), one ngspice thread a run. Hand runs are the named bench
run's own netlist with one transient in place of its control block, run as
`SPICE_USERINIT_DIR=<run folder>/spice ngspice -b DECK.sp`.

#### sacmp latch at ff_cold

| run | command | result |
|---|---|---|
| reproduction | `signoff sim signoff/dewtap.toml sacmp --corner ff_cold --samples 10 -j 1` | nominal rows met; 9 of 10 samples ran, sample 8 stopped with a time step too small at 73.68 ns |
| seed sweep, cell as found | the bench's netlist, the eight 2 mV cases, seeds 1 to 60, one run a case | 3 of 480 stopped (seeds 8, 38, 52), each 0.34 to 0.40 ns after clk_ctl fell |
| seed sweep, cell before the clear phase | the same with the cell of commit 2b296b1 | 2 of 480 stopped (seeds 34, 37), at the same phase of the clock |
| companion matrix | small-signal G and C of dn, dp, xp, xn and the tail along the first decision, smallest step at which G + 2C/h is singular | 75.6 to 94.1 ps with the latch as found; 135 to 152 ps with the new sizes over seven cases of seeds 8, 38 and 52 |
| seed sweep, new latch | as above with the nmos pair at 0.4u/0.5u and the pmos pair at 0.6u/0.3u | 0 of 480 stopped |
| bench, new latch | `signoff sim signoff/dewtap.toml sacmp --corner tt,ss_hot,ff_cold --samples 10 -j 2` | every row met, all 33 runs ran through |

Eleven other latch sizes were screened by the singular step and the tt power (Design failures,
Duty corrector). The bench with the new latch, against the cell as found in brackets:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| decide 2 mV / 50 mV | 8 / 12 | 8 / 12 | 8 / 12 |
| low_start | 20 | 20 | 20 |
| clear_ns | 2.018 (2.016) | 3.117 (3.117) | 1.361 (1.361) |
| resolve_ns | 2.991 (3.222) | 3.011 (3.173) | 2.606 (2.822) |
| offset_mv | -0.039 (-0.039) | -0.039 (-0.039) | -0.195 (-1.055) |
| kickback_rest_mv | 0.552 (0.525) | 0.467 (0.454) | 0.561 (0.566) |
| power_uw | 12.649 (12.70) | 11.375 (11.31) | 14.395 (14.17) |
| mismatch offset, ten samples (mV) | -3.79 to 13.79 | -3.95 to 13.95 | -2.62 to 11.99 |

The loop, dcc, dutydet and harmdet benches, which hold the comparator too, were not rerun on
the new latch before the CI run.

#### Settling of the corrector chain

The dcc bench at two corners on the tree as it was (`signoff sim signoff/dewtap.toml dcc
--corner C --samples 0 -j 1`), then long hand runs of its cases at its own lock point and final
code. A duty is settled from the first period after which every later period stays within
0.1 % of T of the fitted final value.

| run | figures | CPU |
|---|---|---|
| dcc, tt | duty_min 49.870, duty_max 50.648 %; codes 112, 28, 106, 53 (40/600, 60/600, 40/300, 60/300); 47 simulations | 786 s |
| dcc, ss_hot | duty_min 49.262, duty_max 50.251 %; codes 100, 30, 105, 45; 49 simulations | 803 s |
| dcc at tt with `rusage` after each transient | same figures; chain transients 396 s, operating points 116 s, decision transients 53 s, lock transients 40 s, parsing and measurement about 80 s | 685 s |
| tt, 40 % in, 600 MHz, code 112, 40 periods, T/200 | spine 50.39 % over the bench's read periods 2 to 4, settled 51.66 % from period 28 (time constant 9.5 periods); the dca output drifts alike, the receiver's output holds 34.24 % from period 1 | 194 s |
| tt, 40 % in, 300 MHz, code 106, T/200 | 51.80 % over periods 2 to 4, settled 53.27 % from period 13 | |
| tt, 60 % in, 600 MHz, code 28, T/200 | 50.28 % over periods 2 to 4, settled 49.92 % from period 13 | |
| tt, 40 % in, 300 MHz, T/50, T/200 and T/500 | periods 2 to 4 read 50.81 % at T/50, 51.80 % at T/200, 51.83 % at T/500 | 77, 84, 112 s |
| ss_hot, the four cases at T/50, 25 to 40 periods | 600 MHz settle by +0.21 and -0.21 % of T after the read; 40 % at 300 MHz has no periodic state at T/50, and at T/200 it reads 50.67 % over the bench's periods and approaches 51.06 % | |
| tt, 40 % in, 600 MHz, the dca's diode nodes pbf and pbr held at their operating point by sources (diagnosis only) | settled from period 5 at the same 51.63 %; the gate filters alone settle in 1.6 periods | 115 s |
| the same with pbf alone and pbr alone held | the fall cell's copy gives about -1.0 % of T at the read periods, the rise cell's +0.6 % | 110, 115 s |
| the dca's bias copies 2, 4 and 8 times as wide (Rsf, Rsr 144/k um), hand decks | settled from periods 18, 11 and 8 | 101 to 115 s |
| copies 8 times as wide, Rgf and Rgr 20 um, Rsf and Rsr 19.5 um | settled from period 6 at 51.49 %; about 21 uA more supply | 110 s |

Two attempts to shorten the bench without the dca's change missed: starting gf and pbf 6 to
8 mV above their operating point left about 1 % of T of drift, and one transient a case with the
code changed by `alter` at a stop still took ten periods a step and cannot hold the decision runs,
which need a `reset` (Design failures, Benches). No bench change was made.

#### Model bench with the measured dca step

`signoff sim signoff/dewtap.toml model --corner C -j 1` on a copy of the tree at 257a40f with
the dcastep deck (the cell files of that commit, before the comparator's new latch). The two
first forms of the deck are in Design failures (Model).

| figure | tt before | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| kt_min | 0.034186 | 0.034186 | 0.0231089 | 0.060739 |
| kt_max | 0.116362 | 0.116362 | 0.0760983 | 0.167983 |
| lock_time (cycles) | 2328 | 2328 | 2336 | 2335 |
| random_jitter (ps) | 1.27375 | 1.27375 | 1.79115 | 1.36587 |
| dca_step_600_pct | the plan's 0.4 | 0.3915 | 0.4213 | 0.4780 |
| dca_step_300_pct | | 0.4139 | 0.3371 | 0.4805 |
| charac_cpu_s | 1076 | 1735 | 1613 | 1603 |

The logic bench on the new parameter files failed 6 of 117 cases, the listed 200 and 700 MHz
inputs, as before, and its cold starts passed; `make -C model test` passed 43 of 43. The agree
bench was not run with the deck; it leaves the step runs out (Block characterisation for the
loop model).

#### dca, fourth pass

Development decks of the dca on the line (the dca bench's own corner header, cells and line,
one dca variant a deck, `ngspice -b`) screened fifteen variants; the three that went into the
bench (`signoff sim signoff/dewtap.toml dca --corner C --samples 0 -j 1`, with a stall case of
output edges at vctrl 0.35 V, mid code, on band 5 at 300 MHz and band 1 at 600 MHz) are below.
Neither fourth-pass cell was adopted, and the stall case went out with them.

| figure | limit | third pass | quarter rise cell, handshake (q9) | half rise cell, handshake (h1) |
|---|---|---|---|---|
| lost edges at 0.35 V | 0 | not in the bench | 0 / 0 / 0 | 0 / 0 / 0 |
| vlock300_v | | 0.4579 / 0.5638 / 0.4556 | 0.4573 / 0.5635 / 0.4129 | 0.4587 / 0.5640 / 0.4131 |
| step_600_pct | 0.3 to 0.5 | 0.3947 / 0.4223 / 0.4694 | 0.4030 / 0.4268 / 0.4764 | 0.4024 / 0.4266 / 0.4773 |
| step_300_pct | 0.3 to 0.5 | 0.4124 / 0.3407 / 0.4269 | 0.4147 / 0.3430 / 0.4808 | 0.4135 / 0.3426 / 0.4780 |
| range_lo_pct | at most -16.5 | -16.99 / -20.95 / -16.48 | -13.35 / -12.93 / -16.66 | -15.42 / -16.08 / -15.35 |
| range_hi_pct | at least 16.5 | 23.09 / 13.41 / 20.88 | 27.46 / 36.88 / 21.00 | 25.32 / 30.30 / 22.27 |
| rise_shift_ps | at most 5 | 2.49 / 6.90 / 2.04 | 2.75 / 11.07 / 2.61 | 3.68 / 9.87 / 1.63 |
| dnl_min_lsb | at least 0 | 0.222 / 0.298 / 0.281 | 0.212 / 0.287 / 0.268 | 0.212 / 0.060 / 0.274 |
| code_step_extra_edges | 0 | 0 / 0 / 0 | 0 / 65 / 0 | 3 / 1 / 0 |
| power_mw (row at tt) | at most 0.12 | 0.1208 | 0.1181 | 0.1228 |
| CPU (s) | | 554 / 532 / 574 | 553 / 548 / 559 | 557 / 537 / 590 |

Figures are tt / ss_hot / ff_cold. The third-pass column is a rerun of the cell in the project
beside the other runs. An operating-point sweep (vctrl 0.35 to 0.80 V, bands 1 and 5, codes 0,
64 and 127, 30 points a corner) found the output low at 90 of 90 points with q9, and high at 3
of 30 at ff_cold with h1.

#### Model bench after the CI time-out

The CI run on 47b9b11 stopped the model bench at all three corners at its 20 minutes (model_cpu).
With the 300 MHz dca step runs taken out and the time-out at 30 minutes:

    signoff sim signoff/dewtap.toml model --corner tt --samples 0 -j 1

on a copy of the tree, while the tail of that CI run shared the machine: kt_min 0.034186,
kt_max 0.11636, lock_time 2328, jitter_rms_ps 1.2737, dca_step 0.00391479 (43.77 % at code 48,
56.30 % at code 80), exit 0; 18 min 19 s wall, 1568 CPU s. ss_hot and ff_cold were not run.

#### CI run on 47b9b11

`.ci/run` on a `mktemp -d` clone of 47b9b11 with an empty HOME, started 16:39 UTC on the shared
8 cores. cp passed (14 s). The dewtap spec check ended with ERROR after 6474 s, 12 of 21 items
passed: kt_min, kt_max, lock_time and random_jitter gave no value because the model bench ran
out of its 20 minutes at every corner, and model_agreement none because the agree bench ran out
of its 50; duty_min and duty_max gave no value at ff_cold, static_phase_error_mismatch read
60.69 ps at ss_hot sample 2, and the spec check stopped at the locked logic_bench row (all
three on the list). The dcc figures were the same as before the comparator's new latch: tt
49.870 / 50.648 %, ss_hot 49.262 / 50.251 %, tt samples 1 and 2 49.19 / 49.49 and 49.97 /
50.86 %. The faults ended OPEN, 0 of 3 judged, each on the list as a tool row (1782 s), and
dewtap ended SIGNOFF FAIL after 8258 s; pfd passed (61 s). `.ci/run` exited 2 after 140 min
35 s of wall time. The two
time-outs led to the model and agree changes above (model_cpu, agree_cpu); no CI run covers them.

### CI time

The stop's CI run on 153aa60 did not finish within its 7200 s: the dewtap spec check took
6575 s (17 of 21 items passed, every miss on the list) and the faults were still running when
the run was stopped. In the CI run on 47b9b11 the faults started only when the last spec run had
ended (6217 s in) and the kt_max fault's model runs then took 1776 s at the three corners, two
decks at a time. The spec check is bound by the machine: its runs filled the eight slots from
start to end, with the model, agree and flow runs each on two or more processes besides (load
about 13). The runs below, on copies of the tree from the project root, one thread an ngspice
run, chose what changed. All are schematic decks with the extracted pump and detector where the
loop holds them; the model rows are the model's on parameters measured in the same run.

| run | command | result |
|---|---|---|
| KLU solver, dca bench, tt | `signoff sim signoff/dewtap.toml dca --corner tt -j 1` with and without `option klu` in [spice] init | same figures to every printed digit; 515.9 against 589.6 user s |
| KLU solver, loop bench, tt | `signoff sim signoff/dewtap.toml loop --corner tt -j 1`, both forms side by side | 822 against 863 s at 300 MHz; with KLU the operating point failed in mismatch samples 1 and 2 at tt (xdut.xvmon.xq1, the pnp of vmon); those samples were not run without KLU. KLU not taken |
| loop deck, where the time goes, tt | the CI run's loop deck cut to one 40 ns transient with `rusage everything` | 1579 accepted and 99 rejected time points in 24 periods (66 a period at T/50), 4.9 Newton iterations a point, 6958 equations; device load 123 of 146 s. The time is the PSP devices', not the solver's |
| dcc chain run, tt | the CI run's dcc deck cut to one op and a 12 ns transient | op 2.6 s; 507 time points, 2164 iterations, load 15.0 of 19.2 s |
| front deck at ff_cold, time step | the CI run's ff_cold front deck (`ngspice -b`) with the mean of lin over the last 8 periods | T/200 45.524 % (223 user s), T/100 45.314 % (139 s), T/100 with trtol=1 45.425 % (202 s), T/50 with trtol=1 45.278 % (216 s); the halves agreed within 0.07 % in each. Kept at T/200 |
| dca step decks at ff_cold, time step | the CI run's ff_cold dca600_48 and dca600_80 decks, mean of lin over the last 8 periods | T/200 40.249 and 55.550 %, step 0.4782 % of T (259 and 248 user s); T/100 40.067 and 55.263 %, step 0.4749 % (156 and 155 s) |
| model bench, three decks at a time, longest first, tt | `signoff sim signoff/dewtap.toml model --corner tt --samples 0 -j 1` | params.txt the same as the earlier tt run's line for line; kt_min 0.034186, kt_max 0.116362, lock_time 2328, jitter 1.274 ps; charac_cpu_s 1567; 10 min 35 s wall beside about ten other processes (18 min 19 s before, two at a time) |
| agree bench, loop beside the closing decks, T/200, tt | `signoff sim signoff/dewtap.toml agree --corner tt --samples 0 -j 1` | step_error_pct 6.708; loop_cpu_s 1889, charac_cpu_s 1107; 33 min 54 s wall (about 55 before) |
| agree bench, loop beside the closing decks, T/200, ff_cold | same, `--corner ff_cold` | step_error_pct 4.018, start error -43.88 ps, vctrl_end 0.7819 V; loop_cpu_s 1992, charac_cpu_s 1281; 36 min 36 s wall |
| agree bench, loop at T/100, ff_cold | same on a copy with the agree deck at T/100 | step_error_pct 4.147, start error -43.39 ps, vctrl_end 0.7822 V; loop_cpu_s 1234, charac_cpu_s 1275; 24 min 15 s wall |

The model bench now runs three decks at a time, longest first, so that in the fault check,
where it runs at three corners on a machine that is otherwise nearly idle, no long deck starts
last. The agree bench starts its transistor loop as soon as the line's tables are read, beside
the closing decks of the characterisation, which the loop does not need. The agree deck steps
at T/100: at ff_cold, the corner where the dca's edges wandered at T/50, it read 4.15 % against
4.02 % at T/200 for 62 % of the loop's CPU. The front deck stays at T/200, because T/100 moved
its duty by 0.21 % of T at ff_cold. The parts of the configuration with the longest runs now
come first, so their runs start early and the short ones fill the end.

Two more changes were tried on copies of the tree with the agree change in:

| run | command | result |
|---|---|---|
| model bench with the dca step decks at T/100, ff_cold | `signoff sim signoff/dewtap.toml model --corner ff_cold --samples 0 -j 1` | dca_step_600 0.4744 % (0.478 at T/200 in the design run), front_duty 45.585 %, kt_min 0.060739, kt_max 0.167983, lock_time 2335 (2335 before), jitter 1.366 ps; charac_cpu_s 1704; 9 min 59 s wall beside five other processes. Taken |
| loop at 300 MHz stepped at T/100 (33 ps) instead of 20 ps, ff_cold | `signoff sim signoff/dewtap.toml loop --corner ff_cold --samples 0 --at fref_mhz=300 -j 1` | locked, spe 59.31 ps (49.53 at 20 ps in the CI runs on da1e494 and a2e79b2), worst tail 63.7 ps, 69 cycles. Not taken; the same run at ss_hot was stopped |

#### CI run on a2e79b2

`.ci/run` on a `mktemp -d` clone of a2e79b2 with an empty HOME, started 22:57 UTC on the 8
cores with nothing else running: exit 0 after 6616 s (110 min 16 s). cp passed (14 s) and pfd
passed (51 s). The dewtap configuration ended SIGNOFF OPEN after 6446 s. Its spec check took
5578 s against 6575 s in the stop's run on 153aa60, with 17 of 21 items passed. The four misses
were the listed ones: duty_min and duty_max at ff_cold (no lock point at 300 MHz), sample 2 of
static_phase_error_mismatch at 60.69 ps, and the tool row at logic_bench. The faults took 867 s
and ended OPEN, 0 of 3, each on the list as a tool row. In the fault check the kt_max fault's
model runs at tt and ss_hot ran together (7 min each) and ff_cold after them.

The loop, agree and dcc figures are from schematics with the extracted pump and detector; kt,
lock_time and jitter are the model's, on parameters that the model bench measured in this run.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| step_error_pct (agree, T/100) | 6.476 | 8.734 | 4.147 |
| agree loop_cpu_s / charac_cpu_s | 1689 / 1227 | 1474 / 1259 | 1582 / 1308 |
| kt_min / kt_max | 0.0342 / 0.1164 | 0.0231 / 0.0761 | 0.0607 / 0.1680 |
| lock_time (cycles) | 2328 | 2336 | 2335 |
| jitter_rms_ps | 1.274 | 1.791 | 1.366 |
| dca_step_600_pct (T/100) | 0.3911 | 0.4216 | 0.4744 |
| model charac_cpu_s | 1437 | 1483 | 1596 |
| static_phase_error (ps), 600 / 300 MHz | 56.26 / 53.06 | 41.38 / 38.23 | 56.07 / 49.53 |

The dcc figures were unchanged: duty_min 49.19 to 50.19 % and duty_max 49.49 to 50.86 % over
the ten samples at tt. The loop's power was 2.438 mW at tt. While the model and agree benches ran their
three and four processes each (load up to 23), single runs took longer than alone (the dca
at tt 712 s against 590 CPU s in its design run). The longest dca run took 712 s of its 12-minute time-out (tt), the 300 MHz loop run at
ss_hot 2190 s of 40 minutes and the longest dutydet run 259 s of 6 minutes. Those three time-outs
were raised to 20, 60 and 10 minutes after the run; no CI run covers that change.

#### Main job with the corrector

`bash scripts/setup.sh && make loop` on a `mktemp -d` clone of 87d200f with an empty HOME, nothing
else running: exit 0 after 786 s, locked 1, spe_ps 56.26, power_mw 2.4379, lock_cycles 129, the
same as the CI run's loop at tt.

### Code latches in the dca

The dca's seven kit flip-flops, their XOR compare and clock gate (346 of the cell's 482
devices) were replaced by seven latches of a pass gate and two inverters, open while the fall
cell is disarmed (174 devices in all). Every deck that holds the dca simulated those devices,
and the dcc bench's deck is two thirds dca. The runs below are schematic decks on a copy of the
tree from the project root (/work/runs/lead/ci6/tree on this machine), one thread an ngspice
run, with the extracted pump and detector where the deck holds them, started 03:17 to 03:30
UTC with four to six runs on the machine at once.

| run | command | result |
|---|---|---|
| dca bench, latches with minimum inverters, tt / ss_hot / ff_cold | `signoff sim signoff/dewtap.toml dca --corner C --samples 0 -j 1 --out DIR` | tt: every row met, power 0.1139 mW. ss_hot: range_hi -0.35 %, rise_shift 5.37 ps. ff_cold: range_lo -16.31 %, dnl_min -0.31 steps (the 63/64 carry; +0.35 with the flops). 227 to 242 s wall a corner |
| dcc bench, latches with minimum inverters, tt | `signoff sim signoff/dewtap.toml dcc --corner tt --samples 0 -j 1 --out DIR` | duty 49.11 to 50.14 %, 49 runs, duty_drift_pct 1.72; 358 s wall |
| dca bench, latches with the flop's output size (kept), tt | same as above | step_600 0.3918, step_300 0.4115 % of T, range_hi 23.28, range_lo -16.73 %, rise_shift 2.50 ps, dnl_min 0.240 steps, code_step 0 edges, power 0.11386 mW (0.1208 with the flops) |
| same, ss_hot | same | step_600 0.4208, step_300 0.3418, range_hi -0.42, range_lo -20.61, rise_shift 5.31 ps, dnl_min 0.290, code_step 0, power 0.1001 |
| same, ff_cold | same | step_600 0.4745, step_300 0.4712, range_hi 21.01, range_lo -16.29, rise_shift 1.65 ps, dnl_min 0.256 (carries 0.256, 0.326, 2.04), code_step 0, power 0.1282 |
| dcc bench (kept latches), ss_hot | `signoff sim signoff/dewtap.toml dcc --corner ss_hot --samples 0 -j 1 --out DIR` | duty 49.34 to 50.39 %; 40 % in at 600 MHz ends on code 100 (127 with the flops); 381 s wall |
| dcc bench (kept latches), ff_cold | same, `--corner ff_cold` | duty 50.07 to 50.51 %, codes 112, 37, 104, 62; the lock search finds a lock point at 300 MHz on band 5, where the chain with the flops passed no edge at 0.44 V; 419 s wall |
| loop at 600 MHz (kept latches), tt | `signoff sim signoff/dewtap.toml loop --corner tt --samples 0 -j 1 --out DIR` | locked, spe 51.86 ps, power 2.4306 mW (dca 0.1181), 139 cycles; 647 s wall |
| op bench (kept latches), tt | `signoff sim signoff/dewtap.toml op --corner tt --samples 0 -j 1 --out DIR` | 9 of 9 operating points, 9 of 9 vmon states right, each by dynamic gmin stepping; 113 s wall |
| model bench (kept latches), tt | `signoff sim signoff/dewtap.toml model --corner tt --samples 0 -j 1 --out DIR` | kt_min 0.034186, kt_max 0.116362, lock_time 2328, jitter 1.274 ps; dca_step 0.3876 % of T, front_fall_shift -3.96 ps (-8.38 with the flops); charac_cpu_s 1028; 352 s wall |
| dcc chain run, where the time goes, tt | the dcc deck of the CI run on a2e79b2 cut to one op and a 13 ns transient with `rusage everything`, and a deck of three alterparam and reset commands, on the old and the new cells (`ngspice -b`) | op 2.2 s to 0.82 s, transient 11.4 to 7.8 s, each reset 2.1 to 1.3 s |
| code 127 at vpre, 40 % in, ss_hot, by hand | the ss_hot dca deck cut to that case with the cell nodes written out, on the old and the new cells | with the latches the fall cell crosses about 0.15 ns before the next falling input edge, its node is still at 0.42 V when the arming pulse comes, and every other arming is lost; with the flops the first ramp ran at code 0 until they loaded, and a later arming held armfb at 0.6 V for 0.7 ns |

The two misses at ss_hot (range_hi, rise_shift) and the one at ff_cold (range_lo) were misses
with the flops too (signoff/pending). The power row of the dca is now met at tt.

The CI run on 8c8bb6d (below) then found the op bench short of operating points in two
mismatch samples. The runs that followed, on copies of the tree started 05:15 to 05:29 UTC
beside each other:

| run | command | result |
|---|---|---|
| op bench, latches with a weak keeper (0.15/1 um) on each held node, tt / ff_cold / ss_hot | `signoff sim signoff/dewtap.toml op --corner C --samples 3 -j 4 --out DIR` | 9 of 9 in the nominal draw and in samples 1 to 3 at each corner (6 and 8 of 9 in sample 1 at tt and ff_cold without the keeper, CI run on 8c8bb6d) |
| dca bench, weak keeper, tt / ss_hot / ff_cold | `signoff sim signoff/dewtap.toml dca --corner C --samples 0 -j 1 --out DIR` | ff_cold: carries -0.19, -0.41, 0.56 (dca_monotonic missed), step 0.4694; tt: 0.119, 0.375, 0.160; ss_hot: rows as without the keeper. Not taken |
| dca bench at T/200, weak keeper and no keeper, tt and ff_cold | the same with the duty cases' step at T/200 | keeper, ff_cold: carries -0.20, -0.40, 0.56; no keeper, ff_cold: 0.28, 0.32, 2.03; tt: 0.108, 0.374, 0.156 and 0.224, 0.445, 0.329. The figures follow the circuit, not the step |
| dca bench, clocked feedback inverter on each held node, tt and ff_cold | as above | ff_cold: carries -0.17, 0.24, 0.55, step 0.4397, power 0.1315 mW; tt: 0.237, 0.622, 0.540, power 0.1168 mW. Not taken |
| op bench, clocked feedback, tt | `signoff sim signoff/dewtap.toml op --corner tt --samples 3 -j 4 --out DIR` | 9 of 9 in the nominal draw and in samples 1 to 3 |

#### CI run on 8c8bb6d

`.ci/run` on a `mktemp -d` clone of 8c8bb6d (the code latches) with an empty HOME, started
03:42 UTC on the 8 cores with nothing else running: exit 0 after 5436 s (90 min 36 s), against
6616 s on a2e79b2. cp passed (10 s) and pfd passed (49 s). The dewtap configuration ended
SIGNOFF OPEN after 5296 s. Its spec check took 4520 s (5578 on a2e79b2), with 20 of 21 items
passed; the one miss was the tool row at logic_bench. The faults took 775 s (867) and ended
OPEN, 0 of 3, each on the list as a tool row; the kt_max fault's model runs took about 390 s a
corner, tt and ss_hot together and ff_cold after them.

The loop, agree and dcc figures are from schematics with the extracted pump and detector; kt,
lock_time and jitter are the model's, on parameters that the model bench measured in this run.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| duty after trim, 40 and 60 % in, 300 and 600 MHz (%) | 49.79 to 50.19 | 49.34 to 50.39 | 50.07 to 50.51 |
| static_phase_error (ps), 600 / 300 MHz | 51.86 / 53.21 | 40.88 / 38.32 | 51.90 / 50.86 |
| lock cycles at 600 / 300 MHz | 139 / 89 | 149 / 109 | 109 / 69 |
| loop power at 600 MHz (mW); dca, dutydet, two sacmps | 2.4306; 0.1181, 0.0098, 0.0169 | 2.2205; 0.1039, 0.0080, 0.0148 | 2.7410; 0.1334, 0.0117, 0.0190 |
| step_error_pct (agree, T/100) | 6.749 | 8.743 | 4.377 |
| agree loop_cpu_s / charac_cpu_s | 1238 / 1054 | 1048 / 1046 | 1085 / 1066 |
| kt_min / kt_max | 0.0342 / 0.1164 | 0.0231 / 0.0761 | 0.0607 / 0.1680 |
| lock_time (cycles) | 2328 | 2336 | 2335 |
| jitter_rms_ps | 1.274 | 1.791 | 1.366 |
| dca_step_600_pct (model bench, T/100) | 0.3876 | 0.4188 | 0.4743 |
| model charac_cpu_s | 1107 | 1169 | 1236 |
| dca bench: step_600 / step_300 (% of T) | 0.3918 / 0.4115 | 0.4208 / 0.3418 | 0.4745 / 0.4712 |
| dca bench: range_hi / range_lo (% of T) | 23.28 / -16.73 | -0.42 / -20.61 | 21.01 / -16.29 |
| dca bench: rise_shift (ps), dnl_min (steps), power (mW) | 2.50, 0.240, 0.1139 | 5.31, 0.290, 0.1001 | 1.65, 0.256, 0.1282 |

The ten dcc samples at tt read 49.18 to 50.45 % (duty_min) and 50.20 to 51.12 % (duty_max).
The five loop samples at ss_hot locked at 25.46, 59.80, 51.13, 46.80 and 22.57 ps. The op
bench's samples at tt and ff_cold are in the runs above; the row is not judged in CI. Run
times: dcc 413 to 551 s a run, loop 588 to 1110 s at 600 MHz and 819 to 1588 s at 300 MHz,
agree 1417 to 1528 s, model 637 to 904 s, dca 537 to 605 s, the flow 674 s.

#### CI run on 046a87c

`.ci/run` on a `mktemp -d` clone of 046a87c (8c8bb6d with the op miss listed and the docs of
this section's runs) with an empty HOME, started 05:35 UTC with nothing else running: exit 0
after 4631 s (77 min 11 s). cp and pfd passed. The dewtap configuration ended SIGNOFF OPEN after
4489 s: the spec check took 3888 s (20 of 21 items, the miss the logic_bench tool row) and the
faults 600 s (0 of 3, tool rows). Every figure named above came out the same as on 8c8bb6d, op
samples included (6 and 8 of 9 in sample 1 at tt and ff_cold). The same circuits took 14 %
less time than in that run; why the two runs differ that much was not looked into.

#### Carries at ff_cold, traced by hand

The ff_cold dca decks of the keeper run and of the kept latches' design run, cut to the
duty case at code 63 and 64 (50 % in, 600 MHz, band 1, vctrl 0.3878 V) with the cell's nodes
written out, `PDK=ihp-sg13g2 ngspice -b c63.sp` in /work/runs/lead/ci6/carry, 06:58 UTC, after
the CI run on 046a87c:

| case | keeper | no keeper |
|---|---|---|
| duty at cycle 4, code 63 / 64 (%) | 48.320 / 48.087 | 47.948 / 48.087 |
| operating point: armfb, sf, le (V) | 0.580, 0.581, 0.001 | 1.260, 0.000, 1.260 |
| fall gate gf, mean of the first period / of cycle 4 (V) | 0.7633 / 0.7588 | 0.7576 / 0.7576 |

With the keeper the operating point left the fall cell's arming latch half-way, and the slowly
settling bias copies carried that start into the periods that the dca bench reads. The design
was not changed after this run.

#### Main job with the code latches

`bash scripts/setup.sh && make loop` on a `mktemp -d` clone of 3bf0274 with an empty HOME,
nothing else running, 07:02 UTC: exit 0 after 616 s; locked 1, spe_ps 51.86, power_mw 2.4306,
lock_cycles 139 (loop deck at tt and 600 MHz, schematic with the extracted pump and detector),
the same as the CI runs' loop at tt.

## Loop on the band the search keeps

The commits named from here to the end of Saved vectors and the deck store's reach (04ab1d8
to 56ea09e, with the runs made on them) are those of two stops whose CI runs did not finish
within 7200 s. They never landed; their work came back as uncommitted changes and is one
commit on main, c477b33, whose decks, cells and code are those of 56ea09e as far as they could
be recovered.

The loop deck used to preset band 1 at 600 MHz and band 5 at 300 MHz. The logic keeps the
slowest band still early at vpre, which at tt and 600 MHz is band 3 or band 2, not band 1. The
deck now runs the search itself before the loop: three races on the analog top, each from its
own operating point with the preset on, the gate held low for three periods and then opened
through gatesync, and phsamp's race read six periods after the opening, as the logic reads it.
The loop then starts from vpre on the kept band. Runs of 25 December 2026, schematic with the
pump and the detector extracted.

### Before the change to the circuit

    signoff sim signoff/dewtap.toml loop --corner tt --samples 0 --at fref_mhz=600 --at band=3 -j 1 --out build/i27/loop_tt_b3
    signoff sim signoff/dewtap.toml loop --corner tt --samples 0 --at fref_mhz=600 -j 1 --out build/i27/s1_loop_tt

The first is the deck before the search, with band 3 set by hand. The second is the deck with
the search (its only difference from the committed deck is the name of the figure that counts
the races' verdicts).

| run | band | races (4, then 2 or 6, then odd) | locked | spe_ps | lock cycles | vctrl at the end (V) | power_mw | vcbias, stages, cp (mW) |
|---|---|---|---|---|---|---|---|---|
| band 3 by hand | 3 | | 1 | 15.87 | 59 | 0.751 | 2.812 | 0.379, 0.507, 0.112 |
| with the search | 2 | late, early, late | 1 | 25.51 | 119 | 0.666 | 2.715 | 0.330, 0.473, 0.101 |

The same loop on band 1, the preset band, read 2.431 mW at a lock point near 0.46 V (CI run on
8c8bb6d). Band 3's race is a tie at tt. A hand deck of the race alone on band 3 (the search
deck cut to one race, `ngspice -b build/i27/hand/race3.sp`) read early, with fb 1.6545 ns after
the first ref edge and the second ref edge 1.6614 ns after it; the same race inside the deck,
after the races on bands 4 and 2, read late. With the gate opened 1 ns after the clock starts,
the race compared fb with a first ref period of 1.5996 ns, because the dca's first periods
after the operating point are short, so the deck holds the gate low for three periods first.

### The deck on the present cells at every corner

    signoff sim signoff/dewtap.toml loop --corner C --samples 0 --at fref_mhz=F -j 1 --out build/i27/s1/loop_C_F

| corner | MHz | races | band | locked | spe_ps | lock cycles | power_mw |
|---|---|---|---|---|---|---|---|
| tt | 600 | 4 late, 2 early, 3 late | 2 | 1 | 25.51 | 119 | 2.715 |
| ff_cold | 600 | 4 early, 6 late, 5 late | 4 | 1 | 15.33 | 49 | 3.390 |
| tt | 300 | 4, 6 and 7 early | 7 | 1 | 28.17 | 89 | 1.910 |
| ss_hot | 300 | 4 early, 6 late, 5 early | 5 | 1 | 38.32 | 109 | 1.581 |
| ff_cold | 300 | 4, 6 and 7 early | 7 | 1 | 33.78 | 79 | 2.098 |

The tt row at 600 MHz is the run named above (build/i27/s1_loop_tt). At ss_hot and 300 MHz the
search keeps band 5, the band that the deck preset before, and the loop settles at the same
38.32 ps as in the CI run on 8c8bb6d.

### Attempts on the power row

Three changes were run against the power row, each with the deck above. None was kept. The
first two moved vpre down so that the search keeps a faster band, the third cut the currents
that vcbias copies from Iref.

**vpre at half the supply.** A copy of the tree at ad10568 with the bias cell's vpre tap moved to
the middle of its divider and the searching loop deck, runs in build/v of that copy:

    signoff sim signoff/dewtap.toml loop --corner C --samples 0 --at fref_mhz=600 -j 1 --out build/v/loop_C
    signoff sim signoff/dewtap.toml BENCH --corner C --samples 0 -j 1 --out build/v/BENCH_C

| corner | vpre (V) | band | spe_ps | power_mw |
|---|---|---|---|---|
| tt | 0.598 | 1 | 51.99 | 2.430 |
| ss_hot | | 0 | 59.86 | 2.120 |
| ff_cold | | 3 | 26.90 | 3.096 |

line_pretrim_switching_300 read 71.99 % at ss_hot against 90 (95.58 % with vpre at 0.71 V).
The dca bench's rows at tt and ff_cold were met (range_lo -18.54 and -19.29 %).

**vpre at 0.527 of the supply.** The bias divider's fourth unit shortened to 24 um (vpre
0.631, 0.599 and 0.663 V at tt, ss_hot and ff_cold), and the path of vcbias that makes ipp
(M4, MFt, MS, MNo and MP) at a quarter width. The first set of runs (build/i27/p) also had
vcbias's floor copy (MFo and MFp) at a quarter width; the mismatch runs (build/i27/f) did not.
The same change at 0.531 of the supply (build/v of a second copy) read line_pretrim_switching_300
86.93 % at ss_hot.

    signoff sim signoff/dewtap.toml loop --corner C --samples 0 --at fref_mhz=F -j 1 --out build/i27/p/loop_C[_300]
    signoff sim signoff/dewtap.toml loop --corner ss_hot --samples 5 --at fref_mhz=600 -j 5 --out build/i27/f/loop_mm_ss_hot

| run | band | spe_ps | lock cycles | power_mw |
|---|---|---|---|---|
| tt, 600 MHz | 1 | 51.39 | 129 | 2.377 |
| ss_hot, 600 MHz | 1 | 31.01 | 59 | 2.156 |
| ff_cold, 600 MHz | 3 | 26.87 | 79 | 3.019 |
| tt, 300 MHz | 6 | 32.51 | 69 | 1.802 |
| ss_hot, 300 MHz | 4 | 47.70 | 99 | 1.472 |
| ff_cold, 300 MHz | 7 | 33.30 | 69 | 2.032 |
| ss_hot, 600 MHz, nominal of the mismatch set | 1 | 33.87 | 49 | 2.172 |
| samples 1 to 5 | 1, 0, 1, 0, 1 | 25.72, 78.97, 43.44, 61.40, 23.01 | 109 to 159 | 2.09 to 2.19 |

Samples 2 and 4 read band 1 late at vpre and keep band 0, whose lock point at ss_hot is near
0.46 V. In the same set, line_pretrim_switching_300 read 85.29 % at ss_hot (band 5 at 0.99 T at
vpre), bias_power 48.55 uW at ff_cold, vcbias_step_settle 5.08, 5.78 and 4.28 ns, and the dca
bench's code-step run lost one period at ff_cold (code_step_extra_edges 2), which a run with the
floor copy at full width (build/i27/f/dca_ff_cold) did not. With this vpre the searching deck at
ss, -40 C, 1.14 V (`signoff sim benches/crossings.toml loop --corner ss_cold ...`) read band 1
late, kept band 0 and then stopped with its operating point failed on band 0.

**vcbias's copies cut, vpre as it is.** A copy of the tree at 04ab1d8 with vcbias's ipn and ipp
paths at a quarter width, its vcn leg and diodes and its vcp legs and diodes at half, the nv leg
at half, and the dummy stage 5 on band 0:

    signoff sim signoff/dewtap.toml loop --corner tt --samples 0 --at fref_mhz=600 -j 1 --out build/a3/loop_tt

The races kept band 3, and the loop locked at 0.732 V with 18.48 ps, 69 cycles and 2.591 mW
(vcbias 0.189 mW, stages 0.469 mW, pump 0.120 mW). Before it, hand decks of the analog top on
band 3 at 0.746 V with the pump and detector idle (`ngspice -b build/i27/cuts/V/run.sp`, 40
periods, power over the last 20) gave 2.435 mW as drawn, 2.346 with the ipp path and the floor
copy at a quarter, 2.277 with the vcn and vcp references at half as well, and 2.396 with stage 5
alone on band 0.

## Supply and temperature after the search

The line bench at two corners that are not in any configuration, a fall of the supply to
1.14 V at -40 C from ff_cold and from tt, in a scratch configuration that includes
signoff/dewtap.toml and adds the corners ff_cold_low (ff, 1.14 V, -40 C, bcs passives) and
tt_cold_low (tt, 1.14 V, -40 C):

    signoff sim build/i28/falls.toml line --corner C --samples 0 -j 1 --out build/i28/line_C

| band | ff_cold_low, 0.75 / 0.80 V (ns) | tt_cold_low, 0.75 / 0.80 V (ns) |
|---|---|---|
| 2 | 1.320 / 1.262 | 1.651 / 1.574 |
| 3 | 1.427 / 1.363 | 1.809 / 1.724 |
| 4 | 1.806 / 1.725 | 2.299 / 2.191 |

The loop deck keeps band 4 at ff_cold and 600 MHz, and band 2 or band 3 at tt (Loop on the band
the search keeps), so after such a fall band 4 at ff_cold and band 3 at tt no longer reach
T = 1.667 ns inside the window.

## Input swing

The rx bench with the duty of its source as a parameter (a scratch copy, build/i28/rxswing.sp,
whose pulse width is duty times the period less the edge), at ss_hot and 600 MHz, 70 ps edges.
The copy's own duty measures found no edges in its `signoff sim` run at 40 and 60 % duty, so
each case was rerun by hand from that run's netlist as a 30 ns transient that reads the
highest and lowest level of rx's output after 10 ns
(`ngspice -b build/i28/rxswing_ss_hot/spec/rxswing/ss_hot_duty_0.4_swing_0.075/chk_D_S.sp`,
D the duty, S half the peak-to-peak swing a side; chk.sp is the 40 % and 150 mV case). The
common mode is vdd/2 unless a row says otherwise.

| swing a side (mV peak to peak) | 40 % duty | 60 % duty |
|---|---|---|
| 150 | switches (-0.012 to 1.167 V) | not run |
| 300 | stays at vdd | not run |
| 400 | stays at vdd | stays at vss |
| 600 | stays at vss | stays at vss |

The bench copy sweeps the common mode from vdd/2 - 0.1 V to vdd/2 + 0.1 V, and the same hand
deck at 150 mV and 40 % duty (chko_OFFSET.sp) switches at offsets of -0.1, -0.05 and +0.05 V
but stays at vdd at +0.1 V, the top of the common mode that the port table allows. That is why
the copy's measures found no edges. The rx bench itself runs 50 % duty only.

## CI time with the searching loop deck

The stop's CI run on b3e7e9f, the first with the band search in the loop deck, did not finish
within its 7200 s. A CI run of the same commit here (`.ci/run` on a `mktemp -d` clone, empty
HOME, started 25 December 2026 20:47 UTC, with design runs of the same session beside it part
of the time) ended when that session's processes stopped, 87 minutes in, with the spec check
still running. The start of each bench's runs, in minutes from the start of `.ci/run`, from
the times of the files in its run folders:

| bench | runs | started | last file written |
|---|---|---|---|
| line, quad | 3, 21 | 2 to 8 | 4 to 10 |
| dcc | 13 | 8 to 20 | 19 to 31 |
| loop | 11 | 20 to 42 | 33 to 79 |
| model | 3 | 49 to 56 | 66 to 79 |
| agree | 3 | 63 to 66 | still running at 87 |
| logic, flow, reset | 3 | 66 to 67 | 67 |
| dca | 3 | 71 to 79 | still running at 87 |
| op | 2 of its runs | 79 and 86 | still running at 87 |

The loop runs took 12 (ff_cold), 18 (tt) and 21 (ss_hot) minutes at 600 MHz, 33, 37 and 42
minutes at 300 MHz (ff_cold, tt, ss_hot), and 18 to 37 minutes for the five mismatch samples,
against 588 to 1110 s at 600 MHz and 819 to 1588 s at 300 MHz in the CI run on 8c8bb6d. Every
loop figure matched the design runs of Loop on the band the search keeps. No bench of the
parts (vmon, dutydet, pfd, phsamp, harmdet, the pump's, rx, div8, clkmon, tapbuf, sacmp) had
started by then.

Where the loop deck's time goes, schematic with the extracted pump and detector:

| run | command | result |
|---|---|---|
| one race, tt, 600 MHz | the loop deck of a `signoff sim` run cut to the race on band 4 with `rusage time` before and after an `op` and the race's transient (`ngspice -b run.sp` in /work/runs/s3/race) | operating point 11.4 s, the race's 17 ns transient 86.8 s with its own operating point |
| loop, tt, 300 MHz | `signoff sim signoff/dewtap.toml loop --corner tt --samples 0 --at fref_mhz=300 -j 1 --out /work/runs/s3/tt300`, stopped after 90 cycles | the three races ended 116, 206 and 276 s after the start (netlist and extraction first); the loop's first 50 cycles took 982 s and each further 10 cycles 165 to 246 s |

At 300 MHz the loop steps at 20 ps, 167 points a period, and on band 7, which the search keeps at
tt and ff_cold, it starts 402 ps from lock at tt and locks in 89 cycles. The three races cost
about as much as 30 periods of the loop at 600 MHz.

A short run showed the order in which the spec check starts benches: a copy of
signoff/dewtap.toml with the limits included last and the model part first (build/order, `timeout
150 signoff run build/order/dewtap.toml --only spec`) started line and quad first, as the
committed order does. The benches of the locked rows start first whatever the list's order.

The agree bench ran the same characterisation decks as the model bench at each corner, about
1050 CPU s of each corner's run (signoff/pending agree_cpu). The two now share them through a
store of finished decks in build/model_decks: a deck's key covers its template and values, the
corner's header, the cells as the decks see them and the project's spice sources; a deck whose
key is there is copied, not run, and a lock file for each key makes the second bench wait for
the first. At tt, the model bench and, 25 s later, the agree bench side by side (`signoff sim
signoff/dewtap.toml model --corner tt --samples 0 -j 1 --out /work/runs/s3/store/model_tt` and
the same for agree, on an empty store):

| bench | decks run / taken from the store | characterisation CPU (s) | figures |
|---|---|---|---|
| model, tt | 9 / 7 | 810 | kt_min 0.034186, kt_max 0.116362, lock_time 2328, jitter 1.2737 ps, as in the CI run on 8c8bb6d |
| agree, tt | 7 / 7 | 826 | step_error_pct 6.749 (6.75 in the CI run on 8c8bb6d), its transistor loop 1111 CPU s |

Side by side each bench ran the decks whose lock it took first and copied the others, 1636 CPU s
of characterisation between them. In the spec check the agree runs start after the model runs
have ended, so the agree bench runs only its transistor loop there.

### CI run on 0c8f7be

`.ci/run` on a `mktemp -d` clone of 0c8f7be with an empty HOME and PDK=sky130A, as the
machine sets it, started 26 December 2026 01:10 UTC with nothing else running: exit 0 after
8374 s (139 min 34 s). cp passed (26 s) and pfd passed (108 s). The dewtap configuration ended
SIGNOFF OPEN after 8071 s: the spec check took 6829 s with 19 of 21 items passed, the two
misses the power row (2.715 mW at tt) and the logic_bench tool row, both on the list; the
faults took 1242 s, 0 of 3, each on the list as a tool row. Every loop figure is the one of the
design runs in Loop on the band the search keeps, and the duty, model and agree figures are
those of the CI run on 8c8bb6d to the printed digit (agree 6.749, 8.743 and 4.377 %). The
agree runs took 10 to 12 of their 14 decks from the store (the rest they ran first, beside the
model runs at the same corner).

Run time of each bench, the sum over its runs of the time from deck to log, from the run
folders' files:

| bench | runs | sum (s) | longest (s) |
|---|---|---|---|
| loop | 11 | 16548 | 2293 |
| dcc | 13 | 9241 | 781 |
| agree | 3 | 4691 | 1603 |
| linecont | 8 | 4000 | 568 |
| op | 12 | 3328 | 655 |
| model | 3 | 2980 | 1016 |
| quad | 23 | 2922 | 173 |
| rx | 13 | 1984 | 170 |
| dca | 3 | 1798 | 621 |
| dutydet | 3 | 1264 | 465 |
| flow | 1 | 1106 | 1106 |
| the other fourteen benches | | 4477 | |

Over eight slots that is 6790 s, the spec check's length, so the machine was full from start to
end. The loop runs took 760 (ff_cold), 1100 (tt) and 1247 s (ss_hot) at 600 MHz, 1958 to
2293 s at 300 MHz and 1166 to 1868 s for the five mismatch samples. The dcc bench's deck and
cells are the same as in the CI run on 8c8bb6d, where its runs took 413 to 551 s, so the machine
ran about 1.4 times slower that day.

In the fault check the three faults started together when the spec check ended. The
pump_ratio_slip fault's model bench ran at tt and ss_hot (611 and 636 s) and then at ff_cold
(620 s), each with three decks at a time and none taken from the store, because the planted
pump changes the cells (kt_max 0.236, 0.156 and 0.337; the fault is a tool row, as the spec
check does not run to its end without it either).

Four decks at a time instead of three, so that a lone run would come nearer its longest chain
of decks (line, then balance), on the working tree with that change, an empty store and the main job beside
it (`signoff sim signoff/dewtap.toml model --corner tt --samples 0 -j 1 --out
/work/runs/s3/six/model_tt`): params.txt the same as the CI run's line for line, 9 min 41 s of
wall time and 1977 CPU s, against 611 to 636 s a wave with three in the fault check. Not taken,
as the gain is small and no full CI run would cover it.


### Main job on the searched band

`bash scripts/setup.sh && make loop` on a `mktemp -d` clone of 0c8f7be with an empty HOME and
PDK=sky130A, 26 December 2026 03:34 UTC, beside the four-deck model run above for its first
ten minutes: make stopped with exit status 2 after 1410 s, because the run misses the power
row at tt. Band 2 kept (races on 4, 2 and 3: late, early, late), locked 1, spe_ps 25.51,
power_mw 2.7149, 119 lock cycles, as in the CI run.

## Saved vectors and the deck store's reach

The stop's CI run on 62ae756 (0c8f7be with documents) also stopped at 7200 s, inside the
dewtap spec check. These runs, made on 26 December 2026 with other design runs beside them
(load 2 to 6 on the 8 cores), looked for work in the spec check and the fault check that
changes no figure. Every loop, dcc, linecont, quad, rx, dca, dutydet and agree figure below is
from schematics with the extracted pump and detector, and kt and lock_time are the model's on
parameters from the model bench's decks.

### Saved vectors

ngspice keeps every node and branch of a deck unless a `.save` names the vectors to keep.

| run | command | result |
|---|---|---|
| the loop deck's first race (tt, 600 MHz, band 4, 17 ns), eight copies at once: four as in the deck, four with a `.save` of the vectors the deck reads | `PDK=ihp-sg13g2 ngspice -b run.sp` and `run_save.sp` in /work/runs/s4/prof, 06:17 UTC | transient 60.2 to 62.6 s with every node kept, 53.1 to 57.9 s with the `.save`; one copy alone 144 MB and 128 MB |
| loop, tt, 600 MHz, with the `.save` | `signoff sim signoff/dewtap.toml loop --corner tt --samples 0 --at fref_mhz=600 -j 1 --out /work/runs/s4/loop/tt_600` | band 2, locked, spe_ps 25.51, power_mw 2.7149124, 119 cycles, as in the CI run on 0c8f7be; 1202 s at load 4 to 6, against 1100 s there with eight runs side by side |
| model bench, tt, `.save` in 13 of the 14 templates (noise.sp writes whole plots that the bench reads) | `signoff sim signoff/dewtap.toml model --corner tt --samples 0 -j 1 --out /work/runs/s4/msave/model_tt` | params.txt the same as the CI run's line for line, every raw file the same, kt_min 0.034186, kt_max 0.116362, lock_time 2328 |
| the filled duty300, balance, kick, front, pulse and line decks of that run, each beside its copy without the `.save` | `bash pair.sh DECK` in /work/runs/s4/msave/ab (ngspice under `/usr/bin/time` on the old and new deck at once) | 1039 against 1084 CPU s in all (-4.1 %; duty300 -9.8 %, line -0.2 %), raw files the same, peak memory about a third |
| agree, tt, its deck's `.save` moved and commented (not kept) | `signoff sim signoff/dewtap.toml agree --corner tt --samples 0 -j 1 --out /work/runs/s4/save/agree_tt` | every figure of command.log as in the CI run on 0c8f7be (step_error_pct 6.749); its transistor loop 1311 s, against 1589 s there |
| dcc (tt), linecont (ss_hot), quad (tt), rx (ss_hot), dca (tt), dutydet (tt), each with a `.save` | `signoff sim signoff/dewtap.toml BENCH --corner C --samples 0 -j 1 --out /work/runs/s4/save/...` and `.../save2/...` | every run.log the same as the CI run's; 665, 486, 150, 164, 478 and 428 s against 661, 482, 141, 155, 622 and 413 s there |
| quad's filled deck at tt with and without the `.save`, side by side, twice with the order swapped | `ngspice -b run.sp` on each copy in /work/runs/s4/save2/scratch (ab_ref, ab_new) | 137.8 and 150.8 s without, 145.1 and 141.9 s with; 120 and 40 MB |
| cp configuration, as a gauge of the machine's speed that day | `signoff run signoff/cp.toml` in /work/main, 06:45 UTC, with design runs beside it | SIGNOFF PASS in 28 s (10 s in the CI run on 8c8bb6d, 26 s on 0c8f7be, 22 s on d162355) |

The loop deck and the model templates keep their `.save`. The six smaller benches showed no
gain and stay as they were.

### The 300 MHz loop at a 33 ps step

Tried again (design review C4) with the searching deck, the step at 300 MHz held at the 600
MHz step of 33 ps instead of 20 ps:

| corner | command | result (20 ps, CI run on 0c8f7be) |
|---|---|---|
| ff_cold | `signoff sim signoff/dewtap.toml loop --corner ff_cold --samples 0 --at fref_mhz=300 -j 1 --out /work/runs/s4/loop/ff_cold_300` | locked in 79 cycles (79), spe_ps 26.88 (33.78), wander 5.0 ps (1.3), 1465 s (1999) |
| ss_hot | the same at ss_hot, `--out /work/runs/s4/loop/ss_hot_300` | locked in 119 cycles (109), spe_ps 35.76 (38.32), wander 4.0 ps (5.6), 1743 s (2293) |

The static phase error moved by 6.9 ps at ff_cold and the tail wandered more, while the time
a cycle fell by less than the step count suggests. Not taken.

### Reach of the deck store

The fault check runs the model bench at the three corners in a copy of the project with the
pump changed (pump_ratio_slip), two corners and then the third. With the store keyed on every
cell, each of its decks ran again. The key now covers only the subcircuits that a deck reaches
(doc/characterisation.md). In clones of the working tree (/work/runs/s4/store):

| run | command | result |
|---|---|---|
| clean, empty store | `signoff sim signoff/dewtap.toml model --corner tt --samples 0 -j 1 --out /work/runs/s4/store/model_clean` | 16 decks run, 651 s, 1898 CPU s; params.txt as in the CI run; kt_max 0.116362 |
| pump_ratio_slip applied, the clean run's store copied in | the same with `--out /work/runs/s4/store/model_fault` | balance, blocks and noise run, the other 13 from the store; 471 s, 473 CPU s; kt_max 0.235957, missed as the fault check expects |

blocks (102 s) then balance (362 s) now set a fault run's length.

### Where the time goes

A profile of the race deck with its transient cut to 5 ns (`perf record -g -- ngspice -b
run_save.sp` in /work/runs/s4/prof) spends 38 % in the PSP model's evaluation and about 10 %
more in its pow, log and exp, so a run's cost follows its transistor count and time points.
The same deck with `rusage all` around its operating point and transient (run.sp there) reads
5.6 s of subcircuit and parameter expansion and 2.9 s of parsing each time the deck is read,
and a 541-iteration operating point of 10.9 s. The dcc deck of the CI run at tt, cut to its
netlist and an operating point (t0.sp, t.sp and t5.sp in /work/runs/s4/parse, with 0, 2 and
10 `reset` lines, under `/usr/bin/time`), took 3.15, 6.11 and 18.69 s, about 1.5 s a re-read.
In the CI run on 0c8f7be the dcc runs re-read their deck 620 times, sacmp 390, op 108, rx 65
and loop 44 (counts of "Reset re-loads" in the run logs).

### CI run on d162355

`.ci/run` on a `mktemp -d` clone of d162355 with an empty HOME and PDK=sky130A, started 26
December 2026 07:32 UTC with nothing else running: exit 0 after 7525 s (125 min 25 s). cp
passed (22 s) and pfd passed (94 s). The dewtap configuration ended SIGNOFF OPEN after 7234 s:
the spec check took 6526 s with 19 of 21 items passed (the misses the power row and the
logic_bench tool row, both listed) and the faults 706 s, 0 of 3, each a tool row on the list.
values.csv is the same as in the CI run on 0c8f7be line for line, so every figure of the spec
check is unchanged.

| bench | runs | sum of run times (s) | on 0c8f7be (s) |
|---|---|---|---|
| loop | 11 | 17233 | 16548 |
| dcc | 13 | 9190 | 9241 |
| linecont | 8 | 4031 | 4000 |
| agree | 3 | 3764 | 4691 |
| quad | 23 | 3077 | 2922 |
| model | 3 | 3075 | 2980 |
| op | 12 | 2775 | 3328 |

The spec check was 303 s shorter, within what two runs of the same work differ by here (the
agree bench's transistor loops and the op runs, whose decks did not change, account for most of
it). The fault check was 536 s shorter: the pump fault's model runs took 365, 366 and 330 s at
tt, ss_hot and ff_cold, each with 13 of its 16 decks from the store, against 611 to 636 s
before.

### Main job on a3edf33

`bash scripts/setup.sh && make loop` on a `mktemp -d` clone of a3edf33 with an empty HOME and
PDK=sky130A, 26 December 2026 09:47 UTC, with nothing else running: make stopped with exit
status 2 after 1331 s, because the run misses the power row at tt. Band 2 kept, locked 1,
spe_ps 25.51, power_mw 2.714912 against 2.5, 119 lock cycles (loop deck, schematic with the
pump and detector extracted), as in the CI runs on 0c8f7be and d162355.

## CI time: the fault check's shares and the 300 MHz step

CI's run of the stop before printed a spec check of 6586 s on 56ea09e and was stopped at 7200 s
in the fault check, so CI's machine ran about as fast as this one that day. These runs, made on
26 December 2026 on copies of the tree (/work/runs/s5), looked again for work that can go, and
for time that the machine spends half idle. Every loop, op, dcc, quad, rx, sacmp, dca,
dutydet and linecont figure is from schematics, with the pump and detector extracted in the
decks that hold them (loop, op, the model bench's blocks, balance and noise decks), and kt and
lock_time are the model's on parameters from the model bench's decks.

### Where the fault check waits

signoff gives each planted fault of a configuration the configuration's job count divided by the
count of faults, and dewtap plants three, so on eight cores each fault's own run had two jobs.
The pump fault's model bench then ran at tt and ss_hot together and at ff_cold after them,
which made the fault check two waves of about 350 s with most of the machine idle. With nine
jobs each fault has three and the three corners run at once. `make test` now asks for the core
count rounded up to a multiple of three.

Inside a model run with the pump fault planted, 13 of the 16 decks come from the store, and the
blocks deck ran before balance and noise could start, because their operating points need vpre.

| run | command | result |
|---|---|---|
| model bench, tt, the tree before the change, empty store | `signoff sim signoff/dewtap.toml model --corner tt --samples 0 -j 1 --out /work/runs/s5/model/base_tt` in a copy of the tree | kt_min 0.034186, kt_max 0.116362, lock_cycles 2328, jitter_rms_ps 1.27375, as in the CI runs; 488 s wall, charac_cpu_s 1120, beside about six other processes |
| model bench, tt, blocks split into part 1 (AC and DC, vpre) and part 2 (transients), closing decks queued once line and part 1 have ended, empty store | the same with `--out /work/runs/s5/model/new_tt` in a copy of the changed tree | params.txt the same line for line but for its date line; 453 s wall, charac_cpu_s 1091, beside the run above |
| pump_ratio_slip applied to each copy (`patch -p1`, `make -C layout cp`), each with its own store from the run above, side by side | the same bench with `--out /work/runs/s5/model/f_base_tt` and `f_new_tt` | both kt_max 0.235957, missed as the fault check expects. Before: blocks ended 52 s in and balance ran 203 s after it, 259 s in all. After: part 1 ended 13 s in, balance and noise started then, part 2 ran beside them and ended 58 s in, balance ran 231 s, 247 s in all |

The split saves what part 2 of the blocks deck takes, about 40 s a fault run on a quiet
machine. Balance, 69 periods at T/100, is now the whole of a fault run's length.

### Tried and not kept

| run | command | result |
|---|---|---|
| op bench, tt and mismatch samples 1 and 2, `alter` of the band and hold sources in place of `alterparam` and `reset` | `signoff sim signoff/dewtap.toml op --corner tt --samples 2 -j 2` on the tree and on a copy with the change (/work/runs/s5/opalt) | nominal: the same nine operating points and gmin notes, 101 against 122 user s. Sample 2: 8 of 9 converge against 9 of 9, and sample 1 takes other paths to the same 6 of 9. Without the re-read each operating point starts from the one before, so the convergence figures change. Not taken, and the loop deck's races keep their `reset` for the same reason |
| KLU (`.options klu`) in dcc, linecont, quad, rx, dca, dutydet and sacmp, tt, each beside its run without | `signoff sim signoff/dewtap.toml BENCH --corner tt --samples 0 -j 1` in /work/runs/s5/klu | user time -5 % (dcc), -5 % (linecont), -8 % (quad), -2 % (rx), -12 % (dca), -2 % (dutydet), +12 % (sacmp). quad and sacmp print the same figures; dcc moves duty40_300_pct in its sixth digit and duty_drift_pct from 1.24 to 1.38; dca moves step_300_pct from 0.4115 to 0.4201 % and range_hi_pct from 23.284 to 23.258 %. Not taken |
| flow alone, to see whether it could be cut | `SIGNOFF_DIR=/work/runs/s5/flow bash flow/run.sh` | 550 s wall, 743 user s on its two cores; detailed routing 418 s over five iterations (650, 351, 309, 60 and 0 violations); slacks 1.4571, 0.3287, 2.1362 and 0.0824 ns, 0 violations. Nothing to cut without changing the routed result |

Other runs of this work:

| run | command | result |
|---|---|---|
| unit tests and layout, one job and every core | `bash scripts/setup.sh && make unit layout`, then `make -j8 unit layout` after `rm -rf build`, in a fresh clone (/work/runs/s5/unit) | 98 s and 53 s; every test passed both times |
| the new `make test` recipe with a stand-in for signoff that prints its arguments and fails for pfd | `PATH=/work/runs/s5/fake/bin:$PATH make test` in that clone | dewtap printed first, then cp and pfd with their times; pfd's failure was printed and make exited with an error |
| the kit's libraries alone | a one-resistor deck behind the corner header (/work/runs/s5/libt/t.sp), `ngspice -b` | 0.24 s, so the libraries' load is no part of a deck's cost |

Stopped and not used: a loop run at tt and 600 MHz cut after 60 s to get its filled deck
(/work/runs/s5/gen_loop), and two loop runs at ff_cold and 300 MHz at 20 and 25 ps side by side
(/work/runs/s5/l25ab), stopped after about a minute so that the CI run below had the machine.

### The 300 MHz step

The loop deck caps its step at 300 MHz, where T/50 is 67 ps. 20 ps was chosen when T/50 scattered
the tail by about 20 ps at ff_cold, and 33 ps, tried twice, moved the static phase error by up to
6.9 ps. 25 ps, on a copy of the tree with only that line changed (/work/runs/s5/l25):

| corner | command | result at 25 ps (at 20 ps: The deck on the present cells at every corner, and the CI run on 0c8f7be) |
|---|---|---|
| tt | `signoff sim signoff/dewtap.toml loop --corner tt --samples 0 --at fref_mhz=300 -j 1 --out /work/runs/s5/l25/tt` | band 7, locked in 89 cycles (89), spe_ps 27.85 (28.17), wander 3.9 ps |
| ss_hot | the same at ss_hot | band 5, locked in 109 cycles (109), spe_ps 37.655 (38.32), wander 6.4 ps |
| ff_cold | the same at ff_cold | band 7, locked in 79 cycles (79), spe_ps 34.995 (33.78), wander 3.6 ps |

The static phase error moved by -0.32, -0.67 and +1.22 ps and no lock count moved, within the 1.3 ps by which a 20 ps
step moved the 600 MHz figures when T/50 was kept there, so the deck now steps at 25 ps at 300
MHz. The three runs took 1207 to 1282 s beside about eight other processes; the time they save
in CI is read from the CI run below. Only lock_corners_300 judges the 300 MHz runs, and no
row holds their static phase error.


### CI run on 8e6bd59

`.ci/run` on a `mktemp -d` clone of 8e6bd59 with an empty HOME and PDK=sky130A, started 26
December 2026 13:03 UTC with nothing else running: exit 0 after 4214 s (70 min 14 s). The unit
tests and the layout took about 55 s on every core. The dewtap configuration ended SIGNOFF OPEN
after 4161 s: the spec check took 3918 s with 19 of 21 items passed (the misses the power row
and the logic_bench tool row, both listed), and the faults 242 s, 0 of 3, each a tool row on
the list. cp (SIGNOFF PASS, 34 s) and pfd (SIGNOFF PASS, 100 s) ran beside it. Figures of the
CI run, made from this run, is the same as the one made from the CI run on 0c8f7be in every
row; the 600 MHz loop figures, the five mismatch samples and the model and agree figures are
unchanged, and the 300 MHz runs read 27.85, 37.655 and 34.995 ps in 89, 109 and 79 cycles, as
in the runs at 25 ps above. The op runs gave 6 of 9 in tt sample 1 and 8 of 9 in ff_cold
sample 1, every other run 9 of 9.

| bench | runs | sum of run times (s) | on d162355 (s) |
|---|---|---|---|
| loop | 11 | 11741 | 17233 |
| dcc | 13 | 6534 | 9190 |
| agree | 3 | 2983 | 3764 |
| quad | 23 | 2198 | 3077 |
| op | 12 | 2189 | 2775 |
| linecont | 8 | 2070 | 4031 |
| model | 3 | 1586 | 3075 |

The sum over every bench is about 35,200 s, or the spec check's length over nine jobs. The
machine ran faster than on the day of the run on d162355: the dcc and quad decks, which did not
change, took 0.71 times as long, and the loop's 600 MHz runs, which did not change either, 644,
907 and 1009 s at ff_cold, tt and ss_hot against 760, 1100 and 1247 s (0.81 to 0.85 times). The
300 MHz runs took 1241 to 1359 s against 1958 to 2293 s (0.59 to 0.63 times), so the 25 ps
step saved about a quarter of them beyond the machine's speed. The pump fault's model runs took
215 to 234 s, its three corners at once, and the fault check 242 s against 706 s, two waves of
330 to 366 s on d162355. How much of the spec check's drop is the machine's was not measured
apart; on the machine of the d162355 day the same work would take, by the unchanged benches'
ratio, about 5500 s for the spec check.

### CI run on 4120248

4120248 removes an unused flag and include from the model bench's deck pool and adds to this
note. `.ci/run` on a `mktemp -d` clone of it with an empty HOME and PDK=sky130A, started 26
December 2026 14:40 UTC with nothing else running: exit 0 after 4150 s (69 min 10 s). The unit
tests passed (6, 30 and 43 passed, store tests all passed). dewtap ended SIGNOFF OPEN after
4102 s: the spec check 3876 s, 19 of 21 items passed with the same two listed misses, and the
faults 225 s, 0 of 3, each a tool row on the list. cp (35 s) and pfd (84 s) passed beside it.
Figures of the CI run, made from this run's logs with scripts/figures.cpp, is the same as the one
committed from the run on 8e6bd59, row for row. Run times: loop 11,910 s over 11 runs, dcc 5,500,
agree 3,309, op 2,368, linecont 2,026, quad 1,989 and model 1,720 s.

### Main job on 8e6bd59

`bash scripts/setup.sh && make loop` on a `mktemp -d` clone of 8e6bd59 with an empty HOME and
PDK=sky130A, 26 December 2026 14:18 UTC, with nothing else running: make stopped with exit
status 2 after 818 s, because the run misses the power row at tt. Band 2 kept, locked 1,
spe_ps 25.51, power_mw 2.714912 against 2.5, 119 lock cycles (loop deck, schematic with the
pump and detector extracted), as in the CI run on 8e6bd59.

### Main job on 4120248

`bash scripts/setup.sh && make loop` on a `mktemp -d` clone of 4120248 with an empty HOME and
PDK=sky130A, 26 December 2026 15:50 UTC, with nothing else running: make stopped with exit
status 2 after 844 s, because the run misses the power row at tt. Band 2 kept, locked 1,
spe_ps 25.51, power_mw 2.714912 against 2.5, 119 lock cycles (loop deck, schematic with the
pump and detector extracted), as in the CI runs on 8e6bd59 and 4120248.

## KLayout runs side by side

CI's run of 86109cf stopped in `make test`'s first step, the unit tests and the layout built on
every core: the detector's drawing (layout/pfd.py) ended with "FileNotFoundError: [Errno 2] No
such file or directory: '/tmp/via_stack_code_pre.py'" in the kit's cell library
(sg13g2_pycell_lib, read at its line 226 to 244), then an AttributeError in layout/geometry.py,
because the via cell had not loaded. The library writes each cell's preprocessed code to
`<temporary folder>/<cell>_code_pre.py`, loads it and removes it, at every KLayout start with
the kit's KLAYOUT_PATH, so two runs at once race for the same names.

Run here on 26 December 2026 from /work/main, with nothing else running: six copies of
`KLAYOUT_PATH=/opt/pdk/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/pfd.py -rd
out=/tmp/racetest/pfdK.gds` at once, six rounds. With the shared /tmp, 5 of the 36 runs failed
(one with via_stack_code_pre.py, one with bondpad_code_pre.py missing, as in CI). With
`TMPDIR=$(mktemp -d)` for each run, none of 36 failed. Two at once (pfd and cp, as `make -j
layout` runs them), eight rounds with the shared /tmp, failed none: the race is rare with two,
which is why it passed in the local CI runs on 8e6bd59 and 4120248.

The layout Makefile and the plot Makefile now give each KLayout run a folder from `mktemp -d`
and remove it after. signoff's own KLayout runs (DRC, extraction) start without the kit's
KLAYOUT_PATH, so they do not load the cell library (read in signoff's decks.py, not run apart).
`make -s -j2` in layout/, three times from an empty build/layout, built both drawings each time.

## The pump's charge at zero error with the detector's drives

The static phase error is the phase error at which the pump, driven by the detector, delivers
no net charge per cycle. These runs of 26 December 2026 looked for where that charge comes from
and moved it; extracted pump and detector unless marked schematic. Hand decks and copies of
the tree lie under /work/runs/s6 (diag, v3tree, pfdtree, basetree), outside the repository.

### The replica amplifier

Hand decks of the cp bench's bursts alone (150 ps up and down pulses together from kit
buffers, vctrl held at 0.35, 0.55, 0.75 and 0.80 V; `ngspice -b run.sp` in diag/base_C,
diag/sch_C, diag/extf_C and diag/vN_C, made by diag/mk.sh and diag/variant.sh from the cp
bench's own deck at each corner) and DC sweeps of the held level (diag/dcsweep.sh):

| case | tt: charge per cycle at 0.35 / 0.55 / 0.75 / 0.80 V (fC) | vrep - vctrl at 0.80 V, tt / ss_hot / ff_cold (mV) |
|---|---|---|
| extracted, as drawn | +0.25 / +0.15 / -0.54 / -0.68 | -16.1 / -29.8 / -10.6 |
| extracted, the steering branch's vrep forced to vctrl (diagnostic source) | +0.02 / +0.18 / -0.34 / -0.37 | 0 |
| schematic, as drawn | +0.09 / -0.07 / -0.35 / -0.44 | -16.2 / -29.8 / -10.6 |
| schematic, followers' devices four times as long (v1) | +0.05 / -0.09 / -0.41 / -0.74 | -37.1 / -91.6 / -12.2 |
| schematic, wider and longer followers and loads (v3: NMOS pair 8/2, its PMOS loads 16/2, PMOS pair 16/2, its NMOS loads 4/4 um) | +0.07 / -0.05 / -0.23 / -0.28 | -5.5 / -10.0 / -3.6 |

With vrep forced the charge still spans -0.37 to +0.33 fC over the window at the three corners,
so the replica is not its only source. The DC sweep of the drawn replica gives an offset that
falls in a straight line, +7.8 mV at 0.35 V to -16.2 mV at 0.80 V at tt: each follower's
mirror holds its diode side at a fixed voltage while the output side follows vctrl, and with a
loop gain of about 20 to 50 that leaves an offset in proportion. Either follower alone shows the
same slope (v4 with one tail turned off). At ss_hot and 0.80 V the NMOS follower's input
transistor on the diode side sat at 0.07 to 0.13 V drain to source (la at 0.48 V), in triode.

v3 was drawn in a copy of the tree (v3tree: spice/cp.spice and layout/cp.py) and run:

    signoff sim signoff/dewtap.toml cp --corner ss_hot --samples 0 -j 1 --out /work/runs/s6/v3runs/cp_ss_hot
    signoff sim signoff/dewtap.toml loop --corner C --samples 0 --at fref_mhz=600 -j 1 --out /work/runs/s6/v3runs/loop_C
    signoff sim signoff/dewtap.toml loop --corner ss_hot --samples 5 --at fref_mhz=600 -j 5 --out /work/runs/s6/v3runs/loop_mm_ss_hot

The cp bench's worst charge per cycle at ss_hot fell from -0.714 to -0.418 fC, LVS matched,
but the loop's error grew: 31.35 ps at tt (25.51 before), 45.52 at ss_hot (40.88) and 21.10 at
ff_cold (15.33), and mismatch sample 2 at ss_hot read 71.36 ps (59.80), on the same bands. So
the loop's own charge at zero error is positive (fb settles early), and the replica's negative
offset at the lock points had been taking some of it away. v3 was not kept.

### The detector and pump at zero phase error

The cp bench's simultaneous pulses do not hold what the loop sees, so a deck drives the pump
with the detector's own outputs: ref and fb as equal clocks at 600 MHz, fb offset by 0 or
-30 ps, vctrl held at 0.47, 0.60, 0.67 and 0.75 V, and the charge per cycle at zero offset over
the slope between the two offsets gives the phase error at which the pump delivers no net
charge. As a design deck (diag/pz.sh, ref and fb from kit buffers) and then as the cpzero bench
(benches/cpzero.sp, ref and fb through rppd as in the pfd bench), it gave the same figures to
0.1 ps on the drawn cells:

    signoff sim signoff/dewtap.toml cpzero --corner C --samples 0 -j 1 --out /work/runs/s6/baseruns/cpzero_C

| corner | 0.47 V | 0.60 V | 0.67 V | 0.75 V |
|---|---|---|---|---|
| tt | -50.87 | -32.54 | -25.26 | -15.32 |
| ss_hot | -59.80 | -38.27 | -26.78 | -11.64 |
| ff_cold | -40.40 | -26.17 | -23.01 | -17.00 |

These match the loop deck's settled errors where it locked near the same level: 25.51 ps at
0.666 V at tt (band 2, CI run on 8e6bd59), 51.86 ps on band 1 near 0.47 V at tt and 59.86 ps
on band 0 at ss_hot (Loop on the band the search keeps), all fb early. The two ten-cycle halves
of each reading agree within 0.0025 fC.

Edge times at the pump's pins at tt and 0.67 V (diag/pzedge.sh) show where it comes from. The
PMOS switches change state where up and upb rise through about sp - |Vtp| (sp 0.78 V, so about
0.37 V), the NMOS switches where dn and dnb fall through about sn + Vtn (sn 0.54 V, about
0.96 V). Between those crossings the up window is 263.0 ps and the down window 239.2 ps, a
23.8 ps difference, or 0.58 fC at 24 uA against the 0.61 fC measured. up, which carries a
switch and a half, rises from 0.15 to 0.6 V in 43.7 ps against 19.1 ps for upb, so at the low
PMOS level its rising edge comes early, and dnb falls 10.8 ps after dn rises at mid-swing.

### Drive changes tried

Widths changed in the extracted detector's netlist (junctions and wiring as drawn), cpzero's
figures at tt and ss_hot, 0.47 / 0.67 / 0.75 V:

| change | tt (ps) | ss_hot (ps) | note |
|---|---|---|---|
| up's output inverter 1.5 times wider (e1) | -44.3 / -17.4 / -7.3 | -50.5 / -16.0 / -0.7 | up's rise no faster: its input, the gate branch, limits it |
| first inverters twice as wide: upb's pull-down, dnb's pull-up (e2) | -3.5 / +24.5 / +34.5 | +10.6 / +44.8 / +60.7 | too far; skews of 24 ps |
| the same at 1.5 and 1.44 times (e4) | | | mid-swing skews 24.4 and 15.8 ps at tt |
| gate branch of the up side twice as wide (e8) | | | up 29 ps earlier, upb later, skew 38 ps |
| upb's pull-down 0.62 um, dnb's pull-up 1.45 um (c1) | -40.6 / -13.6 / -3.8 | -43.6 / -10.1 / +5.2 | pfd bench skew 14.31 ps at ss_hot against 15 |

The kept change (c2) draws upb's first pull-down at 0.62 um (was 0.55) and dnb's first pull-up
at 1.4 um (was 1.25), in spice/pfd.spice and layout/pfd.py, in a copy of the tree (pfdtree):

    signoff sim signoff/dewtap.toml pfd --corner C --samples 0 -j 1 --out /work/runs/s6/c2runs/pfd_C
    signoff sim signoff/dewtap.toml cpzero --corner C --samples 0 -j 1 --out /work/runs/s6/c2runs/cpzero_C
    signoff sim signoff/dewtap.toml loop --corner C --samples 0 --at fref_mhz=F -j 1 --out /work/runs/s6/c2runs/loop_C_F
    signoff sim signoff/dewtap.toml loop --corner ss_hot --samples 5 --at fref_mhz=600 -j 5 --out /work/runs/s6/c2runs/loop_mm_ss_hot

pfd bench: drive skew 10.3, 12.53 and 5.57 ps at tt, ss_hot and ff_cold (5.37, 6.35 and 5.17
before), asymmetry 0.47, 0.41 and 0.39 ps, reset pulse 356.4 ps at ss_hot, gain 101.6 to
102.0 %, duty balance 5.29 ps at ss_hot; every row met. cpzero:

| corner | 0.47 V | 0.60 V | 0.67 V | 0.75 V |
|---|---|---|---|---|
| tt | -41.49 | -21.90 | -14.69 | -4.88 |
| ss_hot | -45.15 | -23.15 | -11.64 | +3.63 |
| ff_cold | -34.49 | -18.55 | -15.27 | -9.48 |

The loop deck on the same bands as before, every run locked, fb early in each:

| corner | MHz | band | spe_ps (before) | lock cycles (before) | vctrl at the end (V) | power_mw |
|---|---|---|---|---|---|---|
| tt | 600 | 2 | 12.31 (25.51) | 129 (119) | 0.657 | 2.711 |
| ss_hot | 600 | 1 | 25.88 (40.88) | 159 (149) | 0.593 | 2.214 |
| ff_cold | 600 | 4 | 9.66 (15.33) | 49 (49) | 0.781 | 3.389 |
| tt | 300 | 7 | 17.92 (27.85) | 89 (89) | 0.632 | 1.908 |
| ss_hot | 300 | 5 | 22.68 (37.66) | 109 (109) | 0.600 | 1.579 |
| ff_cold | 300 | 7 | 31.00 (35.00) | 69 (79) | 0.530 | 2.098 |

Read on straight lines between cpzero's levels at each run's final vctrl, cpzero gives -16.0 ps
at tt and -24.3 ps at ss_hot for the 600 MHz runs, 3.7 and 1.6 ps from the loop's own.

The five mismatch samples at ss_hot, 600 MHz, each on band 1: 12.86, 37.79, 32.46, 35.45 and
10.87 ps (before 22.57 to 59.80; sample 2 the worst both times). The "before" figures are the
CI runs on 8e6bd59 and 4120248.

### CI run on 62e6be9

`.ci/run` on a `mktemp -d` clone of 62e6be9 with an empty HOME and PDK=sky130A, started 26
December 2026 18:20 UTC with nothing else running: exit 0 after 5406 s (90 min 6 s). The unit
tests passed (6, 30 and 43 passed, store tests all passed) and both drawings built on every
core. dewtap ended SIGNOFF OPEN after 5345 s: the spec check 5025 s, 19 of 21 items passed,
the misses the power row and the logic_bench tool row, both listed; the faults 319 s, 0 of 3,
each a tool row on the list. cp (37 s) and pfd (99 s) passed beside it. Figures of the CI run
was made from this run's logs with scripts/figures.cpp, which now names cpzero's figures
extracted as it does the cp bench's. Every loop figure is the same as in the design runs above,
cpzero reads 41.49, 45.15 and 34.49 ps, and the rows that changed from the run on 8e6bd59 are
the loop's static phase error rows and power (and its power by block), model_agreement (3.94,
7.16 and 4.09 %), lock_time at ss_hot (2328 cycles) and the detector bench's rows.

Run time, summed over each bench's runs from its deck's start to its log's end: loop 14,205 s,
dcc 7,029, linecont 2,783, quad 2,489, op 2,454, cpzero 1,690, dca 1,487 and rx 1,434 s; the
agree bench 1244 to 1347 s a corner. The dcc, linecont and quad benches did not change and took
1.28, 1.37 and 1.25 times as long as in the CI run on 4120248, so the machine ran slower that
evening. cpzero's three runs started at 19:35, after every other run had started, and ended
with the spec check at 19:45, while only the sacmp bench's last mismatch samples ran beside
them.

### Main job on 62e6be9

`bash scripts/setup.sh && make loop` on a `mktemp -d` clone of 62e6be9 with an empty HOME and
PDK=sky130A, 26 December 2026 19:54 UTC, with only text editing and the regeneration of Figures
of the CI run (a few seconds of compiling) beside it: make stopped with exit status 2 after 1003
s, because the run misses the power row at tt. Band 2 kept, locked 1, spe_ps 12.305, power_mw
2.7109 against 2.5, 129 lock cycles (loop deck, schematic with the pump and detector extracted),
as in the CI run on 62e6be9.

### Plots on 62e6be9

`bash scripts/setup.sh --plots && make plots` in the working tree of 62e6be9, 26 December 2026
20:14 UTC, after the main job. tuning.png was remade from doc/plots/tuning.sp (the committed one
showed an earlier line: band 7 at 8.25 ns at 0.3 V against 7.85 ns now). The loop run for
lock.png locked (band 2, 12.305 ps, as in CI), but make stopped, because signoff sim exits
non-zero when a run misses a row of its corner, here the power row at tt. The lock recipe in
doc/plots/Makefile now goes on past that exit and stops instead when the run wrote no traces;
with the traces of that run present, the stamp was touched by hand and `make plots` drew
lock.png (its title no longer says band 1, which the deck no longer presets), pfd_layout.png
(the redrawn drives) and cp_layout.png (unchanged). Neither the trace nor the CI run's eleven
loop runs hold a cycle without an fb crossing.

### Further runs of this work

Runs made for this work and not given above, all on 26 December 2026 with other runs beside
them unless said:

- The cp bench on the drawn cells of a36c132 at each corner, which gave the hand decks above
  their templates: `signoff sim signoff/dewtap.toml cp --corner C --samples 0 -j 1 --out
  /work/runs/s6/cp_base/C`. Worst charge per cycle -0.683, -0.714 and -0.545 fC at tt, ss_hot
  and ff_cold (extracted pump), as in Figures of the CI run.
- DC sweeps of the replica's offset on schematic variants (diag/dcsweep.sh): v2 (followers four
  times as long and as wide) read -13.9, -47.2 and -7.8 mV at 0.80 V at tt, ss_hot and
  ff_cold; v4 (v2 with the NMOS follower's loads 32/2 um) -7.8, -14.6 and -5.0 mV; v4 with the
  NMOS tail off +0.8 mV at 0.30 V to -18.1 mV at 0.80 V at tt, with the PMOS tail off +13.1 to
  -7.1 mV. v2's bursts read -0.91 fC at 0.80 V at ss_hot, v4's -0.49 fC.
- Edge times at the pump's pins at tt and 0.67 V (diag/pzedge.sh) for drive widths changed in
  the extracted detector's netlist: dnb's first pull-up at 1.45 um alone (e7) made the up and
  down windows at the switching levels 263.4 and 248.2 ps, and dn and dnb crossed within 1.0
  and 7.9 ps at mid-swing; with upb's first pull-down at 0.7 um as well (e9) up fell 17.4 ps
  after upb rose, over the 15 ps row; e5 and e6 (0.7 and 0.8 um with upb's output PMOS at 2
  and 1.5 um) made upb's rise no slower (11.7 and 13.0 ps from 0.3 to 0.6 V against 11.7).
- On /work/main at 62e6be9 before the CI run, the model bench at tt (`signoff sim
  signoff/dewtap.toml model --corner tt --samples 0 -j 3 --out
  /work/runs/s6/main_checks/model_tt`) met kt_min 0.0342, kt_max 0.1164, lock_time 2328 and
  random_jitter 1.274 ps, and `signoff run -j 3 signoff/pfd.toml` ended SIGNOFF PASS (LVS,
  PEX, DRC and both pfd_alone rows).
- `make -j8 unit layout` on clean clones of a36c132 and 49594cd, with nothing else running:
  exit 0 in 64 and 62 s.

## The pump's switches and the shapes of the detector's edges

Runs of 26 and 27 December 2026 on the tree of af9dd1e. Design decks and copies of the tree lie
under /work/runs/s7 (diag, htree, hA, hB, vtree), outside the repository; extracted pump and
detector unless marked.

### Where the charge at zero error comes from

Design decks made from the cpzero bench's set-up (diag/pzr.sh and diag/pze.sh: the drawn
detector driving the drawn pump, ref and fb from kit buffers, vctrl held, ten cycles), with a
0 V meter in series with each en switch and each idle switch of a copy of the extracted pump:

| at tt | 0.47 V | 0.75 V |
|---|---|---|
| charge into vctrl a cycle, up / down (fC) | 4.07 / 3.51 | 6.38 / 6.25 |
| current of the idle branch, up / down (uA) | 12.90 / 13.98 | 25.91 / 24.87 |
| charge over idle current, up / down (ps) | 315 / 251 | 246 / 251 |

At 0.47 V the up current through the en switch rose over about 150 ps and was still 2 uA
300 ps after the pulse: the en switch is a PMOS with its gate at vss, and with a1 near 0.5 V it
has little overdrive, so a1 rose above vctrl in each pulse and drained into it afterwards.

The pump alone was then driven by ideal complementary pulses in a design deck (diag/ideal.sh
and diag/ideal2.sh: pulse sources through 100 ohm, 40 ps edges, 250 ps between mid-swing
crossings; diagnostic decks only, not a bench), and the zero-charge error read from two offsets:

| pump, at tt | 0.47 V (ps) | 0.60 V (ps) | 0.75 V (ps) |
|---|---|---|---|
| as drawn | -28.4 | +0.4 | +20.1 |
| the replica's output forced to vctrl (diagnostic source) | -22.2 | | +9.2 |
| the two dummies removed | -43.8 | | +21.2 |
| every en and idle switch a transmission gate (p3) | +1.9 | | +12.8 |

and, on the pump as drawn, with one signal's edges 80 ps instead of 40, mid-swing times kept:
up -42.9 / +5.5, upb -7.0 / +34.9, dn -40.8 / +2.3, dnb -1.8 / +34.8 ps at 0.47 / 0.75 V. The
pump's PMOS switches change state low in the swing and its NMOS switches high in it, so a slow
edge on up or dn moves the balance toward fb early and a slow edge on upb or dnb toward fb late.
On the drives as drawn, up (a switch and a half) rose from 0.15 to 0.6 V in 43.6 ps and upb in
17.8 ps, dn fell from 1.05 to 0.6 V in 30.7 ps and dnb in 22.4 ps, at 0.47 V and tt.

### Changes run and not kept

Bench runs on copies of the tree or on the working tree before commit:

    signoff sim signoff/dewtap.toml BENCH --corner C --samples 0 -j 1 --out /work/runs/s7/rN/BENCH_C
    signoff sim signoff/dewtap.toml loop --corner C --samples 0 --at fref_mhz=600 -j 1 --out /work/runs/s7/rN/loop_C

| change | run | cpzero worst, tt / ss_hot / ff_cold (ps) | loop at 600 MHz, tt / ss_hot / ff_cold (ps) | detector bench |
|---|---|---|---|---|
| p3 with dn's output pull-down at 0.85 um | r1 | 15.00 / 17.40 / 12.49 | | asymmetry 28.14 / 40.41 / 20.38 ps, drive skew 20.09 ps at ss_hot: missed |
| p3 alone | r2 | 23.93 / 30.31 / 19.09 | 22.96 / 35.07 / 18.79 | met at ss_hot |
| NMOS halves on the up side alone | r3 | 21.48 / 27.77 / 16.33 | 18.36 / 31.67 / | |
| p3, upb's and dnb's output stages weaker, dnb's first pull-up at 1.55 um, dn's output pull-up at 3.4 um (h6) | r4 | 11.32 / 12.80 / 9.86 | 12.61 / / | drive skew 20.41 ps at ss_hot: missed |
| h6 with dn's output pull-up at 4.2 um and dnb's first pull-up at 1.5 um | r5 | 15.35 at ss_hot | | asymmetry 13.96, skew 17.02 ps at ss_hot: missed |
| h6 with dn's gate branch NMOS at 0.5 um | r_hA | | | asymmetry 21.38 ps at ss_hot: missed |

The cp bench on the up side's halves alone read -0.604, -0.603 and -0.526 fC a cycle at tt,
ss_hot and ff_cold (-0.683, -0.714 and -0.545 before). Drive widths first tried in the
extracted detector's netlist in the design decks (diag/pfd_k*.spice, pfd_s*.spice,
pfd_h*.spice) moved the zero-charge error and the detector's balance together wherever they
moved an edge's mid-swing time; the kept change moves the shapes of upb and dnb, which the
balance does not read.

### The kept change

Every en and idle switch of the pump a transmission gate (spice/cp.spice, layout/cp.py), and
in the detector's drives upb's output stage at 0.9 / 1.8 um (was 1.5 / 3), dnb's at 1.3 /
2.6 um (was 2.2 / 4.4) and dn's output pull-up at 3.4 um (was 3), in spice/pfd.spice and
layout/pfd.py. Runs r_hB (a copy of the tree) and r6 (the working tree, the same netlists):

    signoff sim signoff/dewtap.toml pfd --corner C --samples 0 -j 1 --out /work/runs/s7/r6/pfd_C
    signoff sim signoff/dewtap.toml cpzero --corner C --samples 0 -j 1 --out /work/runs/s7/r6/cpzero_C
    signoff sim signoff/dewtap.toml loop --corner C --samples 0 --at fref_mhz=600 -j 1 --out /work/runs/s7/r6/loop_C
    signoff run signoff/pfd.toml; signoff run signoff/cp.toml   (in /work/runs/s7/hB)

| corner | 0.47 V | 0.60 V | 0.67 V | 0.75 V |
|---|---|---|---|---|
| tt | -7.56 | -14.40 | -14.00 | -7.54 |
| ss_hot | -14.14 | -17.01 | -7.20 | +7.72 |
| ff_cold | -2.66 | -9.43 | -12.04 | -11.33 |

cpzero in ps (was -41.49 to -4.88, -45.15 to +3.63 and -34.49 to -9.48). The detector bench
met every row: asymmetry 4.36, 5.73 and 3.08 ps, drive skew 10.48, 12.86 and 6.12 ps at tt,
ss_hot and ff_cold (was 0.47, 0.41, 0.39 and 10.3, 12.53, 5.57). The cp bench's charge per
cycle read -0.169, +0.148 and -0.183 fC at tt, ss_hot and ff_cold (-0.683, -0.714 and -0.545
before; the same pump in r1 and r6; its other rows as before), and both
drawings passed DRC and LVS (signoff run on pfd.toml and cp.toml: SIGNOFF PASS).

The loop deck on the kept change (r6), on the bands its search keeps, fb early in each; tt ran
in the CI run only (h6, with dnb's first pull-up at 1.55 um, read 12.61 ps there in r4):

| corner | band | spe_ps (before) | lock cycles | vctrl at the end (V) | power_mw |
|---|---|---|---|---|---|
| ss_hot | 1 | 18.89 (25.88) | 179 | 0.589 | 2.205 |
| ff_cold | 4 | 11.99 (9.66) | 59 | 0.782 | 3.383 |
| tt, CI run on 0b59798 | 2 | 15.79 (12.31) | 119 | 0.659 | 2.704 |

### Power: a fourth attempt at a lower vpre

A copy of the tree (vtree) with the up side's transmission gates alone (the r3 pump) and the
bias cell's vpre tap between the fourth and fifth units of its divider, the fourth shortened to
24 um, so vpre is 0.527 of the supply (0.631 V at tt, 0.599 V at ss_hot):

    signoff sim signoff/dewtap.toml loop --corner C --samples 0 --at fref_mhz=600 -j 1 --out /work/runs/s7/v4/loop_C
    signoff sim signoff/dewtap.toml linecont --corner ss_hot --samples 0 -j 1 --out /work/runs/s7/v4/linecont_ss_hot

At tt the search kept band 1 and the loop locked in 129 cycles at vctrl 0.472 V with 23.45 ps
and 2.421 mW, under the power row. At ss_hot it kept band 1 and locked in 49 cycles at 0.597 V
with 32.04 ps. linecont at ss_hot read line_pretrim_switching_300 86.28 % against 90 (band 5,
40 and 60 % input at 300 MHz at vpre), so the change was not kept; the mismatch samples were not
run.

### CI run on 0b59798

`.ci/run` on a `mktemp -d` clone of 0b59798 with an empty HOME and PDK=sky130A, started 27
December 2026 00:56 UTC with nothing else running: exit 0 after 5522 s (92 min 2 s). The unit
tests passed (6, 30 and 43 passed, store tests all passed) and both drawings built. dewtap ended
SIGNOFF OPEN after 5469 s: the spec check 5236 s, 19 of 21 items passed, the misses the power
row (2.704 mW at tt) and the logic_bench tool row, both listed; the faults 232 s, 0 of 3, each a
tool row on the list. cp (33 s) and pfd (102 s) passed beside it, DRC and LVS of both drawings
among them. Figures of the CI run was made from this run's logs. Every loop, cpzero, detector
and pump figure that the design runs above also read is the same in this run. The loop at 600
MHz read 15.79, 18.89 and 11.99 ps at tt, ss_hot and ff_cold, at 300 MHz 15.24, 16.99 and 5.87
ps (bands 7, 5 and 7, in 89, 119 and 79 cycles), and the five mismatch samples at ss_hot 27.21,
31.15, 31.14, 24.48 and 25.01 ps, each on band 1 (10.87 to 37.79 before), so the stretch row is
met at the three corners. model_agreement read 9.89, 2.69 and 13.57 % (3.94, 7.16 and 4.09
before), kt_max 0.1684 at ff_cold and lock_time 2331 cycles at tt. No loop run's error trace
carries the 1e4 ps sentinel.

Run time, summed over each bench's runs from its deck's start to its log's end: loop 16,449 s,
dcc 7,120, linecont 2,738, quad 2,670, op 2,401, cpzero 1,392, dca 1,314 and rx 1,261 s. The
cpzero runs started 80 minutes into the run and ended with the spec check.

### Main job on 0b59798

`bash scripts/setup.sh && make loop` on a `mktemp -d` clone of 0b59798 with an empty HOME and
PDK=sky130A, 27 December 2026 02:29 UTC, after the CI run, with only text editing and one
`make unit` on a clean clone of 92e5e34 (56 s) beside it: make stopped with exit status 2 after
1104 s, because the run misses the power row at tt. Band 2 kept, locked 1, spe_ps 15.79,
power_mw 2.7043 against 2.5, 119 lock cycles, as in the CI run on 0b59798. lock.png was not
remade: it still shows the loop of the make plots run on 62e6be9 (Plots on 62e6be9), 12.305 ps
on band 2 where the loop now settles at 15.79 ps. pfd_layout.png and cp_layout.png were redrawn
from the new drawings (`make pfd_layout.png cp_layout.png` in doc/plots).

