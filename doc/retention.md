# The retention flop

bl_rdff_r4_x1 is a rising-edge master-slave flop on the switched supply VDDV that keeps its
state through a power-down in the 24-CE balloon of bl_rlat_r4_x1 on the always-on VDDR.
While VDDV is up it works as a plain flop with SAVE and RESTORE low. A SAVE pulse copies
the slave into the balloon before VDDV is switched off, and a RESTORE pulse copies the
balloon back into the slave once VDDV has returned. The cell exists as a netlist
(`cells.rdff.netlist`) and is not drawn yet, so the library writes its schematic and no
other view.

| pin | direction | use |
|---|---|---|
| D | input | data, sampled on CLK rising |
| CLK | input | clock |
| SAVE | input, always-on | 1 writes the slave's value into the balloon |
| RESTORE | input, always-on | 1 writes the balloon's value into the slave |
| Q | output | D as last clocked in, or as restored |
| VDDR | supply | always-on power of the balloon and the restore path |
| VDDV | supply | switched power of the flop and the save path |
| VSS | ground | |

## Circuit

An inverter pair makes CKB and CK from CLK. The master's clocked tri-state inverter
follows D while CLK is low and holds its node MA at !D through a clocked tri-state
feedback while CLK is high. The slave follows MA while CLK is high and holds SA at D while
CLK is low, and Q is its inverted node SB through an inverter with sg13g2_inv_1's devices.
The slave's feedback has one more series pair, gated by RESTORE and by its inverse RV, so
that the feedback is off while RESTORE is high and the restore TG does not fight it.

The balloon is built by the latch's own code with SAVE in GATE's place. SAVE drives the
five write TGs and the clock-gated CEs, each TG with a SAVEB inverter of its own, and the
TGs write N1, N3, N9, N11 and N17 from the write net W as the latch's write them from D
("The balloon and its oracle"). The balloon's device widths are those chosen in "Balloon
sizing".

The save path takes SA through two inverters on VDDV, a small first stage and the driver
of W. W reaches only the sources and drains of the write TGs, never a gate. While VDDV is
off W floats, and SAVE must be held low so that every TG stays off. The bench
rdff_r4_float sweeps W from 0 to VDD with VDDV at 0 and SAVE low, against the 5 nA row
rdff_r4_float_current of the specification.

The restore path is on VDDR. A C-element of N9, which is Q's node in the balloon, and the
read node N3 drives RD when the two agree and otherwise leaves RD at its charge. BQ's
inverter turns RD into BQ, the balloon's value, and a TG driven by RESTORE and RESTOREB
writes BQ into SA. One upset that leaves N9 wrong during a restore therefore changes BQ
only if N3 is wrong at the same moment ("Design review table", R23). The read node is the
oracle's choice among the nodes that store D. It is the one wrong together with N9 in the
fewest upsets of one to four nodes, in either stored state, a tie going to the lower node.
`blstash oracle bl_rdff_r4_x1` prints the count of every candidate and fails when the
netlist's read node (`cells.rdff.READ`) is not the choice.

| domain | supply | devices |
|---|---|---|
| switched | VDDV | CLK's inverters, master, slave, Q's inverter, the save path, RESTORE's inverter RV |
| always-on | VDDR | balloon with its SAVEB inverters and write TGs, the read C-element, BQ's inverter, RESTOREB's inverter, the restore TG |

## Stated pulses

The stated SAVE and RESTORE pulses are 1 ns each, with 50 ps edges. A pulse's width is
taken at half swing, and a pulse shorter than two edges gets steeper edges, so that a
search may try any width. The retention bench (benches/retention.sp) runs the whole
sequence at the stated pulses and takes each as the top of the bracket from which it
searches the least pulse. Its two copies of the flop, one keeping 0 and one keeping 1,
each sit behind bl_hdrsw_x2 with bl_iso_and_x1 on Q and a load of 100 kΩ and 100 fF on
their own VDDV. The sequence saves V, then !V over it and V again, clocks !V in so that
only a restore can bring V back, sleeps for 50 ns, wakes, clocks !V in once more, because
the slave wakes at random, and restores.

| figure | how it is measured |
|---|---|
| kept states | copies whose balloon held its value at every read (all 24 nodes at 5, 15, 22 and 108 ns) and whose Q was at !V before the sleep and after the wake's clock, and Q and Y at V at the end |
| least SAVE | eight runs halve the bracket from 0 to 1 ns; the second SAVE takes the tried width, and a pulse passes when both balloons hold !V on all 24 nodes at 15 ns |
| least RESTORE | the same with RESTORE at 7.5 ns, the flop powered, the balloon at V from the first SAVE and the slave at !V from the clock at 6 ns; a pulse passes when both Qs are at V at 10 ns |
| RESTORE to Q | RESTORE's rising midpoint to Q's midpoint at the stated pulse, the slower copy |
| sleep VDDR current, VDDV in sleep | an operating point with the switches off and ISO on, the higher copy, printed only where both balloons and BQs hold their values |

A least pulse is the top of the last bracket, so the true least lies at most 1/256 of the
stated pulse (3.9 ps) below it.

## Sizes

W's driver (`w2_n`, `w2_p`) and the restore TG (`restore_n`, `restore_p`) are sized on
three widths each, each swept with the other at the netlist's value and every other size
as `cells.rdff.Sizes` gives it. `tools/retention_sizing.py` runs the retention bench
on each point's schematic at tt and ss, one ngspice run a worker in a folder of its own,
and writes the tables below. A run that fails or prints no figure stops the tool before it
writes.

The sizes to choose are the least widths at which the least SAVE pulse at ss is within
0.6 of the stated pulse (600 ps) and the least RESTORE pulse at ss within a quarter of its
own (250 ps), so that the restore completes well within its pulse. The last lines of the
generated part name those widths beside the netlist's.

<!-- generated by tools/retention_sizing.py (`.venv/bin/python tools/retention_sizing.py -j 2`): run it again rather than edit -->

W's driver, with the restore TG at the netlist's 740/740 nm:

| W driver n/p (nm) | corner | kept states | least SAVE (ps) | least RESTORE (ps) | RESTORE to Q (ps) | sleep VDDR current (nA) |
|---|---|---|---|---|---|---|
| 740/1120 | tt | 2 | 507.8 | 89.8 | 168.3 | 0.907 |
| 740/1120 | ss | 2 | 800.8 | 132.8 | 274.9 | 3.38 |
| 1480/2240 (netlist) | tt | 2 | 375.0 | 85.9 | 166.2 | 0.911 |
| 1480/2240 (netlist) | ss | 2 | 597.7 | 128.9 | 273.5 | 3.42 |
| 2960/4480 | tt | 2 | 324.2 | 85.9 | 165.8 | 0.917 |
| 2960/4480 | ss | 2 | 511.7 | 128.9 | 272.0 | 3.47 |

The restore TG, with W's driver at the netlist's 1480/2240 nm:

| restore TG n/p (nm) | corner | kept states | least SAVE (ps) | least RESTORE (ps) | RESTORE to Q (ps) | sleep VDDR current (nA) |
|---|---|---|---|---|---|---|
| 420/420 | tt | 2 | 375.0 | 109.4 | 184.3 | 0.898 |
| 420/420 | ss | 2 | 597.7 | 164.1 | 300.4 | 3.28 |
| 740/740 (netlist) | tt | 2 | 375.0 | 85.9 | 166.2 | 0.911 |
| 740/740 (netlist) | ss | 2 | 597.7 | 128.9 | 273.5 | 3.42 |
| 1480/1480 | tt | 2 | 359.4 | 78.1 | 162.1 | 0.936 |
| 1480/1480 | ss | 2 | 597.7 | 117.2 | 263.5 | 3.69 |

The least W driver whose least SAVE pulse at ss is within 0.6 of the stated 1000 ps is 1480/2240 nm, the size the netlist has.
The least restore TG whose least RESTORE pulse at ss is within 0.25 of the stated 1000 ps is 420/420 nm, where the netlist has 740/740 nm.

The figures were made on this machine on 2026-12-21, 2 ngspice runs at a time, on the schematic. The 10 runs took 11 minutes of wall time.

<!-- end of the generated part -->

With the 1480/1480 nm restore TG the least SAVE pulse at tt is 15.6 ps (four search steps)
shorter than with the other two, though the TG is not on the save path; why was not looked
into.

The netlist keeps a restore TG of 740/740 nm, though 420/420 nm also completes the restore
at ss within a quarter of the stated pulse: its NMOS is as wide as that of BQ's inverter,
so that the inverter and not the TG sets the restore's pace, at 0.083 um2 more gate area (0.64 um of width at L = 0.13 um).

## Retention figures

On the schematic (spice/bl_rdff_r4_x1.spice, with bl_hdrsw_x2's and bl_iso_and_x1's),
from `make retention` (`signoff sim signoff/blstash.toml retention --corner C --schematic`)
on 2026-12-21:

| figure | tt | ss |
|---|---|---|
| values kept | 2 of 2 | 2 of 2 |
| least SAVE pulse (ps) | 375.0 | 597.7 |
| least RESTORE pulse (ps) | 85.9 | 128.9 |
| RESTORE to Q (ps) | 166.2 | 273.5 |
| the flop's own VDDR current in sleep (nA) | 0.911 | 3.417 |
| VDDV in sleep with the load (mV) | 0.020 | 0.488 |
| VDDV at the wake's end (% of VDD) | 99.91 | 99.86 |

The floating-W bench (benches/rdff_r4_float.sp: SAVE = 0, VDDV at 0, W swept from 0 to VDD
in 0.05 V steps, both stored states set by nodesets) gives an excess VDDR current of
0.137 nA at tt and 1.04 nA at ss against the 5 nA row rdff_r4_float_current, in the
signoff run's item rdff_r4_float_current/schematic. W's highest current comes at W = 0,
where the TGs leak from the balloon nodes that hold 1.

Without the load VDDV does not fall to 0: the switch's off current and the current the
flop itself passes from VDDR into VDDV (about 140 pA at tt holding 1, through the write TGs
and the restore TG) hold it up. No bench here measures its level, and the crossing of the two
currents in tests/test_retention_hand.py does not give it. The bench does not print
it: an operating point there returns either balloon state (review S5 in "Design review
table"; signoff/pending, case:retention_vddv_floor_without_load). The balloon on VDDR keeps
its value all the same, and Q stays behind the iso cell.

Hand checks (tests/test_retention_hand.py, tt): VDDV in sleep against the switch's off
current and the flop's current into VDDV across the load (within 1%); the least SAVE pulse
against a plain sweep of the width in 20 ps steps (within a step and a search step);
RESTORE to Q against a deck that lists the restore path's devices one by one (within 10%); the
sleep current against the sum of the 38 VDDR stages' leakages, each in an operating point
of its own (within 15%).
