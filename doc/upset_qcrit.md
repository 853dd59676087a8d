<!-- Written by tools/upset_table.py qcrit from build/upset/sg13g2_dlhq_1/qcrit/tt.csv, build/upset/bl_rlat_r2_x1/qcrit/tt.csv, build/upset/bl_rlat_r4_x1/qcrit/tt.csv (`make qcrit`, 2026-12-20); run it again rather than edit. -->

# Critical charges

The least charge of a 50 ps double-exponential strike that moves one node past VDD/2, in hold mode, by the upset engine's bisection to 1% (`make qcrit`). Each figure is the least charge that crossed, beside the most that did not, so figures that are equal here agree within 1%.

## sg13g2_dlhq_1, tt

Netlist: extracted build/extracted/sg13g2_dlhq_1.spice. Least: qint at 1 (D = 1 stored), 7.273 fC.

| node | D stored | node at | critical charge (fC) | most that did not cross (fC) |
|---|---|---|---|---|
| qint | 0 | 0 | 10.63 | 10.57 |
| qint | 1 | 1 | 7.273 | 7.234 |
| qint_b | 0 | 1 | 21.48 | 21.37 |
| qint_b | 1 | 0 | 27.26 | 27.12 |

## bl_rlat_r2_x1, tt

Netlist: schematic build/upset/bl_rlat_r2_x1/bl_rlat_r2_x1.schematic.spice. Least: N3 at 1 (D = 1 stored), 7.273 fC.

| node | D stored | node at | critical charge (fC) | most that did not cross (fC) |
|---|---|---|---|---|
| N1 | 0 | 0 | 9.483 | 9.432 |
| N1 | 1 | 1 | 8.105 | 8.061 |
| N2 | 0 | 1 | 7.889 | 7.846 |
| N2 | 1 | 0 | 9.691 | 9.639 |
| N3 | 0 | 0 | 8.603 | 8.556 |
| N3 | 1 | 1 | 7.273 | 7.234 |
| N4 | 0 | 1 | 7.932 | 7.889 |
| N4 | 1 | 0 | 9.691 | 9.639 |
| N5 | 0 | 0 | 8.603 | 8.556 |
| N5 | 1 | 1 | 7.273 | 7.234 |
| N6 | 0 | 1 | 7.975 | 7.932 |
| N6 | 1 | 0 | 9.691 | 9.639 |
| N7 | 0 | 0 | 9.691 | 9.639 |
| N7 | 1 | 1 | 7.932 | 7.889 |
| N8 | 0 | 1 | 7.932 | 7.889 |
| N8 | 1 | 0 | 9.691 | 9.639 |

## bl_rlat_r4_x1, tt

Netlist: schematic build/upset/bl_rlat_r4_x1/bl_rlat_r4_x1.schematic.spice. Least: N1 at 1 (D = 1 stored), 7.273 fC.

| node | D stored | node at | critical charge (fC) | most that did not cross (fC) |
|---|---|---|---|---|
| N1 | 0 | 0 | 8.603 | 8.556 |
| N1 | 1 | 1 | 7.273 | 7.234 |
| N2 | 0 | 1 | 7.889 | 7.846 |
| N2 | 1 | 0 | 9.691 | 9.639 |
| N3 | 0 | 0 | 8.603 | 8.556 |
| N3 | 1 | 1 | 7.273 | 7.234 |
| N4 | 0 | 1 | 7.975 | 7.932 |
| N4 | 1 | 0 | 9.691 | 9.639 |
| N5 | 0 | 0 | 9.691 | 9.639 |
| N5 | 1 | 1 | 7.932 | 7.889 |
| N6 | 0 | 1 | 7.932 | 7.889 |
| N6 | 1 | 0 | 9.691 | 9.639 |
| N7 | 0 | 0 | 9.691 | 9.639 |
| N7 | 1 | 1 | 7.932 | 7.889 |
| N8 | 0 | 1 | 7.889 | 7.846 |
| N8 | 1 | 0 | 9.639 | 9.587 |
| N9 | 0 | 0 | 9.432 | 9.381 |
| N9 | 1 | 1 | 8.105 | 8.061 |
| N10 | 0 | 1 | 7.975 | 7.932 |
| N10 | 1 | 0 | 9.691 | 9.639 |
| N11 | 0 | 0 | 10.29 | 10.23 |
| N11 | 1 | 1 | 8.51 | 8.464 |
| N12 | 0 | 1 | 7.975 | 7.932 |
| N12 | 1 | 0 | 9.691 | 9.639 |
| N13 | 0 | 0 | 9.691 | 9.639 |
| N13 | 1 | 1 | 7.932 | 7.889 |
| N14 | 0 | 1 | 7.932 | 7.889 |
| N14 | 1 | 0 | 9.691 | 9.639 |
| N15 | 0 | 0 | 9.691 | 9.639 |
| N15 | 1 | 1 | 7.932 | 7.889 |
| N16 | 0 | 1 | 7.889 | 7.846 |
| N16 | 1 | 0 | 9.639 | 9.587 |
| N17 | 0 | 0 | 8.603 | 8.556 |
| N17 | 1 | 1 | 7.273 | 7.234 |
| N18 | 0 | 1 | 7.932 | 7.889 |
| N18 | 1 | 0 | 9.639 | 9.587 |
| N19 | 0 | 0 | 9.691 | 9.639 |
| N19 | 1 | 1 | 7.932 | 7.889 |
| N20 | 0 | 1 | 7.932 | 7.889 |
| N20 | 1 | 0 | 9.639 | 9.587 |
| N21 | 0 | 0 | 9.691 | 9.639 |
| N21 | 1 | 1 | 7.932 | 7.889 |
| N22 | 0 | 1 | 7.889 | 7.846 |
| N22 | 1 | 0 | 9.639 | 9.587 |
| N23 | 0 | 0 | 9.691 | 9.639 |
| N23 | 1 | 1 | 7.932 | 7.889 |
| N24 | 0 | 1 | 7.889 | 7.846 |
| N24 | 1 | 0 | 9.639 | 9.587 |
