# blstash datasheet

Figures of the built cells against the kit's own, each naming the run that made it.
Delay, capacitance and leakage come with the characteriser (pending row `brief:char`).

## bl_iso_and_x1 (Y = A & !ISO, on VDDR)

| figure | bl_iso_and_x1 | sg13g2_and2_1 | run |
|---|---|---|---|
| area | 47.17 um2 (6.24 x 7.56 um, 13 sites of bl_site) | 9.07 um2 (2.40 x 3.78 um) | ours: `signoff run signoff/blstash.toml` on 2026-12-20, figure bl_iso_and_x1.area_um2 = 47.1744; the kit's: SIZE of sg13g2_and2_1 in the kit's sg13g2_stdcell LEF |
| wiring capacitance | 4.36 fF | - | the same signoff run, figure bl_iso_and_x1.wiring_fF (Magic extraction, C only) |
| devices | 6 (inverter 0.64/0.84 um, NOR2 output stage 0.74/1.12 um, L 0.13 um) | 6 (0.64/0.84 and 0.74/1.12 um) | schematic cells/bl_iso_and_x1.spice; the kit's sg13g2_stdcell CDL |

Where the area goes: the cell is double height (two kit rows), and the always-on island
keeps 2.10 um (NW.b1 1.8 um plus the kit's largest NWell overhang of 0.30 um) from both
sides, so 2 x 2.10 x 7.56 = 31.8 um2 of the 47.2 um2 are the keep-out columns that the
VDDV wells of neighbours may reach into. The island itself is 2.04 um wide, the least
whole number of 0.48 um sites that holds the NOR2's PMOS row with NW.c on both sides; the
inverter sits in the upper row and the AN gate line crosses under the VDDV rail on
GatPoly.
