Design review table
===================

Every finding of the plan's reviews ("Design review of the plan", first to fourth round),
the five cases of the second reading of the plan, and the findings on the built cells
and engines, each with the case that fails, its severity, the fix or the reason for none, and the
test or run that covers it. A part that is not built yet is covered by its row in
``signoff/pending``, under the key given. "The signoff run" is
``signoff run signoff/blstash.toml`` as ``.ci/run`` calls it.

Findings of the plan's reviews
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 17 24 8 22 24

   * - id
     - finding
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - VDDR-island keep-out too small
     - A kit NWell reaches up to 0.30 um past a cell side; sg13g2_o21ai_1 beside an island
       2.04 um in leaves 1.75 um of PWell, under NW.b1.
     - serious
     - Keep-out is NW.b1 plus the largest NWell overhang measured from the kit GDS
       (``rules.island_keepout``); ``library.abuts`` names sg13g2_slgcp_1 and sg13g2_dlhq_1.
     - ``tests/test_rules.py``: ``test_island_keepout_on_the_kit`` (overhangs read from the
       kit GDS by a reader of the test's own), ``test_island_keepout_of_a_made_up_kit`` and
       ``test_island_keepout_from_a_made_up_library`` (hand-computed answers, both
       orders). ``tests/test_views.py``: ``test_islands_keep_out_of_both_sides`` on the
       built cell, ``test_keepout_misses_of_a_made_up_island`` (1 nm inside on either side
       is reported). Abutment beside sg13g2_slgcp_1 and sg13g2_dlhq_1 in the signoff run.
   * - R2
     - VDDR Metal2 stripe ran to the cell edges
     - Cells stacked one double row apart put stripes 0.04 um apart, under M2.b.
     - serious
     - The stripe ends M2.b past each rail's edge, 0.43 to 7.13 um, which also keeps it
       clear of a rail via stack's pad (L11).
     - ``tests/test_views.py::test_vddr_stripe_as_planned`` on the built cell, against the
       rail width read from the kit's sg13g2_fill_1. Abutment in the signoff run, which
       places each cell above and below itself.
   * - R3
     - Retention bench waited for VDDV under 0.1 V
     - An off header leaks a few hundred pA against one flop's 0.47 nA, so VDDV floats
       mid-rail and the wait never ends.
     - serious
     - Every phase ends at a stated time, with a stated load on VDDV (100 kohm and 100 fF);
       the sleep's figures are those of its steady state (L13).
     - retention_kept/schematic in the signoff run (the retention bench on the flop's
       schematic at tt and ss): both values kept; VDDV in sleep 0.020 and 0.488 mV with the load
       (``tests/test_retention_hand.py``: the switch's off current and the flop's own
       current into VDDV against the load). Without the load no bench here measures VDDV's
       level (``case:retention_vddv_floor_without_load``). The drawn flop:
       ``blstash:spec:retention_kept``.
   * - R4
     - Retention bench passes without a working restore
     - A slave that keeps its state at a few hundred mV of VDDV gives Q = saved with
       RESTORE cut.
     - serious
     - After SAVE, clock !V into the flop before sleep, and again after the wake, because
       the slave wakes at random.
     - ``tests/test_retention_bench.py``: with RESTORE held at 0 both values are lost, and
       with SAVE and RESTORE swapped at the pins too; the fault save_restore_swap in the
       signoff run (retention_kept/schematic fails on the patched copy).
   * - R5
     - Liberty and logic cannot carry the balloon's state
     - SAVE Q = 1, clock D = 0, RESTORE: the cell gives 1, the ff function 0.
     - serious
     - logic runs with ``legal = "!SAVE & !RESTORE"``; the retention rows carry SAVE and
       RESTORE.
     - Not characterised yet: ``blstash:logic:bl_rdff_r4_x1*``,
       ``blstash:liberty:bl_rdff_r4_x1*``.
   * - R6
     - "Q never left its rail" fails paper runs
     - Seven of Table III's eleven lists contain N9, which is Q.
     - serious
     - Recovered means every balloon node back within 10%; Q's glitch is a figure of its
       own.
     - ``tests/test_upset.py`` (a node just past 10% at the end does not recover; Q is
       judged apart). ``make upset`` in CI runs the eleven lists in both states on the
       24-CE schematic at tt and ss. The row on the extracted flop:
       ``blstash:spec:qnu_paper_recovered``.
   * - R7
     - Critical-charge hand check too loose and wrong
     - With a 50 ps pulse the restoring stack adds 1 to 4 fC; a charge formula off by 2
       passed.
     - serious
     - Hand check at a 1 ps pulse against C_total x VDD/2 within 25%; each run measures
       its injected charge.
     - ``tests/test_upset_hand.py``: N2 of the 8-CE schematic at tt, 1.686 fC against
       3.002 fF x VDD/2 = 1.801 fC (C_total by an AC run on the node); one run's
       delivered charge against the integral of its double exponential within 0.2%; a
       strike of reversed sense moves no node across.
   * - R8
     - The flow buffers always-on nets with VDDV kit buffers
     - SLEEP, ISO, SAVE and RESTORE get sg13g2_buf cells that die in sleep; DRC and LVS
       still pass.
     - serious
     - DONT_BUFFER_PORTS = 1, set_dont_touch, an odb check of every always-on sink.
     - ``blstash block-check`` in ``make block``, after placement and on the final
       database (30 always-on nets pass); ``tests/test_block_checks.py`` and
       ``tests/test_block_odb.py``; the signoff run's fault ``block_iso_buffered``, which
       lets the flow buffer ISO and must fail the check.
   * - R9
     - Characterisation alone fills the 60-minute CI
     - About 6,500 ngspice runs at 1 s each is 54 minutes on 2 cores.
     - serious
     - One ngspice process a table; stage times measured and kept.
     - "CI budget" in this folder, from ``.ci/run`` pinned to two cores, with the
       characteriser's runs per cell and corner and seconds per run.
   * - R10
     - Sizing needed the full enumeration
     - 25,900 runs a corner per candidate sizing.
     - serious
     - Size on schematic netlists against 1- and 2-node lists, the paper's lists and
       critical charge; the full set by make target.
     - "Balloon sizing" (``make sizing``); ``make upset-full`` for every set of up to four
       nodes, not run (its projected time is in "CI budget").
   * - R11
     - Steps of the order of work far above three hours
     - The first step held the package, rules, template, leaves, writers, characteriser
       and CI.
     - serious
     - One engine or one cell a step ("blstash architecture", section 13).
     - None in the repository: the finding is on how work is divided, not on the product.
   * - R12
     - Metal3 VDDR straps stop pdngen's switch insertion
     - Horizontal Metal3 straps put each switch 0.48 um left of the core (PDN-0179).
     - high
     - Vertical Metal4 straps first; the flow fails on a switch outside the core or a
       count other than straps times double rows.
     - The switch check of ``blstash block-check`` after pdngen in ``make block`` (20
       switches, 2 straps times 10 double rows, all in the core) and its tests; the
       routed item of the signoff run (the kit's DRC deck and LVS on the block).
   * - R13
     - 24 um of switch cannot meet 125 ohm
     - The channel alone is 122 to 127 ohm at ss, before contacts and vias.
     - medium
     - 34.2 um in six fingers as tall as the template allows; 48 drain contacts, 56 source
       contacts and 14 Via1s to the stripe leave 2.7 ohm to the wires.
     - The ``hdrsw_x2_on_resistance`` row in the signoff run on the netlist extracted with
       wire resistance (63.6 ohm at tt, 92.1 at ss). ``tests/test_hdrsw_estimate.py``: the
       bench within 5% of the estimate (one device's resistance times width over the
       extracted fingers and wires) at tt and ss, the off current within 10% of one
       device's times the width, and the wake into 10 pF between once and twice
       ron C ln 20.
   * - R14
     - Floating-input rule held for the iso cell only
     - A latch with a plain inverter on D drew 9.7 uA from VDDR at tt with D at 0.60 V.
     - medium
     - Every VDDR-to-VSS path through a device such an input drives passes a device the
       enable holds off; a 5 nA row comes with each such cell.
     - bl_iso_and_x1: see R16. Not built: ``brief:cell:bl_iso_or_x1``,
       ``brief:cell:bl_rlat_r2_x1``, ``brief:cell:bl_rdff_r4_x1``.
   * - R15
     - RESET_B not always-on, though reset overrides RESTORE
     - RESET_B from a VDDV synchroniser may be low when RESTORE pulses, so a saved 1 comes
       back 0.
     - medium
     - RESET_B of every bl_rdffr is always-on, held high from before SLEEP until after
       RESTORE.
     - Not built: ``brief:cell:bl_rdffr_r4_x1``.
   * - R16
     - bl_iso_and_x1 is no isolation cell (F1 below)
     - See F1.
     - high
     - See F1.
     - See F1.
   * - R17
     - The least crossing charge calls failing sets recovered
     - 8-CE, tt: every failing 3-node set of the oracle (24 sets, both states) recovers at
       the charge that just flips its nodes, after 12 to 60 ps wrong together, and stays
       upset from 50 fC on.
     - high
     - Every list is struck at its crossing charge, at 50 fC and at 200 fC, and recovers
       only if it recovers at each. The time its nodes stay wrong together is recorded.
     - "bl_rlat_r2_x1: SPICE against the oracle" (``make upset-oracle``): 184 of 184 sets
       and states agree, the 48 failing ones caught at 50 and 200 fC.
       ``tests/test_upset.py`` (a rung under the crossing charge is not counted, a counted
       rung that does not recover fails the list). The fault ``rlat_r2_offset3`` in the
       signoff run: the 8-CE balloon rewired to offset 3 in schematic and layout, where the
       oracle fails four node pairs in both states, fails ``rlat_r2_upsets_recovered`` on
       the extracted netlist (50 of 72 recover at tt and at ss).
   * - R18
     - One strike on a shared GATEB writes the balloon
     - A GATEB shared by every TG, struck once with D opposite the stored value, opens
       every TG and writes D into all of them, a set that fails by construction.
     - high
     - Each TG and the CE it gates have a GATEB inverter of their own, so one strike writes
       one node. Control nets are struck like balloon nodes, alone and with each balloon
       node, with D opposite the stored value.
     - ``tests/test_upset.py`` (each TG's PMOS gate is its own GATEB, driven by one
       inverter). The signoff run strikes ``tests/cases/r2_control_lists.txt`` (27
       lists, 54 runs a corner) on the drawn latch's extracted netlist at tt and ss, the
       bench upset_r2_control for the locked rows ``rlat_r2_control_unrecovered`` and
       ``rlat_r2_control_runs``.
       The drawn latch gives each TG its own GATEB inverter, and R(S) counts that
       inverter's drains as the node's (``blstash spacing``, ``tests/test_spacing.py``).
   * - R19
     - A Q glitch of exactly zero is not reachable
     - 8-CE, tt, stored 1, N2 N4 (closure N2 N4 N5, Q's node left out): Q moves a few mV
       by coupling.
     - medium
     - Q stays within 10% of its rail only for lists whose oracle closure leaves out Q's
       node, and its largest deviation is a figure in mV in every row of the engine's CSV.
     - ``tests/test_upset.py`` (Q just inside and just past 10%, counted only where the
       closure leaves Q's node out; R19's closure from the oracle).
   * - R20
     - One exit status cannot serve both CI rules
     - A list that misses would stop CI, though a miss is a listed row; ignoring exit 1
       would pass a run with 2% charge error.
     - medium
     - ``blstash upset`` exits 0 when every run passed its own checks whatever the
       verdicts, 1 when a run failed its own checks or ngspice failed, and 2 on bad input.
     - ``tests/test_upset.py`` (each exit status, a charge just past 1%); the signoff
       run's fault ``upset_sense_reversed`` (exit 1, "never wrong together").
   * - R21
     - The float row reads a settling latch, and TG width moves it
     - D stepped soon after a write reads inner stack nodes still settling; the settled
       excess at ss grows with TG width.
     - medium
     - The float figure comes from a .dc sweep of D with the state set by .ic, and the
       sizing keeps its excess at ss under the row's 5 nA.
     - The float column of "Balloon sizing"; the signoff run's spec row
       rlat_r2_float_current on the extracted bl_rlat_r2_x1 (0.082 nA at tt, 0.622 nA at
       ss, both states held); ``tests/test_rlat_float_bench.py`` (a separate .op point
       against the sweep, a state just inside and just past 10%, a forced flip fails).
   * - R22
     - The flop's control strikes overrun CI
     - SAVEB nets struck as the latches' GATEB nets are: 2,250 runs a corner, which with
       the runs CI makes already would bring it near an hour before the flop is
       characterised.
     - high
     - CI strikes each control net alone on the whole ladder and its pairs with every
       balloon node at 200 fC only; the whole paired ladder runs by make target.
     - Not built yet (the flop's upsets come with its own issue):
       ``blstash:spec:rdff_r4_control_unrecovered``, ``blstash:spec:rdff_r4_control_runs``.
   * - R23
     - One strike on N9 during RESTORE restores the wrong value
     - Balloon at V, slave at !V, RESTORE 1 ns: 50 fC on N9 landing 200 to 500 ps (tt) or
       200 to 800 ps (ss) before RESTORE falls leaves Q at !V through a plain buffer.
     - medium
     - N9 is read through a C-element of N9 and a second node that stores D; the window in
       which one strike corrupts a restore is a figure for N9, the read node and BQ.
     - The C-element is in the flop's netlist: ``src/blstash/cells/rdff.py`` reads N9 with
       N3, the oracle's choice (``blstash oracle bl_rdff_r4_x1``, which `make oracle` runs;
       ``tests/test_oracle_read.py``, ``tests/test_rdff.py``). The window is not measured
       yet: ``blstash:spec:rdff_r4_restore_n9_window``.
   * - R24
     - The plan's Liberty list fits the latch, not the flop
     - The flop's setup is its master's, while the balloon's write needs a SAVE pulse of
       766 ps; no arc names RESTORE to Q.
     - medium
     - The flop's Liberty names CLK to Q, D setup and hold to CLK, the least SAVE and
       RESTORE pulses, RESTORE to Q and RESTORE falling to CLK rising.
     - The retention bench measures the least SAVE and RESTORE pulses and RESTORE to Q on
       the schematic (375, 86 and 166 ps at tt; 598, 129 and 273 ps at ss). The Liberty
       waits for the drawn flop: ``blstash:liberty:bl_rdff_r4_x1*``.

Cases of the second reading of the plan
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 17 24 8 22 24

   * - id
     - finding
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - C1
     - A strike too weak to flip a node counts as a recovery
     - A charge just under one node's critical charge turns a quadruple upset into a
       triple one, and the run still recovers.
     - high
     - A run counts only if every listed node was past VDD/2 on the wrong side at one
       instant; otherwise its charge is raised within the count-limited search.
     - ``tests/test_upset.py`` (two nets wrong at separate instants have not crossed; a
       counted rung that never crossed fails its list; the search halves and bisects
       within its step count).
   * - C2
     - The retention bench never overwrites the balloon in one direction
     - Storing V over a balloon that already holds V leaves SAVE nothing to do.
     - high
     - Each run first saves !V and checks the balloon holds it, then stores V; the least
       SAVE width is measured both ways.
     - The retention bench: the nodesets start each balloon at V, the first SAVE must
       write !V (all 24 nodes read at 10 ns), the second V; the search of the least SAVE
       pulse writes both values at once. ``tests/test_retention_bench.py`` checks the
       nodesets against the balloon's stored states.
   * - C3
     - The critical radius leaves out the write-TG diffusions
     - The five write TGs sit together, so one short track through them strikes a
       five-node failing set.
     - medium
     - R(S) is measured over every diffusion on each node of S, TGs and their GATEB
       inverters included; placement places the TGs too.
     - ``blstash spacing bl_rlat_r2_x1`` on the built GDS; ``tests/test_spacing.py`` (a
       hand-worked cell in which the node is touched through its GATEB diffusion);
       ``tests/test_place.py`` (the x-window placement ranks by, with the TG slots);
       ``tests/test_rlat_layout.py`` (the least R(S) on the built GDS equals the one on
       the slots the order was kept by).
   * - C4
     - Nothing runs bl_rdffr_r4_x1 with SAVE or RESTORE during reset
     - A missing or inverted block of RESTORE under RESET_B would ship.
     - high
     - A bench with RESTORE = 1 and SAVE = 1 while RESET_B = 0, checking Q and the
       balloon.
     - Not built: ``case:rdffr_restore_in_reset``.
   * - C5
     - A retention latch's GATE can be driven from the switched domain
     - On wake, VDDV logic starts in any state before RESTORE and can open the latch onto
       a wrong D.
     - high
     - GATE is an always-on net held low through sleep; the block's odb check covers it.
     - ``case:rlat_gate_always_on``: bl_rlat_r2_x1 is drawn but not yet in the block (the
       check's table of always-on pins gains GATE when it joins).

Findings on the first built cell
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 17 24 8 22 24

   * - id
     - finding
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - F1
     - The floating-input crowbar of bl_iso_and_x1
     - With ISO = 1, the first design (an inverter on A, then a NOR2) drew 10.6 uA from
       VDDR at tt (A = 0.60 V) and 4.7 uA at ss (A = 0.55 V) in the iso_and_float bench
       on its extracted netlist.
     - serious
     - Redrawn as an ISO inverter, NAND2(A, ISOB) and an output inverter, so A reaches
       only the NAND2, whose NMOS stack the ISOB NMOS cuts. Worst VDDR current 0.13 nA at
       tt and 0.86 nA at ss ("blstash datasheet").
     - Rows ``iso_and_float_current`` and ``iso_and_float_clamp`` in the signoff run; the
       fault ``iso_and_float_plain_inverter`` (``tests/faults/iso_plain_inverter.patch``)
       fails ``iso_and_float_current``; ``tests/test_iso_float_bench.py`` runs the
       bench's measure on resistor stand-ins whose currents follow from Ohm's law, with
       the largest current first in one and last in the other.
   * - F2
     - Tests that judge what signoff judges
     - A second LEF reader checked size, site, pins and cover as signoff's lef does; a
       test compared committed views with a fresh build as [[rebuilt]] does.
     - serious
     - Both removed. The LEF writer keeps its tests on made-up cells.
     - ``tests/test_views.py`` (``test_lef_*`` on made-up cells); signoff's lef and
       rebuilt checks in the signoff run.
   * - F3
     - Tests that cannot fail
     - ``grid() == parse_grid(...)`` was true by definition; the keep-out test used the
       code's own formula and a typed 2.10.
     - serious
     - Replaced by tests with made-up inputs and hand-computed answers, and a kit test
       with a reader of its own.
     - ``tests/test_rules.py``: ``test_grid_from_a_deck_text``,
       ``test_deck_without_a_readable_grid_fails``, the three ``test_island_keepout_*``.
   * - F4
     - Required test kinds missing for the project's own measurements
     - No test of snap and snap_up off the grid, of an overhang on both sides, of the
       template's greater-of picks in both orders, of a LEF outline off the origin, or of
       a missing or garbled layer table; a hung kit deck would hang the rules probe.
     - moderate
     - Tests added; the deck run is killed after ``DECK_TIMEOUT`` and fails every rule.
     - ``tests/test_rules.py``: ``test_snap_on_a_5_nm_grid``,
       ``test_snap_follows_the_grid_it_reads``, ``test_overhang_of_one_cell``,
       ``test_largest_picks_greatest``. ``tests/test_template.py``: the three
       ``*_takes_the_greater_*`` tests. ``tests/test_views.py``:
       ``test_lef_outline_one_nm_off_the_origin_raises``. ``tests/test_tech.py``: the
       layer-table and map failures. ``tests/test_rules_probe.py``:
       ``test_hung_deck_is_killed_and_fails_every_rule``.
   * - F5
     - The CoreSite reader could read a MACRO's SIZE
     - A kit LEF whose ``SITE CoreSite`` block has no SIZE line gave the size of the
       next MACRO instead of an error (found while writing the template tests).
     - moderate
     - ``template.core_site`` reads SIZE only inside the SITE block.
     - ``tests/test_template.py::test_lef_without_a_core_site_fails``.
   * - F6
     - The characteriser's time step followed the input ramp
     - A slow input (329 ps to 1.26 ns) into 1 fF: the longest time step, a twentieth of
       the ramp, was longer than the output edge, and the tables' slews came out 46 to 288%
       above ngspice in signoff's arcs check (bends of ISO to Y and A to Y).
     - serious
     - The longest step is a twentieth of the output edge a 3 kohm drive gives the load,
       at least 1 ps, whatever the ramp.
     - The signoff run's arcs check (bends at 1 fF); ``tests/test_time_step.py`` against a
       run with a tenth of the step.

Findings on the balloon oracle
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 17 24 8 22 24

   * - id
     - finding
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - O1
     - The paper's (N - 1) x 8 rule holds only for some wirings
     - One loop of eight with cross offset 1 or 3, and eight of the sixteen 16-CE wirings,
       fail at two nodes (for offset 1, two adjacent wrong nodes each keep a wrong input).
     - serious
     - recover 2 and 3 take the wiring that the oracle ranks first (offsets 5, and 5, 7),
       with the least TG set whose writes complete; ``balloon.py`` holds them and the
       derivation exits non-zero if they differ.
     - ``blstash oracle --recover N --derive``; ``make oracle`` in CI (every claim for
       recover 2, 3 and 4); the pytest cases of a wiring that fails at two nodes.
   * - O2
     - Five-node upsets fail in the 24-CE balloon
     - 72 sets of five nodes fail in each stored state, for example N1, N2, N3, N9 and
       N17; the paper's text explains failure by a whole loop of eight.
     - high
     - None in the topology: recover 4 claims four nodes, not five. The sets are written
       to ``build/oracle/CELL.json`` for placement to spread.
     - ``make oracle`` (the minimal failing sets, both methods set by set). Larger
       minimal sets are not exported: ``case:oracle_larger_minimal_sets``.
   * - O3
     - CE11's TG fights an ungated CE at the start of a write
     - The paper gates CE1, CE3, CE9 and CE17 only, so while N10 and N2 still hold the
       old value CE11 drives N11 against its TG.
     - medium
     - The oracle takes the fight as X. The write still completes because CE11 holds once
       N10 changes. SPICE sizing must show the TG winning at ss, or CE11 is gated.
     - ``make oracle`` (the write claim). "Balloon sizing": at ss with the chosen widths
       both writes complete and N11 passes VDD/2 210 ps after GATE rises.
   * - O4
     - A cut CE input can leave the upset claim passing
     - With CE2's loop input (N1) cut instead of its input from N23, every upset of up
       to four nodes still recovers.
     - medium
     - None needed. The loop claim then fails, because the outer loop no longer holds a
       trap, and 982 five-node sets fail instead of 72. The planted fault cuts the input
       from N23, which makes five four-node sets fail.
     - The ``ce_input_cut`` fault in the signoff run (``FAIL upsets_recover``); the
       other cut by a run of the oracle on a patched copy.

Findings on the header switch
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 17 24 8 22 24

   * - id
     - finding
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - H1
     - Liberty's sleep leakage leaves out the switch's off current
     - signoff's arcs check holds VDDV at VDD in every state, so a Liberty that stated
       SLEEP = 1 leakage with VDDV at 0 (13.6 nW at ss from the off current) would differ
       from its run (0.98 nW) by far more than its factor of 1.35.
     - medium
     - None in the cell. Liberty states leakage as signoff simulates it; the off current
       into a collapsed VDDV is a locked row and a datasheet figure.
     - ``hdrsw_x2_off_current`` in the signoff run; the gap stands in
       ``signoff/pending`` as ``brief:liberty:bl_hdrsw_x2_sleep_leakage`` (a 'tool:' row).
   * - H2
     - No check bounds the switch's current density
     - Into 10 pF the wake draws up to 6.45 mA at tt through drain columns 0.16 um wide and
       the 0.44 um VDDV rail, and the steady current at 50 mV is about 0.8 mA at tt; no
       check here reads the kit's current-density limits for Metal1.
     - medium
     - Not fixed yet: the limits must come from the kit, and the block's own VDDV grid
       sets the steady current of each switch.
     - ``case:hdrsw_current_density`` in ``signoff/pending``.
   * - H3
     - The switch's upper VSS rail met VSS only through the substrate
     - With both rails at VSS, as in a row, SLEEP_ACK fell up to 52% sooner than Liberty.
     - serious
     - A Metal2 VSS strap joins the rails.
     - ``tests/test_views.py``; ``tests/test_hdrsw_estimate.py``.

Findings on the drawn latch
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 17 24 8 22 24

   * - id
     - finding
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - L1
     - Five Metal2 tracks a half do not hold the latch's nets in most orders
     - With the two halves alternating in node order, the upper half needs eight tracks
       where five fit between the VSS rail and the VDDR strap.
     - medium
     - No slot stands over another, every gate reaches the other half's tracks, and
       placement keeps only orders that fit five tracks a half. The cell is 6.4 times
       sg13g2_dlhq_1.
     - ``tests/test_place.py`` (a track shared at exactly M2.b, not 5 nm nearer; no order
       found fails); ``tests/test_rlat_layout.py`` (the plan's tracks fit);
       ``brief:compare:area:bl_rlat_r2_x1``.
   * - L2
     - A lane's pad alone is under Metal1's least area
     - A contact and Via1 under a 0.29 um square pad is 0.084 um2, under M1.d (0.09 um2);
       a track with one pad is under M2.d.
     - medium
     - Lane pads are 0.29 x 0.32 um and every track is at least M2.d / M2.a long. M1.d and
       M2.d join the rules the kit's deck confirms on the probe sheet.
     - ``make rules-probe`` (37 of 37 rules confirmed); ``tests/test_place.py`` (both
       areas, and a pad 10 nm shorter under M1.d); drc in the signoff run.
   * - L3
     - Pads of one net in two slots broke M1.b, M2.b and V1.b
     - The first draw put N1's column pad 0.405 um from a lane pad of N1 on the same
       track: two M1.b, four M2.b and two V1.b markers.
     - medium
     - Any two pads of neighbouring slots keep 0.50 um (a pad and M2.b, more than V1.a
       and V1.b), whatever their nets.
     - ``tests/test_place.py`` (gaps on both halves); drc in the signoff run.
   * - L4
     - PMOS rows of slots apart left pSD gaps under pSD.b
     - Two lower PMOS rows 0.51 um apart with an upper slot between left 0.15 um of
       pSD space.
     - medium
     - One pSD covers every PMOS row of a half.
     - drc in the signoff run.
   * - L5
     - One island tie left PMOS over 20 um from it
     - With an ntap at the island's left end only, the deck's LU.a marked P+ Activ at
       x = 22.98 um, more than 20 um from the tie.
     - medium
     - An ntap at each end of the island, the second past every lane.
     - drc in the signoff run; the fault ``balloon_nwell_tie`` (both ties out: lvs finds
       the 27 PMOS bodies on an unmatched well net).
   * - L6
     - The oracle listed the loop among the minimal failing sets
     - For recover 2 the loop holds failing sets of three nodes, so it is not minimal.
     - low
     - The report lists the loop beside the minimal sets, and recover 2 exports every
       minimal failing set of any size, which placement reads.
     - ``tests/test_oracle_minimal.py`` (every set fails and no proper subset does,
       against a second enumeration).
   * - L7
     - A combinational Verilog model would make the latch a wire
     - ``assign Q = D`` follows D while GATE = 0.
     - medium
     - The netlist description names the latch's output, enable and data, and the
       Verilog model holds Q while GATE = 0.
     - ``tests/test_rlat_layout.py`` (iverilog: Q holds 1 after GATE falls and D
       drops); logic in the signoff run.
   * - L8
     - The latch's top VSS rail reached its VSS pin only through the substrate
     - On the RC netlist of ``signoff extract`` every NMOS source on the top rail sat
       4.6 kohm from the pin (the bottom rail's 18 ohm). A 200 fC strike on an upper node
       pulled that rail to -2 V, GATEB fell and the TGs opened: 26 of 72 one- and two-node
       lists did not recover at tt, 29 at ss, and 29 and 34 of the 54 control lists.
     - serious
     - A Metal2 VSS strap with a Via1 on each rail, in the right keep-out column, joins
       the rails inside the cell; the largest resistance from the pin to an NMOS source is
       now 42 ohm, and the setup, hold and least pulse fell by about half.
     - ``tests/test_rlat_layout.py`` (the strap on the built GDS, the rails one net
       through the cell's metal and two nets without the strap, M2.b to Q's bar);
       ``rlat_r2_upsets_recovered`` and the two control rows in the signoff run.
   * - L9
     - The balloon can take back a write that Q has already shown
     - At ss, with D rising 197 ps before GATE fell, Q rose to 1.08 V and fell back to 0
       as the C-elements D had not reached pulled the written nodes back; a setup judged on
       Q 1 ns after the edge (176 ps) failed signoff's arcs check.
     - serious
     - A setup run writes only when Q and every balloon node end in the new state 3 ns
       after the last edge; a hold run keeps only when they all end in the old state and
       Q never moved half its swing.
     - setup and hold items of arcs in the signoff run (works at the table, disturbed 30%
       short of it, tt and ss); ``tests/test_char_latch.py`` (the window search with
       made-up verdicts, both edges, and the plain sweep of the D edge).
   * - L10
     - A write draws current for about 2 ns after Q moves
     - GATE to Q energy with 1 ns windows was 33.5 fJ at tt against 46.8 fJ in signoff's
       runs, outside its factor of 1.35.
     - medium
     - Tables whose input writes the balloon give each edge 2 ns to settle, the others
       1 ns, with 1 ns between the edges that set the state up.
     - energy items of arcs in the signoff run.
   * - L11
     - The VDDR stripe ended 0.075 um from a rail via stack's Metal2 pad
     - With the latches in the block, iso_sout landed under a Metal4 VSS strap, and
       pdngen's Metal1 to Metal4 stack on the rail put a Metal2 pad beside the stripe's
       end: two M2.b markers in the routed GDS.
     - serious
     - The stripe ends M2.b past a pad as tall as the rail (0.43 to 7.13 um).
     - ``tests/test_stripe.py`` (every built cell against a rail-sized pad on both
       rails; a made-up stripe at exactly M2.b passes and 1 nm nearer fails; a strap with
       Via1s onto the rails is the rail's own); drc of routed in the signoff run.
   * - L12
     - The latch's setup grows with D's slew to about a nanosecond
     - At the slowest D slew (2.51 ns) the setup of D rising is 0.76 ns at tt, and of D
       falling with both slews slow 1.50 ns, against sg13g2_dlhq_1's 0.39 and -0.03 ns from
       the same engine: D writes the TG nodes, and the rest of the balloon follows only
       once D is near its rail.
     - medium
     - None in the cell: the Liberty states it, and STA holds designs to it. The reference
       paper warns that its latch's setup is long.
     - Setup tables in lib/; the datasheet's comparison with sg13g2_dlhq_1.

Findings on the retention flop's circuit
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 17 24 8 22 24

   * - id
     - finding
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - S1
     - The sequence's sleep is too short to read the flop's sleep current
     - 80 to 100 ns into what was then a 100 ns sleep the flop drew 20 to 25 nA from VDDR
       at tt, against 0.91 nA settled: the collapsed domain's nets float (SA and W at -0.15
       to 0.19 V) and settle over microseconds, and SA below VSS opens the restore TG's
       NMOS a little.
     - medium
     - The sleep's figures come from an operating point with the switches off (SLEEP's and
       ISO's dc values), the state that a sleep of microseconds reaches (S5).
     - sleep_vddr_na of the retention bench; ``tests/test_retention_hand.py`` (the sum of
       the stages' leakages, 0.958 nA at tt against the bench's 0.911 nA).
   * - S2
     - The searches' pulses broke under two edges
     - A RESTORE pulse shorter than the 50 ps edge put the source's time points out of
       order; ngspice only warned, and on a stand-in whose least pulse is 10 ps the search
       gave 3.9 ps.
     - medium
     - A pulse shorter than two edges gets steeper edges, so that its width at half swing
       is the width tried.
     - ``tests/test_retention_bench.py``: the stand-in's least pulses just past and just
       under a step, both under two edges among them.
   * - S3
     - The float bench's first point could return the other state
     - With only the 24 balloon nodes set, ngspice's first point of the flop holding 1
       failed to converge, and gmin stepping landed in the state holding 0.
     - low
     - The nodesets set BQ as well; the held-state check would have failed the figure.
     - rdff_r4_float_current/schematic in the signoff run (both states held);
       ``tests/test_rdff_float_bench.py``.
   * - S4
     - The float row sweeps W above what a floating W can reach
     - With VDDV at 0, W above a diode drop forward-biases the drain of W's own driver
       PMOS into its VDDV body: about 18 mA at W = VDD at tt, from the bench's source into
       VDDV.
     - low
     - None: the row is the specification's, and the current does not reach VDDR, which
       is all the row reads.
     - ``tests/test_rdff_float_bench.py`` (the W sources reach W; the figures are VDDR's).
   * - S5
     - An operating point of the sleep returned either balloon state
     - With nodesets on the balloons alone the sleep's operating point fell back on gmin
       stepping and returned both copies holding 0 (at ss, and at tt at other sizes); the
       sizing sweep read 135 nA at one size from a balloon storing neither value. Without
       the load no set of nodesets tried kept both states at both corners.
     - medium
     - Nodesets of the sleep's state (balloons, BQs, the switches' own nets, VDDV at 0), and
       the figures are printed only where all 50 balloon and BQ levels hold. The sequence no
       longer trusts its first operating point: its first SAVE writes V, read at 5 ns, and
       each search run checks its own start. The floor without the load is not printed.
     - The retention bench's reads; ``tests/test_retention_bench.py``;
       ``case:retention_vddv_floor_without_load``.

Findings on the routed block
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 17 24 8 22 24

   * - id
     - finding
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - B1
     - A Via3 on the Metal3 strap clashes with a switch's via stack
     - Each Metal3 VDDR strap crosses a Metal4 VDDR strap where pdngen has already put a
       switch and its Metal2 to Metal4 stack; a Via3 array added there overlapped the
       stack's cuts, and the kit's deck found 20 each of V3.a, V3.b and M4.c1.
     - high
     - No Via3 of its own: the stack's Metal3 joins the strap at every crossing, and
       ``block/straps.tcl`` stops the flow where a crossing has no stack.
     - The routed item of the signoff run (DRC clean, LVS matched).
   * - B2
     - pdngen's DAISY chain ends in two unconnected acknowledges
     - The first column's chain and the second's each end in a switch whose SLEEP_ACK
       drives nothing, so nothing outside the block can tell when VDDV is up.
     - medium
     - ``block/ack.tcl`` joins a new output port SLEEP_ACK to the switch deepest in the
       chain, and the flow fails if a switch is off the chain from SLEEP.
     - The always-on check (SLEEP_ACK is driven by a switch) and LVS in the routed item.
   * - B3
     - The block does not meet the kit's density rules
     - After the platform's metal fill, ``run_drc.py --density_only`` finds M1.j to M5.j,
       TM1.c and AFil.g short on the 121 x 98 um die.
     - low
     - None in the block: density is met in a filled chip, not in a small block.
     - ``case:block_density`` in ``signoff/pending``.
   * - B4
     - Without the Via2 step the bl cells' VDDR is open
     - A run without ``block/vias.tcl`` left nine iso cells' stripes unconnected.
     - high
     - The Via2 step, and the supplies check that every bl cell's stripe has a VDDR via.
     - The supplies check in ``make block`` (29 of 29 reached); the routed item's LVS,
       which on that run reported port vddr lacking 36 PMOS bodies and sources.

Findings on the upset engine
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 17 24 8 22 24

   * - id
     - finding
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - U1
     - A coarse time step delivers the wrong charge
     - With the step bounded only by a 20 ps maximum, ngspice sampled the 5 ps rise so
       coarsely that a 5 fC strike delivered 5.21 fC, 4% over.
     - medium
     - A PWL source with a corner every 5 ps through the rise and every 20 ps through the
       tail makes the simulator step there; every run integrates its sources and fails
       past 1%.
     - Every run's own charge check; ``tests/test_upset_hand.py`` (20 fC delivered within
       0.02% of the integral of the double exponential).
   * - U2
     - A strike of the wrong sense reads as a recovery
     - A node at 1 charged from VDDR is pushed past its own rail, nothing crosses, and
       every node is back at its rail at the end of the run.
     - high
     - A counted rung must have crossed together, and a list that is not wrong together at
       200 fC fails its run.
     - The signoff run's fault ``upset_sense_reversed`` (22 of 22 paper runs fail their
       checks with "never wrong together"); ``tests/test_upset_hand.py`` (a reversed
       strike of 200 fC moves no node across, the right one does).
   * - U3
     - No frequency where the node's susceptance dominates
     - The on PMOS stack gives N2 a conductance of 117 uS, which passes its susceptance only
       near 6 GHz, and above that its capacitance falls from 3.0 to 2.2 fF as the inner
       stack node stops sharing charge.
     - low
     - C_total for the critical-charge hand check is read as Im(Y) / (2 pi f) at 10 and
       100 MHz, where it is flat within 0.01%; an AC run is a linear solve, so the large
       conductance does not blur it.
     - ``tests/test_upset_hand.py`` (flat within 0.1% between the two frequencies).
   * - U4
     - At the first widths the balloon's nodes were easier to flip than the kit latch's
     - With 300/420 nm CEs the least critical charge of a 24-CE node at tt was 5.09 fC
       (N1, D = 1 stored), against 7.27 fC for sg13g2_dlhq_1's qint.
     - medium
     - The balloon sizing widened the CEs to 420/640 nm, which brings the least to dlhq_1's
       within the engine's 1% (7.256 against 7.246 fC in a search to 0.1%), a slim margin
       that the drawn cell's wiring capacitance is expected to widen.
     - "Balloon sizing" (``make sizing``); "Critical charges" (``make qcrit``).
   * - U5
     - The 24-CE write is slow at ss
     - The new value travels round the loops one CE at a time, so the last node settles
       about 1 ns after GATE rises; a 0.5 ns write pulse lost the write at 560/840 nm CEs
       with 420 nm TGs.
     - medium
     - None in the balloon: the sizing writes with a 1 ns pulse, and the least GATE pulse
       width of each drawn latch is a characterised figure.
     - "Balloon sizing" (the write column at ss). The least GATE pulse of the drawn 8-CE
       latch is in its Liberty and passes the pulse items of arcs in the signoff run.
