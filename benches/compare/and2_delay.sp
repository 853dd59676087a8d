and2_delay: sg13g2_and2_1 delays into 10 ff, 100 ps input ramps
xref x a b vdd 0 sg13g2_and2_1
cload x 0 10f

vvdd vdd 0 {vdd}

* a rises, falls and rises again with b = 1; then b falls and rises with a = 1
va a 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0 5n 0 5.1n {vdd})
vb b 0 pwl(0 {vdd} 7n {vdd} 7.1n 0 9n 0 9.1n {vdd})
.tran 1p 11n

.control
run
let half = v(vdd)[0] / 2
let low = v(vdd)[0] * 0.2
let high = v(vdd)[0] * 0.8

* the measures in seconds go to /dev/null so that only the ps figures are printed
meas tran a_x_rise trig v(a) val=$&half rise=1 targ v(x) val=$&half rise=1 > /dev/null
meas tran a_x_fall trig v(a) val=$&half fall=1 targ v(x) val=$&half fall=1 > /dev/null
meas tran b_x_fall trig v(b) val=$&half fall=1 targ v(x) val=$&half fall=2 > /dev/null
meas tran b_x_rise trig v(b) val=$&half rise=1 targ v(x) val=$&half rise=3 > /dev/null
meas tran x_slew_rise trig v(x) val=$&low rise=1 targ v(x) val=$&high rise=1 > /dev/null
meas tran x_slew_fall trig v(x) val=$&high fall=1 targ v(x) val=$&low fall=1 > /dev/null

let a_x_rise_ps = a_x_rise * 1e12
let a_x_fall_ps = a_x_fall * 1e12
let b_x_rise_ps = b_x_rise * 1e12
let b_x_fall_ps = b_x_fall * 1e12
let x_slew_rise_ps = x_slew_rise * 1e12
let x_slew_fall_ps = x_slew_fall * 1e12
print a_x_rise_ps a_x_fall_ps b_x_rise_ps b_x_fall_ps x_slew_rise_ps x_slew_fall_ps
.endc
.end
