rdff_r4_float: bl_rdff_r4_x1 with SAVE = 0 and VDDV at 0 holding 0 and 1, w swept across the rails
* xstate0 holds 0 and xstate1 holds 1, each on a vddr source of its own
xstate0 d clk save restore q0 vddr0 vddv 0 bl_rdff_r4_x1
xstate1 d clk save restore q1 vddr1 vddv 0 bl_rdff_r4_x1

vvddr0 vddr0 0 {vdd}
vvddr1 vddr1 0 {vdd}
vvddv vddv 0 0
vd d 0 0
vclk clk 0 0
vsave save 0 0
vrestore restore 0 0

* The odd nodes store d and the even ones its inverse. The nodesets act at the first point
* alone, and each later point starts from the one before, so a state lost on the way stays lost.
* A point that fails to converge from the one before is solved afresh by gmin stepping, which
* can return either flop in the other state, so both states are checked at every point.
* BQ is set too. With the balloon's nodes alone, the first point of state 1 fails to converge
* and gmin stepping lands it in state 0.
.nodeset v(xstate0.n1)=0 v(xstate0.n2)={vdd} v(xstate0.n3)=0 v(xstate0.n4)={vdd}
+ v(xstate0.n5)=0 v(xstate0.n6)={vdd} v(xstate0.n7)=0 v(xstate0.n8)={vdd}
+ v(xstate0.n9)=0 v(xstate0.n10)={vdd} v(xstate0.n11)=0 v(xstate0.n12)={vdd}
+ v(xstate0.n13)=0 v(xstate0.n14)={vdd} v(xstate0.n15)=0 v(xstate0.n16)={vdd}
+ v(xstate0.n17)=0 v(xstate0.n18)={vdd} v(xstate0.n19)=0 v(xstate0.n20)={vdd}
+ v(xstate0.n21)=0 v(xstate0.n22)={vdd} v(xstate0.n23)=0 v(xstate0.n24)={vdd}
+ v(xstate0.bq)=0
.nodeset v(xstate1.n1)={vdd} v(xstate1.n2)=0 v(xstate1.n3)={vdd} v(xstate1.n4)=0
+ v(xstate1.n5)={vdd} v(xstate1.n6)=0 v(xstate1.n7)={vdd} v(xstate1.n8)=0
+ v(xstate1.n9)={vdd} v(xstate1.n10)=0 v(xstate1.n11)={vdd} v(xstate1.n12)=0
+ v(xstate1.n13)={vdd} v(xstate1.n14)=0 v(xstate1.n15)={vdd} v(xstate1.n16)=0
+ v(xstate1.n17)={vdd} v(xstate1.n18)=0 v(xstate1.n19)={vdd} v(xstate1.n20)=0
+ v(xstate1.n21)={vdd} v(xstate1.n22)=0 v(xstate1.n23)={vdd} v(xstate1.n24)=0
+ v(xstate1.bq)={vdd}

* W is no port, so each flop's own W is forced through its flattened name. ngspice takes
* an unknown name of that form as a new top-level net without a word, so a misspelt one
* leaves W undriven.
* w is clipped at vdd so that the last point is vdd itself when vdd is no multiple of 0.05 v.
* The sweep is a dc one because the stacks inside the ces are still settling soon after a
* write, and a transient would read their currents in place of the few na that w adds.
vstep step 0 0
bw w 0 v = min(v(step), {vdd})
vw0 xstate0.w w 0
vw1 xstate1.w w 0
.dc vstep 0 {vdd + 0.05} 0.05

.control
run

* state check: bq and every balloon node within 10% of vdd of its stored level at every point.
* Checks that pass are counted, so that one which cannot run leaves its state not held.
let rail = vecmax(v(vddr0))
let tol = 0.1 * rail
let kept0 = vecmax(v(xstate0.bq)) le tol
let kept1 = vecmin(v(xstate1.bq)) ge rail - tol
foreach node n1 n3 n5 n7 n9 n11 n13 n15 n17 n19 n21 n23
  let kept0 = kept0 + (vecmax(v(xstate0.$node)) le tol)
  let kept1 = kept1 + (vecmin(v(xstate1.$node)) ge rail - tol)
end
foreach node n2 n4 n6 n8 n10 n12 n14 n16 n18 n20 n22 n24
  let kept0 = kept0 + (vecmin(v(xstate0.$node)) ge rail - tol)
  let kept1 = kept1 + (vecmax(v(xstate1.$node)) le tol)
end
let held_states = (kept0 eq 25) + (kept1 eq 25)

* excess: the largest current less the smaller of those at w = 0 and w = vdd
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
  echo "rdff_r4_float: a stored state was not held through the sweep"
end
print excess_na vddr_max_na excess_0_na excess_1_na vddr_max_0_na vddr_max_1_na held_states
.endc
.end
