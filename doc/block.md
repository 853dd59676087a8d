# The routed block

The block in `block/` puts the library's row cells into a placed and routed design made by
the kit's own flow, OpenROAD-flow-scripts on the ihp-sg13g2 platform. Kit logic runs on
the switched supply VDDV, header switches that pdngen inserts make VDDV from VDDR, and
every output leaves through bl_iso_and_x1. `make block` builds it from the cells in
`build/` (after `make build`) and writes `build/block/6_final.odb`, `6_final.gds` and
`report.txt`; signoff's routed check reads the first two.

## Design

`block/bl_block.v` holds an 8-bit counter, an 8-bit shift register (its input is `din`
XOR the counter's top bit) and four bl_rlat_r2_x1 that retain the counter's low four
bits. After the flow its kit logic is 16 sg13g2_dfrbpq_1, 37 kit gates (one of them an
sg13g2_buf_1 that placement added) and 5 clock buffers (sg13g2_buf_4).

| port | direction | supply of its driver or load | function |
|---|---|---|---|
| clk | in | VDDV | clock, constrained at 10 ns |
| rst_n | in | VDDV | asynchronous reset, active low |
| en | in | VDDV | count and shift enable |
| din | in | VDDV | shift register input |
| restore | in | VDDV | while 1, a clock edge loads counter[3:0] from the latches |
| ISO | in | VDDR | isolation: while 1, every output is held at 0 |
| SLEEP | in | VDDR | switches off while 1 |
| SAVE | in | VDDR | GATE of the four latches: while 1, they copy counter[3:0] |
| SLEEP_ACK | out | VDDR | the acknowledge of the switch deepest in the chain |
| count[7:0] | out | VDDR | the counter, through bl_iso_and_x1 |
| sout | out | VDDR | the shift register's last bit, through bl_iso_and_x1 |
| VDDR, VSS | supply | | TopMetal1 pins |

VDDV has no pin. It is made inside by the switches and reaches every kit cell's VDD
through the Metal1 follow-pins.

## Retention latches

Four bl_rlat_r2_x1 keep the counter's low four bits while VDDV is off. Each takes D from
its counter bit and GATE straight from the always-on input port SAVE, with no buffer
between. Q goes back into the logic, as a retention latch serves the register it shadows.
The power controller pulses SAVE high to copy the bits before it asserts ISO and SLEEP,
and holds SAVE low through sleep and wake. After wake and reset, a clock edge with the
input `restore` high loads counter[3:0] from the latches. Q needs no isolation, because
the latch drives it from VDDR. SAVE is on the always-on list and is a false path in
`block/constraint.sdc`, so the block times neither the latches' setup and hold against
GATE nor the paths from Q into the counter. GATE of bl_rlat_r2_x1 is one of the always-on
pins of `blstash block-check`, so a kit buffer on SAVE fails the check after placement.

## Floorplan and supplies

The die is 120.96 x 98.28 um around a core of 100.8 x 75.6 um, ten double rows. Rows
come from `initialize_floorplan -site CoreSite -additional_sites bl_site`, so every bl
cell lands on a bl_site row that covers two kit rows, in R0 or MX, on the kit's rail
grid.

`block/pdn.tcl` declares the domain with VDDR as its power and VDDV as its switched
power, and defines bl_hdrsw_x2 as the power switch cell with SLEEP as control and
SLEEP_ACK as acknowledge, in a DAISY network. pdngen places one switch per Metal4 VDDR
strap per double row, against the lowest strap set of the grid. The straps on Metal4 are
therefore the lowest. Horizontal Metal3 straps placed every switch 0.48 um left of the
core (PDN-0179, review R12 in "Design review of the plan"). Two VDDR and two VSS straps,
2 um wide at a pitch of 50.4 um, give 20 switches. pdngen drops a via stack from each
VDDR strap onto the switch's Metal2 pin. Metal5 straps (2 um at 15.12 um) and TopMetal1
straps (2.2 um at 50.4 um) carry VDDR and VSS up to the pins. The Metal4 VSS straps take
VSS from the Metal1 rails through via stacks with a Metal2 pad on the rail. Every bl
cell's Metal2 VDDR stripe ends M2.b short of a pad as tall as the rail, so a bl cell may
sit under a VSS strap.

The other bl cells take VDDR through Metal3. After switch insertion, `block/straps.tcl`
draws a 0.44 um Metal3 VDDR strap across the core at a quarter of each double row, clear
of the rails' via stacks. Where a strap crosses a Metal4 VDDR strap it lands on a
switch's via stack, whose Metal3 joins them, and the flow stops if a crossing has none.
pdngen does not via down to a CORE cell's pin ("blstash architecture", section 9, saw
PDN-0112), so before global routing `block/vias.tcl` places a Via2 where each bl cell's
Metal2 VDDR stripe crosses its row's strap, and makes the cell FIRM so that later
legalisation cannot move it off its via.

`block/ack.tcl` connects a new output port SLEEP_ACK to the acknowledge of the switch
deepest in the chain. pdngen's DAISY network runs the first column of switches from row
to row and starts the second column's chain from the first switch, so the second
column's last switch is the deepest (switch 11 of the chain, against 10 for the first
column's last).

## Always-on nets

Kit buffers sit on VDDV and lose their supply in sleep, so no kit cell may drive an
always-on net. The flow sets `DONT_BUFFER_PORTS = 1`, and `block/always_on.tcl` marks
dont_touch the nets of the always-on ports (ISO, SLEEP, SAVE, SLEEP_ACK, count and sout)
and every net of the switches' chain. `blstash block-check` then reads the database and
fails unless every always-on net is driven by an input port or by an output of a VDDR
cell. A net is always-on if it reaches an always-on pin of a bl cell (ISO of the iso
cell, SLEEP of the switch, GATE of the latch) or an always-on port, so a kit buffer on
ISO or SAVE is found even where the port list leaves the port out.

## Checks in the flow

`make block` stops at the first failing check.

| after | check (`blstash block-check`) | fails when |
|---|---|---|
| floorplan (pdngen) | switches | a switch lies outside the core, or their count is not the Metal4 VDDR straps times the double rows |
| floorplan (pdngen) | supplies of the switches | a switch's VDDR, VDDV or VSS pin is on another net, or no VDDR via lands on its Metal2 pin |
| placement | always-on nets | a net reaching an always-on pin or port has no driver, or a driver other than an input port or a VDDR cell |
| the final database | all three, on every bl cell | as above |
| the final database | the flow's own figures | core area, instance area or utilisation more than 1% from the flow's final report, or the signal wire length more than 5% from the detailed router's |

The last check compares the figures that `blstash block-check` computes from the
database with those OpenROAD reports for the same design: report_design_area and the
final report's metrics for the areas, and the detailed router's wire length, which counts
its own segments and so may differ by a few per cent. The tests in
`tests/test_block_checks.py` and `tests/test_block_odb.py` run each check on made-up
models and on small databases written by OpenROAD, and run the flow's own steps in
`block/` on such a database, with each case where a step must stop the flow. The signoff run's fault
`block_iso_buffered` lets the flow buffer its ports with ISO off the always-on list. A
sg13g2_buf_1 then drives every iso cell's ISO, and the check after placement fails.

signoff's routed check reads the final database and GDS. It confirms that every row cell
is used as now drawn, and runs the kit's DRC deck and LVS on the whole block.

## Results

From `make block BLOCK_CORES=2` under `taskset -c 4,5` on 2026-12-21
(`build/block/report.txt` and the flow's logs) and the `signoff run signoff/blstash.toml
--only routed` that followed (every item of the drawn cells passes), with the latches in
`block/`, the VDDR stripe ending M2.b short of the rails' via pads, the latch's and the
switch's VSS straps, and the Liberty `make lib` wrote for every cell.

| figure | value |
|---|---|
| die area | 11,887.95 um2 |
| core area | 7,620.48 um2 |
| cell area, fill and decaps left out | 4,145.90 um2 |
| utilisation | 54.40% |
| cells | 91: 20 bl_hdrsw_x2, 9 bl_iso_and_x1, 4 bl_rlat_r2_x1, 58 kit cells |
| switches inserted | 20 (2 straps x 10 double rows) |
| VDDR pins reached by a via | 33 of 33 |
| always-on nets checked | 31 |
| signal and clock wire length | 2,665 um |
| detailed route | 0 violations after four iterations (32, 4, 4, 0) |
| pin access | every one of 391 pins of the 70 unique instances |
| routed: DRC (kit deck) | no violation |
| routed: LVS | 1,850 devices match |
| `make block` and routed on two cores | 236 s, of which routed 37 s |

The switches are 1,597 um2 of the cell area, the latches 784 um2 and the iso cells
457 um2. Twenty switches in parallel are 3.2 ohm at tt (63.6 ohm each, from the
datasheet), far less than this block's logic needs. The count is set by the strap pitch,
chosen so that each half of the core has its own VDDR and VSS strap.

Each signal pin of the row cells offers Metal1 at least one Metal2 pitch (0.48 um in the
kit's technology LEF) plus 0.10 um wide, so that a Metal2 track crosses it with room for
the Via1 wherever the cell sits. `tests/test_views.py` holds every committed cell to it.
The narrowest is SLEEP_ACK of bl_hdrsw_x2, 0.63 um wide.

## Runs that show the checks at work

Each of these was run once, on 2026-12-20, outside CI:

- The flow without the Via2 step (`PRE_GLOBAL_ROUTE_TCL` unset). The flow's own IR
  analysis stopped at the final report with PSM-0038 on nine unconnected Metal2 VDDR
  shapes. signoff's routed LVS, run on that GDS, reported that port vddr lacked 36 PMOS
  bodies and sources, in nine unmatched wells.
- The flow with `DONT_BUFFER_PORTS = 0` and ISO off the dont_touch list. After
  placement, ISO drove one sg13g2_buf_1 (input1), whose output net1 drove all nine iso
  cells' ISO.
- Metal fill. The block is filled as the platform fills (`USE_FILL = 1`, the platform's
  fill.json), and DRC and LVS stay clean. The kit's density rules still fail:
  `run_drc.py --density_only` found M1.j to M5.j (35% minimum) and TM1.c (25%) short on
  the filled block, and AFil.g (Activ, 35%). Density is judged over the whole die, and a
  block of this size meets it only inside a filled chip. No check here reads density, and
  the row `case:block_density` in `signoff/pending` keeps it open.

## Not covered

The block is timed only by the flow, at the typical corner (10 ns, no violation), and
signoff's routed check leaves out timing, antennas and density. No simulation of the
routed block powers it down and up.
