# Crossings

The three sign-off corners pair slow silicon with heat and fast silicon with cold, and each
pairs the passives with the transistors so that their drifts cancel. The specification's
ranges also allow the crossings below, where they add up. We ran each block's shortest bench
once at each of them, outside CI. The first runs were on schematic cells, before the pump and
the detector were drawn. The latest run simulates the drawn pump and detector from their
extracted netlists.

| crossing | process | vdd (V) | temp (C) | rppd, cap_cmim, hbt |
|---|---|---|---|---|
| ss_cold | ss | 1.14 | -40 | typical |
| ff_hot_low | ff | 1.14 | 105 | typical |
| ss_bcs | ss | 1.14 | 105 | bcs |
| ff_wcs | ff | 1.26 | -40 | wcs |

benches/crossings.toml includes signoff/dewtap.toml and adds these four corners. signoff
accepts a corner without res, cap or hbt keys and then loads the kit's typical sections
(res_typ, cap_typ, hbt_typ). The file stays out of signoff/, because CI runs every
configuration there and would hold every row at these corners. A bench runs at a crossing as

    signoff sim benches/crossings.toml BENCH --corner ss_cold --out build/cross/NAME

## Loop, model and pump on the present cells

These runs were made on the cells of commit 2613343 ("Benches: input clock through 50 ohm rppd
sources in the loop, agree and balance decks"), in which the loop deck
feeds its clock through 50 ohm of rppd. Every bench simulates the extracted pump and detector
(Magic netlists, capacitance only) with every other block as a schematic, and signoff prints
every row "on the schematic". No mismatch was drawn. The loop locks at all four crossings and
both frequencies once it starts on a band that can lock there, and its static phase error is set
by the pump's net charge on the detector's pulses, as at the sign-off corners.

    signoff sim benches/crossings.toml loop --corner ss_cold,ss_bcs,ff_wcs --samples 0 \
        --at fref_mhz=600,300 -j 2 --out build/cross2/loop
    signoff sim benches/crossings.toml loop --corner ff_hot_low --samples 0 \
        --at fref_mhz=600 --at band=2 -j 1 --out build/cross2/loop600_ff_hot_low_band2
    signoff sim benches/crossings.toml loop --corner ff_hot_low --samples 0 \
        --at fref_mhz=300 -j 1 --out build/cross2/loop300_ff_hot_low
    signoff sim benches/crossings.toml loop --corner ff_hot_low --samples 0 \
        --at fref_mhz=300 --at band=6 -j 1 --out build/cross2/loop300_ff_hot_low_band6
    signoff sim benches/crossings.toml model --corner ss_cold,ff_hot_low,ss_bcs,ff_wcs \
        -j 1 --out build/cross2/model
    signoff sim benches/crossings.toml cp --corner ff_hot_low,ss_bcs,ff_wcs -j 1 \
        --out build/cross2/cp

### Loop

The preset band must delay more than T at 0.35 V and less than T at vpre. We checked the deck's
bands against the line bench at the crossings on the present line (`signoff sim
benches/crossings.toml linecont line --corner ss_cold,ff_hot_low,ss_bcs,ff_wcs -j 2 --samples 0
--out build/line/cross2`), with the delay at vpre from d = B + A/(vctrl - V0) through the bench's
delays at 0.35, 0.75 and 0.80 V. At ff_hot_low neither of the deck's bands can lock. Band 1
delays 1.50 ns at 0.35 V against T = 1.67 ns, and band 5 delays 3.18 ns against T = 3.33 ns.
Bands 2 and 6 delay 2.12 and 3.94 ns at 0.35 V and 1.37 and 2.50 ns at vpre, so they were run
there. Every other crossing keeps the deck's bands, the tightest being band 1 at ss_cold, which
delays 1.56 ns at vpre.

| crossing | MHz | band | locked | spe_ps | lock cycles | vctrl at the end (V) | power_mw | CPU s |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 600 | 1 | 1 | 26.9 | 99 | 0.685 | 2.01 | 363 |
| ss_cold | 300 | 5 | 1 | 30.0 | 89 | 0.648 | 1.40 | 687 |
| ff_hot_low | 600 | 2 | 1 | 22.5 | 139 | 0.514 | 2.46 | 402 |
| ff_hot_low | 300 | 5 | **no figures** (time-out) | | | | | 2398 |
| ff_hot_low | 300 | 6 | 1 | 29.0 | 89 | 0.451 | 1.74 | 583 |
| ss_bcs | 600 | 1 | 1 | 52.1 | 139 | 0.498 | 2.04 | 304 |
| ss_bcs | 300 | 5 | 1 | **66.6** | 99 | 0.464 | 1.44 | 542 |
| ff_wcs | 600 | 1 | 1 | 48.9 | 139 | 0.502 | 2.62 | 461 |
| ff_wcs | 300 | 5 | 1 | 34.0 | 89 | 0.533 | 1.89 | 618 |

The limits are those of the loop rows: locked 1, static phase error at most 60 ps (stretch
25 ps), vctrl inside 0.35 to 0.80 V for the deck to count lock. The power row applies at tt only
(2.5 mW) and is given for reference. CPU time is each one-thread run's elapsed time, which matched
its CPU time where it was sampled (618 s against 622 s at ff_wcs, 300 MHz). The deck prints no
jitter, and lock time and jitter are the model's, below. In every run fb settles ahead of ref.
The tail wanders by 3.5 to 7.9 ps, and the even-odd part is 1.1 ps or less.

- **ff_hot_low at 300 MHz on band 5 gave no figures.** The phase settled with fb 52.3 to 53.0 ps
  ahead of ref from cycle 51 on (the deck's own measures in the run's log), but the deck never
  counted lock, because the band is short of T at 0.35 V. It then runs to 400 cycles, which at
  the 20 ps step no longer fits the bench's 40 minutes, and signoff stopped it after 379 cycles.
  A copy of its deck cut to 90 cycles (build/cross2/diag/ff_hot_low_300_band5_90) showed vctrl
  steady at 0.341 V, 9 mV under the window, from cycle 50 on.
- **Static phase error at ss_bcs (52.1 and 66.6 ps).** The model bench's balance run at ss_bcs
  puts the pump's charge balance at -86.5 ps at its 600 MHz lock point, with the detector's
  widths balanced within 2.6 ps, against -20.2 to -33.9 ps at the other crossings. The error
  therefore comes from the net charge that the extracted pump delivers on the detector's pulses.
  Why that charge is largest at ss_bcs was not isolated. The detector's overlap there (357 ps)
  is close to that at ss_cold (343 ps), where the balance is -33.9 ps. The first runs, before
  the pump and detector were drawn, read 22.3 ps at ss_bcs and 600 MHz.

### Model

The model bench picked its own bands (600 MHz: 1, 3, 1, 3; 300 MHz: 5, 7, 7, 7) and read
phsamp's window at every crossing (103 to 154 ps), so it did not stop at ss_bcs or ff_wcs.
Characterisation took 339 to 432 CPU s a crossing, and the whole command 1541 CPU s.

| row | limit | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| kt_min | >= 0.02 | 0.0341 | 0.0343 | 0.0254 | 0.0422 |
| kt_max | <= 0.2 | 0.114 | 0.101 | 0.0983 | 0.125 |
| lock_time | <= 4000 cycles | 2168 | **not locked in 8000** | 2352 | 2384 |
| random_jitter | <= 5 ps rms | 1.67 | 1.37 | 1.85 | 1.56 |
| charge balance, ps | | -33.9 | -23.6 | -86.5 | -20.2 |

kt_min falls at 580 MHz on bands 1 to 3 (520 MHz on band 4 at ff_hot_low) and kt_max at 300
to 350 MHz. The jitter is an estimate from noise analyses and leaves out the 1.5 ps of input
jitter.

- **lock_time at ff_hot_low.** At 300 MHz, at 40, 50 and 60 % duty, the band search keeps band 7,
  and the range check then runs the loop on band 4. Band 4 delays 3.00 ns at 0.35 V at ff_hot_low,
  less than T, so vctrl falls below vmon's low threshold (0.341 V) and the logic takes the input
  for one below range and raises cal_fail at cycle 289. 450 and 600 MHz lock in 2163 and 2175
  cycles. This was traced with the model library on the run's own parameter file, outside the
  bench. The transistor loop deck holds no logic and cannot show it.
- **Mend.** The range check was removed from the logic (Design failures, Logic and model). The
  model on the same four parameter files with the logic after the change locks every case:
  2168, 2184, 2247 and 2176 cycles at ss_cold, ff_hot_low, ss_bcs and ff_wcs, all_locked 1, with
  kt_min, kt_max and random_jitter as above. The characterisation does not depend on the logic,
  so the model bench was not run again through signoff. The command was
  `build/model/model_figures build/cross2/model/spec/model/CROSSING/params.txt`. The logic bench
  now holds cold starts at 300, 450 and 600 MHz on the ff_hot_low parameters
  (tests/cases/params/ff_hot_low.txt, copied from that run).

### Pump

| row | limit | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|
| cp_mismatch | <= 5 % | 3.64 | 1.64 | 1.47 |
| cp_alpha | 0.55 to 0.80 | 0.690 | 0.636 | 0.706 |
| cp_charge_per_cycle | -1 to 1 fC | **-1.49** | -0.940 | -0.502 |
| cp_leak_off | <= 5 nA | 0.325 | 0.226 | 0.0706 |
| cp_preset_settle | <= 107 ns | 62.5 | 57.7 | 73.4 |

The pump has not changed since the run on the cells of 7545a21. Its mismatch, alpha, charge and
leak figures agree with that run within 0.3 %, and the preset settles 0.9 to 1.4 ns sooner. cp_charge_per_cycle still misses at ff_hot_low at vctrl = 0.80 V, where the up and down
currents are 32.7 and 33.9 uA. The cause is the replica amplifier, which cannot follow vctrl that
high at 1.14 V (Causes of the misses). ss_bcs is inside the row by 0.06 fC.

Figures in bold miss their row, and every other figure meets it.

The agree bench was not run at the crossings.

## Blocks on the drawn pump and detector

    signoff sim benches/crossings.toml pfd cp div8 clkmon tapbuf harmdet bias vcbias \
        --corner ss_cold,ff_hot_low,ss_bcs,ff_wcs -j 2 --out build/cross/blocks

This ran on 23 December 2026 on the cells of commit 7545a21, with the GDS of the pump and the
detector as built from the unchanged layout scripts of that commit. It took 21.5 CPU minutes
(10.8 minutes on two threads). Since the first runs the pump and the detector have been drawn,
the detector redrawn with rising-edge storage, div8 given keepers on its storage nodes, and
phsamp, harmdet and tapbuf cut for power. bias (with its en switch) and vcbias are those of the
later runs below.

The pfd and cp rows are extracted. Their benches simulate the Magic netlists of the drawn
detector and pump (capacitance only), and bias, vcbias and the kit's buffers in those benches
are schematics. Every other row is schematic. signoff prints every row as "on the schematic",
because each of these benches holds some block without a layout.

| row | source | limit | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|
| pfd_dead_zone | extracted | <= 0 ps | 0 | 0 | 0 | 0 |
| pfd_asymmetry | extracted | -20 to 20 ps | 0.964 | 1.21 | 1.83 | 0.975 |
| pfd_duty_balance | extracted | <= 10 ps | 4.71 | 0.160 | 5.10 | 0.194 |
| pfd_reset_pulse | extracted | <= 400 ps | 342.7 | 227.2 | 356.6 | 180.6 |
| pfd_gain | extracted | 95 to 105 % | 101.0 | 103.1 | 101.9 | 101.7 |
| pfd_peak | extracted | >= 95 % of vdd | 102.6 | 101.3 | 101.7 | 101.6 |
| pfd_drive_skew | extracted | <= 15 ps | 11.1 | 8.38 | 7.45 | 4.32 |
| pfd_wake_order | extracted | >= 1 | 1 | 1 | 1 | 1 |
| cp_mismatch | extracted | <= 5 % | 2.10 | 3.64 | 1.64 | 1.47 |
| cp_alpha | extracted | 0.55 to 0.80 | 0.607 | 0.690 | 0.636 | 0.706 |
| cp_charge_per_cycle | extracted | -1 to 1 fC | -0.525 | **-1.49** | -0.943 | -0.503 |
| cp_leak_off | extracted | <= 5 nA | **5.45** | 0.325 | 0.226 | 0.0706 |
| cp_preset_settle | extracted | <= 107 ns | 78.0 | 63.6 | 59.1 | 74.3 |
| bias_starts | schematic | >= 1 | 1 | 1 | 1 | 1 |
| bias_settle | schematic | <= 107 ns | 30.0 | 31.0 | 47.6 | 49.3 |
| bias_ifloor | schematic | 12 to 19 uA | **11.0** | **19.6** | **20.6** | **11.3** |
| bias_ifloor_headroom | schematic | <= 5 % | 4.46 | 3.05 | 3.04 | 3.59 |
| bias_vpre | schematic | 0.70 to 0.80 V | 0.710 | 0.711 | 0.709 | 0.786 |
| bias_power | schematic | <= 50 uW | 33.8 | 47.0 | **50.1** | 38.7 |
| bias_off_current | schematic | <= 200 nA | 0.48 | 103.6 | 5.32 | 11.0 |
| vcbias_v0 | schematic | <= 0.33 V | 0.319 | 0.109 | 0.204 | 0.228 |
| vcbias_linearity | schematic | <= 2 % of span | 0.450 | 0.465 | 1.03 | 0.528 |
| vcbias_step_settle | schematic | <= 7 ns | **8.53** | 4.53 | 5.48 | 4.83 |
| div8_ratio_300 | schematic | 7.99 to 8.01 | 8.00 | 8.00 | 8.00 | 8.00 |
| div8_ratio_600 | schematic | 7.99 to 8.01 | 8.00 | 8.00 | 8.00 | 8.00 |
| div8_pass | schematic | >= 4 | 4 | 4 | 4 | 4 |
| clkmon_timeout_min | schematic | >= 6.7 ns | 10.7 | 10.3 | 8.79 | 11.7 |
| clkmon_timeout_max | schematic | <= 15 ns | 10.7 | 10.3 | 8.87 | 11.7 |
| clkmon_recovery | schematic | <= 2 ns | 0.759 | 0.472 | 0.733 | 0.381 |
| clkmon_quiet_300 | schematic | <= 10 % of vdd | 0.0019 | 0.0039 | 0.0025 | 0.0015 |
| clkmon_quiet_600 | schematic | <= 10 % of vdd | 0.0013 | 0.0039 | 0.0018 | 0.0015 |
| tapbuf_edge | schematic | <= 100 ps | 78.6 | 57.1 | 80.3 | 47.6 |
| harmdet_lock_margin | schematic | >= 60 mV | 119.6 | 127.0 | 132.7 | 149.5 |
| harmdet_harmonic_margin | schematic | >= 60 mV | 166.7 | 151.3 | 154.0 | 163.7 |

Figures in bold miss their row, and every other figure meets it. pfd_reset_pulse is judged at
ss_hot only and is given here for reference. The redrawn detector finds its operating point and
meets every row at ss_cold, where the first run of the schematic detector found none. The cuts
left harmdet with at least 119.6 mV of margin and tapbuf with edges of 80.3 ps at most.

### Causes of the misses

Each cause below was found from a copy of the run's deck, rerun by hand in its folder under
build/cross/diag with `SPICE_USERINIT_DIR=build/cross/blocks/spice ngspice -b run.sp`. The
copies run the DC part of the pump deck, one pump burst at vctrl = 0.80 V, or the vcbias deck
with other step points.

- **cp_leak_off at ss_cold (5.45 nA) comes from the bench, not from the pump.** At ss_cold every
  operating point and DC sweep of the cp bench converges only by ngspice's transient fallback,
  and no other bench or crossing needs it. The bench's second pump, which measures the preset,
  holds en low and has its preset off at time 0, so its output vc2 has no DC path, and at -40 C
  gmin and source stepping no longer find a solution. Each sweep then starts from a transient
  solution that leaves a residue at its first point. The en-low sweep with down held reads
  5.45 nA against the en-high sweep at 0.35 V and below 0.005 nA at every point from 0.40 to
  0.80 V.
  With a 1 Tohm path from vc2 to 0.35 V the residue moved to 0.50 V (1.41 nA). With the second
  pump left out no fallback was needed, and the row read 0.0033 nA. The same residue fits the
  earlier figures of 14.3 and 45.9 nA, which moved with a bias change that moved the floor
  current by only 0.4 %. The residue also puts the up current at 0.35 V 1.2 % low at ss_cold,
  which does not reach cp_mismatch, whose worst point there is 0.55 V. The bench was then
  mended: the second pump holds its preset on through the DC sweeps and is released for the
  transient. Rerun as `signoff sim benches/crossings.toml cp --corner ss_cold,tt,ss_hot,ff_cold
  -j 2 --out build/lead/cp_fix`, cp_leak_off reads 0.0033 nA at ss_cold with no transient
  fallback, and 0.017, 0.226 and 0.071 nA at tt, ss_hot and ff_cold; the row is as it was.
- **cp_charge_per_cycle at ff_hot_low (-1.49 fC) comes from the replica amplifier at the top of
  the window.** The worst level is vctrl = 0.80 V, and there vrep idles at 0.762 V, 38 mV below
  vctrl, because at 1.14 V the amplifier cannot follow that high. The idle branches park the
  source and sink drains (sp, sn) at the wrong level, so on each pulse the up source spends
  charge lifting sp, and the sink draws extra charge from vctrl to lift sn. Up pulses alone gave
  +3.22 fC, which is 98 ps of the DC up current (32.7 uA), and down pulses alone -5.04 fC, which
  is 148 ps of the DC down current (33.9 uA). With vrep forced to vctrl inside a copy of the
  extracted pump the burst gave -0.48 fC, the level of the sign-off corners (-0.54 to -0.64 fC
  extracted). The same burst at ss_bcs, also at 1.14 V, has vrep 34 mV low and reads -0.94 fC,
  just inside the row, and at ff_wcs (1.26 V) vrep is 10 mV low and the burst reads -0.50 fC.
  The static down excess of 1.2 uA at 0.80 V gives only about 0.18 fC over the 150 ps pulses. A
  mend needs an amplifier that reaches 0.80 V at 1.14 V.
- **vcbias_step_settle at ss_cold (8.53 ns).** The worst point is the 0.35 V step. vcbias is
  unchanged and so is the figure. V0 is 0.319 V at ss_cold, so Iref at 0.35 V is only 5.78 uA,
  against 12.7 to 22.4 uA at the other crossings, whose 0.35 V steps settle in 4.53 to 5.48 ns.
  A copy of the deck with steps at 0.35, 0.40 and 0.45 V at ss_cold gave 8.53, 5.98 and 5.08 ns
  (Iref 5.78, 9.16 and 12.3 uA), and the bench's own 0.55 and 0.78 V steps settle in 4.08 and
  3.03 ns. The settling follows the current at the step point, and at ss_cold the row is met
  from 0.40 V up.
- **bias_ifloor at every crossing and bias_power at ss_bcs.** bias is unchanged, and the figures
  are those of the mended bias below. The floor current is proportional to absolute temperature
  over rppd and spreads from 11.0 to 20.6 uA (1.88 to 1), where the row allows 1.58 to 1.

### Not in this run

rx, the line (line, linecont and quad), vmon, phsamp, the model bench and the loop deck are
being changed, and they follow once their changes land, as do the kt, agree and op benches.
Their crossing figures are still those of the first runs below, on the earlier cells, and the
model bench has never run at the crossings.

### Loop and model, commands for the next run

These runs were made later, with the bands below checked again (Loop, model and pump on the
present cells).


The loop deck starts on a fixed band, `band = {fref_mhz > 450 ? 1 : 5}`, and sets the three
band bits from it in .param expressions alone. signoff writes each `--at NAME=VALUE` as a
.param after the deck, and the last .param wins, so `--at band=2` reaches the bits. A small
ngspice deck with the same expressions (build/cross/paramcheck/p.sp) gave bits 0, 1, 0 for
band=2 and band 5 for fref_mhz=300 alone. At ff_hot_low and 600 MHz the deck must start on band
2, because band 1 is shorter than T there even at 0.35 V. The other crossings keep the deck's
own bands. The loop then runs as

    signoff sim benches/crossings.toml loop --corner ss_cold,ss_bcs,ff_wcs --samples 0 \
        --at fref_mhz=600,300 -j 2 --out build/cross/loop
    signoff sim benches/crossings.toml loop --corner ff_hot_low --samples 0 \
        --at fref_mhz=600 --at band=2 -j 1 --out build/cross/loop600_ff_hot_low_band2
    signoff sim benches/crossings.toml loop --corner ff_hot_low --samples 0 \
        --at fref_mhz=300 -j 1 --out build/cross/loop300_ff_hot_low

and the model bench as

    signoff sim benches/crossings.toml model --corner ss_cold,ff_hot_low,ss_bcs,ff_wcs \
        -j 2 --out build/cross/model

The bands above were chosen on the line of the first runs. The preset band must delay more
than T at 0.35 V and less than T at vpre, so that the loop starts early and can lock inside the
window. If the new line moves either delay past T, the band must be chosen again from the line
bench at that crossing. This holds for band 5 at 300 MHz too, which ended at 0.357 V at
ff_hot_low in the first runs.

The model bench picks its bands from its own line measurement and needs no preset. It reads
phsamp's window edges with fb starting 80 ps off ref, and it stops when a flag is already high
at the first error or never rises. With the window of the cut phsamp (74 and 72 ps with ss
transistors and bcs passives, no flag up to 178 ps with ff transistors and wcs passives) it can
be expected to stop at ss_bcs and ff_wcs until the window detector is redesigned.

The sections that follow hold the first runs, on the cells before these changes.

## Blocks without the line

    signoff sim benches/crossings.toml rx div8 clkmon tapbuf bias cp pfd harmdet \
        --corner ss_cold,ff_hot_low,ss_bcs,ff_wcs -j 3 --out build/cross/blocks

This ran on 22 December 2026 on the cells of commit 81a0aff (vcbias as committed there, bias
before the mend below). It took 19 CPU minutes.

| row | limit | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| rx_duty_min | >= 47 % | 49.7 | 50.2 | 50.2 | 50.2 |
| rx_duty_max | <= 53 % | 51.8 | 50.5 | 50.8 | 50.3 |
| rx_power | <= 0.45 mW | 0.194 | 0.319 | 0.207 | 0.410 |
| div8_ratio_300 | 7.99 to 8.01 | 8 | 8 | 8 | 8 |
| div8_ratio_600 | 7.99 to 8.01 | 8 | 8 | 8 | 8 |
| div8_pass | >= 4 | 4 | 4 | 4 | 4 |
| clkmon_timeout_min | >= 6.7 ns | 10.7 | 10.3 | 8.79 | 11.7 |
| clkmon_timeout_max | <= 15 ns | 10.7 | 10.3 | 8.87 | 11.7 |
| clkmon_recovery | <= 2 ns | 0.759 | 0.472 | 0.733 | 0.381 |
| clkmon_quiet_300 | <= 10 % of vdd | 0.0019 | 0.0039 | 0.0025 | 0.0015 |
| clkmon_quiet_600 | <= 10 % of vdd | 0.0013 | 0.0039 | 0.0018 | 0.0015 |
| tapbuf_edge | <= 100 ps | 69.4 | 50.8 | 71.1 | 42.1 |
| harmdet_lock_margin | >= 60 mV | 151 | 147 | 152 | 161 |
| harmdet_harmonic_margin | >= 60 mV | 128 | 135 | 128 | 151 |
| pfd_dead_zone | <= 0 ps | no operating point | 0 | 0 | 0 |
| pfd_asymmetry | -20 to 20 ps | no operating point | 1.41 | 1.72 | 1.23 |
| pfd_gain | 95 to 105 % | no operating point | 100 | 99.9 | 101 |
| pfd_drive_skew | <= 15 ps | no operating point | 4.16 | 9.38 | 3.07 |
| pfd_wake_order | >= 1 | no operating point | 1 | 1 | 1 |
| cp_mismatch | <= 5 % | 2.86 | 3.15 | 1.40 | 1.75 |
| cp_alpha | 0.55 to 0.80 | 0.605 | 0.690 | 0.634 | 0.706 |
| cp_charge_per_cycle | -1 to 1 fC | -0.380 | **-1.10** | -0.793 | -0.329 |
| cp_leak_off | <= 5 nA | **14.3** | 0.327 | 0.226 | 0.072 |
| cp_preset_settle | <= 107 ns | 76.3 | 62.0 | 57.2 | 73.0 |
| bias_starts | >= 1 | 1 | 1 | 1 | 1 |
| bias_settle | <= 107 ns | 40.3 | 34.5 | 41.4 | 50.5 |
| bias_ifloor | 12 to 19 uA | **11.0** | **19.7** | **20.7** | **11.4** |
| bias_ifloor_headroom | <= 5 % | 4.48 | 3.06 | 3.05 | 3.61 |
| bias_vpre | 0.70 to 0.80 V | 0.710 | 0.711 | 0.709 | 0.786 |
| bias_power | <= 50 uW | 33.9 | 47.1 | **50.3** | 38.7 |
| bias_off_current | <= 200 nA | 0.52 | **614** | 89.0 | 12.5 |

Figures in bold miss their row. Every other figure meets it.

After vcbias was final, cp, pfd and bias ran again at the crossings on the same cells as the
line benches below, with the mended bias (`signoff sim benches/crossings.toml cp pfd bias
--corner ss_cold,ff_hot_low,ss_bcs,ff_wcs -j 1 --out build/cross/pumpbenches`, 12 CPU
minutes). pfd now finds its operating point at ss_cold and meets every row there (dead zone
0 ps, balance 1.39 ps, gain 99.9 %, drive skew 12.8 ps, wake order 1). The rows whose figures
moved by more than 2 % at any crossing are these.

| row | limit | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| cp_mismatch | <= 5 % | 2.74 | 3.25 | 1.46 | 1.77 |
| cp_charge_per_cycle | -1 to 1 fC | -0.381 | **-1.14** | -0.791 | -0.330 |
| cp_leak_off | <= 5 nA | **45.9** | 0.327 | 0.226 | 0.072 |
| bias_settle | <= 107 ns | 30.0 | 31.1 | 47.6 | 48.9 |
| bias_off_current | <= 200 nA | 0.48 | 104 | 5.32 | 11.0 |

## Benches with the line

    signoff sim benches/crossings.toml line vcbias linecont phsamp \
        --corner ss_cold,ff_hot_low,ss_bcs,ff_wcs -j 1 --out build/cross/linebenches

This ran on 22 December 2026 on vcbias as reworked for its step response (the version of
commit 2edbaf1), with the bias mend below and the committed stage. It took 34 CPU minutes.

| row | limit | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| line_delay_min | <= 1.58 ns | 1.17 | 0.799 | 1.06 | 0.827 |
| line_delay_max | >= 3.50 ns | 13.9 | 4.33 | 5.54 | 7.93 |
| band_overlap | >= 10 % | 90.2 | 53.1 | 64.1 | 79.2 |
| vcbias_v0 | <= 0.33 V | 0.319 | 0.109 | 0.204 | 0.228 |
| vcbias_linearity | <= 2 % of span | 0.45 | 0.47 | 1.03 | 0.53 |
| vcbias_step_settle | <= 7 ns | **8.53** | 4.53 | 5.48 | 4.83 |
| line_short_pulse_40 | >= 30 % | **24.7** | **0.004** | **13.1** | **0.0007** |
| line_short_pulse_60 | <= 70 % | **77.7** | **100** | 68.5 | 64.4 |
| line_pretrim_switching_600 | >= 90 % of vdd | 98.6 | 102 | 101 | 103 |
| line_pretrim_switching_300 | >= 90 % of vdd | 97.0 | 101 | 99.5 | 101 |

The two short-pulse rows are unmet at the sign-off corners too and stand in signoff/pending.
The line is slowest at ss_cold, as expected, and still spans 1.17 to 13.9 ns there. vcbias V0
is 0.319 V at ss_cold, so the miss of 0.339 V recorded for the earlier vcbias is gone. Its step
settling misses at ss_cold only.

### phsamp

The phsamp bench picks its band and vctrl for 0.9 T and 1.1 T by temperature, so at the
crossings it runs with the presets of ss_hot or ff_cold. As it stands it cannot run there:

| row | limit | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| phsamp_line_short | 85 to 95 % | no operating point | **59.6** | **79.4** | **0 (no fb edge)** |
| phsamp_line_long | 105 to 115 % | no operating point | **74.8** | **95.7** | **136** |
| phsamp_race | <= 0 | no operating point | **1** | **1** | **1** |
| phsamp_window_early | 100 to 160 ps | no operating point | 145 | **95** | **0 (never flagged)** |
| phsamp_window_late | 100 to 160 ps | no operating point | 145 | **95** | **0 (never flagged)** |

We therefore made presets for each crossing from the line bench above. Within a band the line
bench's delay fits d = B + A/(vctrl - V0) through its values at 0.35 and 0.75 V and its slope at
0.35 V to within 1 % at 0.80 V, and we solved it for 0.9 T and 1.1 T at 600 MHz, taking the band
that puts vctrl nearest 0.55 V. A copy of the bench that takes the presets as parameters
(build/cross/decks/phsamp_preset.sp) then ran at each crossing, for example

    signoff sim build/cross/extra.toml phsampp --corner ss_bcs --at preset_b09=1 --at preset_v09=0.587 \
        --at preset_b11=2 --at preset_v11=0.581 --out build/cross/phsampp_ss_bcs

build/cross/extra.toml includes benches/crossings.toml and adds that copy as bench phsampp.

| row | limit | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| presets (band, vctrl) at 0.9 T / 1.1 T | | 0, 0.603 / 0, 0.509 | 2, 0.551 / 3, 0.548 | 1, 0.587 / 2, 0.581 | 1, 0.569 / 2, 0.585 |
| phsamp_line_short | 85 to 95 % | no operating point | 88.5 | 89.1 | 87.4 |
| phsamp_line_long | 105 to 115 % | 108.6 (second run only) | 108.0 | 108.8 | 106.4 |
| phsamp_race | <= 0 | no operating point | 0 | 0 | 0 |
| phsamp_window_early | 100 to 160 ps | no operating point | 145 | **95** | **0 (never flagged)** |
| phsamp_window_late | 100 to 160 ps | no operating point | 145 | **95** | **0 (never flagged)** |

With its own presets the race reads right at three crossings. Two faults remain:

- **The lock window follows the passives.** Its half-width is the delay of phsamp_delay, an RC
  of rppd and cap_cmim, less the extra gate delay of the nine-gate clock paths. The two track at
  the sign-off corners, where slow gates come with slow passives. At ss_bcs (slow gates, fast
  passives) early and late are flagged already at 100 ps, the smallest offset that the bench
  applies (printed as 95). At ff_wcs (fast gates, slow passives) neither is flagged up to
  160 ps, the largest it applies. A window that
  holds 100 to 160 ps at these crossings needs a delay that does not mix the two, which is a
  redesign of the window detector, not a mend.
- **No operating point at ss_cold.** The first transient (the 0.9 T setting) finds no DC
  solution at ss_cold, with the old presets and with the new. The second transient, started
  after a reset, converges and reads 108.6 % for 1.1 T. A copy with a 1 Tohm
  shunt on every node (build/cross/decks/phsamp_shunt.sp) failed the same way. The cause has not
  been found, and the bench cannot run at ss_cold until it is.

### Loop

    signoff sim benches/crossings.toml loop --corner ss_cold --samples 0 --at fref_mhz=600 --out build/cross/loop600_ss_cold

and likewise for the other crossings and for 300 MHz, on the same cells as the line benches,
with the loop deck as it now stands (20 ps step at 300 MHz). The lock rows, the static phase
error rows and the power row read as follows. The power row applies at tt only, and is given
here for reference.

| figure | limit | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| locked, 600 MHz | 1 | 1 | **0** | 1 | 1 |
| locked, 300 MHz | 1 | 1 | 1 | 1 | 1 |
| spe_ps, 600 MHz | <= 60 ps (stretch 25) | 24.7 | 9.1 (not locked) | 22.3 | 4.6 |
| power_mw, 600 MHz | <= 2.5 mW at tt | 1.92 | 2.24 | 1.96 | 2.70 |
| lock cycles, 600 / 300 MHz | | 119 / 99 | none in 399 / 89 | 149 / 99 | 139 / 89 |
| vctrl at the end (V), 600 / 300 MHz | 0.35 to 0.80 | 0.670 / 0.660 | **0.333** / 0.357 | 0.490 / 0.476 | 0.517 / 0.553 |
| wander_tail_ps, 600 / 300 MHz | | 5.6 / 6.6 | 2.0 / 8.4 | 10.0 / 10.1 | 7.5 / 6.0 |
| even_odd_ps, 600 / 300 MHz | | 2.5 / -3.7 | -1.8 / 2.5 | -4.2 / 4.1 | -1.7 / 1.8 |
| CPU s, 600 / 300 MHz | | 452 / 845 | 1528 / 787 | 643 / 931 | 739 / 909 |

The loop locks at ss_cold, where the line is slowest, with vctrl at 0.67 V and 24.7 ps of
static phase error, the largest of all runs. At ff_hot_low and 600 MHz the phase settles at 9 ps
from cycle 160 on, but vctrl goes to 0.333 V, below the window, so the deck never counts it as
locked. The preset band is the cause. Band 1 is shorter than one period even at vctrl = 0.35 V
there (1.62 ns in the line bench), so it cannot lock inside the window, and band 2 (2.02 to
1.23 ns) can. The band search of the logic would leave band 1 for band 2, but the deck starts
on a fixed band. The same deck started on band 2 (`--at band=2`,
build/cross/loop600_ff_hot_low_band2, 694 CPU s) locked in 139 cycles with 0.18 ps of static
phase error, vctrl at 0.455 V and 2.40 mW.

At 300 MHz band 5 holds ff_hot_low with vctrl at 0.357 V, just inside the window. In that run
the tail shows a clean alternation of 2.4 ps and no step at the stops, so the jumps of +5 to
+8 ps at every tenth cycle that the design review reported for this case do not appear with
the capped step. The even-odd part of the error is 1.7 to 4.2 ps at every crossing, as at the
sign-off corners (Runs outside CI).

## Mends and causes

- **bias_off_current at ff_hot_low (614 nA).** With en low, XMOP holds pg at vdd and ng is
  grounded, so the eight M2 devices (32 um of NMOS) see the whole supply at Vgs = 0 and leak into
  rppd. A probe run with the floor mirrors, the core mirrors and the preset switch on supplies of
  their own put 559 of 614 nA on the remaining supply, which feeds the core and the start-up
  logic. An NMOS switch (XMRS, 8u/0.13u, gate en) now sits between the M2 sources and rppd, so
  the idle M2 array leaks as a stack. The off current at ff_hot_low fell to 104 nA, and the floor
  current moved by -0.4 %. The bias bench with the mend and vcbias as committed in 81a0aff gave these
  figures (`signoff sim benches/crossings.toml bias --corner tt,ss_hot,ff_cold,ss_cold,ff_hot_low,ss_bcs,ff_wcs -j 1`
  from a copy of the tree in build/cross/fix). Every bias row stays met at tt, ss_hot and
  ff_cold.

| corner | ifloor_ua | start_en_ns | vpre_v | power_uw | idd_off_na | ifloor_droop_pct |
|---|---|---|---|---|---|---|
| tt | 15.17 | 40.3 | 0.748 | 43.3 | 4.83 | 3.15 |
| ss_hot | 16.42 | 35.4 | 0.710 | 40.4 | 5.32 | 3.14 |
| ff_cold | 14.17 | 42.9 | 0.786 | 47.4 | 11.0 | 3.36 |
| ss_cold | 10.98 | 35.5 | 0.710 | 33.8 | 0.48 | 4.46 |
| ff_hot_low | 19.58 | 31.0 | 0.711 | 47.0 | 103.6 | 3.05 |
| ss_bcs | 20.60 | 47.6 | 0.709 | 50.1 | 5.32 | 3.04 |
| ff_wcs | 11.33 | 49.0 | 0.786 | 38.7 | 11.0 | 3.59 |

- **bias_ifloor at every crossing, bias_power at ss_bcs.** The beta multiplier runs in weak
  inversion, so its current is n ln(8) kT/q over the rppd resistor. It rises with temperature
  and falls with the resistor. At the sign-off corners the two drifts cancel (wcs rppd with
  105 C, bcs with -40 C). At typical rppd the floor spans 11.0 uA (ss_cold) to 19.6 uA
  (ff_hot_low), a ratio of 1.79 against the 1.58 that 12 to 19 uA allows, so no centring meets it. The bias
  power at ss_bcs follows the floor current. A fix needs a floor with a smaller temperature
  coefficient, which is not a small mend.
- **pfd at ss_cold, no operating point.** The first run (bias before the mend) found no DC
  solution. The same bench with the mended bias and the vcbias of 81a0aff converged, with and
  without a 1 Tohm node shunt, and met every pfd row (dead zone 0 ps, balance 1.40 ps, gain
  99.9 %, drive skew 12.8 ps, wake order 1), as did the rerun on the final vcbias. We did not
  find why the bias changed the outcome. Finding L6 (storage nodes of the detector and divider
  without a DC state) covers this case.
- **cp_leak_off at ss_cold (14.3 nA, then 45.9 nA).** The miss sits at the first point of the
  sweep (vctrl = 0.35 V) only. A copy of the cp bench that prints the sweeps (mended bias,
  vcbias of 81a0aff) shows that the idle sweep with en high, which the bench subtracts, carries
  21 nA into vctrl at 0.35 V and below 12 pA from 0.40 to 0.80 V, and gives 43 nA for the row.
  So the bias mend moved this point from 14.3 to 43 nA, although it moved the floor current by
  only -0.4 %. vctrl = 0.35 V is close to the V0 of vcbias at ss_cold (0.319 V with the final
  vcbias), so the pump runs on a few uA at that
  point. With the mend the row still reads 0.018, 0.226 and 0.072 nA at tt, ss_hot and ff_cold.
  The cause has not been isolated further.
- **cp_charge_per_cycle at ff_hot_low (-1.10 fC).** The worst level is vctrl = 0.80 V, where
  the down current exceeds the up current by 1.03 uA (3.1 %) at 1.14 V. Over the 150 ps pulses
  that static mismatch gives about 0.15 fC, and the rest has not been broken down. This was not
  mended.

## Open points of the first runs

- bias_ifloor misses at every crossing (11.0 to 20.6 uA) and bias_power at ss_bcs (50.1 uW),
  because the floor current is proportional to absolute temperature over rppd.
- cp_charge_per_cycle misses at ff_hot_low (-1.14 fC, at vctrl = 0.80 V).
- cp_leak_off misses at ss_cold (45.9 nA, at vctrl = 0.35 V only).
- vcbias_step_settle misses at ss_cold (8.53 ns).
- The phsamp window is narrower than 100 ps at ss_bcs and wider than 160 ps at ff_wcs.
- The phsamp bench finds no operating point at ss_cold, and needs presets of its own at the
  crossings.
- The loop deck's fixed preset band cannot lock at ff_hot_low and 600 MHz. It locks from the
  next band, which the band search would pick.

## Not run in the first runs

- The kt bench, which no row uses.
- Mismatch samples, which no crossing row asks for.
- Blocks and benches that signoff/dewtap.toml does not hold yet (dca, dutydet, sacmp, the
  quad and dcc benches).
- The line and loop with the earlier vcbias. Every bench that contains the line ran once, on
  the final vcbias.
