Dewtap analog top: plain operating point on bands 0, 3 and 6 with vctrl held at 0.35, 0.6 and 0.8 V
.include ../spice/line.spice
.include ../spice/dewtap.spice
.include ../spice/vmon.spice

.param tref=1.6667n
.param tedge=60p
.param band=0
.param vhold=0.6
.param bit0={band - 2*floor(band/2)}
.param bit1={floor(band/2) - 2*floor(band/4)}
.param bit2={floor(band/4)}

* SUPPLIES
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* INPUT CLOCK: 150 mV peak to peak a side about 0.6 V, 50 ohm rppd sources, 60 ps edges
Vckp ckp_s 0 pulse({0.6-0.075} {0.6+0.075} 2n {tedge} {tedge} {tref/2-tedge} {tref})
Vckn ckn_s 0 pulse({0.6+0.075} {0.6-0.075} 2n {tedge} {tedge} {tref/2-tedge} {tref})
XRckp ckp_s ckp 0 rppd w=5u l=0.96u
XRckn ckn_s ckn 0 rppd w=5u l=0.96u
XWckp ckp 0 cparasitic c=50f
XWckn ckn 0 cparasitic c=50f

* CONTROLS FROM THE LOGIC, through standard-cell drivers
* Pump and preset are off, so only the hold source below sets the control node.
Ven en_s 0 {vdd}
Vgate gate_s 0 {vdd}
Vmode mode_s 0 {vdd}
Vpreset preset_s 0 0
Vpump pump_s 0 0
Vb0 b0_s 0 {bit0*vdd}
Vb1 b1_s 0 {bit1*vdd}
Vb2 b2_s 0 {bit2*vdd}
Vtrim0 trim0_s 0 0
Vtrim1 trim1_s 0 {vdd}
Xden en en_s vdrv 0 sg13g2_buf_2
Xdgate gate gate_s vdrv 0 sg13g2_buf_2
Xdmode mode mode_s vdrv 0 sg13g2_buf_2
Xdpreset preset preset_s vdrv 0 sg13g2_buf_2
Xdpump pump_en pump_s vdrv 0 sg13g2_buf_2
Xdb0 b0 b0_s vdrv 0 sg13g2_buf_2
Xdb1 b1 b1_s vdrv 0 sg13g2_buf_2
Xdb2 b2 b2_s vdrv 0 sg13g2_buf_2
* Mid trim code 64, the code the logic starts from: t6 high, t0 to t5 low.
Xdt0 t0 trim0_s vdrv 0 sg13g2_buf_2
Xdt1 t1 trim0_s vdrv 0 sg13g2_buf_2
Xdt2 t2 trim0_s vdrv 0 sg13g2_buf_2
Xdt3 t3 trim0_s vdrv 0 sg13g2_buf_2
Xdt4 t4 trim0_s vdrv 0 sg13g2_buf_2
Xdt5 t5 trim0_s vdrv 0 sg13g2_buf_2
Xdt6 t6 trim1_s vdrv 0 sg13g2_buf_2

* DEVICE UNDER TEST
Xdut ckp ckn en gate mode preset pump_en b0 b1 b2 t0 t1 t2 t3 t4 t5 t6 spine clk_ctl clk_lost
+ early late vhigh vlow duty_high harm_high vdd 0 dewtap

* CONTROL NODE HOLD
* The control node has no port, so the source reaches it by its flattened name through 100 kohm
* of rppd. It stands in for the level that the pump's charge leaves on Cctrl.
Vhold hold_s 0 {vhold}
XRhold hold_s xdut.vctrl 0 rppd w=0.5u l=190u

* LOADS: the spine, and the logic's inputs on the monitor outputs
XCspine spine 0 cparasitic c=300f
Xlclk lclk clk_ctl vdrv 0 sg13g2_inv_1
Xllost llost clk_lost vdrv 0 sg13g2_inv_1
Xlearly learly early vdrv 0 sg13g2_inv_1
Xllate llate late vdrv 0 sg13g2_inv_1
Xlhigh lhigh vhigh vdrv 0 sg13g2_inv_1
Xllow llow vlow vdrv 0 sg13g2_inv_1
Xlduty lduty duty_high vdrv 0 sg13g2_inv_1
Xlharm lharm harm_high vdrv 0 sg13g2_inv_1

.control
set num_threads=1

* NO TRANSIENT FALLBACK
* A zero optran step turns ngspice's transient operating point off, so an op either
* converges by Newton, gmin or source stepping or fails. A failed op still opens a plot, but
* its vectors have zero length, so got keeps the 0 set in the const plot.
* Which of the three found the op is not counted here. ngspice keeps no vector of it, and a
* first pass with gminsteps=0 and srcsteps=0 prints an error when Newton alone fails, which
* voids the run. The log's notes on gmin and source stepping tell it instead.
optran 1 1 1 0 1u 0

let bands = vector(3)
let bands[0] = 0
let bands[1] = 3
let bands[2] = 6
let holds = vector(3)
let holds[0] = 0.35
let holds[1] = 0.6
let holds[2] = 0.8
let ok = vector(9)*0
let right = vector(9)*0

let nb = 0
while nb < 3
  let nv = 0
  while nv < 3
    let k = 3*nb + nv
    let b = bands[nb]
    let hold = holds[nv]
    alterparam band = $&b
    alterparam vhold = $&hold
    reset
    setplot const
    let got = 0
    op
    let got = length(v(vdd))
    if got = 0
      echo "op band $&b vctrl $&hold V: no operating point"
    else
      let ok[k] = 1
      let half = 0.5*v(vdd)
      let vh = v(vhigh)
      let vl = v(vlow)
      let vc = v(xdut.vctrl)
      let top = v(xdut.xvmon.high_set)
      let right[k] = (vh lt half)*(vl lt half)*(abs(top - 0.813) lt 0.05)
      echo "op band $&b: vctrl $&vc V, vhigh $&vh V, vlow $&vl V, ladder top $&top V"
    end
    let nv = nv + 1
  end
  let nb = nb + 1
end

* VMON STATE
* A case is right when both flags are low, since 0.35 to 0.80 V lies inside every clear
* threshold, and the ladder's top is within 50 mV of its 0.813 V design level.
let op_converged = 9*mean(ok)
let vmon_state_right = 9*mean(right)
print op_converged vmon_state_right
.endc
.end
