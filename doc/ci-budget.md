# CI budget

`.ci/run` must end within 60 minutes on a 2-core machine (review R9 of the plan's first
design review). Each stage's time below is what `.ci/run` itself writes to
build/ci-times.txt; the whole-run figures are the median of two whole-process timings of
`rm -rf .venv build && HOME= bash .ci/run` (a cold set-up each time: empty uv cache, new
venv, packages fetched again).

Runs: commit "LEF writer: no outline layer and non-port labels handled; dependency lock;
review table, second-review cases", in a fresh clone with the shared folder beside it, on
2026-12-20, on this machine (8 cores, Intel Xeon at 2.00 GHz, 24 GiB): two runs pinned to
cores 0 and 1 (the 2-core figure, as under `taskset -c 0,1`), then two runs on all cores.

| stage | what it does | 2 cores: run 1 / run 2 (s) | 8 cores: run 1 / run 2 (s) |
|---|---|---|---|
| setup | `make setup`: venv, uv, the locked packages, ihp-gdsfactory | 38 / 39 | 43 / 43 |
| pytest | `make test` (87 tests, one KLayout DRC run of three rules, one gdsfactory import) | 68 / 78 | 73 / 65 |
| rules-probe | `make rules-probe`: the kit's deck over the probe sheet, 34 rules | 40 / 49 | 38 / 40 |
| build | `make build`: every cell's GDS, LEF, SPICE, Verilog | 0 / 1 | 1 / 1 |
| signoff | `signoff run signoff/blstash.toml` whole (drc 60 s and abutment 47 s of it on 2 cores) | 62 / 60 | 28 / 26 |
| whole `.ci/run` | median wall time of the two runs (min to max) | 225 (208 to 241) | 191 (187 to 196) |

On two cores the run takes under 4 minutes of the 60. No ngspice run happens yet: the
characteriser (pending row `brief:char`) adds per-cell, per-corner runs, and this table
is renewed then with the runs per cell and the seconds per run.
