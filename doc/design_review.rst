Second review of the plan: cases and the rules they set
=========================================================

Five cases from a second reading of the plan and the specification (issue 6). Each was
read against the plan ("blstash architecture", sections 4 to 9) and the locked
specification rows; none could be simulated, because every part they concern is not
built yet. Each case holds for the plan as written. Until its part exists, the rule below
is that part's description, and the case stands in ``signoff/pending`` under the key
given. When the part is built, the case becomes a row of the project's own
configuration (a bench figure or a [[fault]]) and its pending row goes.

1. A strike too weak to flip a node counts as a recovery
--------------------------------------------------------
Key ``case:6.1:injection_flip``. The paper-list bench (row ``qnu_paper_recovered``)
checks the injected charge against the stated charge and the end state of every node,
but nothing shows that the struck nodes were upset. A charge just under one node's
critical charge turns a quadruple upset into a triple one and the run still "recovers".

Rule for the injection bench: a run counts as recovered only if every listed node was
past VDD/2 on the wrong side at one and the same instant, and every balloon node is back
within 10% of its rail by the stated time; a run whose nodes did not all flip together
fails, and its charge is raised (within the count-limited search) until they do.

2. The retention bench never overwrites the balloon in one direction
---------------------------------------------------------------------
Key ``case:6.2:retention_both_directions``. Storing V after a balloon that already held V
leaves SAVE nothing to do, so a flop that cannot write 0 over a saved 1 still gives
``kept_states = 2``.

Rule for the retention bench: each run first clocks in !V and pulses SAVE, checks that the
balloon holds !V, and only then stores V and goes through SAVE, sleep, wake and RESTORE;
the least SAVE pulse width is measured in both directions.

3. The critical radius leaves out the write-TG diffusions
---------------------------------------------------------
Key ``case:6.3:radius_with_tg_diffusions``. N1, N3, N9, N11 and N17 also sit on the
source/drain diffusions of their write TGs, which collect charge when the TGs are off.
The five TGs share D and their gate signals, so a compact layout puts them together, and
one short track through the TG bank can strike a five-node failing set whatever the CE
placement.

Rule for placement and ``blstash spacing``: R(S) is measured over every source/drain
diffusion connected to each node of S (the driving CE's drains and any TG's), nearest
one taken; place.py places the TGs under the same goal as the CEs.

4. Nothing runs bl_rdffr_r4_x1 with SAVE or RESTORE during reset
-----------------------------------------------------------------
Key ``case:6.4:rdffr_restore_in_reset``. Logic runs with SAVE and RESTORE low and the
retention bench uses the flop without reset, so a missing or inverted block of RESTORE
under RESET_B would ship.

Rule for bl_rdffr_r4_x1: a bench on its extracted netlist runs the retention sequence,
RESTORE = 1 with RESET_B = 0 and the balloon holding 1 (Q stays 0, the balloon stays 1),
and SAVE = 1 with RESET_B = 0 (the balloon takes 0), checking Q and the balloon each time.

5. A retention latch's GATE can be driven from the switched domain
------------------------------------------------------------------
Key ``case:6.5:rlat_gate_always_on``. GATE is not among the always-on nets, so kit logic
on VDDV may drive it; on wake that logic starts in any state before RESTORE and can open
the latch onto a wrong D.

Rule for bl_rlat cells and the block: GATE is an always-on net, held low from before
SLEEP until after RESTORE by a port or a VDDR cell (for instance bl_iso_and_x1 with ISO
high); the block's odb check covers GATE like SAVE and RESTORE; the retention bench takes
a latch through sleep as well as the flop.
