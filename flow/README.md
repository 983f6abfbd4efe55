# Logic flow

`run.sh` takes dewtap_ctrl through the kit's stock OpenROAD flow (platform ihp-sg13g2) to
detailed routing, then times the routed database one corner at a time at the kit's slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty with a 5 % derate, on parasitics extracted
with the platform's rules. It prints the slacks, the routing violations, the area and the cell
count as `name = number`, and exits non-zero when a step fails or a figure cannot be read.
The flow's `make lvs` fails as installed and no row needs it, so the script stops after routing.

    bash flow/run.sh        # from the project root; work in build/flow/flow

## Constraints

- clk_ctl at 13.333 ns (600 MHz divided by 8), 0.1 ns uncertainty.
- The detector and monitor flags enter two-flop synchronisers, so they get 1 ns of input delay.
- The register port is synchronous to clk_ctl and gets 40 % of the period outside the block on
  each side.
- The analog controls get 2 ns of output delay.

## Results

The flow is the bench `flow` of signoff/dewtap.toml (rows flow_setup_slow, flow_hold_slow,
flow_setup_fast, flow_hold_fast and flow_route). Its first run through the bench, outside CI, is
recorded with its command and figures in Runs outside CI (Logic flow, bench run); it took 9 minutes
on one core.
