# CI stage times

These are the stage times of `.ci/run` on a clean clone of commit 3915780 (the three-site tap and RC extraction), run with an empty HOME and limited to two cores with `taskset -c 0,1` on an eight-core machine of the project's kind. taskset limits the processors only, so memory and caches were those of the larger machine.

| stage | time |
|---|---|
| install (pip, the package and its test extras) | 10 s |
| pytest (89 tests) | 63 s |
| library (7 cells from source, with LEF and GDS) | 14 s |
| periphery (8 runs of the periphery deck) | 37 s |
| signoff on `signoff/central.toml`, with its planted fault | 41 s |
| whole run | 2 min 45 s |

## Extraction with resistance

signoff extracts every cell of `signoff/central.toml` with `parasitics = "rc"`. The same signoff run, on the same build of that commit and on the same two cores, was timed with and without the setting.

| extraction | signoff stage |
|---|---|
| capacitance only | 40.5 s |
| resistance and capacitance | 41.1 s |

The budget is 60 minutes on two cores. Characterisation, the block and the studies are not built yet and will add most of the time that the plan estimates.
