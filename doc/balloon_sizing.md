# Balloon sizing

## Design

The 24-CE balloon of bl_rlat_r4_x1 is sized by two pairs of widths. The CE pair sets the
NMOS and PMOS width of every device in every C-element stack, gated or not, and the TG pair
sets the NMOS and PMOS width of the five transmission gates that write N1, N3, N9, N11 and
N17. The GATEB inverters and the output buffer stay at the widths `Sizes` gives them by
default. The cost of a point is its total device width, `Sizes.total(4)`, which counts the
CEs, the TGs and their GATEB inverters and leaves out the buffer, since it is the same at
every point.

The grid is a design choice, kept small so that the study runs in under two hours on four
cores. It crosses three CE pairs with two TG pairs, six points in all.

| CE NMOS/PMOS (nm) | TG NMOS/PMOS (nm) |
|---|---|
| 300/420, 420/640, 560/840 | 420/420, 640/640 |

Every figure comes from the schematic netlist of the point, written from
`cells.rlat.netlist` with the point's `Sizes`, and the kit's models at the corners of the
locked specification (tt at 1.2 V and 25 °C, ss at 1.08 V and 125 °C). Wiring is left
out, so the drawn cell's figures will differ.

## Criteria

The chosen point is the one of least total width at which all four of these hold.

**(a) Upsets.** Every set of one and two balloon nodes (300 sets) and the eleven QNU lists
of the reference paper, Designs of Two Quadruple-Node-Upset Self-Recoverable Latches for
Highly Robust Computing in Harsh Radiation Environments, Section IV-B, Table III, recover in
both stored states at tt and at ss. Each list is struck on the upset engine's ladder (the
least charge that puts every listed node past VDD/2 together, then 50 fC and 200 fC where
they are not below it), and it recovers when every counted rung leaves every node within 10% of its rail and, where the
oracle leaves Q's node alone, Q within 10% throughout. A list whose runs fail their own
checks stops the tool rather than counting as a verdict.

**(b) Write at ss.** CE11 is not clock-gated, so the TG on N11 fights it at the start of
every write. The bench sets the balloon by `.ic` to the state that stores the old value,
raises GATE with D at the new value and holds it high for 1 ns between the midpoints of its
20 ps edges, then lowers it. The write is complete when every balloon node is within 10% of
its new rail 0.5 ns after GATE falls, in both directions. The write pulse and the settling
time are design choices. At ss the last node of the balloon settles about 1 ns after GATE
rises at every point (the table), since the new value travels round the loops one CE at a
time. The table also gives the fight time, from GATE's rising midpoint until N11 passes VDD/2, the longer of
the two directions.

**(c) Critical charge at tt.** The least critical charge over every balloon node in both
states is at least that of sg13g2_dlhq_1's storage nodes, found by the same engine
(`engine.criticals`, the same strike shape and search) on the kit cell's extracted netlist.
The engine gives each critical charge as the least charge that crossed, to 1% of the most
that did not, and its search visits the same charges for every node. Two figures within 1%
of each other can therefore come out equal, and neither can be called the larger. Where the
brackets of a point's least figure and the kit's overlap, every tied node and state of both
is searched again from its bracket to 0.1%, with the engine's own strike and search, and the
finer figures decide. (c) is the goal rather than a gate. A point below it stays a
candidate, and the miss is listed with the chosen point.

**(d) Floating D at ss.** On the 8-CE latch bl_rlat_r2_x1 with the same `Sizes`, GATE is
held low, the stored state is set by `.nodeset` (0, then 1), and D is swept by `.dc` from 0
to VDD in 0.05 V steps, with VDD itself as the last point. The excess is the largest VDDR
current of the sweep less the smaller of the currents at D = 0 and D = VDD, and it must stay
under 5 nA. A transient would read settling currents, so the sweep is a DC one. Every node
must stay within 10% of its stored rail through the sweep, or the bench fails. The table
gives the plain largest current as well.

## Order of the runs

(b), (c) and (d) are cheap and run on every point. (a) costs about half an hour a corner on
four cores, so it runs only on candidates, one at a time, until one passes. The candidates
are the points that meet (b) and (d). Those that also meet (c) come first, in order of total
width, and the others follow, in order of total width, in case none of the first passes.
Each candidate runs tt first and skips ss if tt misses. The first candidate that passes (a)
at both corners is chosen, and a chosen point below (c) has the miss listed. Equal totals go
to the narrower CEs, then the narrower TGs.

Each figure is kept in build/sizing as JSON as soon as it is found (the upsets in parts of 32
lists), so that a run started again resumes. A checkpoint that cannot be read stops the run.
The waveforms of the lists that recovered are removed once their part is kept.

## Results

<!-- generated by tools/balloon_sizing.py from build/sizing: run `make sizing` rather than edit -->

sg13g2_dlhq_1's least critical charge is 7.273 fC at qint with D = 1 stored, by the same engine on its extracted netlist at tt. Searched again to 0.1% against the balloon figures that tie with it, it is 7.246 fC at qint with D = 1 stored.

| CE n/p (nm) | TG n/p (nm) | Total width (µm) | Write at ss (last node settled after GATE rises) | N11 fight at ss (ps) | Least Qcrit at tt (fC) | Float excess at ss (nA) | Largest current (nA) | (a) at tt | (a) at ss |
|---|---|---|---|---|---|---|---|---|---|
| 300/420 | 420/420 | 45.24 | complete, settled in 1005 ps | 121 | 5.088 at N1, D = 1 (below) | 0.623 | 1.4 | not run: a point that meets (c) passed | not run: a point that meets (c) passed |
| 300/420 | 640/640 | 47.44 | complete, settled in 975 ps | 64 | 5.313 at N16, D = 0 (below) | 1.03 | 1.81 | not run: a point that meets (c) passed | not run: a point that meets (c) passed |
| 420/640 | 420/420 | 62.92 | complete, settled in 1035 ps | 210 | 7.273 at N1, D = 1; searched again, 7.256 at N17, D = 1, against 7.246 | 0.623 | 1.63 | 622 of 622 | 622 of 622 |
| 420/640 | 640/640 | 65.12 | complete, settled in 991 ps | 91 | 7.554 at N1, D = 1 | 1.03 | 2.04 | not run: a narrower candidate passed | not run: a narrower candidate passed |
| 560/840 | 420/420 | 80.60 | complete, settled in 1045 ps | 259 | 9.381 at N1, D = 1 | 0.623 | 1.84 | not run: a narrower candidate passed | not run: a narrower candidate passed |
| 560/840 | 640/640 | 82.80 | complete, settled in 993 ps | 188 | 9.639 at N1, D = 1 | 1.03 | 2.25 | not run: a narrower candidate passed | not run: a narrower candidate passed |

The chosen point is `Sizes(ce_n=420, ce_p=640, tg_n=420, tg_p=420)`, 62.92 µm of device width.
Its least critical charge ties with sg13g2_dlhq_1's at the engine's 1% and is 0.13% above it after the finer search, a slim margin on (c).

The figures were made by `make sizing` on this machine on 2026-12-20, 4 ngspice runs at a time; the measurements took 76 minutes of wall time.

<!-- end of the generated part -->
