# CI stage times

These are the stage times of `.ci/run` on a clean clone of commit 0b88ef0 (the central cells with the routed block, the random-context study, the noise margins and conditional arcs), run with an empty HOME and limited to two cores with `taskset -c 0,1` on an eight-core machine of the project's kind. taskset limits the processors only, so memory and caches were those of the larger machine, and a router benchmark ran on one of the other six cores.

| stage | time |
|---|---|
| install (pip, the package and its test extras) | 9 s |
| pytest (281 tests) | 339 s |
| library (9 cells from source, with LEF, GDS and the hit-point recount) | 66 s |
| characterise (4 cells at 4 corners, two workers) | 331 s |
| periphery (10 runs of the periphery deck) | 40 s |
| block (synthesis and the flow on the platform) | 174 s |
| signoff on `signoff/central.toml`, with its 4 planted faults and the context, vtc, hitpoints and tie benches | 280 s |
| whole run | 20 min 39 s |

## Characterisation time per cell and corner

These are the times of one ngspice process each, from the `make views` run that made the committed Liberty files, with eight workers on the eight cores and other jobs running beside them.

| cell | points a corner | tt_025C_3v30 | ss_125C_3v00 | tt_025C_5v00 | ss_125C_4v50 |
|---|---|---|---|---|---|
| edtrak__inv_1 | 100 | 9.4 s | 9.2 s | 10.7 s | 10.6 s |
| edtrak__inv_4 | 100 | 22.7 s | 24.4 s | 24.5 s | 22.9 s |
| edtrak__a21oi_1 | 498 | 141.1 s | 141.5 s | 141.6 s | 132.9 s |
| edtrak__tie_1 | 1 | 1.2 s | 1.0 s | 0.4 s | 0.5 s |

## Extraction with resistance

signoff extracts every cell of `signoff/central.toml` with `parasitics = "rc"`. The same signoff run, on the same build of commit 3915780 (the three-site tap) and on the same two cores, was timed with and without the setting.

| extraction | signoff stage |
|---|---|
| capacitance only | 40.5 s |
| resistance and capacitance | 41.1 s |

The budget is 60 minutes on two cores. `make matrix` is not part of CI and was not timed.
