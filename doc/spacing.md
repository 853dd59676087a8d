# Critical radius

A particle track deposits charge within some collection radius of its path. The balloon
loses its state only when one strike upsets every node of a failing set, so the spacing of
the nodes' diffusions sets how large that radius must be before one track can do it. For a
failing set S, the critical radius R(S) is the least radius of a closed disc that touches,
for every node of S, at least one source/drain diffusion connected to that node. A track
whose collection radius is under R(S) cannot upset all of S.

The diffusions of node k are the following source/drain pieces.

| net | pieces | when |
|---|---|---|
| N*k* | the drains of the C-element that drives node k, and the diffusions of any write TG on it | always |
| GATEB*k* | the drains of the TG's own GATEB inverter, which writes node k when struck | node k has a write TG |

The TG nodes are the balloon's written nodes for the cell's recover level. The report
gives R(S) for every failing set in the order given, then the least R(S) with the set
that sets it. For the hand-worked cell of the tests the report reads as follows.

    N1 N2 N3  D=0  R(S) = 2.500 um
    N1 N2  D=1  R(S) = 1.500 um
    least R(S) = 1.500 um at N1 N2 (D=1)

Radii are printed in um to three decimals. The least is compared at that precision, and
of equal values the first set given is taken.

## Placement

A drawn balloon cell is one row of slots (src/blstash/place.py): each C-element, each
gated C-element with the TG that writes its node, each GATEB inverter and each stage of
Q's buffer. The nodes that follow D are driven in the lower half and the others in the
upper, because every C-element reads nodes of the other polarity, and a slot's gates run on
as GatPoly lanes into the other half, where they meet their nets' Metal2 tracks. Each
half has five tracks, and an order of slots is drawable only when the nets of each half
fit them (a left-edge assignment).

`blstash place CELL` (`make place`) searches the orders. Each search swaps pairs of slots
from a fixed seed for a fixed count of swaps (4,000), from the halves alternating in node
order. It first brings every half within its tracks, then makes the least, over the
oracle's minimal failing sets of any size, of the x-window that holds one diffusion of
every node of the set as large as it can, with ties going to fewer sets at that least and
then to the narrower order. The x-window is twice the part of R(S) along the row, and it
ranks an order from the slot descriptions alone in microseconds. Sixteen searches run from
seeds 1 to 16, and of their best orders the one kept has the largest least R(S) computed
on the pieces its slots will draw, then the best x-window, then the lower seed. The kept
order is committed as src/blstash/cells/CELL.order, which the layout reads, and the signoff
run's rebuilt check compares it with the one `make place` writes in CI. `blstash spacing
CELL` then measures R(S) on the GDS as built and prints the order it used.

For bl_rlat_r2_x1 the searches end at least R(S) of 1.245 to 2.803 um on the slots, and
two seeds reach 2.803 um. The kept order (seed 8) has a least x-window of 4.575 um, and the
28 minimal failing sets (the same in both states) measure as follows on the drawn cell
(`blstash spacing bl_rlat_r2_x1` after `make cells`), equal to 1 nm to the figure on the
slots.

| figure | value |
|---|---|
| least R(S) | 2.803 um, at N3 N4 N7 N8, both states |
| next sets | N3 N5 N7 2.863 um, N3 N4 N5 2.902 um, N3 N5 N8 2.994 um |
| largest R(S) | 9.040 um (N1 N2 N5 N6, N2 N3 N6 N7, N2 N4 N6, N2 N6 N8) |

The searches keep only orders whose nets fit five tracks a half, so the least R(S) is the
best they found among drawable orders, not among every order. The halves alternating in
node order, where each search starts, need eight tracks in the upper half.

## Reading the layout

The cell is read from its GDS with KLayout, in a database unit of 1 nm, on the kit's
layers as the stream layer map and layer table name them. Source/drain pieces are Activ
minus GatPoly, so the two sides of a gate are separate pieces. Nets are traced from the
pieces through Cont to Metal1, through Cont between GatPoly and Metal1 (nets pass through
poly lanes in the balloon), and through Via1 to Metal2. A Metal1 or Metal2 text label
names the net of the metal under it. Each piece is returned as its rectangle, and a bent
piece is cut into horizontal rectangles. The substrate and well ties under the rails are
Activ too, but they lie on VSS and VDDR and take no part.

Reading fails with an error naming the file and the value in these cases:

- the file is missing, cannot be read as GDS, or has a database unit other than 1 nm
- the file has no cell of the name given
- a net asked for has no label, or its label sits on two unconnected nets
- a labelled net has no source/drain piece
- a label sits on no metal, or two different labels sit on one net
- a piece is not Manhattan

## Solver

For each set, the groups are the nodes and each group holds the rectangles of that
node's pieces. The distance from a point to a rectangle is zero inside it. The radius is
the least, over centres c, of the largest over groups of the distance from c to the
group's nearest rectangle. For one choice of rectangle a group this is a convex function
of c, but the least over choices is not, so the centre is found by branch and bound over
squares of the plane rather than by descent.

The search starts from a square over the bounding box of every rectangle, since the best
centre lies in that box. Each square is given an achieved radius, that of its centre, and
a bound below which no point of the square can go, the largest over groups of the least
distance from the square to a rectangle of the group. Squares whose bound is within
0.1 nm of the best radius so far are dropped and the rest are split in four, until none
is left. The result is therefore at most 0.1 nm above the exact radius, and the disc it
gives touches a rectangle of every group, which is the one reported for each node.

The work is set by the squares left near the optimum. A set whose best disc may slide
along two parallel diffusion edges keeps a row of squares along those edges down to the
last level, which is the slowest case. A search that examines more than 2,000,000 squares
stops with an error rather than returning a radius.

## Functions

| function | returns |
|---|---|
| `radius(groups)` | the radius in nm and, for each group, the index of the rectangle touched |
| `diffusions(gds_path, cell, nets)` | each net's source/drain rectangles in nm |
| `measure(gds_path, cell, sets, recover)` | one result a set (nodes, D, R(S) in um, the net and rectangle touched for each node) and the least |
| `least(results)` | the least result, the first given among equals at 1 nm |
| `report(results, lowest)` | the report's lines |

Sets are given as (nodes, D) with nodes as balloon node numbers. A node outside the
balloon, a state other than 0 or 1, an empty set or an empty list of sets is an error.

## Tests

The solver is checked against hand formulas: half the distance between two rectangles,
zero for rectangles that overlap, the circumradius of an equilateral triangle of points,
and half the longest side of an obtuse triangle. Random sets are checked against the
least over a 1 nm grid, a group with a near and a far rectangle is checked in both orders,
and the square limit is checked with a set that needs exactly one square, at a limit of one
and of none.

The layout tests write small GDS files. In the hand-worked cell (recover 2) the pieces of
N2, GATEB1 and N3 have nearest corners at (400, 400), (3400, 400) and (400, 4400) nm, a
right triangle with legs of 3000 and 4000 nm, so R(N1 N2 N3) is half the hypotenuse,
2500 nm. N1 is reached there through its TG's GATEB1 inverter, whose drain is nearer
than N1's own, and the N1 N2 and N2 N3 pairs give 1500 and 2000 nm. The nets reach their
labels through Metal1, through Via1 to Metal2 and through a GatPoly lane, and a ptap
strip lies under a VSS rail. The least is checked with unequal sets and with equal sets,
each in both orders, and every error listed under reading the layout has a case.
