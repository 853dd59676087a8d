# Characterisation

Every cell's Liberty comes from blstash's own ngspice runs on the netlist that
`signoff extract` writes for it (Magic, C only; for bl_hdrsw_x2 and bl_rlat_r2_x1 with wire resistance), which is the netlist signoff's arcs
check simulates again. The kit's device models are loaded the way signoff loads them
(the corner's sections of cornerMOSlv, cornerMOShv, cornerRES, cornerCAP, cornerHBT and
cornerDIO). The corners are those of the locked specification:

| corner | process | supply | temperature | res, cap | Liberty |
|---|---|---|---|---|---|
| tt | tt | 1.2 V | 25 C | typ | lib/blstash_tt.lib (build/lib/tt/) |
| ss | ss | 1.08 V | 125 C | wcs | lib/blstash_ss.lib (build/lib/ss/) |

`make lib` extracts every cell and runs `blstash char --all`, which writes both libraries
and the Verilog models, whose specify delays are the tt tables' entry at 96.6 ps and
23.4 fF. `make views` copies them to lib/ and verilog/, and signoff's rebuilt check
compares the committed files with a fresh build.

## Method

The tables use the kit's drive-1 indices (TIMING_DELAY_7x7ds1 of its typ Liberty): seven
input slews from 18.6 ps to 2.51 ns and seven loads from 1 fF to 0.3 pF. Delays are
taken at 50% of the swing and slews between 20% and 80%, as the Liberty header states.
The input is a straight ramp, rail to rail, lasting the table slew divided by 0.6.

The side states come from the cell's function. For every input and every level of the
other inputs, the output either follows the input (an arc, measured on the full table)
or stays (a quiet toggle, measured on the slew axis at the lightest load). Where several
side states give the same arc, each table holds the slowest state's entry. One ngspice
process runs a whole table: the models are loaded once and each point is an
`alterparam`, `reset` and `tran` with the input rising and then falling. The runs share a
pool of as many workers as the process has cores, each in its own folder with one
thread.

| figure | how it is measured |
|---|---|
| delay, slew | from the sampled waveforms, per edge |
| internal energy | energy from the supplies over the edge, less their standing power; the load's C V² is taken off the output's rising edge, as the kit's tables do |
| input pin energy | the same for a quiet toggle, with a `when` that names the quiet state |
| pin capacitance | input charge over the swing at the lightest load and fastest slew, every side state; the mean, and the range per edge |
| leakage | power from every source at the DC operating point of each input state; the cell's figure is their mean |

Each edge must bring the output within 1% of its rail before the next one. A table that
does not is run again with twice the settling time, at most twice, and then the
characterisation fails. A failed ngspice run, a missing netlist, a missing or garbled
output line and a crossing that is not found all stop the run with an error.

## Check against the kit

`make compare` characterises the kit's sg13g2_and2_1 with the same engine and settings,
from the netlist `signoff extract` writes for it, and compares every entry of its delay
and slew tables with the kit's Liberty. The engine must land within a median error of
10% on delays and on slews. Run: `make compare` at commit "Characteriser, Liberty and
Verilog specify for bl_iso_and_x1, checked on sg13g2_and2_1", 2026-12-20.

| table | tt median (range) | ss median (range) |
|---|---|---|
| A to X cell_rise | -1.9% (-9.9 to +1.1%) | -2.3% (-10.6 to 0.0%) |
| A to X cell_fall | -3.1% (-9.8 to -1.7%) | -2.7% (-9.8 to -0.7%) |
| A to X rise_transition | -0.9% (-10.4 to -0.6%) | -0.7% (-10.7 to -0.4%) |
| A to X fall_transition | -1.7% (-8.6 to -1.3%) | -1.0% (-8.0 to -0.9%) |
| B to X cell_rise | -2.2% (-8.9 to +0.7%) | -2.2% (-9.3 to -0.4%) |
| B to X cell_fall | -3.6% (-9.5 to -2.0%) | -3.2% (-10.2 to -1.4%) |
| B to X rise_transition | -0.8% (-9.0 to -0.6%) | -0.6% (-8.6 to -0.4%) |
| B to X fall_transition | -1.7% (-10.1 to -1.3%) | -1.0% (-9.5 to -0.6%) |
| median \|error\|, delays | 2.9% | 2.7% |
| median \|error\|, slews | 1.5% | 0.9% |

The engine is faster than the kit's tables almost everywhere. The largest differences
(about -10%) are at the fastest input slew, where the kit's own input waveform is not a
straight ramp. The same engine gives sg13g2_and2_1 an input capacitance of 2.35 fF on A
at tt (2.54 fF in the kit's Liberty) and a mean leakage of 126 pW (138 pW).

signoff's arcs check simulates bl_iso_and_x1 again at one grid point of every table and
at the sharp bends, by the library's thresholds and a straight ramp, and passes within 5%
or 2 ps. It also compares pin capacitance, three leakage states and each pin's rise plus
fall energy within a factor of 1.35.

## Header switches

bl_hdrsw_x2 has one arc, SLEEP to SLEEP_ACK, characterised like any buffer with VDDV held
at VDD, as signoff's logic and arcs checks hold it. Its Liberty marks it a coarse-grain
switch cell (`switch_cell_type`), SLEEP its switch pin, VDDR its primary power and VDDV an
internal power pin with `switch_function : "!SLEEP"` and `pg_function : "VDDR"`. OpenSTA
and Yosys read it in signoff's liberty check. Because VDDV is held at VDD, the leakage
states leave out the switch's own off current into a collapsed VDDV; the bench
hdrsw_x2 measures that current against its locked row. The switch's one table takes
about 50 s a corner on one core, against 11 to 16 s for the iso cell's longest table
(doc/ci-budget.md).

## Latches

bl_rlat_r2_x1 is characterised on the netlist `signoff extract` writes with wire
resistance (parasitics = "rc" in signoff/blstash.toml), the one its upset benches strike.
A time point of that netlist costs about 4 ms, so its delay and energy tables take every
second index of the kit's 7x7 (slews 18.6, 174, 641 and 2507 ps, loads 1, 39, 108 and
300 fF), written into each table as its own index_1 and index_2. Its Verilog specify
delays are the entry at 174 ps and 39 fF. The Liberty states the latch group (enable
GATE, data_in D) and Q's function IQ, as the kit's sg13g2_dlhq_1 does.

| figure | how it is measured |
|---|---|
| D to Q | GATE held high, D rising then falling, as for a buffer (combinational, positive unate) |
| GATE to Q | !V stored with GATE high, GATE low, D moved to V, then GATE rising (rising_edge, non unate); one table for each V |
| passive energy | D toggled with GATE low and each value stored; GATE toggled with D equal to the stored value |
| setup and hold | D's edge against GATE falling (below) |
| least GATE pulse | a GATE pulse, 50% to 50%, writing V over !V; the least that writes, the greater of the two values |
| leakage | DC operating points of the six states of D, GATE and Q, the stored state set by `.nodeset` on the balloon's nodes |

Setup and hold come from one kind of run: !V stored with GATE high, D goes to V a lead
before GATE falls (50% points, a negative lead is after). A run writes when Q and every
balloon node end in the new state 3 ns after the last edge, and keeps when they all end
in the old state and Q never moved half its swing on the way. The least lead that writes
is the setup; minus the greatest lead that keeps is the hold. One search finds both, each
to 1/256 of its bracket, by halving whichever bracket is wider: a run that writes bounds
both from above, one that keeps bounds both from below, and one that does neither lies
between them. A run whose bracket ends do not write or keep stops the characterisation.
The tables hold D's two edges at the two ends of the kit's CONSTRAINT_4x4 slews (18.6 ps
and 2.51 ns) for D and for GATE.

Two things the first runs missed shaped this. The balloon can take back a write that Q
has already shown: at ss, with D rising 197 ps before GATE fell, Q rose to 1.08 V and fell
back to 0 as the C-elements that D had not reached pulled the TG-written nodes back, so a
run judged on Q 1 ns after the edge passed where signoff's arcs check, judging later,
failed. And a write goes on drawing current from VDDR for about 2 ns after Q has moved:
with 1 ns windows the GATE to Q energy was 33.5 fJ at tt against 46.8 fJ in signoff's
runs, so the tables whose input writes the balloon give each edge 2 ns to settle, the
others 1 ns, and the state is set up by edges 1 ns apart.

Runs: `make lib` (tt and ss, with the other cells), then `signoff run
signoff/blstash.toml --only liberty,arcs,logic`, 2026-12-21: every item of the latch
passes at tt and ss, among them setup, hold and pulse width (the cell works at the
table's figure and is disturbed 30% short of it), three leakage states, pin capacitance
and each pin's energy. On 4 cores the latch's 20 runs a corner took 431 s of ngspice at
tt and 432 s at ss.

`make compare-latch` characterises sg13g2_dlhq_1 with the same engine, on the netlist
`signoff extract` writes for it, and compares with the kit's Liberty; the datasheet puts
the two latches side by side. Its delay and slew tables land within a median error of
2% of the kit's at tt and ss (1.9% and 1.8% on delays, 0.5% and 0.4% on slews), and its
setups and holds at the fastest slews within 13 ps of the kit's at tt and 27 ps at ss.
With D fast and GATE slow the kit's setups are 120 to 170 ps larger than ours, which
suggests that its characteriser judges by a delay push-out where ours judges by the
stored state. Run: `make compare-latch`, 2026-12-21.

Second simulations (`tests/test_char_latch.py`, on the latch's schematic at tt): the
setup and the hold of D rising at the fastest slews against a plain sweep of the D edge
in 20 ps steps, judged the same way 2.5 ns after GATE falls, and the GATE to Q delay of
one table point against a hand-written deck with `.meas`, within 3%.

## Not characterised yet

The SAVE and RESTORE constraints come with the retention flop, which is not built.
Liberty's ff group holds one state, so it cannot carry the balloon, and signoff's logic
check will run that cell with SAVE and RESTORE held low.
