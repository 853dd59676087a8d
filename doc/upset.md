# The upset engine

The upset engine judges a balloon latch by striking its nodes in SPICE. A strike is a
double-exponential current (rise 5 ps, fall 50 ps) between the struck node and the bulk of
the device that drives it: a node at 1 is discharged to VSS, a node at 0 is charged from
VDDR. Every node of a list is struck at the same instant with the same charge, in hold
mode, after the latch has been written and has settled. The switch-level oracle
("The balloon and its oracle") says which sets must recover; the engine shows what the
sg13_lv devices do at 1.2 V.

## The latches

`src/blstash/cells/rlat.py` describes the devices of bl_rlat_r2_x1 (8 CEs) and
bl_rlat_r4_x1 (24 CEs) from the balloon's topology. Each CE is two PMOS in series from
VDDR and two NMOS in series to VSS. A clock-gated CE adds a PMOS driven by GATE at the
VDDR end and an NMOS driven by its own GATEB at the VSS end, so that the node's own
diffusions are those of the data devices. A TG from D writes each written node, and each
TG and the CE it gates have a GATEB inverter of their own (review R18). Q is buffered from
Q's node by two inverters. Every device is on VDDR and VSS, and VDDV passes the cell
unused.

| pin | direction | use |
|---|---|---|
| D | input | data, through the TGs only |
| GATE | input, always-on | 1 transparent, 0 hold |
| Q | output | D as last written |
| VDDR | supply | always-on power of every device |
| VDDV | supply | switched rail, passes the cell |
| VSS | ground | |

D reaches only the source and drain of the TGs and drives no gate, so a floating D cannot
open a path from VDDR to VSS. The float excess that remains is TG leakage into D, which
the balloon sizing keeps under the specification's 5 nA at ss.

The device widths are those the balloon sizing chose ("Balloon sizing"), the same for the
8-CE and the 24-CE balloon.

## A run

Each run is one plain ngspice deck in a folder of its own, on one thread. The balloon's
nodes start at their stored values by `.ic`, GATE is high until 0.2 ns with D at the
stored value, and D then holds that value, or the opposite one for a list with a control
net. The strike comes at 0.5 ns and the run ends 1.5 ns later, where every storage node
must be back within 10% of VDD of its rail. The kit's model lines are those of the corner
in the specification.

The simulator integrates the ideal strike source only at its own time points, and a 20 ps
step near the strike delivered 4% too much charge. A PWL source with a corner every 5 ps
through the rise and every 20 ps through the tail makes the simulator step there, which
keeps the error under 0.05%. Elsewhere the step is at most 100 ps.

A run fails its own checks, and its list has no verdict, when:

- a storage node or a struck net is more than 10% of VDD off its rail just before the
  strike;
- a source delivered a charge more than 1% off the stated one (each run integrates the
  current of its sources);
- the waveform does not span the run, or ngspice reported an error or wrote no data.

## Lists, the ladder and the verdict

A list's nodes cross together when each is past VDD/2 on its wrong side at one and the
same instant. Each list, in each stored state, is first struck at 50 fC and at 200 fC. A
list that is not wrong together at 200 fC fails its run. The crossing search then finds
the least charge at which the list crosses together, below the least of the two that
crossed. It halves the charge while no lower charge is known not to cross, then bisects
geometrically, 7 runs in all.

The least crossing charge holds the nodes wrong for only tens of ps, too short for a
trap to form, so failing sets recover there (review R17). A list therefore recovers only
if it recovers at its crossing charge, at 50 fC and at 200 fC. A fixed rung under the
crossing charge is recorded but not counted. At each counted rung the list must have
crossed together, and every balloon node must be within 10% of its rail at the end of
the run. Where the oracle's closure of the list leaves out Q's node, Q must also stay
within 10% of its rail. Its largest deviation is recorded in every case, because coupling
always moves it a few mV (review R19).

Control nets are each TG's GATEB. They are at 1 in hold mode and are struck like balloon
nodes, alone and with each balloon node, with D opposite the stored value, so that a TG
opened by the strike would write. The oracle's verdict on a control list is that of the
nodes it forces, the TG's node standing for its GATEB.

## Critical charge

A node's critical charge, in each stored state, is the least charge that moves it past
VDD/2. The search starts with a run at 200 fC, which must cross, halves as the crossing
search does and stops once the bracket is within 1%, at most 20 runs. A node that does not
cross at 200 fC, or a bracket wider than 1% after 20 runs, fails. `--kit sg13g2_dlhq_1`
runs the same search on the kit latch's extracted netlist, on its storage nodes qint and
qint_b.

## Netlists

The engine runs the netlist that `signoff extract` wrote (build/extracted/CELL.spice)
where it exists and the schematic otherwise, and every CSV row and the command's first
line say which. `--netlist FILE` names another. A node or control net that the netlist
lacks is an error.

## Output

`blstash upset CELL --lists FILE` writes build/upset/CELL/LISTS/CORNER.csv, where LISTS
is the list file's name, with a row per list, stored state and charge. `--qcrit` writes
build/upset/CELL/qcrit/CORNER.csv.

| column | meaning |
|---|---|
| nodes, stored_d | the list and the D stored |
| rung, charge_fc | the crossing charge, 50 fC or 200 fC, and the charge each node took |
| crossed, crossing_ps, together_ps | whether the list crossed together, when after the strike, and for how long |
| recovered, recovery_ps | every storage node within 10% at the end, and the time of the last excursion |
| q_dev_mv, q_held | Q's largest deviation from its rail; held or not where the closure leaves out Q's node |
| delivered_fc | the charge each source delivered |
| oracle, list_recovered | the oracle's verdict, and SPICE's on the whole ladder |
| check | ok, or why the list's runs failed their own checks |
| netlist | which netlist ran, extracted or schematic, and its path |

The command prints `recovered = N`, `unrecovered = N` and `runs = N`, counting lists
times stored states, and a line for every list that did not recover and every list where
SPICE and the oracle differ. It exits 0 when every run passed its own checks, whatever
the verdicts, 1 when a run failed its own checks or ngspice failed, and 2 on bad input
(review R20). A list that does not recover is a row in signoff/pending.

## Limits

| limit | value |
|---|---|
| transient | 2.0 ns: write until 0.2 ns, strike at 0.5 ns, judged 1.5 ns after |
| crossing search | 7 runs after the two fixed rungs |
| critical-charge bisection | 1%, within 20 runs after the run at 200 fC |
| charge delivered | within 1% of the stated charge |
| storage nodes at rest, recovered, and Q | within 10% of VDD of the rail |

## Hand checks

Three checks in the tests compare the engine with a hand calculation or a second
simulation, on the 8-CE schematic at tt:

| check | engine | second figure |
|---|---|---|
| N2's critical charge (node at 1) with a strike far shorter than the node's RC (rise 0.5 ps, fall 1 ps) | 1.686 fC | C_total x VDD/2 = 3.002 fF x 0.6 V = 1.801 fC, within the 25% allowed |
| charge delivered by one 20 fC strike | 20.004 fC | the integral of its double exponential over the run, 20.000 fC, within the 0.2% allowed |
| a 200 fC strike on N2 and N7 with its sense reversed | no node crosses VDD/2 | the same strike with the right sense crosses |

C_total is read from an AC run on the node in hold mode as Im(Y) / (2 pi f) at 10 and
100 MHz, where it is flat within 0.01%. It takes every device and wire on the node, and
the on PMOS stack's conductance does not blur it.

## Results

The runs below used the balloon sizing's widths (CE NMOS and PMOS 0.42 and 0.64 um, TG
NMOS and PMOS 0.42 um) on the schematic netlists, with four runs at a time, on 2026-12-20.
The CSV files are in build/upset/.

| cell | lists | corner | lists x states | recovered | not recovered | ngspice runs | command |
|---|---|---|---|---|---|---|---|
| bl_rlat_r4_x1 | the paper's eleven QNU lists | tt | 22 | 22 | 0 | 198 | `make upset` |
| bl_rlat_r4_x1 | the paper's eleven QNU lists | ss | 22 | 22 | 0 | 198 | `make upset` |
| bl_rlat_r2_x1 | every set of 1 and 2 nodes | tt | 72 | 72 | 0 | 648 | `make upset` (now `make upset-r2`) |
| bl_rlat_r2_x1 | every GATEB net, alone and with each node | tt | 54 | 54 | 0 | 486 | `make upset` (now `make upset-r2`) |
| bl_rlat_r2_x1 | every set of 1 to 3 nodes | tt | 184 | 136 | 48 | 1,656 | `make upset-oracle` |

Since the latch was drawn, CI strikes its two list files on the extracted netlist instead,
as signoff's command benches upset_r2 and upset_r2_control at tt and ss (`blstash upset
--signoff` reads the corner, the model lines and the netlist signoff hands it);
"bl_rlat_r2_x1 on three netlists" compares that netlist with the schematic and a second
extraction.

SPICE and the oracle agree on all 184 sets and states of the 8-CE balloon ("bl_rlat_r2_x1:
SPICE against the oracle"). The 48 that do not recover are the oracle's 24 failing 3-node
sets in both states. Every one of them recovers at its own crossing charge, after 12 to
60 ps with its nodes wrong together, and stays upset at 50 and 200 fC, as review R17
found on a stand-in balloon.

| figure | paper lists, tt | paper lists, ss | 1- and 2-node lists, tt | control lists, tt |
|---|---|---|---|---|
| crossing charge (fC) | 7.76 to 12.5 | 5.73 to 8.46 | 7.43 to 11.5 | 7.12 to 10.5 |
| longest recovery after the strike (ps) | 900 | 1,244 | 678 | 644 |
| largest Q deviation where Q must hold (mV) | 3.12 | 3.01 | 8.23 | 4.34 |
| largest delivered-charge error | 0.044% | 0.025% | 0.044% | 0.030% |

The largest Q deviation where Q must hold is 8.23 mV (N4 N6, D = 0 stored, 200 fC), far
inside the 120 mV allowed. No list was struck at a fixed rung under its crossing charge.

The critical charges of every node of both balloons and of sg13g2_dlhq_1's storage nodes
are in "Critical charges" (`make qcrit`). At tt the least of each is 7.273 fC: N3 with
D = 1 stored in the 8-CE balloon, N1 with D = 1 stored in the 24-CE one, and qint at 1 in
dlhq_1. The three agree within the bisection's 1%. The balloon sizing's finer search put
the 24-CE least at 7.256 fC against dlhq_1's 7.246 fC.
