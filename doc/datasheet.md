# blstash datasheet

Figures of the built cells against the kit's own, each naming the run that made it. All
simulated figures are on netlists extracted by `signoff extract` (Magic, C only) with the
kit's models, at tt (1.2 V, 25 C) and ss (1.08 V, 125 C, res and cap wcs). Liberty
figures come from the characteriser ("Characterisation").
bl_hdrsw_x2 is extracted with wire resistance as well, because its straps count in its
on-resistance.

## bl_iso_and_x1

Y = A & !ISO on the always-on supply VDDR. A comes from a domain that may be off while
ISO = 1, so it may float anywhere between the rails.

| pin | direction | function |
|---|---|---|
| A | input | data from the switched domain |
| ISO | input, always-on | 1 clamps Y to 0 |
| Y | output, always-on | A & !ISO |
| VDDR | supply | always-on 1.2 V; powers every device |
| VDDV | supply | switched rail that passes through (centre rail) |
| VSS | ground | both outer rails |

The circuit is an ISO inverter (ISOB), a NAND2 of A and ISOB and an output inverter. A
reaches only the NAND2, whose NMOS stack passes the ISOB NMOS, so with ISO = 1 no voltage
on A opens a path from VDDR to VSS. The NAND2 and the output inverter have the widths of
sg13g2_and2_1 (0.64/0.84 um and 0.74/1.12 um, L = 0.13 um); the ISO inverter is
0.64/0.84 um.

| figure | corner | bl_iso_and_x1 | first design (inverter on A, NOR2) | sg13g2_and2_1 |
|---|---|---|---|---|
| area (um2) | | 50.80 (6.72 x 7.56 um, 14 sites) | 47.17 (13 sites) | 9.07 (2.40 x 3.78 um) |
| devices | | 8 | 6 | 6 |
| wiring capacitance (fF) | | 5.21 | 4.36 | |
| worst VDDR current, A swept 0 to VDD, ISO = 1 (nA) | tt | 0.127 (at A = 0) | 10,575 (at A = 0.60 V) | 0.091, B = 0 |
| | ss | 0.858 (at A = 1.08 V) | 4,669 (at A = 0.55 V) | 0.530, B = 0 |
| largest Y in that sweep (mV) | tt | 0.00005 | 0.00005 | 0.00005 (X) |
| A to Y delay, rise / fall (ps) | tt | 102.9 / 90.3 | 132.3 / 94.5 | 104.5 / 91.9 (A to X) |
| | ss | 153.0 / 131.3 | 196.7 / 137.9 | 155.6 / 133.7 |
| ISO to Y delay, rise / fall (ps) | tt | 136.6 / 116.2 | 101.3 / 58.5 | 108.2 / 97.3 (B to X) |
| | ss | 205.8 / 173.3 | 148.9 / 80.3 | 163.4 / 141.8 |
| Y slew 20 to 80%, rise / fall (ps) | tt | 51.8 / 39.7 | 100.2 / 42.8 | 51.8 / 39.8 |
| | ss | 80.7 / 65.1 | 155.9 / 70.2 | 80.8 / 65.3 |

Delays are 50% to 50% into 10 fF with 100 ps input ramps (0 to 100%), from
benches/iso_and_delay.sp; floating-input figures are from benches/iso_and_float.sp, whose
sweep steps 0.05 V (a 5 mV sweep puts the first design's ss peak at 4,787 nA, A = 0.535 V).
The kit cell runs the same decks in benches/compare/ with B in place of ISO held at 0,
the clamping level of an AND. As a check on the delay measure, the kit's own Liberty
tables for sg13g2_and2_1 (typ and slow), interpolated at the same load and at the ramp's
60 ps of 20 to 80% slew, give delays and slews 3 to 7% slower than these runs (A to X
rising at tt: 111.2 ps in the table, 104.5 ps here).

From Liberty, read at 96.6 ps input slew and 23.4 fF load (the tables' second index of
each axis). sg13g2_and2_1 is given twice: as the project's engine characterises it, and
as the kit's Liberty states it.

| figure | corner | bl_iso_and_x1 | sg13g2_and2_1, this engine | sg13g2_and2_1, kit's Liberty |
|---|---|---|---|---|
| A to Y delay, rise / fall (ps) | tt | 154.4 / 134.8 | 156.2 / 136.6 (A to X) | 168.2 / 147.2 |
| | ss | 226.7 / 197.8 | 229.4 / 200.3 | 247.4 / 215.3 |
| ISO to Y delay, rise / fall (ps) | tt | 187.5 / 159.3 | 159.6 / 142.9 (B to X) | 171.4 / 155.0 |
| | ss | 280.8 / 239.9 | 238.1 / 208.8 | 254.5 / 225.3 |
| Y slew, rise / fall (ps) | tt | 104.3 / 78.6 | 104.3 / 78.6 | 105.8 / 80.5 |
| | ss | 161.8 / 129.9 | 161.8 / 130.0 | 163.1 / 131.4 |
| input capacitance A / ISO (fF) | tt | 2.24 / 2.67 | 2.35 / 2.39 (A / B) | 2.54 / 2.54 |
| | ss | 2.17 / 2.57 | 2.28 / 2.29 | 2.38 / 2.37 |
| leakage, mean of the states (pW) | tt | 172.6 | 126.5 | 137.6 |
| | ss | 860.8 | 628.4 | 635.4 |
| leakage, leakiest state (pW) | tt | 192.9 (A & !ISO) | 163.8 (A & B) | 177.2 (A & B) |
| | ss | 953.9 (A & !ISO) | 846.3 (A & B) | 854.9 (A & B) |

The cell's extra leakage is the ISO inverter's. The engine's check against the kit's
tables is in "Characterisation", section "Check against the kit".

Where the area goes: the cell is double height, and the always-on island keeps 2.10 um
(NW.b1 of 1.8 um plus the kit's largest NWell overhang of 0.30 um) from both sides, so
31.8 um2 are keep-out columns that neighbours' VDDV wells may reach into. The island is
the least whole number of sites that holds the three-gate PMOS row of the NAND2 and the
output inverter with NW.c on both sides; the ISO inverter sits in the upper row, and
ISOB crosses under the VDDV rail on GatPoly. A to Y has the stages and widths of
sg13g2_and2_1 and matches it within 2%; ISO to Y passes one stage more.

Runs, all on 2026-12-20:

| figures | run |
|---|---|
| area, wiring capacitance | `signoff run signoff/blstash.toml`, figures bl_iso_and_x1.area_um2 and bl_iso_and_x1.wiring_fF; the kit's area is the SIZE of sg13g2_and2_1 in its LEF |
| bl_iso_and_x1 | `signoff sim signoff/blstash.toml iso_and_float --corner CORNER` and `iso_and_delay`, at commit "iso_and_float bench and its rows, the plain-inverter fault, delay bench, and sg13g2_and2_1 on the same benches" |
| first design | the same two commands in a clone at commit "Views in one folder a view (spice/, verilog/), doc/ the one documents folder", which still holds it |
| sg13g2_and2_1 | `signoff sim signoff/blstash.toml and2_float --corner CORNER` and `and2_delay` (signoff extracts the kit cell) |
| worst-point voltages | copies of each run's deck that print the whole sweep |
| Liberty figures | lib/blstash_tt.lib and lib/blstash_ss.lib as `make lib` wrote them, and build/char/kit/CORNER/sg13g2_and2_1.lib as `make compare` wrote it, at commit "Characteriser, Liberty and Verilog specify for bl_iso_and_x1, checked on sg13g2_and2_1"; the kit's figures from its typ_1p20V_25C and slow_1p08V_125C Liberty |

## bl_hdrsw_x2

A header switch from the always-on supply VDDR to the switched rail VDDV, off while
SLEEP = 1. SLEEP_ACK repeats SLEEP once the switch's gate has moved, so a chain of
switches (SLEEP_ACK to the next SLEEP) turns on one after another. The kit has no power
switch, so there is no kit cell to compare with.

| pin | direction | function |
|---|---|---|
| SLEEP | input, always-on | 1 turns the switch off |
| SLEEP_ACK | output, always-on | SLEEP, taken from the switch's gate |
| VDDR | supply | always-on 1.2 V: the switch's source and body, the buffers' supply |
| VDDV | supply, switched | the switch's drain, on the centre rail |
| VSS | ground | both outer rails |

The switch is one sg13_lv_pmos of six fingers, each 5.70 um wide (34.2 um, L = 0.13 um),
on one Activ that crosses the VDDV rail. Its drains run through under the rail and join
it; its sources stop short of the rail and join Metal1 straps under the VSS rails, each
tied to the VDDR stripe by a column of seven Via1s. Every finger ends on GatPoly bars
above and below. Two inverters drive the lower bar from SLEEP, and two more take SLEEP_ACK
from the upper bar, which follows the driver only through the fingers. The buffers have
sg13g2_and2_1's widths (first stage 0.64/0.84 um, second 0.74/1.12 um). All PMOS sit in
one VDDR island with its own ntap; VDDV supplies no device. A Metal2 strap in the right
keep-out column joins the two VSS rails inside the cell, through a Via1 at each end onto a
Metal1 tab that rises from each rail. The upper pair's NMOS sources then reach the VSS pin
through the cell's metal and not through the substrate (tests/test_views.py traces both
rails to one net). Like the VDDR stripe, the strap ends M2.b short of a pad as tall as the rail, so
it never meets the Metal2 of a cell in the double row above or below.

| figure | tt | ss | limit |
|---|---|---|---|
| area (um2) | 79.83 (10.56 x 7.56 um, 22 sites) | | |
| wiring capacitance (fF) | 12.65 | | |
| on-resistance, 50 mV across, SLEEP = 0 (ohm) | 63.6 | 92.1 | 125 or less |
| off current into VDDV at 0 V, SLEEP = 1 (nA) | 1.11 | 12.6 | 20 or less |
| gate to SLEEP_ACK into 3 fF, least of both edges (ps) | 94.4 | 155.8 | 0 or more |
| SLEEP to SLEEP_ACK into 3 fF, fall / rise (ps) | 228.3 / 263.5 | 355.4 / 397.6 | |
| VDDV wake into 10 pF, SLEEP at VDD/2 to VDDV at 95% (ns) | 2.95 | 4.51 | |
| largest VDDR current during that wake (mA) | 6.45 | 3.66 | |

The wake takes about 1.6 times ron C ln 20, the time a resistor of ron would take: the
switch starts in saturation, where it passes 6.45 mA at tt against VDD / ron = 18.9 mA,
and the two buffers add their delay. The on-resistance limit leaves 26% in hand at ss.

The on-resistance estimated without the bench: one sg13_lv_pmos of one finger's width, fully on with 50 mV
across, gives the resistance times width; each extracted finger is then that divided by
its width, and the network of the extracted wires between the VDDR and VDDV pins is
solved with it.

| corner | resistance times width (ohm um) | channel alone (ohm) | wires (ohm) | estimate (ohm) | bench (ohm) |
|---|---|---|---|---|---|
| tt | 2082 | 60.9 | 2.7 | 63.6 | 63.6 |
| ss | 3059 | 89.4 | 2.7 | 92.1 | 92.1 |

The same device, off with its drain at 0 and fully on with its drain at 0, times the
switch's 34.2 um, against the bench's off current and the wake's largest current:

| corner | off current, estimate / bench (nA) | on current with VDDV at 0, estimate / wake's largest (mA) |
|---|---|---|
| tt | 1.12 / 1.11 | 7.01 / 6.45 |
| ss | 12.63 / 12.62 | 3.92 / 3.66 |

The bench's SLEEP to SLEEP_ACK delays lie within 2.4% of the Liberty tables below,
interpolated at the bench's 60 ps slew and 3 fF (tests/test_hdrsw_estimate.py).

From Liberty, at 96.6 ps input slew and 23.4 fF load:

| figure | tt | ss |
|---|---|---|
| SLEEP to SLEEP_ACK delay, rise / fall (ps) | 334.8 / 300.2 | 505.1 / 464.5 |
| SLEEP_ACK slew, rise / fall (ps) | 103.9 / 81.1 | 160.6 / 132.8 |
| SLEEP capacitance (fF) | 2.77 | 2.67 |
| leakage, SLEEP = 0 / SLEEP = 1 (pW) | 819.0 / 201.3 | 1339.1 / 978.2 |

Liberty's leakage is taken with VDDV held at VDD, as signoff's check of it takes it, so it
leaves out the switch's own off current into a collapsed VDDV; that current is the off
current above (signoff/pending, brief:liberty:bl_hdrsw_x2_sleep_leakage). Both edges of
SLEEP_ACK come after the gate's, by at least the gate-to-SLEEP_ACK figure above. The
Liberty is taken on the cell alone, and it also holds in a row, where the follow-pins hold
both VSS rails: with every piece of VSS tied to the pin through 0.5 ohm, the delays and
slews of SLEEP to SLEEP_ACK lie within 2.1% of the tables at three of their points (96.6,
174 and 640.8 ps into 23.4, 39 and 108 fF) at tt and ss, and within 0.6 ps without the tie
(tests/test_hdrsw_estimate.py).

Runs, all on 2026-12-21, at commit "bl_hdrsw_x2: a Metal2 strap joins the two VSS rails
inside the cell; its views and Liberty rebuilt":

| figures | run |
|---|---|
| area, wiring capacitance | `signoff run signoff/blstash.toml`, figures bl_hdrsw_x2.area_um2 and bl_hdrsw_x2.wiring_fF |
| bench figures | `signoff sim signoff/blstash.toml hdrsw_x2 --corner CORNER` |
| estimate | `.venv/bin/python tools/hdrsw_estimate.py` after `make lib`; `tests/test_hdrsw_estimate.py` repeats it on a fresh build |
| Liberty figures | lib/blstash_tt.lib and lib/blstash_ss.lib as `make lib` wrote them |

## bl_rlat_r2_x1

A D latch on the always-on supply VDDR, transparent while GATE = 1, whose storage is the
8-CE balloon of "The balloon" (recover 2): every upset of one or two of its eight nodes
recovers by itself. D may float while GATE = 0, and GATE is an always-on input. The cell
passes signoff's drc, abutment, lvs, pex, lef, original, logic, liberty and arcs, and its
upset rows on the extracted netlist.

| pin | direction | function |
|---|---|---|
| D | input | data; may float while GATE = 0 |
| GATE | input, always-on | 1 writes D into the balloon, 0 holds |
| Q | output, always-on | the stored value, buffered from N1 |
| VDDR | supply | always-on 1.2 V; powers every device |
| VDDV | supply | switched rail that passes through (centre rail) |
| VSS | ground | both outer rails |

Each of the eight C-elements is a two-input inverting stack (0.42 um NMOS, 0.64 um PMOS,
L = 0.13 um). CE1, CE3 and CE5 add a GATE PMOS and a GATEB NMOS at the rails, and a TG
(0.42/0.42 um) writes D into their nodes; each TG and its CE have a GATEB inverter of their
own (0.30/0.42 um). Q comes from N1 through a 0.30/0.42 um inverter and an output stage
with sg13g2_inv_1's widths (0.74/1.12 um), drawn as two fingers. These are the widths of
"Balloon sizing". D reaches only the TGs' sources and drains.

The layout is one row of slots, each in the lower or the upper half of the double row: the
nodes that follow D, their TGs and Q's output stage below, the other nodes, the GATEB
inverters and Q's first stage above. Every gate runs on as a GatPoly lane under the VDDV
rail into the other half, where no device stands at its x, and meets its net's Metal2
track there; five tracks a half hold every net. The order of the slots is placement's
("Critical radius", section "Placement"), and every PMOS sits in one VDDR island with an
ntap at each end. A Metal2 strap in the right keep-out column, with a Via1 on each rail,
joins the two VSS rails inside the cell, so that the upper half's sources do not reach
VSS through the substrate alone.

| figure | tt | ss | sg13g2_dlhq_1 |
|---|---|---|---|
| area (um2) | 195.96 (25.92 x 7.56 um, 54 sites) | | 30.84 (8.16 x 3.78 um) |
| devices | 54 | | 18 |
| wiring capacitance (fF) | 59.12 | | |
| least critical radius R(S) (um) | 2.803, at N3 N4 N7 N8 | | |
| largest VDDR current, D swept 0 to VDD, GATE = 0 (nA) | 0.391 | 1.593 | |
| that current less the smaller at D = 0 and D = VDD (nA) | 0.082 | 0.622 | |

The float figures are the larger of the two stored states (both held through the sweep)
and are from benches/rlat_r2_float.sp on the extracted netlist. The limit on the second is
5 nA. The latch draws its largest current with 1 stored and D at 0, where the three TGs
leak from N1, N3 and N5 into D.

Where the area goes (`.venv/bin/python tools/rlat_area.py`):

| part | width (um) | area (um2) |
|---|---|---|
| keep-out columns, both sides | 4.20 | 31.75 |
| C-elements | 12.45 | 94.08 |
| write TGs | 3.24 | 24.49 |
| GATEB inverters | 2.43 | 18.37 |
| Q buffer | 2.13 | 16.10 |
| space between slots | 0.84 | 6.35 |
| ties and pins inside the island | 0.64 | 4.80 |

The cell is 6.4 times sg13g2_dlhq_1. Because no slot stands over another, the double row's
two halves hold one row of devices between them, and the gated C-elements are a lane wider
than the plain ones because their clock pair is split across two lanes. A layout that
stacks slots in both halves would need more routing than five Metal2 tracks a half.

Runs, all on 2026-12-20:

| figures | run |
|---|---|
| area, wiring capacitance | `signoff run signoff/blstash.toml`, figures bl_rlat_r2_x1.area_um2 and bl_rlat_r2_x1.wiring_fF |
| R(S) | `blstash spacing bl_rlat_r2_x1` after `make cells`, on the order `make place` wrote |
| float figures | `signoff run signoff/blstash.toml --only spec`, bench rlat_r2_float at tt and ss |
| area split | `.venv/bin/python tools/rlat_area.py` |
| sg13g2_dlhq_1 | the kit's LEF (SIZE) and its cell netlist (18 devices) |

### Timing, power and upsets beside sg13g2_dlhq_1

Both latches are characterised by the same engine on the netlists `signoff extract`
writes (the latch's with wire resistance), into the latch's 4x4 tables
("Characterisation", section "Latches"). Delays are at 174 ps input slew and 39 fF, setup,
hold and pulse at the fastest slews (18.6 ps).

| figure | bl_rlat_r2_x1 tt | sg13g2_dlhq_1 tt | bl_rlat_r2_x1 ss | sg13g2_dlhq_1 ss |
|---|---|---|---|---|
| area (um2) | 195.96 | 30.84 | 195.96 | 30.84 |
| D to Q, Q rise (ps) | 334.0 | 339.9 | 500.5 | 515.2 |
| D to Q, Q fall (ps) | 305.4 | 295.7 | 456.3 | 455.8 |
| GATE to Q, Q rise (ps) | 418.9 | 326.4 | 634.7 | 491.2 |
| GATE to Q, Q fall (ps) | 335.1 | 321.3 | 506.7 | 493.3 |
| setup, D rise (ps) | 69.5 | 94.0 | 114.5 | 147.2 |
| setup, D fall (ps) | 85.9 | 32.7 | 134.9 | 49.1 |
| hold, D rise (ps) | -40.9 | -89.9 | -73.6 | -143.1 |
| hold, D fall (ps) | -65.4 | -28.6 | -102.2 | -45.0 |
| least GATE pulse (ps) | 121.1 | 82.8 | 194.3 | 127.4 |
| D capacitance (fF) | 15.21 | 2.79 | 15.10 | 2.62 |
| GATE capacitance (fF) | 26.63 | 2.95 | 26.34 | 2.84 |
| leakage, mean of six states (pW) | 421.7 | 334.2 | 1589 | 1679 |

The latch passes D to Q as fast as the kit's, because D writes the TG nodes and Q comes
from N1, one of them. GATE to Q rising is 28% slower: GATE must turn on the TGs through
the GATEB inverters and release the gated C-elements. Setup of D falling and the least
pulse are larger because a write is only kept once every C-element has followed. D's
capacitance while GATE = 1 includes the three TGs and the balloon nodes behind them
(7 fF with GATE low, 31 fF while transparent, in signoff's runs), and GATE drives three
GATEB inverters, the gated C-elements' clock pairs and the TGs. At the slowest D slew the
setup grows to 0.76 ns at tt (sg13g2_dlhq_1: 0.39 ns); the tables hold it.

The least critical charge of a balloon node on the latch's extracted netlist is 9.032 fC
at tt and 6.965 fC at ss (N5 with 1 stored; 8.935 and 6.853 fC on KLayout-PEX's netlist,
"bl_rlat_r2_x1 on three netlists", `make upset-extractions`), against sg13g2_dlhq_1's
7.273 fC at tt on its extracted netlist (qint with 1 stored, "Critical charges", `make
qcrit`). Every 1- and 2-node upset of the balloon
recovers on the extracted netlist at tt and ss (rlat_r2_upsets_recovered), and so does
every GATEB strike alone and with each node (rlat_r2_control_unrecovered);
sg13g2_dlhq_1 stores in one loop of two nodes and has no such recovery.

Runs, all on 2026-12-21:

| figures | run |
|---|---|
| bl_rlat_r2_x1 | `make lib`, the entries of lib/blstash_tt.lib and lib/blstash_ss.lib, read by `.venv/bin/python tools/latch_compare.py` |
| sg13g2_dlhq_1 | `make compare-latch`, build/char/kit/CORNER/sg13g2_dlhq_1.lib, read by the same tool |
| D capacitance while transparent and while held | `signoff run signoff/blstash.toml --only liberty,arcs,logic`, items capacitance/D |
| upset rows | `signoff run signoff/blstash.toml`, benches upset_r2 and upset_r2_control |
| critical charges | `make upset-extractions` (bl_rlat_r2_x1), `make qcrit` on 2026-12-20 (sg13g2_dlhq_1) |

## bl_rdff_r4_x1 (a circuit, not drawn yet)

A rising-edge flop on the switched VDDV that keeps its value through a power-down in the
24-CE balloon of "The balloon" (recover 4) on VDDR: SAVE copies the slave into the balloon,
RESTORE copies it back ("The retention flop"). The cell is a netlist so far: it has no
layout, LEF, Liberty or Verilog model, so every figure below is on its schematic
(spice/bl_rdff_r4_x1.spice), with the schematics of bl_hdrsw_x2 and bl_iso_and_x1 where the
bench uses them.

| pin | direction | function |
|---|---|---|
| D | input | data, sampled on CLK rising |
| CLK | input | clock; held low while RESTORE is high |
| SAVE | input, always-on | 1 writes the slave's value into the balloon |
| RESTORE | input, always-on | 1 writes the balloon's value into the slave |
| Q | output | the flop's value, from VDDV |
| VDDR | supply | always-on; the balloon and the restore path |
| VDDV | supply | switched; the flop and the save path |
| VSS | ground | |

| figure | tt | ss | sg13g2_dfrbp_1 tt | sg13g2_dfrbp_1 ss |
|---|---|---|---|---|
| devices | 168 | | 34 | |
| total device width (um) | 90.24 | | 21.18 | |
| CLK to Q, Q rise (ps) | 332 | 509 | 280 | 420 |
| CLK to Q, Q fall (ps) | 342 | 531 | 249 | 379 |
| values kept through save, sleep, wake and restore | 2 of 2 | 2 of 2 | | |
| least SAVE pulse (ps) | 375.0 | 597.7 | | |
| least RESTORE pulse (ps) | 85.9 | 128.9 | | |
| RESTORE to Q (ps) | 166.2 | 273.5 | | |
| VDDR current in sleep, the flop's own (nA) | 0.911 | 3.417 | 0.567 (leakage, kit Liberty) | |
| VDDV in sleep with the 100 kohm load (mV) | 0.020 | 0.488 | | |
| VDDV at the wake's end (% of VDD) | 99.91 | 99.86 | | |
| floating-W excess VDDR current (nA) | 0.137 | 1.04 | | |

CLK to Q is into 23.4 fF with a 96.6 ps CLK slew (20% to 80%), the second index of the
kit's delay tables, from one bench for both cells (benches/compare/flop_clk_to_q.sp); the
kit's own Liberty gives sg13g2_dfrbp_1 287 and 262 ps at tt on its extracted layout. The
flop's master and slave are the kit's kind of circuit, but its slave also feeds the save
path, and Q is one inverter from the slave's second node, so CLK to Q is 19% (rise) and 37%
(fall) slower at tt. The stated SAVE and RESTORE pulses are 1 ns; the least pulses are
8-step searches below them, each within 3.9 ps above the least. The flop's VDDR current in
sleep is 1.6 times sg13g2_dfrbp_1's whole leakage at tt: 24 C-elements, five TGs and the
restore path stay powered (case:rdff_r4_sleep_leakage in signoff/pending). Each copy of the
retention bench first saves !V over a balloon holding V, then V, and clocks !V in before the
sleep and again after the wake, so that only the restore can bring V back; with RESTORE held
low, or SAVE and RESTORE swapped at the pins, no value is kept.

Runs, all on 2026-12-21:

| figures | run |
|---|---|
| devices, width, CLK to Q | `.venv/bin/python tools/flop_compare.py --jobs 2`, both cells' schematics |
| retention figures | `make retention` (`signoff sim signoff/blstash.toml retention --corner tt --schematic`, and ss) |
| floating-W excess | `signoff run signoff/blstash.toml`, item rdff_r4_float_current/schematic at tt and ss |
| sg13g2_dfrbp_1 leakage | the kit's typical Liberty (the locked row rdff_r4_sleep_leakage) |
