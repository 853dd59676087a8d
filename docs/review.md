# The project's review table

One row for each finding of the plan's first design review ("Design review of the plan
(first round)", the team's shared document), with the test or run in this repository
that covers it today, or "not built yet" with its row in `signoff/pending`.

| id | finding | covered by | state |
|---|---|---|---|
| R1 | VDDR-island keep-out too small | `tests/test_rules.py::test_island_keepout_on_the_kit` measures the largest kit NWell overhang from the kit's cell GDS (0.30 um, sg13g2_dlhq_1) and fails if the keep-out is under NW.b1 plus it (2.10 um); `tests/test_rules.py::test_overhangs_of_a_small_library` and `test_largest_picks_greatest` pick the largest of unequal values in both orders; `tests/test_views.py::test_islands_keep_out_of_both_sides` and `test_island_one_grid_step_inside_the_keepout_is_reported` read the built GDS; signoff's abutment in `signoff run signoff/blstash.toml` places bl_iso_and_x1 beside sg13g2_slgcp_1 and sg13g2_dlhq_1 (`library.abuts`) and the defaults | covered for bl_iso_and_x1 |
| R2 | VDDR stripe ran to the cell edges | the stripe stops at y = 0.22 and 7.34 um (`template.stripe_y`, `tests/test_views.py::test_vddr_stripe_as_planned`); signoff's abutment array stacks bl_iso_and_x1 in adjacent double rows with stripes in one column, ends 0.44 um apart (seen in build/signoff/blstash/abutment/placed.gds of the run of 2026-12-20), and reports no violation | covered for bl_iso_and_x1 |
| R3 | retention bench waited for VDDV < 0.1 V | not built yet | `blstash:spec:retention_kept`, `brief:cell:bl_hdrsw_x2` |
| R4 | retention bench passes without a working restore | not built yet | `blstash:spec:retention_kept`, `brief:fault:save_restore_swap` |
| R5 | Liberty and logic cannot carry the balloon | not built yet | `brief:cell:bl_rdff_r4_x1`, `brief:fault:save_restore_swap` |
| R6 | "Q never left its rail" fails paper runs | not built yet | `blstash:spec:qnu_paper_recovered`, `brief:upset` |
| R7 | critical-charge hand check | not built yet | `brief:upset` |
| R8 | ORFS buffers always-on nets | not built yet | `brief:block` |
| R9 | characterisation fills the CI budget | `docs/ci-budget.md`: each stage of `.ci/run` timed on this machine and pinned to two cores; no characterisation yet | partly: renewed when the characteriser lands (`brief:char`) |
| R10 | sizing needed the full enumeration | not built yet | `brief:upset` |
| R11 | steps far above three hours | the issue list: issue 2 holds the foundation and one cell; the characteriser, the oracle and each cell are issues of their own | followed |

The second review of the plan (issue 6) is entered in `doc/design_review.rst`.
