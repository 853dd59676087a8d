# blstash

blstash generates double-height power-gating and retention standard cells for the IHP
SG13G2 kit (sg13_lv devices, 1.2 V). Their storage is an interlocked C-element "balloon"
that recovers by itself from upsets of several nodes at once. The plan is "blstash
architecture" and its "Design review of the plan"; the balloon follows "Designs of Two
Quadruple-Node-Upset Self-Recoverable Latches for Highly Robust Computing in Harsh
Radiation Environments" (Yan et al., IEEE TAES 2023). The project's own review table is
doc/design_review.rst.

Every cell sits on the site `bl_site` (0.48 x 7.56 um, two kit rows): VSS on both outer
Metal1 rails, the switched supply VDDV on the shared centre rail, the always-on supply
VDDR on a Metal2 stripe at x = 0.48 um. Always-on PMOS sit in VDDR NWell islands kept
2.10 um (NW.b1 plus the farthest NWell overhang of a kit cell) from the cell's sides.

## Built today

| cell | function | supplies | area |
|---|---|---|---|
| bl_iso_and_x1 | Y = A & !ISO (clamps Y to 0 while ISO = 1; A may float meanwhile) | VDDR, VSS (VDDV rail passes) | 50.80 um2 |
| bl_hdrsw_x2 | header switch VDDR to VDDV, off while SLEEP = 1; SLEEP_ACK follows SLEEP after the switch's gate | VDDR, VDDV (switched), VSS | 79.83 um2 |
| bl_rlat_r2_x1 | D latch, transparent while GATE = 1, stored in the 8-CE balloon that recovers from any 1- or 2-node upset; D may float while GATE = 0 | VDDR, VSS (VDDV rail passes) | 195.96 um2 |

Liberty for tt and ss is in lib/, from the project's own characteriser (doc/characterisation.md).
doc/datasheet.md gives each cell's figures; bl_hdrsw_x2 is 92 ohm on and leaks 12.6 nA off
at ss.

The balloon's topology for recover 2, 3 and 4 exists, with its oracle: a switch-level
model decided by explicit search and by z3, which proves that every upset of up to
`recover` nodes recovers in both stored states and every write completes, and lists the
failing sets that placement must spread (doc/oracle.md). bl_rlat_r2_x1 is drawn, with its
slots placed to spread those sets (doc/spacing.md), and characterised: its Liberty has
the latch group, setup and hold against GATE falling and the least GATE pulse, and
doc/datasheet.md sets it beside sg13g2_dlhq_1. bl_rlat_r4_x1 (24 CEs) has a netlist
description. The upset engine strikes both in SPICE (doc/upset.md): node lists on a ladder
of charges, with the oracle's verdict beside SPICE's, and each node's critical charge
beside sg13g2_dlhq_1's; signoff's benches upset_r2 and upset_r2_control run it on the
drawn latch's extracted netlist, and doc/upset_extraction.md compares that netlist with a
second extraction by KLayout-PEX.
A routed block (`block/`, doc/block.md) puts both cells into a design made by the kit's
flow: kit logic on VDDV, 20 bl_hdrsw_x2 that pdngen inserts, bl_iso_and_x1 on every
output, and four bl_rlat_r2_x1 whose GATE comes from an always-on port.
bl_rdff_r4_x1, the retention flop, is a circuit so far (doc/retention.md): a master-slave
flop on VDDV, the 24-CE balloon on VDDR written through a buffered net W by SAVE, and a
restore path that reads the balloon through a C-element of N9 and the node the oracle
chooses. Its schematic is in spice/; the retention bench (save, sleep behind
bl_hdrsw_x2, wake, restore, both values) and the floating-W bench run on it, and it has
no layout yet. Everything else of the plan (the flop's layout and views, switches of drive
1 and 4, the latches of recover 3 and 4, the flop with reset) is listed in
`signoff/pending` with the reason it is open.

## Set-up

The machine needs the IHP SG13G2 kit under `$PDK_ROOT`, KLayout with its Python module at
`$PYTHON_EXE`, Magic, Netgen, ngspice, OpenROAD and Yosys, OpenROAD-flow-scripts at
`$FLOW_HOME` (default /opt/orfs/flow), Python 3.12 and `signoff` (below).

Build every cell (GDS, LEF, SPICE into `build/`, then `signoff extract` and the
characteriser for Liberty and the Verilog models), the main job:

    make setup && make build

Run the tests (pytest in two processes, the oracle's claims, the upset engine's runs, the
kit-deck probe of every rule value, a fresh build, the characteriser's check on
sg13g2_and2_1, the routed block, the whole sign-off run):

    make setup && make check

`make setup` makes `.venv` (Python 3.12) and installs, with uv, gdsfactory 9.51.0 and the
packages blstash imports (numpy, networkx, z3-solver, pytest), and klayout-pex 0.6.12 for
the second extraction of `make pex2`, pinned with everything they pull in by
`requirements.lock`, then ihp-gdsfactory 2.0.1 without its dependencies.

## Use

    blstash build bl_iso_and_x1 --out build/      # one cell
    blstash build bl_hdrsw_x2 --out build/        # the header switch, drive 2
    blstash build bl_rlat_r2_x1 --out build/      # the 8-CE retention latch
    blstash place bl_rlat_r2_x1                   # search the slot order (make place); the
                                                  # committed src/blstash/cells/CELL.order must equal it
    blstash spacing bl_rlat_r2_x1                 # after make cells: R(S) of every minimal
                                                  # failing set on build/gds, and the placement
    blstash build --all && make drc lvs pex       # every cell, then signoff's drawn checks
    blstash char --all                            # Liberty at every corner into build/lib/, Verilog
                                                  # specify
    blstash char bl_iso_and_x1 --corner tt        # one cell, one corner, into build/char/lib/
    blstash char --kit sg13g2_and2_1              # a kit cell, compared with the kit's Liberty
    make compare-latch                            # the same for sg13g2_dlhq_1, the kit's latch
    blstash oracle --recover 4                    # the balloon's claims, both methods; exit 1 if one fails
    blstash oracle bl_rlat_r2_x1 --lists FILE     # a cell's balloon, each listed set in both states;
                                                  # build/oracle/CELL.json holds the failing sets
    blstash oracle --recover 3 --derive           # rank the wirings of 16 CEs, search the least TG set
    make oracle                                   # recover 2, 3 and 4, with the paper's lists for 4
    blstash oracle bl_rdff_r4_x1                  # the flop's balloon, and the count behind its
                                                  # read node; exit 1 if the netlist reads another
    make retention                                # the retention bench on the flop's schematic
                                                  # at tt and ss (signoff sim), every figure;
                                                  # exit 1 on a missed row
    blstash upset bl_rlat_r2_x1 --corner tt --lists tests/cases/r2_lists.txt
                                                  # strike each list in both stored states on
                                                  # the ladder (crossing charge, 50, 200 fC):
                                                  # build/upset/CELL/LISTS/CORNER.csv
    blstash upset bl_rlat_r4_x1 --corner ss --lists tests/cases/r4_paper_qnu.txt
    blstash upset bl_rlat_r4_x1 --qcrit           # each node's critical charge, both states
    blstash upset --kit sg13g2_dlhq_1 --qcrit     # the kit latch's storage nodes, extracted
    make upset                                    # CI's upset runs; upset-r2, upset-oracle, qcrit,
                                                  # upset-full, upset-extractions and sizing are
                                                  # longer studies
    blstash rules                                 # the kit rule values the generator draws with
    blstash rules --probe                         # the kit's DRC deck confirms each of them
    python -c "import blstash; c = blstash.iso_cell('and'); c.write_gds('iso.gds')"
    python -c "import blstash; c = blstash.header_switch(drive=2); c.write_gds('sw.gds')"
    python -c "import blstash; c = blstash.retention_latch(recover=2, drive=1); c.write_gds('l.gds')"
    .venv/bin/python tools/hdrsw_estimate.py      # after make lib: the switch's on-resistance
                                                  # from one device against its bench
    make block                                    # after make build: the routed block, with
                                                  # its odb checks, into build/block/
    blstash block-check build/block/6_final.odb --stage final --always-on ISO 'count*'
                                                  # a block database's switches, VDDR vias
                                                  # and always-on nets; exit 1 if one fails

A name the library does not have is an error that lists the cells that exist (exit 2), and
so is a recover outside 2 to 4. `blstash build bl_rdff_r4_x1` exits 2 because the flop is
not drawn yet; `blstash build --all` writes its schematic alone. `blstash upset` prints `recovered = N`, `unrecovered = N`
and `runs = N` (lists times stored states); it exits 0 when every run passed its own checks
whatever the verdicts, 1 when a run failed its own checks (charge off by more than 1%, a
latch not at rest before the strike, a list never wrong together at 200 fC) or ngspice
failed, and 2 on bad input (an unknown cell, corner or node, a garbled list).
The Python API returns gdsfactory Components; a value the library does not offer raises
ValueError naming the allowed values, and a cell of the plan that is not built yet raises
`blstash.api.NotBuilt`.

## Sign-off

blstash needs the `signoff` command, which the machine image provides, to sign off its
cells: `signoff run signoff/blstash.toml` runs the kit's DRC, abutment with kit cells,
LVS, extraction, LEF, originality, the routed block's DRC and LVS, and the model and
specification checks.
`signoff/blstash.toml` includes the locked `signoff/blstash.limits.toml`, the
specification's part. Only a run whose last line is **SIGNOFF PASS** is signed off;
SIGNOFF OPEN means every failing item stands in `signoff/pending` with its reason, and is
not a sign-off.

## Layout of the repository

    src/blstash/     the generator: tech.py (kit layers), rules.py (kit rule values),
                     rules_probe.py, template.py, leaves/, cells/ (one file per family),
                     place.py (slot order and tracks), spacing.py (R(S) on the GDS),
                     schematic.py, views.py, library.py, api.py, cli.py, char/ (the
                     characteriser and the Liberty writer), balloon.py (the balloon's
                     topology), oracle/ (its explicit search and z3 proofs), upset/ (the
                     SPICE upset engine)
    block/           the routed block: Verilog, constraints, the ORFS config.mk, pdngen's
                     Tcl and the odb steps around it (src/blstash/block/ holds its checks)
    tools/           qnu_lists.py, which writes the paper's QNU lists into tests/cases/;
                     upset_lists.py, the engine's node lists; upset_table.py and
                     balloon_sizing.py, which write the upset tables of doc/;
                     hdrsw_estimate.py, the header switch's on-resistance from one device;
                     rlat_area.py, where the latch's width goes
    lef/ spice/ verilog/ lib/   committed views, one folder a view, written by the
                     generator and the characteriser (`make views`)
    benches/         ngspice benches that signoff runs; benches/compare/ runs the kit's
                     cells on the same decks
    signoff/         the sign-off configuration, the locked limits and the open list
    tests/           pytest; tests/cases/ holds inputs the project wrote, tests/faults/
                     the planted faults that signoff applies to a copy
    doc/             review table, datasheet, characterisation, oracle, the upset engine
                     with its tables (SPICE against the oracle, critical charges), balloon
                     sizing, critical radius and placement, the routed block, CI budget
