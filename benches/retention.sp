retention: bl_rdff_r4_x1 saves, sleeps behind bl_hdrsw_x2, wakes and restores, both values
* Two copies of the sequence run side by side, one for each retained value V: xff0 keeps 0
* and xff1 keeps 1. Each has its own header switch, VDDV net, gated-domain load and isolation
* cell on Q; CLK, SAVE, RESTORE, ISO and SLEEP are shared. Every phase ends at a stated time:
*   0 to 5 ns      D = V, CLK pulse at 1 ns, SAVE at 2.5 ns: the balloon holds V (read at 5 ns)
*   5 to 15 ns     D = !V, CLK pulse at 6 ns, SAVE at 10.5 ns: the balloon must take !V (read
*                  at 15 ns); the search of the least RESTORE pulse puts its pulse at 7.5 ns
*   15 to 22 ns    D = V, CLK pulse at 16 ns, SAVE at 17.5 ns: the balloon takes V (read at
*                  22 ns)
*   22 to 27 ns    D = !V, CLK pulse at 23 ns: Q = !V, so that only a restore brings V back
*                  (read at 26 ns)
*   27 ns          ISO rises; SLEEP rises at 28 ns and falls at the wake, 50 ns later
*   78 to 98 ns    the wake; VDDV is read at 98 ns
*   99 ns          CLK pulse with D = !V: the slave woke at random, and Q = !V again (read at
*                  101.5 ns)
*   102 ns         RESTORE pulse; ISO falls at 105 ns; Q, Y and the balloon read at 108 ns
* SAVE and RESTORE pulses are 1 ns, the stated pulses, and every edge 50 ps. The first operating
* point takes SLEEP's and ISO's dc values, so the run starts asleep and VDDV comes up through
* the switch in its first nanosecond. An operating point gives the sleep's steady state, and
* two searches find the least pulses.
xff0 d0 clk save restore q0 vddr0 vddv0 0 bl_rdff_r4_x1
xff1 d1 clk save restore q1 vddr1 vddv1 0 bl_rdff_r4_x1
xsw0 sleep ack0 vddr vddv0 0 bl_hdrsw_x2
xsw1 sleep ack1 vddr vddv1 0 bl_hdrsw_x2
xiso0 q0 iso y0 vddr vddv0 0 bl_iso_and_x1
xiso1 q1 iso y1 vddr vddv1 0 bl_iso_and_x1

* the flops' own VDDR pins through ammeters, apart from the switches' and the iso cells'
vvddr vddr 0 {vdd}
vvddr0 vddr vddr0 0
vvddr1 vddr vddr1 0

* the gated domain: the rest of the VDDV net's leakage and capacitance, sized so that VDDV
* falls below 0.1 V within the sleep (a time constant of 10 ns; 8 mV after 50 ns)
.param rdomain = 100k cdomain = 100f
rdomain0 vddv0 0 {rdomain}
cdomain0 vddv0 0 {cdomain}
rdomain1 vddv1 0 {rdomain}
cdomain1 vddv1 0 {cdomain}

* the pulses' widths, the sleep and the restore's start; the runs after the sequence change
* them. Every time after the sleep counts from the wake.
.param tsleep = 50n
.param wake = {28n + tsleep}
.param tsave = 1n trestore = 1n restore_at = {wake + 24n}
.param edge = 50p
* a pulse is its width at half swing; one shorter than two edges gets steeper edges, so that
* the searches may try any width above 0. The first SAVE, which sets the balloon up, is always
* the stated pulse.
.param esave = {min(edge, tsave / 2)} erestore = {min(edge, trestore / 2)}
vclk clk 0 pwl(0 0 1n 0 {1n + edge} {vdd} 2n {vdd} {2n + edge} 0
+ 6n 0 {6n + edge} {vdd} 7n {vdd} {7n + edge} 0
+ 16n 0 {16n + edge} {vdd} 17n {vdd} {17n + edge} 0
+ 23n 0 {23n + edge} {vdd} 24n {vdd} {24n + edge} 0
+ {wake + 21n} 0 {wake + 21n + edge} {vdd} {wake + 22n} {vdd} {wake + 22n + edge} 0)
vsave save 0 pwl(0 0 2.5n 0 {2.5n + edge} {vdd} 3.5n {vdd} {3.5n + edge} 0
+ 10.5n 0 {10.5n + esave} {vdd} {10.5n + tsave} {vdd} {10.5n + tsave + esave} 0
+ 17.5n 0 {17.5n + esave} {vdd} {17.5n + tsave} {vdd} {17.5n + tsave + esave} 0)
vrestore restore 0 pwl(0 0 {restore_at} 0 {restore_at + erestore} {vdd} {restore_at + trestore} {vdd}
+ {restore_at + trestore + erestore} 0)
viso iso 0 dc {vdd} pwl(0 0 27n 0 {27n + edge} {vdd} {wake + 27n} {vdd} {wake + 27n + edge} 0)
* the dc values hold the switches off and ISO on in the sleep's steady state below
vsleep sleep 0 dc {vdd} pwl(0 0 28n 0 {28n + edge} {vdd} {wake} {vdd} {wake + edge} 0)
* D: V, !V from 5 ns, V from 15 ns, !V from 22 ns
vd0 d0 0 pwl(0 0 5n 0 {5n + edge} {vdd} 15n {vdd} {15n + edge} 0 22n 0 {22n + edge} {vdd})
vd1 d1 0 pwl(0 {vdd} 5n {vdd} {5n + edge} 0 15n 0 {15n + edge} {vdd} 22n {vdd} {22n + edge} 0)

* The sleep's state for its operating points: each balloon and BQ at V, the switches' own nets
* off, and VDDV at 0. Without them an operating point can fall back on gmin stepping, which
* may return either balloon state; the sequence sets its balloons up with its first SAVE,
* and every figure reads the balloons where it is taken.
.nodeset v(xff0.bq)=0 v(xff1.bq)={vdd}
.nodeset v(xsw0.gate)={vdd} v(xsw1.gate)={vdd} v(xsw0.sleepb)=0 v(xsw1.sleepb)=0
.nodeset v(vddv0)=0 v(vddv1)=0

.nodeset v(xff0.n1)=0 v(xff0.n2)={vdd} v(xff0.n3)=0 v(xff0.n4)={vdd} v(xff0.n5)=0 v(xff0.n6)={vdd}
+ v(xff0.n7)=0 v(xff0.n8)={vdd} v(xff0.n9)=0 v(xff0.n10)={vdd} v(xff0.n11)=0 v(xff0.n12)={vdd}
+ v(xff0.n13)=0 v(xff0.n14)={vdd} v(xff0.n15)=0 v(xff0.n16)={vdd} v(xff0.n17)=0 v(xff0.n18)={vdd}
+ v(xff0.n19)=0 v(xff0.n20)={vdd} v(xff0.n21)=0 v(xff0.n22)={vdd} v(xff0.n23)=0 v(xff0.n24)={vdd}
.nodeset v(xff1.n1)={vdd} v(xff1.n2)=0 v(xff1.n3)={vdd} v(xff1.n4)=0 v(xff1.n5)={vdd} v(xff1.n6)=0
+ v(xff1.n7)={vdd} v(xff1.n8)=0 v(xff1.n9)={vdd} v(xff1.n10)=0 v(xff1.n11)={vdd} v(xff1.n12)=0
+ v(xff1.n13)={vdd} v(xff1.n14)=0 v(xff1.n15)={vdd} v(xff1.n16)=0 v(xff1.n17)={vdd} v(xff1.n18)=0
+ v(xff1.n19)={vdd} v(xff1.n20)=0 v(xff1.n21)={vdd} v(xff1.n22)=0 v(xff1.n23)={vdd} v(xff1.n24)=0

.control
* Shell variables carry values from one run to the next, because each run's vectors stay in
* its own plot. A read counts 1 when the net is within 10% of VDD of its level.
set odd = ( 1 3 5 7 9 11 13 15 17 19 21 23 )
set even = ( 2 4 6 8 10 12 14 16 18 20 22 24 )

* the sequence at the stated pulses
tran 100p 108n
let rail = v(vddr)[0]
let tol = 0.1 * rail
set rail = "$&rail"
set tol = "$&tol"
let kept_states = 0
let ff = 0
foreach p xff0.n xff1.n
  * the balloon holds V at 5 ns, !V at 15 ns, and V at 22 ns and 108 ns: the odd nodes at the
  * held value, the even ones at its inverse
  let reads = 0
  foreach at 5n 15n 22n 108n
    if $at eq 15e-9
      let value = 1 - ff
    else
      let value = ff
    end
    foreach k $odd
      meas tran x find v($p$k) at=$at > /dev/null
      let reads = reads + (abs(x - value * $rail) le $tol)
    end
    foreach k $even
      meas tran x find v($p$k) at=$at > /dev/null
      let reads = reads + (abs(x - (1 - value) * $rail) le $tol)
    end
  end
  * Q at !V before the sleep and after the clock that follows the wake, then Q and Y at V
  set q = q$&ff
  set y = y$&ff
  meas tran x find v($q) at=26n > /dev/null
  let reads = reads + (abs(x - (1 - ff) * $rail) le $tol)
  meas tran x find v($q) at=101.5n > /dev/null
  let reads = reads + (abs(x - (1 - ff) * $rail) le $tol)
  meas tran x find v($q) at=108n > /dev/null
  let reads = reads + (abs(x - ff * $rail) le $tol)
  meas tran x find v($y) at=108n > /dev/null
  let reads = reads + (abs(x - ff * $rail) le $tol)
  let kept = reads eq 4 * 24 + 4
  let kept_states = kept_states + kept
  if kept
    * Q moves from !V to V after RESTORE rises
    let half = $rail / 2
    if ff eq 0
      meas tran restore_to_q trig v(restore) val=$&half rise=1 targ v(q0) val=$&half fall=1 td=101.9n > /dev/null
      let restore_to_q_0 = restore_to_q
    else
      meas tran restore_to_q trig v(restore) val=$&half rise=1 targ v(q1) val=$&half rise=1 td=101.9n > /dev/null
      let restore_to_q_1 = restore_to_q
    end
  else
    echo "retention: a flop did not keep its value (reads $&reads of 100, V = $&ff)"
  end
  let ff = ff + 1
end
* VDDV at the end of the wake, both copies' lower, in percent of VDD
meas tran woken0 find v(vddv0) at=98n > /dev/null
meas tran woken1 find v(vddv1) at=98n > /dev/null
let vddv_woken_pct = min(woken0, woken1) / $rail * 100
print kept_states vddv_woken_pct
if kept_states eq 2
  let restore_to_q_ps = max(restore_to_q_0, restore_to_q_1) * 1e12
  print restore_to_q_ps
end
set kept_states = "$&kept_states"

* The sleep's steady state, an operating point with the switches off and ISO on (the dc
* values): the collapsed domain's nets settle over microseconds, far longer than the
* sequence's sleep. The flop's own VDDR current, the higher of the two values, and VDDV, the
* higher copy, printed only where both balloons and BQs hold their V in that point.
op
let reads = 0
let ff = 0
foreach p xff0.n xff1.n
  foreach k $odd
    let reads = reads + (abs(v($p$k) - ff * $rail) le $tol)
  end
  foreach k $even
    let reads = reads + (abs(v($p$k) - (1 - ff) * $rail) le $tol)
  end
  let ff = ff + 1
end
let reads = reads + (abs(v(xff0.bq)) le $tol) + (abs(v(xff1.bq) - $rail) le $tol)
if reads eq 50
  let sleep_vddr_na = max(i(vvddr0), i(vvddr1)) * 1e9
  let vddv_floor_mv = max(v(vddv0), v(vddv1)) * 1e3
  print sleep_vddr_na vddv_floor_mv
else
  echo "retention: the sleep's operating point holds $&reads of 50 balloon and BQ levels, so no figure of it"
end

* The least SAVE pulse: each of `steps` runs halves the bracket from 0 to the stated 1 ns,
* which the sequence has just passed. A pulse passes when both balloons hold !V at 15 ns, all
* 24 nodes. The figure is the bracket's top, within 1/256 of the stated pulse above the least.
* A run whose balloons did not hold V at 5 ns voids its search.
set steps = 8
set void = 0
if $kept_states eq 2
  set lo = 0
  set hi = 1e-9
  set n = 0
  while $n lt $steps
    let mid = ($lo + $hi) / 2
    set mid = "$&mid"
    alterparam tsave = $mid
    reset
    tran 100p 15n
    let reads = 0
    let start = 0
    let ff = 0
    foreach p xff0.n xff1.n
      foreach k $odd
        meas tran x find v($p$k) at=15n > /dev/null
        let reads = reads + (abs(x - (1 - ff) * $rail) le $tol)
        meas tran x find v($p$k) at=5n > /dev/null
        let start = start + (abs(x - ff * $rail) le $tol)
      end
      foreach k $even
        meas tran x find v($p$k) at=15n > /dev/null
        let reads = reads + (abs(x - ff * $rail) le $tol)
        meas tran x find v($p$k) at=5n > /dev/null
        let start = start + (abs(x - (1 - ff) * $rail) le $tol)
      end
      let ff = ff + 1
    end
    if start ne 48
      set void = 1
    end
    if reads eq 48
      set hi = "$mid"
    else
      set lo = "$mid"
    end
    let n = $n + 1
    set n = "$&n"
  end
  if $void eq 0
    let save_least_ps = $hi * 1e12
    print save_least_ps
  else
    echo "retention: a search run's balloons did not hold V at 5 ns, so no least SAVE pulse"
  end
  alterparam tsave = 1n

  * The least RESTORE pulse, the same way from 0 to the stated 1 ns: RESTORE at 7.5 ns, with
  * the flop powered, the balloon at V from the first SAVE and the slave at !V from the clock
  * at 6 ns; a pulse passes when both Qs are at V at 10 ns, before the next SAVE. A run whose
  * N9s were not at V at 5 ns or whose Qs were not at !V at 7.4 ns voids its search.
  set void = 0
  set lo = 0
  set hi = 1e-9
  set n = 0
  while $n lt $steps
    let mid = ($lo + $hi) / 2
    set mid = "$&mid"
    alterparam trestore = $mid
    alterparam restore_at = 7.5n
    reset
    tran 100p 10.2n
    meas tran s0 find v(xff0.n9) at=5n > /dev/null
    meas tran s1 find v(xff1.n9) at=5n > /dev/null
    meas tran b0 find v(q0) at=7.4n > /dev/null
    meas tran b1 find v(q1) at=7.4n > /dev/null
    if (abs(s0) gt $tol) or (abs(s1 - $rail) gt $tol) or (abs(b0 - $rail) gt $tol) or (abs(b1) gt $tol)
      set void = 1
    end
    meas tran x0 find v(q0) at=10n > /dev/null
    meas tran x1 find v(q1) at=10n > /dev/null
    if (abs(x0) le $tol) and (abs(x1 - $rail) le $tol)
      set hi = "$mid"
    else
      set lo = "$mid"
    end
    let n = $n + 1
    set n = "$&n"
  end
  if $void eq 0
    let restore_least_ps = $hi * 1e12
    print restore_least_ps
  else
    echo "retention: a search run's N9s or Qs did not start where they should, so no least RESTORE pulse"
  end
else
  echo "retention: no search of the least pulses, because the stated ones did not keep both values"
end
.endc
.end
