tapbuf bench: 600 MHz from a kit inverter, 300 fF spine

.param per=1.6667n edge=70p

* SUPPLIES
Vdd vdd 0 {vdd}
Vtb vddtb 0 {vdd}

* STAGE-LIKE DRIVER
Vs s 0 pulse(0 {vdd} 0 {edge} {edge} {per/2-edge} {per})
Xdrv in s vdd 0 sg13g2_inv_1
Xwin in 0 cparasitic c=2f

* BUFFER AND SPINE
Xdut in out vddtb 0 tapbuf
Xspine out 0 cparasitic c=300f

.control
set num_threads=1
tran 5p 12n 0 5p
let v20 = 0.2*v(vdd)[0]
let v50 = 0.5*v(vdd)[0]
let v80 = 0.8*v(vdd)[0]

* edges 20 to 80 %
meas tran tr20 when v(out)=v20 rise=4
meas tran tr80 when v(out)=v80 rise=4
meas tran tf80 when v(out)=v80 fall=4
meas tran tf20 when v(out)=v20 fall=4

* delay, mean of both edges
meas tran tinr when v(in)=v50 rise=4
meas tran toutr when v(out)=v50 rise=1 from=$&tinr
meas tran tinf when v(in)=v50 fall=4
meas tran toutf when v(out)=v50 fall=1 from=$&tinf

* supply over four periods, spine included
meas tran itb avg i(vtb) from=3.3334n to=10n

let rise_ps = 1e12*(tr80-tr20)
let fall_ps = 1e12*(tf20-tf80)
let edge_max_ps = max(rise_ps, fall_ps)
let delay_ps = 0.5e12*((toutr-tinr)+(toutf-tinf))
let power_mw = -itb*v(vdd)[0]*1e3
print rise_ps fall_ps edge_max_ps delay_ps power_mw
.endc

.end
