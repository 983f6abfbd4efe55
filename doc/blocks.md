# Block interfaces

The architecture's port table gives each cell's ports in order, supplies last. This note fixes
the electrical contract between the cells, so that each can be designed and benched on its own.
Its figures are from the vcbias and cp benches on the schematic (CI run, tt unless named).

## Levels

- vdd is 1.2 V (1.14 to 1.26 V), vss is 0 V, -40 to 105 C. Every digital signal swings rail to rail.
- vctrl stays inside 0.35 to 0.80 V at every corner. vpre is 0.75 V, with a source impedance of
  30 kohm or less, so that a preset settles 1 pF to within 20 mV in 64 reference cycles.

## Tap inputs

Every block input that hangs on a stage output (pfd ref and fb, phsamp ref and fb, harmdet ref
and tap, tapbuf in) presents exactly one standard input inverter as its first gate: sg13_lv_nmos
w=0.5u l=0.13u and sg13_lv_pmos w=1u l=0.13u. `line` places the same inverter as a dummy where
no block hangs, so every stage output carries the same load: the next stage (a dummy stage after
stage 4), one tapbuf input, one pfd input, one phsamp input and one harmdet input.

## Currents

- `vcbias` makes the reference current Iref = 0.3 ifloor + (vctrl - V0)/R, with R of rppd (about
  16 kohm at tt). Only part of ifloor enters Iref, because the floor rises with temperature
  while V0 falls, and the whole floor narrowed the bands at ff and 105 C. The starving
  references vcp and vcn run at 2 Iref and Iref from their own legs, so the starving current
  follows a 20 mV vctrl step within 7 ns.
- ipn is the gate of an NMOS diode in `vcbias` (sg13_lv_nmos w=2u l=1u) that carries Iref, and
  ipp the gate of a PMOS diode (sg13_lv_pmos w=4u l=1u) that carries Iref within 2 to 9 %. `cp`
  takes both of its currents from ipn through its own low-overdrive reference units, so its
  current is a fixed ratio alpha (about 0.66) of Iref. ipp only biases the pump's replica
  amplifier.
- `bias` sources ifloor from vdd into `vcbias` through a PMOS mirror output, 15 uA nominal at tt.
  `vcbias` sinks it into a node that stays below 0.8 V.

## Pump and detector

- up raises vctrl, and a higher vctrl shortens the line. `pfd` asserts up while ref leads fb and
  dn while fb leads ref. upb and dnb are the complements.
- `pfd` en and `cp` en are pump_en from the logic. `pfd` retimes en by the ref edge, so the first
  comparison pairs the fb edge of one reference edge with the next reference edge.
- preset high connects vctrl to vpre inside `cp`. The control capacitor Cctrl (cap_cmim, about
  1 pF) is placed in the analog top `dewtap`, not in `cp`.

## Duty corrector

- `dca` sits between rx and the line gate and takes the line's starving gate vcn through its
  own rppd and cap_cmim filter, so it puts no fast load on vcbias. Each of its two ramp cells
  has its own quarter-current copy of that gate, divided by a diode bank whose width the band
  bits set, so a code is the same share of T on every band near the lock point (about 0.4 % at
  600 MHz on band 1) and the fall cell's swing does not reach the rise cell. It moves the
  output's falling edge by (code - 64) steps and leaves the rising edge. Its seven code
  latches (a pass gate and two inverters a bit) are open only while the fall cell is disarmed
  and its node held at vss, so a code change never joins a unit to a ramping node or cuts a
  pulse. They replaced seven kit flip-flops with an XOR compare and a clock gate, which were
  two thirds of the cell's devices.
- The dca has one DC state: weak keepers hold both cells disarmed, and the output latch is
  reset while the input is low and the fall cell is disarmed. The first rising edge after
  power-up therefore passes through an empty cell. Below the lock point its ramps can outlast
  a period, and then the output stops switching.
- `dutydet` hangs on the spine. avgp is the two-pole average of the spine and avgn that of its
  complement, so avgp > avgn means a duty above 50 %. Its mean-voltage reading differs from
  the spine's crossing duty by at most 0.4 % of duty.
- `sacmp` evaluates while clk_ctl is low and holds its decision in an SR latch into the high
  phase, so the logic's synchroniser samples a settled level at the next rising edge. A
  delayed copy of clk_ctl then clears out, 1.3 to 3.1 ns after that edge, which gives the latch
  one DC state. out is high when inp > inn. One reads dutydet (duty_high), one reads harmdet
  (harm_high).
- The trim code is latched by the logic on clk_ctl and is static between steps. A higher code
  gives a higher duty, so duty_high clears the bit under test.
