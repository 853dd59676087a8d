hdrsw_x2: bl_hdrsw_x2 on-resistance, off current, acknowledge order and wake into 10 pf
* xon: on, 50 mv across the switch; xoff: off, vddv held at 0
xon 0 ackon vddr_on von 0 bl_hdrsw_x2
vvddr_on vddr_on 0 {vdd}
vvddv_on von 0 {vdd - 0.05}

xoff vddr_off ackoff vddr_off voff 0 bl_hdrsw_x2
vvddr_off vddr_off 0 {vdd}
vvddv_off voff 0 0

* xdut: sleep falls at 1 ns and rises at 21 ns; vddv carries the switched domain, 10 pf
* with a 100 kohm leak, and sleep_ack the next switch's sleep pin (2.8 ff at tt)
xdut sleep ack vddr vddv 0 bl_hdrsw_x2
vvddr vddr 0 {vdd}
vsleep sleep 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 21n 0 21.1n {vdd})
cload vddv 0 10p
rload vddv 0 100k
cack ack 0 3f

.control
op
let ron_ohm = 0.05 / i(vvddv_on)
let ioff_na = i(vvddv_off) * 1e9
print ron_ohm ioff_na

tran 2p 30n
let half = v(vddr)[0] / 2
let awake = v(vddr)[0] * 0.95
meas tran gate_fall trig v(xdut.gate) val=$&half fall=1 targ v(ack) val=$&half fall=1 > /dev/null
meas tran gate_rise trig v(xdut.gate) val=$&half rise=1 targ v(ack) val=$&half rise=1 > /dev/null
meas tran wake trig v(sleep) val=$&half fall=1 targ v(vddv) val=$&awake rise=1 > /dev/null
meas tran sleep_ack_fall trig v(sleep) val=$&half fall=1 targ v(ack) val=$&half fall=1 > /dev/null
meas tran sleep_ack_rise trig v(sleep) val=$&half rise=1 targ v(ack) val=$&half rise=1 > /dev/null
let ack_after_gate_ps = min(gate_fall, gate_rise) * 1e12
let wake_ns = wake * 1e9
let sleep_ack_fall_ps = sleep_ack_fall * 1e12
let sleep_ack_rise_ps = sleep_ack_rise * 1e12
let wake_peak_ma = vecmax(-i(vvddr)) * 1e3
print ack_after_gate_ps wake_ns sleep_ack_fall_ps sleep_ack_rise_ps wake_peak_ma
.endc
.end
