# CI budget

`.ci/run` must end within 60 minutes on a 2-core machine (review R9 of "Design review of
the plan"). Each stage's time below is what `.ci/run` itself writes to
build/ci-times.txt. The whole-run figures are whole-process timings of a fresh clone of
main followed by `HOME= bash .ci/run`, a cold set-up each time (empty uv cache, new venv,
packages fetched again), pinned to cores 0 and 1 as `taskset -c 0,1` pins them.

Runs: commit "One review table (doc/design_review.rst), datasheet of the redrawn iso cell
against the first design and sg13g2_and2_1, open list without issue numbers, README and
file heads", two runs on 2026-12-20 on an 8-core Intel Xeon at 2.00 GHz with 24 GiB,
pinned to two cores.

| stage | what it does | run 1 / run 2 (s) |
|---|---|---|
| setup | `make setup`: venv, uv, the locked packages, ihp-gdsfactory | 28 / 24 |
| pytest | `make test` (176 tests, one KLayout DRC run of three rules, one gdsfactory import, four ngspice runs of the iso_and_float measure) | 58 / 42 |
| rules-probe | `make rules-probe`: the kit's deck over the probe sheet, 35 rules | 25 / 22 |
| build | `make build`: every cell's GDS, LEF, SPICE, Verilog | 0 / 0 |
| signoff | `signoff run signoff/blstash.toml` whole: drc 29 / 24, abutment 43 / 39, spec 16 / 12, faults 13 / 13 of it | 58 / 53 |
| whole `.ci/run` | wall time, median of the two (min to max) | 156 (143 to 169) |

The ngspice runs today are signoff's: the iso_and_float bench at tt and ss (one DC sweep
of 23 to 26 points each, under a second each) and the same two again in a copy with the
plain-inverter fault planted. The characteriser (pending row `brief:char`) adds its own runs per cell and
corner, and this table is renewed then with the runs per cell and the seconds per run.
