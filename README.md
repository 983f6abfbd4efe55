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

The duty-cycle corrector (`dca`, `dutydet`, `sacmp`), the control logic, the loop model and the
drawn pump and detector are not built yet. signoff/pending lists them with every other open item.

## Results

Every figure below comes from the schematic (transistor netlists with estimated wire loads and
junction areas, no extraction) and was made by `signoff sim signoff/dewtap.toml BENCH` at the
corner named. tt is 1.2 V and 27 C, ss_hot is ss, 1.14 V, 105 C with wcs passives, and ff_cold
is ff, 1.26 V, -40 C with bcs passives.

RESULTS_TABLE

Figures from the model (KT rows, lock time, random jitter, agreement), the corrector (duty rows),
the quadrature bench and the logic are not measured yet.

## Set-up and use

Two commands do all the set-up on a fresh machine. The first runs the main job, the whole
transistor loop locking at tt and 600 MHz; the second runs the tests, which are the whole
sign-off run followed by the list of open items.

    bash scripts/setup.sh && make loop
    bash scripts/setup.sh && make test

`make bench BENCH=line CORNER=ss_hot` runs one bench at one corner while designing, and
`bash scripts/setup.sh --plots && make plots` remakes the plots in doc/plots.

The project needs `signoff`, the sign-off command installed on these machines with ngspice and
the kit. Only its last line, SIGNOFF PASS, is a sign-off. Until every row is met it ends in
SIGNOFF OPEN, which means that everything that failed stands in signoff/pending.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one cell a file; line.spice and dewtap.spice are the levels above, included by the decks |
| benches/ | ngspice decks, one a bench, and loop_behavioural.sp, the loop with ideal stand-ins |
| signoff/ | dewtap.toml, the locked limits, one part a block group, and pending |
| tests/faults/ | planted faults as patches |
| doc/ | datasheet, block interfaces, design review, design failures, plots |
| scripts/ | set-up |
