# CI time

CI runs `.ci/run` on a clean clone, which installs what is missing and runs `make test`. `make test` prints the wall time of each of its steps (`== time:` lines), and tests/run.sh gives each test's time on its header line. The plan allows 60 minutes for the whole run on a machine of two cores, and sets a budget for each step.

## Measured runs

Both runs were made on 2026-12-21, each in a fresh clone with the shared folder beside it, an empty HOME and CI=true, on this project's 8-core machine.

| Run | Commit | Command | Python | Wall time |
|---|---|---|---|---|
| eight cores | c16aaac | `bash .ci/run` | $PYTHON_EXE, klayout 0.30.12 | 1363 s (22.7 min) |
| two cores | 4782286 | `env -u PYTHON_EXE PATH=/usr/local/bin:/usr/bin:/bin taskset -c 0,1 bash .ci/run`, nothing else running | python3, klayout 0.30.8 | 1673 s (27.9 min) |

4782286 adds only the test of benches/idd_bound.py (1 s) and that script's error messages to c16aaac. The eight-core run was made while one other session ran short Python unit tests on the same machine. Both runs ended with exit 0 and 4 listed misses (23 and 24 tests passed, 0 failed), and `signoff run signoff/ocstrip.toml` ended SIGNOFF OPEN with routed, liberty and arcs open.

## Against the plan

| Step | Plan, 8 cores | Eight cores | Plan, 2 cores | Two cores |
|---|---|---|---|---|
| install | 1 min | under 1 s, every tool present | 1 min | under 1 s |
| netlists and layouts (`make all cases`) | 2 min | 278 s | 3 min | 292 s |
| characterisation, two corners | 4 min | not built | 12 min | not built |
| block place and route | 4 min | not built | 10 min | not built |
| activity, study, peer, area | 2 min | 0 s (the proof; the rest is not built) | 4 min | 0 s |
| rule and template tests | 2 min | 1 to 2 s each (rules, template, drawn, drawn_psd) | 3 min | 1 s each |
| unit tests (tests/run.sh, wall) | 1 min | 617 s, 8 at a time | 1 min | 750 s, 2 at a time |
| signoff run, faults rebuilding one cell each | 6 min | 468 s (faults 342 s, logic 108 s) | 15 min | 631 s (faults 444 s, logic 169 s) |
| total | 22 min | 1363 s | 49 min | 1673 s |

Three steps run past their lines, while both totals stay inside theirs because characterisation and the block are not built yet. signoff/pending keeps this as roadmap:ci:budget_lines.

## What takes the time

| Item | Eight cores | Two cores | Why |
|---|---|---|---|
| tests/ocstrip/test_worst.sh | 616 s | 645 s | the 96-finger netlist routes until its 16,000,000 grid visits run out |
| tests/ocstrip/test_cmp42e.sh | 341 s | 328 s | ocs_case_cmp42e (76 transistors) fails after 30 splits and 59 passes |
| tests/ocstrip/test_fa56.sh | 259 s | 306 s | ocs_case_fa56 fails after 22 splits and 41 passes |
| ocs_cmp42e_1 drawn by `make` | most of the 278 s | most of the 292 s | 110 sites after 23 splits |
| the faults check | 342 s | 444 s | cmp42e_cin_swap redraws ocs_cmp42e_1, and fa_p7_gate_cn redraws ocs_fa_1 at 55 sites |

The router spends its time in route::search, which visits about 21,000 grid nodes a second on one core (the first 300,000 visits of worst_fingers took 14.2 s, 10.2 s of them in route::search, in a tclsh run on 2026-12-21). On two cores test_worst.sh runs beside the other tests, so the unit-test step is about as long as that one test.
