# CI budget

CI must end within 60 minutes on a machine of 2 cores, which runs the flow two to three times slower than this machine of 8. We hold the whole of .ci/run to 20 minutes on 8 cores, so that the 2-core projection stays at or below 60 minutes. Every check, corner and fault stays in. The time is won by simulating each point once, rebuilding only what a fault's patch touches, and keeping the rule cases to one DRC run.

## Budget per stage

| stage | budget on 8 cores | time-out in .ci/run |
|---|---|---|
| install | 1 min | 5 min |
| unit tests | 1 min | 8 min, with the rule cases |
| rule cases (one run_drc.py run, density rules off) | 2 min | |
| cell build and extraction | 1 min | 5 min |
| characterisation, 16 cells, 2 Liberty corners | 4 min | 15 min |
| block flow to routed GDS | 4 min | not a stage yet |
| signoff run, with the faults | 7 min | 30 min |
| total | 20 min | |

## Measured times

Both runs were made on commit 0f23aa3, each in a fresh clone with an empty HOME, as `bash .ci/run` (8 cores) and as `taskset -c 0,1 bash .ci/run` (2 cores), one after the other. The library then held INV_X1, TAP, FILL1, FILL2 and FILL4, with Liberty at the typical and slow corners, and no block or fault.

| stage | 8 cores | 2 cores (taskset -c 0,1) |
|---|---|---|
| install | 1 s | 1 s |
| tests (make test, 410 tests) | 157 s | 151 s |
| cells (GDS and LEF) | 4 s | 4 s |
| characterise (extraction, Liberty at two corners, Verilog) | 9 s | 16 s |
| signoff run | 17 s | 59 s |
| whole of .ci/run | 188 s | 231 s |

- The install stage found every tool and pytest already present, so its time says nothing about a fresh machine, where pip fetches pytest.
- The two DRC runs of the tests (rule cases and placements) are single-threaded, so the test stage takes about the same time on 2 cores. They were most of it on commit 6a16074 (99 s and 46 s), and they were not timed apart in these runs.
- The characteriser spreads its ngspice runs over every core that `nproc` reports, one thread each. INV_X1 takes 10 runs per corner (9 input slews with 9 loads each, and one leakage run). The fillers and TAP take one leakage run each.
- The sign-off run took 3.5 times as long on 2 cores. Its logic, arcs and spec checks now simulate INV_X1 at every corner, and the energy and leakage benches run at all 8 corners.
- The total on 8 cores can be judged against 20 minutes only once every cell, the faults and the block run in CI, so it stands in signoff/pending as `budget:ci_total`.
