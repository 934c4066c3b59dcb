# CI budget

CI must end within 60 minutes on a machine of 2 cores, which runs the flow two to three times slower than this machine of 8. We hold the whole of .ci/run to 20 minutes on 8 cores, so that the 2-core projection stays at or below 60 minutes. Every check, corner and fault stays in. The time is won by simulating each point once, rebuilding only what a fault's patch touches, and keeping the rule cases to one DRC run.

## Budget per stage

| stage | budget on 8 cores | time-out in .ci/run |
|---|---|---|
| install | 1 min | 5 min |
| unit tests | 1 min | 8 min, with the rule cases |
| rule cases (one run_drc.py run, density rules off) | 2 min | |
| cell build and extraction | 1 min | 5 min |
| characterisation, 16 cells, 2 Liberty corners | 4 min | not a stage yet |
| block flow to routed GDS | 4 min | not a stage yet |
| signoff run, with the faults | 7 min | 30 min |
| total | 20 min | |

## Measured times

Both runs were made on commit 6a16074, each in a fresh clone with an empty HOME, as `bash .ci/run` (8 cores) and as `taskset -c 0,1 bash .ci/run` (2 cores), one after the other. The library then held INV_X1, TAP, FILL1, FILL2 and FILL4, with no characterisation, block or fault.

| stage | 8 cores | 2 cores (taskset -c 0,1) |
|---|---|---|
| install | 0 s | 0 s |
| tests (make test, 151 tests) | 152 s | 160 s |
| of which the rule-case DRC run | 99 s | 106 s |
| of which the placement DRC run (lone cells, 200 diagonal placements) | 46 s | 48 s |
| cells (make, GDS and LEF) | 4 s | 4 s |
| signoff run | 16 s | 40 s |
| whole of .ci/run | 172 s | 204 s |

- The install stage found every tool and pytest already present, so its 0 s says nothing about a fresh machine, where pip fetches pytest.
- Both DRC runs of the tests are single-threaded (`--density_thr=1`, no `--mp`), so they take about the same time on 2 cores. They run one after the other, and together they are most of the test stage.
- The sign-off run took 2.5 times as long on 2 cores, mostly in the DRC and abutment checks of five cells.
- The total on 8 cores can be judged against 20 minutes only once every cell, the faults and the block run in CI, so it stands in signoff/pending as `budget:ci_total`.
