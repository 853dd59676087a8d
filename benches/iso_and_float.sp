iso_and_float: bl_iso_and_x1 clamped by iso, a swept across the rails
xdut a iso y vddr vddv 0 bl_iso_and_x1

vvddr vddr 0 {vdd}
vvddv vddv 0 {vdd}
viso iso 0 {vdd}

* a is clipped at vdd so that the last point is vdd itself when vdd is no multiple of 0.05 v
vstep step 0 0
ba a 0 v = min(v(step), {vdd})
.dc vstep 0 {vdd + 0.05} 0.05

.control
run
let vddr_na = vecmax(-i(vvddr)) * 1e9
let y_max_mv = vecmax(v(y)) * 1e3
print vddr_na y_max_mv
.endc
.end
