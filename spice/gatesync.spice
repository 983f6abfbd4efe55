.subckt gatesync clk gate en sgate vdd vss

* FALLING-EDGE RETIMING
* gate leaves the logic at an arbitrary phase of the line clock. Two flops on the falling edge
* move it into the low phase, where the clock-gating latch is transparent, so the first edge
* the latch passes after an opening is always a whole one.
Xinv clkb clk vdd vss sg13g2_inv_1
Xff1 g1 clkb gate en vdd vss sg13g2_dfrbpq_1
Xff2 sgate clkb g1 en vdd vss sg13g2_dfrbpq_1

* WIRE LOADS
XW1 clkb vss cparasitic c=1f
XW2 g1 vss cparasitic c=0.5f
.ends
