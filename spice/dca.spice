.subckt dca in out vcn vcp b0 b1 b2 t0 t1 t2 t3 t4 t5 t6 vdd vss

* BIAS COPY
* A slow copy of the line's starving current is taken from vcn through an RC, so the dca puts
* no fast load on the line's bias. A pmos diode bank divides it by the band's charge, so one
* trim unit is the same share of T on every band. vcp is not used.
* Each cell has its own copy and bank. With one shared bank the fall cell's drain swing, whose
* timing moves with the code, moved the rise cell's current by up to 10 ps at ff_cold.
* The source resistors flatten the copy at high vcn, so a code at vpre keeps more of its worth
* at the lock point on the fast corner.
XRf vcn vcnf vss rppd w=0.5u l=40u $ about 20 kohm
XCf vcnf vss cap_cmim w=5u l=5u $ about 2 ns with the resistor
XRgr pbr gr vss rppd w=0.5u l=40u $ about 20 kohm
XCgr gr vdd cap_cmim w=7u l=7u $ about 1.5 ns with the resistor
XRgf pbf gf vss rppd w=0.5u l=40u
XCgf gf vdd cap_cmim w=7u l=7u
XMcf pbf vcnf sbf vss sg13_lv_nmos w=0.28u l=0.26u as=0.0952p ad=0.0952p ps=1.24u pd=1.24u $ a quarter of Iref at the lock point
XRsf sbf vss vss rppd w=0.5u l=144u $ about 72 kohm
XCbf pbf vdd cap_cmim w=7u l=7u
XD0f pbf pbf vdd vdd sg13_lv_pmos w=0.25u l=0.26u as=0.085p ad=0.085p ps=1.18u pd=1.18u $ charge common to all bands
XD1f pd1f pbf vdd vdd sg13_lv_pmos w=0.15u l=1.04u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ band bit 0, long for its small share
XE1f pd1f nb0 pbf vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XD2f pd2f pbf vdd vdd sg13_lv_pmos w=0.18u l=0.26u as=0.0612p ad=0.0612p ps=1.04u pd=1.04u $ band bit 1
XE2f pd2f nb1 pbf vdd sg13_lv_pmos w=0.18u l=0.13u as=0.0612p ad=0.0612p ps=1.04u pd=1.04u
XD3f pd3f pbf vdd vdd sg13_lv_pmos w=0.5u l=0.26u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ band bit 2, fitted to the 300 MHz step at ss_hot
XE3f pd3f nb2 pbf vdd sg13_lv_pmos w=0.36u l=0.13u as=0.1224p ad=0.1224p ps=1.4u pd=1.4u
XMcr pbr vcnf sbr vss sg13_lv_nmos w=0.28u l=0.26u as=0.0952p ad=0.0952p ps=1.24u pd=1.24u $ a quarter of Iref at the lock point
XRsr sbr vss vss rppd w=0.5u l=144u $ about 72 kohm
XCbr pbr vdd cap_cmim w=7u l=7u
XD0r pbr pbr vdd vdd sg13_lv_pmos w=0.25u l=0.26u as=0.085p ad=0.085p ps=1.18u pd=1.18u $ charge common to all bands
XD1r pd1r pbr vdd vdd sg13_lv_pmos w=0.15u l=1.04u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ band bit 0, long for its small share
XE1r pd1r nb0 pbr vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XD2r pd2r pbr vdd vdd sg13_lv_pmos w=0.18u l=0.26u as=0.0612p ad=0.0612p ps=1.04u pd=1.04u $ band bit 1
XE2r pd2r nb1 pbr vdd sg13_lv_pmos w=0.18u l=0.13u as=0.0612p ad=0.0612p ps=1.04u pd=1.04u
XD3r pd3r pbr vdd vdd sg13_lv_pmos w=0.5u l=0.26u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ band bit 2, fitted to the 300 MHz step at ss_hot
XE3r pd3r nb2 pbr vdd sg13_lv_pmos w=0.36u l=0.13u as=0.1224p ad=0.1224p ps=1.4u pd=1.4u

* BAND BIT INVERTERS
XIN0 nb0 b0 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIP0 nb0 b0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIN1 nb1 b1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIP1 nb1 b1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIN2 nb2 b2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIP2 nb2 b2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* EDGE PULSES
* A short low pulse on each input edge arms one cell, so neither ramp is cut by the next input
* edge and the rising edge's delay needs no minimum high time.
XNc1 c1 in vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPc1 c1 in vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNc2 c2 c1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPc2 c2 c1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNc3 c3 c2 vss vss sg13_lv_nmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ the last three set the arming pulse's width
XPc3 c3 c2 vdd vdd sg13_lv_pmos w=0.3u l=0.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNc4 c4 c3 vss vss sg13_lv_nmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPc4 c4 c3 vdd vdd sg13_lv_pmos w=0.3u l=0.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNc5 c5 c4 vss vss sg13_lv_nmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPc5 c5 c4 vdd vdd sg13_lv_pmos w=0.3u l=0.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* The rise path's pulse comes one gate later, as the fall path has one more gate in the output latch.
XNasr setr c2 msr vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNbsr msr c5 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPasr setr c2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPbsr setr c5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNasf setf c1 msf vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNbsf msf c4 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPasf setf c1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPbsf setf c4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ARMING LATCHES
* armed from the edge pulse, cleared when the cell's own node crosses the sense threshold
XNaar armr setr mar vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNbar mar armrb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPaar armr setr vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPbar armr armrb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNaarb armrb armr marb vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XNbarb marb srb vss vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XPaarb armrb armr vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPbarb armrb srb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ fast disarm, so the cell is ready for its next edge
XNaaf armf setf maf vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNbaf maf armfb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPaaf armf setf vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPbaf armf armfb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNaafb armfb armf mafb vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XNbafb mafb sfb vss vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XPaafb armfb armf vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPbafb armfb sfb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ fast disarm, so the cell is ready for its next edge
XPkr armrb vss vdd vdd sg13_lv_pmos w=0.15u l=16u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, the only DC state is disarmed
XPkf armfb vss vdd vdd sg13_lv_pmos w=0.15u l=16u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, the only DC state is disarmed

* RISE CELL
* A half-size copy of the fall cell held at mid code, with a pad for the fall path's extra
* gates, so mid code moves neither edge. Half the starving width on the same bank gives half
* the current for half the charge, which saves about 10 uW.
XPsr pr gr vdd vdd sg13_lv_pmos w=5.45u l=0.26u as=1.853p ad=1.853p ps=11.58u pd=11.58u $ starving, half the fall cell's
XPgr sr armrb pr vdd sg13_lv_pmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u $ switch, small drop at the starving current
XNgr sr armrb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ resets the node well before the next input edge
XSr0 sr vss ur0 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ unit switch, with the keeper it is bit 0's weight
XKr0 ur0 vdd vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ holds an idle unit at vss
XSr1 sr vss ur1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XKr1 ur1 vdd vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XUr1 vss ur1 vss vss sg13_lv_nmos w=0.27u l=0.13u as=0.0918p ad=0.0918p ps=1.22u pd=1.22u $ gate capacitance, less its switch's share
XSr2 sr vss ur2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XKr2 ur2 vdd vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XUr2 vss ur2 vss vss sg13_lv_nmos w=0.95u l=0.13u as=0.323p ad=0.323p ps=2.58u pd=2.58u
XSr3 sr vss ur3 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XKr3 ur3 vdd vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XUr3 vss ur3 vss vss sg13_lv_nmos w=1.86u l=0.13u as=0.6324p ad=0.6324p ps=4.4u pd=4.4u
XSr4 sr vss ur4 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ width scaled with its units
XKr4 ur4 vdd vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XUr4 vss ur4 vss vss sg13_lv_nmos w=4.08u l=0.13u as=1.387p ad=1.387p ps=8.84u pd=8.84u
XSr5 sr vss ur5 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XKr5 ur5 vdd vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XUr5 vss ur5 vss vss sg13_lv_nmos w=8.5u l=0.13u as=2.89p ad=2.89p ps=17.68u pd=17.68u
XSr6 sr vdd ur6 vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XKr6 ur6 vss vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XUr6 vss ur6 vss vss sg13_lv_nmos w=8.4u l=0.13u as=2.856p ad=2.856p ps=17.48u pd=17.48u
XNsr srb sr vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ sense inverter, low threshold for the starving device's headroom
XPs2r srb sr vdd vdd sg13_lv_pmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
XUpad vss sr vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ the fall path's extra gate delays

* FALL CELL
XPsf pf gf vdd vdd sg13_lv_pmos w=10.9u l=0.26u as=3.706p ad=3.706p ps=22.48u pd=22.48u $ starving, the bank current times the width ratio
XPgf sf armfb pf vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ switch, small drop at the starving current
XNgf sf armfb vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ resets a code-95 node within 0.1 ns at ss_hot
XSf0 sf q0 uf0 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ unit switch, with the keeper it is bit 0's weight
XKf0 uf0 qn0 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ holds an idle unit at vss
XSf1 sf q1 uf1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XKf1 uf1 qn1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XUf1 vss uf1 vss vss sg13_lv_nmos w=0.27u l=0.13u as=0.0918p ad=0.0918p ps=1.22u pd=1.22u $ gate capacitance, less its switch's share
XSf2 sf q2 uf2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XKf2 uf2 qn2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XUf2 vss uf2 vss vss sg13_lv_nmos w=0.95u l=0.13u as=0.323p ad=0.323p ps=2.58u pd=2.58u
XSf3 sf q3 uf3 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XKf3 uf3 qn3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XUf3 vss uf3 vss vss sg13_lv_nmos w=1.86u l=0.13u as=0.6324p ad=0.6324p ps=4.4u pd=4.4u
XSf4 sf q4 uf4 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ width scaled with its units
XKf4 uf4 qn4 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XUf4 vss uf4 vss vss sg13_lv_nmos w=4.08u l=0.13u as=1.387p ad=1.387p ps=8.84u pd=8.84u
XSf5 sf q5 uf5 vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XKf5 uf5 qn5 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XUf5 vss uf5 vss vss sg13_lv_nmos w=8.5u l=0.13u as=2.89p ad=2.89p ps=17.68u pd=17.68u
XSf6 sf q6 uf6 vss sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
XKf6 uf6 qn6 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XUf6 vss uf6 vss vss sg13_lv_nmos w=16.75u l=0.13u as=5.695p ad=5.695p ps=34.18u pd=34.18u
XNsf sfb sf vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ sense inverter, low threshold for the starving device's headroom
XPs2f sfb sf vdd vdd sg13_lv_pmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u

* CODE LATCHES
* Each bit is a pass gate into an inverter pair, open while the fall cell is disarmed. The fall
* node is then held at vss by its reset switch, so a unit that joins or leaves carries no
* charge to it. The gate shuts as the cell arms, and the code is held while the cell ramps: no
* unit joins a node on its way to the sense threshold, where it would pull the node back and
* add an edge. The held node floats only while the fall cell ramps, a few ns at the longest
* code, and the cell disarms at every crossing, so the gate is open at DC and the operating
* point loads the code. An operating-point search can pass through armed states in which the
* held node floats, and in two mismatch samples it then failed (Design failures, Duty
* corrector). Seven kit flip-flops, their XOR compare and clock gate came to 346 devices, two
* thirds of the cell, and every deck that holds the dca simulated them.
* le follows armfb through two inverters, so the latches' seven gates load the arming latch
* by one inverter's input.
XNl1 leb armfb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, one inverter's load on the arming latch
XPl1 leb armfb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ twice the nmos, for even edges
XNl2 le leb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives seven pass nmos and the wire across the bits
XPl2 le leb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice the nmos, for even edges
XGN0 d0 le t0 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum: it charges one inverter's input in well under a period, and its gates are the latches' clock load
XGP0 d0 leb t0 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ passes the high level that the nmos would leave a threshold short
XIN0q qn0 d0 vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u $ the kit flop's output size: qn holds the keeper's gate
XIP0q qn0 d0 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u $ the kit flop's output pmos
XON0 q0 qn0 vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u $ the flop's output size; at minimum size the 63/64 carry read -0.31 steps at ff_cold against 0.33 at this size
XOP0 q0 qn0 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u $ the kit flop's output pmos
* Bits 1 to 6 repeat bit 0 device for device; only their unit switches and capacitors differ.
XGN1 d1 le t1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XGP1 d1 leb t1 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN1q qn1 d1 vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XIP1q qn1 d1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XON1 q1 qn1 vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XOP1 q1 qn1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XGN2 d2 le t2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XGP2 d2 leb t2 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN2q qn2 d2 vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XIP2q qn2 d2 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XON2 q2 qn2 vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XOP2 q2 qn2 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XGN3 d3 le t3 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XGP3 d3 leb t3 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN3q qn3 d3 vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XIP3q qn3 d3 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XON3 q3 qn3 vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XOP3 q3 qn3 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XGN4 d4 le t4 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XGP4 d4 leb t4 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN4q qn4 d4 vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XIP4q qn4 d4 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XON4 q4 qn4 vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XOP4 q4 qn4 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XGN5 d5 le t5 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XGP5 d5 leb t5 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN5q qn5 d5 vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XIP5q qn5 d5 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XON5 q5 qn5 vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XOP5 q5 qn5 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XGN6 d6 le t6 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XGP6 d6 leb t6 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN6q qn6 d6 vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XIP6q qn6 d6 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XON6 q6 qn6 vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XOP6 q6 qn6 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u

* OUTPUT LATCH
* set as the rise cell crosses, reset as the fall cell crosses
XNao outl srb mo vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNbo mo outb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPao outl srb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPbo outl outb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNaob outb sfb mob vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNbob mob outl vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPaob outb sfb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPbob outb outl vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* The latch is also reset while the input is low and the fall cell is disarmed, which in
* operation only follows the fall cell's own crossing. It gives the latch one DC state with the
* input low, so the operating point needs no nodeset. c5 rises two gates after the fall cell
* arms.
XPcob outb rb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ overcomes the set side at DC
XNr1 rb c5 mr vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNr2 mr armfb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPr1 rb c5 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPr2 rb armfb vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNo1 outd outl vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPo1 outd outl vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNo out outd vss vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u $ drives the gating cell
XPo out outd vdd vdd sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u

* WIRE LOADS
XW1 vcnf vss cparasitic c=2f
XW2 pbf vss cparasitic c=2f
XW79 pbr vss cparasitic c=2f
XW80 sbf vss cparasitic c=0.5f
XW81 sbr vss cparasitic c=0.5f
XW3 gr vss cparasitic c=1f
XW4 gf vss cparasitic c=1f
XW5 pd1f vss cparasitic c=0.3f
XW6 pd2f vss cparasitic c=0.3f
XW7 pd3f vss cparasitic c=0.3f
XW82 pd1r vss cparasitic c=0.3f
XW83 pd2r vss cparasitic c=0.3f
XW84 pd3r vss cparasitic c=0.3f
XW8 nb0 vss cparasitic c=0.5f
XW9 nb1 vss cparasitic c=0.5f
XW10 nb2 vss cparasitic c=0.5f
XW11 c1 vss cparasitic c=0.3f
XW12 c2 vss cparasitic c=0.3f
XW13 c3 vss cparasitic c=0.3f
XW14 c4 vss cparasitic c=0.3f
XW15 c5 vss cparasitic c=0.3f
XW16 msr vss cparasitic c=0.2f
XW17 msf vss cparasitic c=0.2f
XW18 setr vss cparasitic c=0.5f
XW19 setf vss cparasitic c=0.5f
XW20 armr vss cparasitic c=0.5f
XW21 armrb vss cparasitic c=1f
XW22 armf vss cparasitic c=0.5f
XW23 armfb vss cparasitic c=1f
XW24 mar vss cparasitic c=0.2f
XW25 marb vss cparasitic c=0.2f
XW26 maf vss cparasitic c=0.2f
XW27 mafb vss cparasitic c=0.2f
XW28 pr vss cparasitic c=1f
XW29 pf vss cparasitic c=1f
XW30 sr vss cparasitic c=1f
XW31 sf vss cparasitic c=1f
XW32 srb vss cparasitic c=0.5f
XW33 sfb vss cparasitic c=0.5f
XW34 outl vss cparasitic c=0.5f
XW35 outb vss cparasitic c=1f
XW36 mo vss cparasitic c=0.2f
XW37 mob vss cparasitic c=0.2f
XW86 rb vss cparasitic c=0.5f
XW87 mr vss cparasitic c=0.2f
XW38 outd vss cparasitic c=0.5f
XW40 ur0 vss cparasitic c=0.2f
XW41 ur1 vss cparasitic c=0.2f
XW42 ur2 vss cparasitic c=0.2f
XW43 ur3 vss cparasitic c=0.2f
XW44 ur4 vss cparasitic c=0.2f
XW45 ur5 vss cparasitic c=0.2f
XW46 ur6 vss cparasitic c=0.2f
XW47 uf0 vss cparasitic c=0.2f
XW48 uf1 vss cparasitic c=0.2f
XW49 uf2 vss cparasitic c=0.2f
XW50 uf3 vss cparasitic c=0.2f
XW51 uf4 vss cparasitic c=0.2f
XW52 uf5 vss cparasitic c=0.2f
XW53 uf6 vss cparasitic c=0.2f
XW54 q0 vss cparasitic c=0.5f
XW55 q1 vss cparasitic c=0.5f
XW56 q2 vss cparasitic c=0.5f
XW57 q3 vss cparasitic c=0.5f
XW58 q4 vss cparasitic c=0.5f
XW59 q5 vss cparasitic c=0.5f
XW60 q6 vss cparasitic c=0.5f
XW61 qn0 vss cparasitic c=0.5f
XW62 qn1 vss cparasitic c=0.5f
XW63 qn2 vss cparasitic c=0.5f
XW64 qn3 vss cparasitic c=0.5f
XW65 qn4 vss cparasitic c=0.5f
XW66 qn5 vss cparasitic c=0.5f
XW67 qn6 vss cparasitic c=0.5f
XWd0 d0 vss cparasitic c=0.3f $ a short local wire from the pass gate to its inverter, as on the other bits
XWd1 d1 vss cparasitic c=0.3f
XWd2 d2 vss cparasitic c=0.3f
XWd3 d3 vss cparasitic c=0.3f
XWd4 d4 vss cparasitic c=0.3f
XWd5 d5 vss cparasitic c=0.3f
XWd6 d6 vss cparasitic c=0.3f
XWle le vss cparasitic c=2f $ runs across the seven bits
XWleb leb vss cparasitic c=2f $ runs across the seven bits
.ends
