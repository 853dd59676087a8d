<!-- Written by tools/upset_table.py extraction from build/upset/extraction/schematic/upset/bl_rlat_r2_x1, build/upset/extraction/magic/upset/bl_rlat_r2_x1, build/upset/extraction/kpex/upset/bl_rlat_r2_x1 (`make upset-extractions`, 2026-12-21); run it again rather than edit. -->

# bl_rlat_r2_x1 on three netlists

The upset figures of bl_rlat_r2_x1 are taken on three netlists of the same cell (schematic, Magic, KLayout-PEX) by the same upset engine at ss and tt. Every list of r2_lists.txt is struck in both stored states on the ladder of charges, and the critical charge of each storage node is found in both states (`make upset-extractions`).

## Netlists

Transistors are counted as written, and again with parallel fingers merged into one device of their summed width. A transistor matches the schematic on model, W, L and the nets of its terminals that both netlists name. Capacitance on a node is the sum of every capacitor with one terminal on the node's net and the other off it. The junction capacitances of the transistors are left to the models. A supply's resistance is the largest, through the netlist's resistors, from the supply pin to a transistor terminal on its net.

| netlist | file | transistors | fingers merged | against the schematic | resistors | capacitors | capacitance on N1 to N8 (fF) | resistance of VDDR (ohm) | resistance of VSS (ohm) |
|---|---|---|---|---|---|---|---|---|---|
| schematic | schematic build/upset/extraction/schematic/upset/bl_rlat_r2_x1/bl_rlat_r2_x1.schematic.spice | 54 | 54 | matches | 0 | 0 | 0 | 0 | 0 |
| Magic | extracted build/extracted/bl_rlat_r2_x1.spice | 56 | 54 | matches | 270 | 720 | 40.1 | 35.4 | 273 |
| KLayout-PEX | given build/pex2/bl_rlat_r2_x1.spice | 56 | 54 | matches | 379 | 2353 | 26.6 | 35.5 | 19.9 |

| node | schematic (fF) | Magic (fF) | KLayout-PEX (fF) |
|---|---|---|---|
| N1 | 0 | 6.5 | 4.31 |
| N2 | 0 | 5.16 | 3.43 |
| N3 | 0 | 5.6 | 3.52 |
| N4 | 0 | 3.47 | 2.3 |
| N5 | 0 | 4.01 | 2.73 |
| N6 | 0 | 5.36 | 3.79 |
| N7 | 0 | 4.63 | 3.16 |
| N8 | 0 | 5.43 | 3.37 |

## Lists recovered

A list recovers only if it recovers at its crossing charge, at 50 fC and at 200 fC.

| netlist | corner | lists and states | recovered | not recovered | run |
|---|---|---|---|---|---|
| schematic | ss | 72 | 72 | 0 | build/upset/extraction/schematic/upset/bl_rlat_r2_x1/r2_lists/ss.csv |
| Magic | ss | 72 | 72 | 0 | build/upset/extraction/magic/upset/bl_rlat_r2_x1/r2_lists/ss.csv |
| KLayout-PEX | ss | 72 | 72 | 0 | build/upset/extraction/kpex/upset/bl_rlat_r2_x1/r2_lists/ss.csv |
| schematic | tt | 72 | 72 | 0 | build/upset/extraction/schematic/upset/bl_rlat_r2_x1/r2_lists/tt.csv |
| Magic | tt | 72 | 72 | 0 | build/upset/extraction/magic/upset/bl_rlat_r2_x1/r2_lists/tt.csv |
| KLayout-PEX | tt | 72 | 72 | 0 | build/upset/extraction/kpex/upset/bl_rlat_r2_x1/r2_lists/tt.csv |

Every list recovers in both states on every netlist.

## Critical charges

The least charge of a 50 ps double-exponential strike that moves one node past VDD/2 in hold mode, by the engine's bisection to 1%.

### ss

| node | D stored | node at | schematic (fC) | Magic (fC) | KLayout-PEX (fC) |
|---|---|---|---|---|---|
| N1 | 0 | 0 | 6.706 | 9.639 | 9.131 |
| N1 | 1 | 1 | 6.05 | 9.032 | 8.51 |
| N2 | 0 | 1 | 5.578 | 8.373 | 7.889 |
| N2 | 1 | 0 | 6.422 | 9.18 | 8.791 |
| N3 | 0 | 0 | 6.018 | 8.744 | 8.105 |
| N3 | 1 | 1 | 5.4 | 7.846 | 7.313 |
| N4 | 0 | 1 | 5.608 | 7.117 | 7.079 |
| N4 | 1 | 0 | 6.387 | 8.018 | 8.018 |
| N5 | 0 | 0 | 6.018 | 7.595 | 7.513 |
| N5 | 1 | 1 | 5.4 | 6.965 | 6.853 |
| N6 | 0 | 1 | 5.608 | 8.464 | 7.975 |
| N6 | 1 | 0 | 6.422 | 9.23 | 8.839 |
| N7 | 0 | 0 | 6.422 | 8.839 | 8.51 |
| N7 | 1 | 1 | 5.608 | 7.932 | 7.554 |
| N8 | 0 | 1 | 5.608 | 8.328 | 7.637 |
| N8 | 1 | 0 | 6.422 | 9.331 | 8.556 |
| least | | | 5.4 (N3, D = 1) | 6.965 (N5, D = 1) | 6.853 (N5, D = 1) |

Runs: schematic build/upset/extraction/schematic/upset/bl_rlat_r2_x1/qcrit/ss.csv, Magic build/upset/extraction/magic/upset/bl_rlat_r2_x1/qcrit/ss.csv, KLayout-PEX build/upset/extraction/kpex/upset/bl_rlat_r2_x1/qcrit/ss.csv.

Against the schematic, the critical charges on the Magic netlist differ by +26% to +51% (median +44%). Against the schematic, the critical charges on the KLayout-PEX netlist differ by +25% to +42% (median +35%). The KLayout-PEX netlist differs from the Magic netlist by at most 8% (N8 with D = 1 stored, where it is lower).

### tt

| node | D stored | node at | schematic (fC) | Magic (fC) | KLayout-PEX (fC) |
|---|---|---|---|---|---|
| N1 | 0 | 0 | 9.483 | 12.91 | 12.3 |
| N1 | 1 | 1 | 8.105 | 11.46 | 10.86 |
| N2 | 0 | 1 | 7.889 | 11.04 | 10.57 |
| N2 | 1 | 0 | 9.691 | 12.91 | 12.57 |
| N3 | 0 | 0 | 8.603 | 11.65 | 10.98 |
| N3 | 1 | 1 | 7.273 | 10.12 | 9.535 |
| N4 | 0 | 1 | 7.932 | 9.691 | 9.691 |
| N4 | 1 | 0 | 9.691 | 11.46 | 11.59 |
| N5 | 0 | 0 | 8.603 | 10.45 | 10.29 |
| N5 | 1 | 1 | 7.273 | 9.032 | 8.935 |
| N6 | 0 | 1 | 7.975 | 11.16 | 10.63 |
| N6 | 1 | 0 | 9.691 | 13.05 | 12.43 |
| N7 | 0 | 0 | 9.691 | 12.5 | 12.04 |
| N7 | 1 | 1 | 7.932 | 10.63 | 10.18 |
| N8 | 0 | 1 | 7.932 | 11.16 | 10.29 |
| N8 | 1 | 0 | 9.691 | 13.05 | 12.1 |
| least | | | 7.273 (N3, D = 1) | 9.032 (N5, D = 1) | 8.935 (N5, D = 1) |

Runs: schematic build/upset/extraction/schematic/upset/bl_rlat_r2_x1/qcrit/tt.csv, Magic build/upset/extraction/magic/upset/bl_rlat_r2_x1/qcrit/tt.csv, KLayout-PEX build/upset/extraction/kpex/upset/bl_rlat_r2_x1/qcrit/tt.csv.

Against the schematic, the critical charges on the Magic netlist differ by +18% to +41% (median +35%). Against the schematic, the critical charges on the KLayout-PEX netlist differ by +20% to +34% (median +28%). The KLayout-PEX netlist differs from the Magic netlist by at most 8% (N8 with D = 0 stored, where it is lower).
