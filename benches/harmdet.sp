harmdet bench: averaged latch duty in lock and at twice the period

.param p600=1.6667n
.param p300=3.3333n

Vdd vdd 0 {vdd}
Vss vss 0 0

* STIMULUS
* One detector a case, the tap a quarter period late (lock) or half a period late (D = 2T).
Vr6 r6src 0 pulse(0 {vdd} 1n 60p 60p {p600/2-60p} {p600})
Vl6 l6src 0 pulse(0 {vdd} {1n+p600/4} 60p 60p {p600/2-60p} {p600})
Vh6 h6src 0 pulse(0 {vdd} {1n+p600/2} 60p 60p {p600/2-60p} {p600})
Vr3 r3src 0 pulse(0 {vdd} 1n 60p 60p {p300/2-60p} {p300})
Vl3 l3src 0 pulse(0 {vdd} {1n+p300/4} 60p 60p {p300/2-60p} {p300})
Vh3 h3src 0 pulse(0 {vdd} {1n+p300/2} 60p 60p {p300/2-60p} {p300})
Xbr6 r6 r6src vdd vss sg13g2_buf_2
Xbl6 l6 l6src vdd vss sg13g2_buf_2
Xbh6 h6 h6src vdd vss sg13g2_buf_2
Xbr3 r3 r3src vdd vss sg13g2_buf_2
Xbl3 l3 l3src vdd vss sg13g2_buf_2
Xbh3 h3 h3src vdd vss sg13g2_buf_2

* DETECTORS
Xlock600 r6 l6 p6l n6l vdd vss harmdet
Xharm600 r6 h6 p6h n6h vdd vss harmdet
Xlock300 r3 l3 p3l n3l vdd vss harmdet
Xharm300 r3 h3 p3h n3h vdd vss harmdet

* COMPARATOR INPUT LOAD
* A StrongARM input pair device on each average stands in for sacmp.
Xg1 vss p6l vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xg2 vss n6l vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xg3 vss p6h vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xg4 vss n6h vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xg5 vss p3l vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xg6 vss n3l vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xg7 vss p3h vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xg8 vss n3h vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.control
set num_threads=1
option method=trap
tran 5p 160n 0 30p

* SETTLED AVERAGES
* Six time constants have passed by 140 ns. Each figure is the mean over the last six
* periods at 300 MHz, so the ripple averages out.
meas tran a6l avg v(p6l) from=140n to=160n
meas tran a6h avg v(p6h) from=140n to=160n
meas tran a3l avg v(p3l) from=140n to=160n
meas tran a3h avg v(p3h) from=140n to=160n
meas tran an avg v(n6l) from=140n to=160n
meas tran r6l pp v(p6l) from=140n to=160n
meas tran r3l pp v(p3l) from=140n to=160n

let avgp_lock600_mv = a6l*1000
let avgp_harm600_mv = a6h*1000
let avgp_lock300_mv = a3l*1000
let avgp_harm300_mv = a3h*1000
let avgn_mv = an*1000
let lock_margin_mv = (an - max(a6l, a3l))*1000
let harm_margin_mv = (min(a6h, a3h) - an)*1000
let duty_lock600_pct = 100*a6l/v(vdd)[0]
let duty_harm600_pct = 100*a6h/v(vdd)[0]
let ripple_mv = max(r6l, r3l)*1000
print avgp_lock600_mv avgp_harm600_mv avgp_lock300_mv avgp_harm300_mv avgn_mv lock_margin_mv harm_margin_mv duty_lock600_pct duty_harm600_pct ripple_mv
.endc
.end
