# CI budget

`.ci/run` must end within 60 minutes on a 2-core machine (review R9 of "Design review of
the plan"). Each stage's time below is what `.ci/run` itself writes to
build/ci-times.txt. The whole-run figures are whole-process timings of a fresh clone of
main followed by `HOME= bash .ci/run`, a cold set-up each time (empty uv cache, new venv,
packages fetched again), pinned to cores 0 and 1 as `taskset -c 0,1` pins them.

Runs: one run on 2026-12-21 on an 8-core Intel Xeon at 2.00 GHz with 24 GiB, pinned to
cores 2 and 3, of commit "open list: the three-netlist table's supply resistance counts
bodies, which the two extractors tie differently", timed as one whole process (no warm-up)
around the clone and `.ci/run`. Only commands that read logs ran beside it. The earlier
column is the run of 2026-12-20 (commit "views: one reader of a cell's GDS for the LEF
writer and spacing; the tests' made-up GDS writer shared"), before the latch was
characterised.

| stage | what it does | this run (s) | earlier (s) |
|---|---|---|---|
| setup | `make setup`: venv, uv, the locked packages (klayout-pex among them), ihp-gdsfactory | 30 | 30 |
| pytest | `make test` (1,034 tests; beside the earlier ones, the latch's second simulations on its schematic and the made-up extractions of the three-netlist table) | 212 | 185 |
| oracle | `make oracle`: the balloon's claims for recover 2, 3 and 4 by explicit search and z3, two processes | 94 | 128 |
| upset | `make upset`: the paper's lists on bl_rlat_r4_x1 at tt and ss, 396 ngspice runs, two at a time (the latch's lists moved into signoff) | 205 | 749 |
| rules-probe | `make rules-probe`: the kit's deck over the probe sheet, 37 rules | 16 | 29 |
| place | `make place`: sixteen searches of bl_rlat_r2_x1's slot order, two at a time | 32 | 60 |
| cells | `make cells`: every cell's GDS, LEF, SPICE and Verilog | 2 | 3 |
| lib | `make lib`: `signoff extract`, then `blstash char --all` at tt and ss; the latch's 20 runs a corner took 380 s of ngspice at tt and 422 s at ss | 484 | 119 |
| compare | `make compare`: sg13g2_and2_1 characterised at tt and ss, against the kit's Liberty | 31 | 36 |
| block | `make block`: the routed block, now with four latches, through ORFS on two cores, with its checks | 179 | 166 |
| signoff | `signoff run signoff/blstash.toml` whole. spec took 827 s, nearly all of it the benches upset_r2 and upset_r2_control (2,268 strike runs on the latch's RC netlist at tt and ss); arcs, 864 s beside it, simulates the latch's tables and constraints again; faults took 852 s, the new rlat_r2_offset3 among them (the patched cell built, extracted and struck with every list at tt and ss) | 1,718 | 577 |
| whole `.ci/run` | wall time | 3,010 | 2,096 |

After this run, `make upset` strikes the paper's lists at ss only: the fault
upset_sense_reversed strikes them at tt in signoff's clean copy, so tt ran twice. That
takes about half the upset stage, near 100 s, off the next runs. The run leaves about 10
minutes of the hour; the retention flop's upset runs (its own issue) will need room of
their own.

The retention flop as a circuit adds to three stages. pytest now runs in two processes,
the retention bench's tests (one whole run of the deck at tt, shared, and the fault and
RESTORE-cut runs, about 250 s on one core) apart from the rest. The oracle's recover-4 run
is bl_rdff_r4_x1's, with the count behind its read node (about 3 s more). signoff's spec
check runs the retention deck on the flop's schematic at tt and ss (about 150 s each on
one core) and the float deck, and its faults check the new save_restore_swap (33 s in a
trial). A clean-clone run of commit "bl_rdff_r4_x1 as a circuit" was stopped after its
cells stage to change the configuration: setup 28 s, pytest with the retention bench at
ss beside it 374 s, oracle 134 s, upset 148 s, rules-probe 27 s, place 54 s, cells 3 s.
A clean-clone run of commit "rdff: the sizes' choice stated where they are set" (77718a2)
on 2026-12-21, pinned to cores 2 and 3 and timed as one whole process, did not end within
the hour: the timer stopped it at 3,600 s while signoff's faults check ran. Its stages:
setup 33 s, pytest 348 s (two processes), oracle 148 s, upset 143 s, rules-probe 25 s,
place 57 s, cells 3 s, lib 644 s, compare 40 s, block 275 s; inside signoff, spec 1,504 s
beside arcs 1,027 s. The retention bench ran 173 s at tt and 286 s at ss in spec, two
thirds of it the searches of the least pulses. place, lib and block, which did not change,
ran 15 to 46% slower than in the run of 0da2bae, so the machine was slower that day too;
by an estimate from these figures (about 100 s more pytest, 460 s of retention runs in spec
and 80 s of the new fault), the flop's stages alone would have brought the run of 0da2bae
to about 58 minutes on its own day.

A clean-clone run of commit "template.strap_room: the room and M2.b checks that both VSS
strap drawers make, written once" (1ec105a) on 2026-12-21, pinned to cores 0 and 1 with an
empty HOME and timed as one whole process, passed in 4,174 s (69.6 minutes). Its stages:
setup 26 s, pytest 330 s, oracle 126 s, upset 143 s, rules-probe 26 s, place 51 s, cells
3 s, lib 605 s, compare 35 s, block 245 s, signoff 2,585 s. Inside signoff, spec took
1,464 s beside arcs 1,473 s, and faults 1,110 s after them. The switch's new tests (its
rails with the upper one tied, twelve short runs) add about 30 s of one core to pytest. A
second run the same way, of commit "datasheet: the switch's strap paragraph states no
resistance that no committed run computes" (112fb30), passed in about 4,500 s (75 minutes,
from its start and the log's last write): pytest 368 s, oracle 143 s, upset 143 s, lib
719 s, block 222 s, signoff 2,734 s (spec 1,484 s beside arcs 902 s, faults 1,248 s). The
run is a listed miss (signoff/pending, case:ci_over_an_hour) until a run ends within the
hour.

signoff is now the longest stage, and the strikes inside it the longest part of it. The block stage is mostly
ORFS. In the second of the earlier runs its own stage times add up to 101 s: detailed routing 44 s, global routing
with the Via2 step 31 s, clock tree 7 s, the GDS merge and the final report 9 s, synthesis,
floorplan with pdngen and placement 10 s. The rest of the stage is tool start-up, the three
`blstash block-check` runs (each reads the database through OpenROAD's Python) and the
removal of the last run.

The oracle's recover-4 run dominates its stage: every set of one to five of the 24 nodes
in both stored states (110,908 searches) and 182 z3 queries. On one core it takes a median
of 144 s ("The balloon and its oracle"). It runs twice more inside the signoff run, for the
`ce_input_cut` fault, where the patched copy stops after the sets of four nodes.

The characteriser runs one ngspice process a table, two at a time on two cores:

| cell | corner | ngspice runs | what they are | seconds, all runs (run 1 / run 2) | longest run |
|---|---|---|---|---|---|
| bl_iso_and_x1 | tt | 5 | A to Y and ISO to Y tables (49 points, both edges), two quiet toggles (7 slews), leakage (4 states) | 29.3 / 40.3 | 10.8 / 15.4 |
| bl_iso_and_x1 | ss | 5 | the same | 30.4 / 39.9 | 12.4 / 16.1 |
| bl_hdrsw_x2 | tt | 2 | SLEEP to SLEEP_ACK table on the netlist with wire resistance, leakage (2 states) | 48.8 / 65.8 | 48.5 / 65.3 |
| bl_hdrsw_x2 | ss | 2 | the same | 64.1 / 69.2 | 63.7 / 68.9 |
| sg13g2_and2_1 | tt | 5 | A to X and B to X tables, two quiet toggles, leakage | 26.3 / 32.2 | |
| sg13g2_and2_1 | ss | 5 | the same | 29.1 / 31.8 | |
| bl_rlat_r2_x1 | tt | 20 | D to Q and two GATE to Q tables (16 points each), four quiet toggles (4 slews), eight setup and hold windows, four pulse bisections, leakage (6 states), on the netlist with wire resistance | 380.2 (this run only) | 47.6 |
| bl_rlat_r2_x1 | ss | 20 | the same | 421.5 | 56.6 |

A table of 49 points took at most 16 s on a netlist with capacitance only, and 49 to 69 s
on bl_hdrsw_x2's, which carries 59 wire resistors. The points at the lightest load cost most, because
the longest time step follows the output edge (1 ps there) over the whole input ramp (up
to 4.2 ns). The signoff run also simulates: the iso_and_float bench at tt and ss, the
same two in a copy with the plain-inverter fault planted, the hdrsw_x2 bench at tt and
ss, and its own arcs, logic and leakage decks for both cells.

The upset engine makes one ngspice run for each strike, and a list in one stored state
takes 9 runs (the two fixed rungs and the 7-step crossing search) when every run passes its
own checks. On one core, as a whole process with three runs each, two lists in both stored
states (36 runs) took a median of 23.7 s (20.3 to 24.2) on bl_rlat_r2_x1's schematic and
41.3 s (39.4 to 46.4) on bl_rlat_r4_x1's, with the sized devices. That is 1.52 runs a
second for the 8-CE balloon and 0.87 for the 24-CE one, Python's start included.

| upset run | lists x states | ngspice runs | CPU seconds at those rates |
|---|---|---|---|
| the paper's lists on bl_rlat_r4_x1, tt and ss | 44 | 396 | 455 |
| every 1- and 2-node list of bl_rlat_r2_x1, tt | 72 | 648 | 426 |
| every control list of bl_rlat_r2_x1, tt | 54 | 486 | 320 |

On two cores that was about 10 minutes for `make upset` when it struck the schematics.
The strike decks now ask for ngspice's KLU solver: on the drawn latch's RC netlist one
strike run took 1.28 s against 1.79 s with the default solver, on a loaded machine, with
waveforms equal to 5 pV. signoff's two benches make 2,268 such runs at tt and ss.

The full enumeration of the 24-CE
balloon (`make upset-full`: every set of one to four nodes, 12,950 sets in two stored states,
25,900 lists a corner) is 233,100 runs a corner, about 74 CPU hours, so about 9.3 hours a
corner on 8 cores and 18.6 hours for tt and ss. It is not run in CI.

At these rates a library of 10 combinational cells at two corners would take about 8 minutes of
characterisation on two cores. A latch on its RC netlist costs about 400 s of ngspice a
corner: three tables of 16 points, four quiet toggles, and the setup and hold windows and
pulse bisections, which are limited by a count of runs (at most 18 a window, 10 a
bisection). The retention flop will add its own.
