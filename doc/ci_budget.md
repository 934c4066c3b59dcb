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

Both runs were made on commit 1dafcba, each in a fresh clone with an empty HOME, as `bash .ci/run` (8 cores) and as `taskset -c 0,1 bash .ci/run` (2 cores). The library then held INV_X1 and TAP only, with no characterisation, block or fault.

| stage | 8 cores | 2 cores (taskset -c 0,1) |
|---|---|---|
| install | 0 s | 0 s |
| tests (make test) | 74 s | 69 s |
| of which the rule-case DRC run | 71 s | 66 s |
| cells (make, GDS and LEF) | 1 s | 1 s |
| signoff run | 8 s | 14 s |
| whole of .ci/run | 83 s | 84 s |

- The install stage found every tool and pytest already present, so its 0 s says nothing about a fresh machine, where pip fetches pytest.
- The rule-case run is single-threaded (`--density_thr=1`, no `--mp`), so it takes the same time on 2 cores. It holds 133 cases of 65 rules.
- The sign-off run took 1.75 times as long on 2 cores, mostly in the DRC and abutment checks.
- The total on 8 cores can be judged against 20 minutes only once every cell, the faults and the block run in CI, so it stands in signoff/pending as `budget:ci_total`.
