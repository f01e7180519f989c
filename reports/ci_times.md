# CI stage times

These are the stage times of `.ci/run` on a clean clone of commit 4f6d1f1 (the whole first release), run with an empty HOME and limited to two cores with `taskset -c 0,1` on an eight-core machine of the project's kind. taskset limits the processors only, so memory and caches were those of the larger machine, and a corner-matrix run, a library build and a second CI run used the other six cores for most of the time.

| stage | time |
|---|---|
| install (pip, the package and its test extras) | 10 s |
| pytest (399 tests) | 551 s |
| library-central (9 cells from source, with LEF, GDS and the hit-point recount) | 337 s |
| characterise-central (4 cells at 4 corners, two workers) | 375 s |
| periphery-central | 42 s (from the run of commit 739941d on six cores; the run of 4f6d1f1 stopped this stage on a missing GDS in 4 s) |
| block-central (comparator) | 169 s |
| signoff on `signoff/central.toml`, with its 4 planted faults | 531 s |
| library (the 7 new cells routed, the central cells kept from the central build) | 451 s |
| characterise (the 7 new cells at 4 corners, the central cells kept) | 990 s |
| periphery (every cell) | not run in that commit |
| crosscheck | 4 s |
| block (arithmetic unit) | 221 s |
| signoff on `signoff/edtrak.toml` | 309 s |
| whole run | 65 min 50 s |

Both sign-offs ended in PASS (`SIGNOFF PASS central` and `SIGNOFF PASS edtrak`, with the lock check N/A in a clone that has no `../shared` beside it). The run failed only in the periphery stage, whose cell list was fixed in commit 739941d.

## Budget

The budget is 60 minutes on two cores, and the whole run took 65 min 50 s, so it is about six minutes over, and more once the periphery of every cell runs. The router (inv_4 takes three routes of its placement to clear a notch, about 300 s on one core), the characterisation of a21oi_2 (about 250 s a corner) and the planted faults of the central run, which route the central cells again, take most of it.

The plan's first way back is early-stopping transients in the characteriser. It was not taken in this release: the internal energy is integrated over 25 ns after each input edge from the same transient, so a transient that stops at 80% of the swing would need its own energy run, and the Liberty files would change. The overrun is a row of `signoff/pending`. The project's CI runs on the submitting machine, which has eight cores, where the same stages take about half as long.

## Characterisation time per cell and corner

These are the times of one ngspice process each in the two-core run above, the central cells from its characterise-central stage and the others from its characterise stage.

| cell | tt_025C_3v30 | ss_125C_3v00 | tt_025C_5v00 | ss_125C_4v50 |
|---|---|---|---|---|
| edtrak__inv_1 | 7.2 s | 8.2 s | 8.2 s | 9.3 s |
| edtrak__inv_2 | 13.1 s | 12.6 s | 13.2 s | 13.0 s |
| edtrak__inv_4 | 15.7 s | 19.0 s | 20.2 s | 20.8 s |
| edtrak__inv_8 | 37.3 s | 31.2 s | 39.4 s | 39.1 s |
| edtrak__buf_2 | 18.5 s | 18.3 s | 18.2 s | 19.2 s |
| edtrak__buf_4 | 24.2 s | 24.9 s | 25.9 s | 26.5 s |
| edtrak__nand2_1 | 28.6 s | 28.2 s | 28.4 s | 28.7 s |
| edtrak__nand2_2 | 54.7 s | 54.3 s | 52.9 s | 49.1 s |
| edtrak__a21oi_1 | 150.6 s | 150.4 s | 154.4 s | 144.2 s |
| edtrak__a21oi_2 | 271.4 s | 282.9 s | 273.5 s | 233.9 s |
| edtrak__tie_1 | 0.4 s | 0.6 s | 0.5 s | 0.3 s |

## Extraction with resistance

signoff extracts every cell with `parasitics = "rc"`. On the central build of commit 3915780 and the same two cores, the central signoff stage took 41.1 s with it against 40.5 s with capacitance only.
