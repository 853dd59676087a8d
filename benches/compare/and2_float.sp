and2_float: sg13g2_and2_1 clamped by b = 0, a swept across the rails
xref x a b vdd 0 sg13g2_and2_1

vvdd vdd 0 {vdd}
vb b 0 0

* a is clipped at vdd so that the last point is vdd itself when vdd is no multiple of 0.05 v
vstep step 0 0
ba a 0 v = min(v(step), {vdd})
.dc vstep 0 {vdd + 0.05} 0.05

.control
run
let vdd_na = vecmax(-i(vvdd)) * 1e9
let x_max_mv = vecmax(v(x)) * 1e3
print vdd_na x_max_mv
.endc
.end
