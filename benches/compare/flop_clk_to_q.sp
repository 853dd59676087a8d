flop_clk_to_q: a flop's CLK to Q for a rising and a falling Q, 96.6 ps CLK slew into 23.4 fF
* dut.sp holds the subcircuit dut (D CLK Q VDD VSS) around the flop under test
.include dut.sp
xdut d clk q vdd 0 dut
cload q 0 {load}

* design choice: the second entries of the kit's typ Liberty index (TIMING_DELAY_7x7ds1), the
* point of the library's Verilog specify delays. The kit measures slew from 20% to 80% of the
* swing, so the CLK ramp lasts slew / 0.6 from rail to rail.
.param slew=96.6p load=23.4f

vvdd vdd 0 {vdd}

* CLK rises at 1, 5 and 9 ns and is high for 1 ns. D moves while CLK is low, 2 ns ahead of
* the second (Q rises) and third (Q falls) edges, so a cell that passes D while CLK is low
* shows it at the level checks.
vclk clk 0 pulse(0 {vdd} 1n {slew / 0.6} {slew / 0.6} 1n 4n)
vd d 0 pwl(0 0 3n 0 3.1n {vdd} 7n {vdd} 7.1n 0)
.tran 10p 12n

.control
run
let half = v(vdd)[0] / 2
let low = v(vdd)[0] * 0.1
let high = v(vdd)[0] * 0.9

* Q's levels just before the second and third edges and at the end. Each sense counts
* only once its levels are right, so a Q that does not follow D prints no figure.
meas tran q_before_rise find v(q) at=4.9n > /dev/null
meas tran q_before_fall find v(q) at=8.9n > /dev/null
meas tran q_end find v(q) at=12n > /dev/null
meas tran rise_s trig v(clk) val=$&half rise=2 targ v(q) val=$&half rise=1 td=4n > /dev/null
meas tran fall_s trig v(clk) val=$&half rise=3 targ v(q) val=$&half fall=1 td=8n > /dev/null

let followed = (q_before_rise lt low) + (q_before_fall gt high) + (q_end lt low)
if followed eq 3
  let clk_to_q_rise_ps = rise_s * 1e12
  let clk_to_q_fall_ps = fall_s * 1e12
  print clk_to_q_rise_ps clk_to_q_fall_ps
else
  echo "flop_clk_to_q: q did not follow d"
end
.endc
.end
