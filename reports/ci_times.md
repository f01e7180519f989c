# CI stage times

These are the stage times of `.ci/run` on a clean clone of commit 39876cd, run with an empty HOME and limited to two cores with `taskset -c 0,1` on an eight-core machine of the project's kind. taskset limits the processors only, so memory and caches were those of the larger machine.

| stage | time |
|---|---|
| install (pip, the package and its test extras) | 10 s |
| pytest (70 tests) | 47 s |
| library (7 cells from source, with LEF and GDS) | 11 s |
| periphery (8 runs of the periphery deck) | 27 s |
| signoff on `signoff/central.toml`, with its planted fault | 26 s |
| whole run | 2 min 1 s |

The budget is 60 minutes on two cores. Characterisation, the block and the studies are not built yet and will add most of the time that the plan estimates.
