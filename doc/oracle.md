# The balloon and its oracle

The balloon stores the retention cells' state in loops of eight two-input inverting
C-elements (CEs). Node Nk is the output of CEk. Every CE takes its predecessor in its own
loop and one node of the loop before it, the last loop feeding the first, so that each node
drives exactly two CEs. A balloon of recover = N has N - 1 loops and is claimed to recover
from any upset of up to N nodes. The topology is held in `src/blstash/balloon.py`, which
the schematic, the layout and the oracle all read.

| recover | CEs | cross offsets | Q | TG-written nodes | clock-gated CEs | cells |
|---|---|---|---|---|---|---|
| 2 | 8 | 5 | N1 | N1, N3, N5 | CE1, CE3, CE5 | bl_rlat_r2_x1 |
| 3 | 16 | 5, 7 | N9 | N1, N3, N9, N11 | CE1, CE3, CE9, CE11 | bl_rlat_r3_x1 |
| 4 | 24 | 5, 7, 7 | N9 | N1, N3, N9, N11, N17 | CE1, CE3, CE9, CE17 | bl_rlat_r4_x1, bl_rdff_r4_x1, bl_rdffr_r4_x1 |

The CE at position i of loop k takes position i + offset of loop k - 1, counted modulo
eight. With offsets 5, 7, 7 this is the 24-CE wiring of the reference paper ("Designs of
Two Quadruple-Node-Upset Self-Recoverable Latches for Highly Robust Computing in Harsh
Radiation Environments", Section IV-A): CE1 takes N8 and N22, CE2 takes N1 and N23, CE4
takes N3 and N17, CE10 takes N9 and N1 and CE18 takes N17 and N9. Odd nodes store D and
even nodes !D. The paper gives no wiring for 8 or 16 CEs; those of recover 2 and 3 were
chosen by the oracle, as described under "Wirings of 8 and 16 CEs".

## The switch-level model

A CE drives !a when both its inputs are a and holds its output otherwise. One node changes
at a time, in any order. In hold mode the TGs are off and every CE drives. In transparent
mode the TGs drive their nodes to D and the gated CEs are off. A TG against an ungated CE
that drives the other value is X, so the node may take either value for as long as the
fight lasts.

An upset forces a set of nodes to the wrong value in hold mode while the other nodes
evolve, and releases them at any moment. The latch recovers when the stored state is
reachable from every state reachable after the release, which makes it the only final
state. This assumes, as asynchronous circuits usually do, that a CE which stays excited
fires within a finite time, so no run can circle forever past an exit. A write from either stored value completes when the same holds in transparent mode
for the state that stores the new D.

## Two methods

The explicit search (`oracle/search.py`) walks the state graph. It first follows a single
path, firing the first excited CE until none is. If that path settles anywhere but the
stored state, the set fails at once. Otherwise every state reachable while the set is
forced is found breadth first, every state reachable after release is added to a networkx
graph, and the set recovers when each of them is an ancestor of the stored state. A search
may visit at most 32,768 states in each phase, and a search past that limit is undecided.
The state counts in the tables below are those of the sets searched in full. Sets decided
by the first path are not counted.

The z3 proof (`oracle/proof.py`) takes the upset set as 24 (or 16, or 8) Booleans under a
cardinality bound. The forced phase is unrolled for a stated number of steps, in each of
which at most one excited CE fires. It rests on the following argument. In a stored state
both inputs of every CE agree, so a node can turn wrong only when both its inputs are wrong
and can turn right only when both are right. If the wrong nodes contain a trap, a
non-empty set in which every node has an input in the set, no node of the trap can ever
turn right first, and the stored state is lost. Otherwise some wrong node has both inputs
right, and firing it leaves a smaller set that still holds no trap, so the stored state
can be reached. Every state reachable from the upset lies inside the closure of the set
(the nodes added by repeatedly taking every node whose two inputs are both in it), and the
closure itself is reached in the forced phase within one step per added node. A set
therefore fails exactly when some state of the forced phase holds a trap, and the number
of nodes less one is always enough steps. The steps unrolled are the greater of that and
the deepest state of the explicit search, and both are printed.

For every size and stored state, z3 lists the failing sets one at a time, each found set
being blocked before the next query. The final unsat query proves that no other set of
that size fails. The list must equal the explicit search's list of failing sets, set by
set. The loops and any lists given are decided by both methods one set at a time. Every
query has a resource limit of 200,000,000 z3 rlimit units, counted and not timed. The count
a query uses varies a little from run to run, which the margin covers. An
`unknown`, a search past its state limit or any disagreement fails the run.

The write is decided by the explicit search alone. It has one start state in each
direction, and the whole graph is small (263 states for recover 4).

## Results

`make oracle` runs `blstash oracle --recover N` for N = 2, 3 and 4, with
`--lists tests/cases/r4_paper_qnu.txt` for 4, and writes `build/oracle/balloon_rN.json`.
CI runs it on every landing. The figures below are from those runs; each is the same in
both stored states.

| recover | sets of 1 to N nodes a state | failing | failing sets of N + 1 nodes | whole loops | writes | every TG needed |
|---|---|---|---|---|---|---|
| 2 | 36 | 0 | 24 of 3 nodes | the loop fails | complete | yes |
| 3 | 696 | 0 | 164 of 4 nodes | both fail | complete | yes |
| 4 | 12,950 | 0 | 72 of 5 nodes | all three fail | complete | yes |

Every claim holds for the three balloons, and the two methods agree on every set and
state. The failing sets of N + 1 nodes are all minimal, because no smaller set fails. They
and the loops are the sets that placement must spread, and they are written to the JSON
file. Failing sets larger than N + 1 nodes can be minimal as well. For recover 2 every one
is listed, as described under "Minimal failing sets of recover 2". For recover 3 and 4
they are not (pending row `case:oracle_larger_minimal_sets`).

| recover | deepest forced-phase state | most states in one search | z3 steps | z3 queries | most rlimit units in one query |
|---|---|---|---|---|---|
| 2 | 1 step | 12 | 7 | 56 | 10,276 |
| 3 | 4 steps | 95 | 15 | 340 | 572,395 |
| 4 | 9 steps | 1,245 | 23 | 182 | 8,883,699 |

For recover 4, `blstash oracle --recover 4 -j 1` (both methods, every set of 1 to 5
nodes in both states, the paper's lists) took a median of 144 s of wall time on one core
of this machine (whole-process timings, two runs, 135 and 153 s).

### Minimal failing sets of recover 2

The 8-CE balloon is small enough for every one of its 255 non-empty node sets to be searched
in each stored state. `claims.minimal_failing` does so with the explicit search and keeps
each failing set that holds no smaller failing set in the same state. It refuses a balloon
of more than eight nodes (`MINIMAL_NODES`), so the 16 and 24 nodes of recover 3 and 4 are not
enumerated, and a search past its state limit fails the run. The sets are written to the
JSON file under `minimal_failing_sets_any_size`, each with its stored state (`d`), and the
key is `null` for recover 3 and 4. The counts below are from `blstash oracle --recover 2`.

| nodes | minimal failing sets at D = 0 | at D = 1 |
|---|---|---|
| 3 | 24 | 24 |
| 4 | 4 | 4 |

The sets of three nodes are the failing sets of N + 1 nodes above. The four sets of four
nodes are N1 N2 N5 N6, N1 N4 N5 N8, N2 N3 N6 N7 and N3 N4 N7 N8, each two neighbours and the
two nodes four places on. The whole loop holds failing sets of three nodes and is therefore
not minimal, although `minimal_failing_sets`, the key of the sets of N + 1 nodes and the
loops, still lists it. Both states give the same sets.

## Wirings of 8 and 16 CEs

`blstash oracle --recover N --derive` runs the explicit search on every wiring of the
family: odd offsets (an even one would ask a CE's inputs to store opposite values) and,
for a single loop, not 7, which would give a CE its predecessor twice. Counts are failing
sets at D = 0.

| offsets | 1 node | 2 nodes | 3 nodes | 4 nodes |
|---|---|---|---|---|
| 1 | 0 | 16 | 56 | |
| 3 | 0 | 4 | 24 | |
| 5 | 0 | 0 | 24 | |
| 1, 1 / 3, 7 / 5, 5 / 7, 3 | 0 | 0 | 0 | 388 |
| 1, 3 / 3, 1 / 5, 7 / 7, 5 | 0 | 0 | 0 | 164 |
| 1, 5 / 3, 3 / 5, 1 / 7, 7 | 0 | 8 | 112 | 700 |
| 1, 7 / 3, 5 / 5, 3 / 7, 1 | 0 | 24 | 288 | 1,436 |

Two of the three single loops fail at two nodes, and half of the 16-CE wirings fail at two
nodes. For 16 CEs the counts depend only on the sum of the offsets modulo eight. The rule
keeps the wirings in which no set of N nodes or fewer fails and takes the one with the
fewest failing sets of N + 1. Where several tie, the paper's offsets (5 into the first
loop, 7 into each later one) are kept if among them. That gives 5 for recover 2 and 5, 7
for recover 3. The same run then searches the TG-written nodes. It takes the fewest nodes
that store D, Q among them and every CE under a TG gated, whose writes complete in both
directions, and the first in node order where several tie. For recover 4 that search
returns the paper's five nodes. The command exits non-zero if `balloon.py` differs from
what it derives.

## The write

In the 24-CE balloon CE11 is not gated, as in the paper's text, so the TG on N11 fights
CE11 at the start of a write. The fight ends once CE10 has passed the new N9 and N1 to N10,
because CE11's inputs (N10 and N2) then disagree and CE11 holds. With the fight taken as
X the write still completes in both directions, and the run counts a fight in 112 of the
263 reachable states. In SPICE the TG wins the fight at ss at every point of the balloon
sizing's grid, and with the chosen widths N11 passes VDD/2 210 ps after GATE rises
("Balloon sizing"), so CE11 stays ungated. Without any one of the five TGs, some write
fails.

## The paper's lists and case analysis

The eleven QNU lists of the paper's Table III are in `tests/cases/r4_paper_qnu.txt`,
written by `tools/qnu_lists.py` from the reference text. All eleven recover in both
states by both methods (the `make oracle` run of recover 4).

The paper's Section IV argues from those eleven lists, grouped into four cases, and takes
a worst case in each. The oracle decides all 10,626 sets of four nodes instead, and it
agrees with the paper's conclusion. In the cases the paper walks through, the nodes it
says the errors reach are the closure of the set: none beyond the set for N1, N2, N3 and
N4 (Case 1), N10, N11 and N12 for N1, N2, N3 and N9 (Case 2), N11 for N1, N9, N2 and N10 (Case 3), and N2, N10, N18, N11, N19 and N20 for N1,
N9, N17 and N23 (Case 4). The paper's reason for recovery in each, that the inputs of CE1,
CE9, CE17 or CE23 stay right, is the absence of a trap.

The oracle and the paper differ in three places.

1. The paper states that (N - 1) x 8 CEs recover from N-node upsets without giving a
   wiring. Two of the three 8-CE wirings and eight of the sixteen 16-CE wirings of the
   family fail at two nodes, so the claim holds only for a chosen wiring.
2. The paper explains failure by eight nodes of one loop. In the 24-CE balloon, 72 sets of
   five nodes already fail in each state, for example N1, N2, N3, N9 and N17. The paper
   claims recovery only up to four nodes, so this does not contradict it. The five-node
   sets are nevertheless the ones that matter for placement, more than the loops.
3. The paper simulates each list at Q = 0 and Q = 1. In the switch-level model the
   evolution of the set of wrong nodes does not depend on the stored value, so the two
   states give the same verdict for every set. Only SPICE, with unequal NMOS and PMOS
   strengths, can tell them apart.

## The cut-input fault

The `ce_input_cut` fault in `signoff/blstash.toml` cuts CE2's input from N23, turning CE2
into an inverter of N1. Its command is `make oracle RECOVER=4`. On the patched copy, five
sets of four nodes fail in each state, the run prints `FAIL upsets_recover` and exits 1,
and on the clean copy every claim holds. When the loop input (N1) is cut instead, every
upset of up to four nodes still recovers. The claim on the loops then fails, because the
outer loop no longer holds a trap, and the run reports 982 failing five-node sets instead
of 72 (a run of the oracle on a copy patched that way).
