rlat_r2_float: bl_rlat_r2_x1 with GATE = 0 holding 0 and 1, d swept across the rails
* xstate0 holds 0 and xstate1 holds 1, each on a vddr source of its own
xstate0 d gate q0 vddr0 vddv 0 bl_rlat_r2_x1
xstate1 d gate q1 vddr1 vddv 0 bl_rlat_r2_x1

vvddr0 vddr0 0 {vdd}
vvddr1 vddr1 0 {vdd}
vvddv vddv 0 {vdd}
vgate gate 0 0

* the odd nodes store d and the even ones its inverse. The nodesets act at the first point
* alone, and each later point starts from the one before, so a state lost on the way stays lost.
* A point that fails to converge from the one before is solved afresh by gmin stepping, which
* can return either latch in the other state, so both states are checked at every point.
.nodeset v(xstate0.n1)=0 v(xstate0.n2)={vdd} v(xstate0.n3)=0 v(xstate0.n4)={vdd}
+ v(xstate0.n5)=0 v(xstate0.n6)={vdd} v(xstate0.n7)=0 v(xstate0.n8)={vdd}
.nodeset v(xstate1.n1)={vdd} v(xstate1.n2)=0 v(xstate1.n3)={vdd} v(xstate1.n4)=0
+ v(xstate1.n5)={vdd} v(xstate1.n6)=0 v(xstate1.n7)={vdd} v(xstate1.n8)=0

* d is clipped at vdd so that the last point is vdd itself when vdd is no multiple of 0.05 v.
* The sweep is a dc one because the stacks inside the ces are still settling soon after a
* write, and a transient would read their currents in place of the few na that d adds.
vstep step 0 0
bd d 0 v = min(v(step), {vdd})
.dc vstep 0 {vdd + 0.05} 0.05

.control
run

* state check: q and every balloon node within 10% of vdd of its stored level at every point.
* Checks that pass are counted, so that one which cannot run leaves its state not held.
let rail = vecmax(v(vddr0))
let tol = 0.1 * rail
let kept0 = vecmax(v(q0)) le tol
let kept1 = vecmin(v(q1)) ge rail - tol
foreach node n1 n3 n5 n7
  let kept0 = kept0 + (vecmax(v(xstate0.$node)) le tol)
  let kept1 = kept1 + (vecmin(v(xstate1.$node)) ge rail - tol)
end
foreach node n2 n4 n6 n8
  let kept0 = kept0 + (vecmin(v(xstate0.$node)) ge rail - tol)
  let kept1 = kept1 + (vecmax(v(xstate1.$node)) le tol)
end
let held_states = (kept0 eq 9) + (kept1 eq 9)

* excess: the largest current less the smaller of those at d = 0 and d = vdd
let current0 = -i(vvddr0)
let current1 = -i(vvddr1)
let last = length(current0) - 1
let vddr_max_0_na = vecmax(current0) * 1e9
let vddr_max_1_na = vecmax(current1) * 1e9
let excess_0_na = vddr_max_0_na - min(current0[0], current0[last]) * 1e9
let excess_1_na = vddr_max_1_na - min(current1[0], current1[last]) * 1e9
let vddr_max_na = max(vddr_max_0_na, vddr_max_1_na)

* A state not held adds 1 ma to excess_na, which fails the limit, because the currents after
* a flip are not those of the stored state.
let excess_na = max(excess_0_na, excess_1_na) + 1e6 * (2 - held_states)
if held_states lt 2
  echo "rlat_r2_float: a stored state was not held through the sweep"
end
print excess_na vddr_max_na excess_0_na excess_1_na vddr_max_0_na vddr_max_1_na held_states
.endc
.end
