iso_and_delay: bl_iso_and_x1 delays into 10 ff, 100 ps input ramps
xdut a iso y vddr vddv 0 bl_iso_and_x1
cload y 0 10f

vvddr vddr 0 {vdd}
vvddv vddv 0 {vdd}

* a rises, falls and rises again with iso = 0; then iso rises and falls with a = 1
va a 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0 5n 0 5.1n {vdd})
viso iso 0 pwl(0 0 7n 0 7.1n {vdd} 9n {vdd} 9.1n 0)
.tran 1p 11n

.control
run
let half = v(vddr)[0] / 2
let low = v(vddr)[0] * 0.2
let high = v(vddr)[0] * 0.8

* the measures in seconds go to /dev/null so that only the ps figures are printed
meas tran a_y_rise trig v(a) val=$&half rise=1 targ v(y) val=$&half rise=1 > /dev/null
meas tran a_y_fall trig v(a) val=$&half fall=1 targ v(y) val=$&half fall=1 > /dev/null
meas tran iso_y_fall trig v(iso) val=$&half rise=1 targ v(y) val=$&half fall=2 > /dev/null
meas tran iso_y_rise trig v(iso) val=$&half fall=1 targ v(y) val=$&half rise=3 > /dev/null
meas tran y_slew_rise trig v(y) val=$&low rise=1 targ v(y) val=$&high rise=1 > /dev/null
meas tran y_slew_fall trig v(y) val=$&high fall=1 targ v(y) val=$&low fall=1 > /dev/null

let a_y_rise_ps = a_y_rise * 1e12
let a_y_fall_ps = a_y_fall * 1e12
let iso_y_rise_ps = iso_y_rise * 1e12
let iso_y_fall_ps = iso_y_fall * 1e12
let y_slew_rise_ps = y_slew_rise * 1e12
let y_slew_fall_ps = y_slew_fall * 1e12
print a_y_rise_ps a_y_fall_ps iso_y_rise_ps iso_y_fall_ps y_slew_rise_ps y_slew_fall_ps
.endc
.end
