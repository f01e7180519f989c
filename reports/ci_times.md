# CI stage times

These are the stage times of `.ci/run` on clean clones of the characterisation with the kit's ngspice start-up file. Run 1 is commit 6aee9a7 on cores 0 and 1, and run 2 is commit 39b7696, which differs from it only in `tests/test_spice.py`, on cores 2 and 3 of an eight-core machine of the project's kind. Each run had an empty HOME and was limited to two cores with `taskset`. Run 2 started about 4 minutes after run 1, and the other cores were idle. Both ended with exit 0, 908 passed tests and 3 listed misses, `SIGNOFF PASS central` (its four planted faults caught), `SIGNOFF PASS edtrak` and `SIGNOFF OPEN lsbuf`, whose open checks are all on the pending list and whose planted fault was caught.

| stage | run 1 | run 2 |
|---|---|---|
| install (pip, the package and its test extras) | 12 s | 10 s |
| pytest (two workers, 911 tests) | 285 s | 273 s |
| library-central (9 cells from source, with LEF, GDS and the hit-point recount) | 20 s | 21 s |
| characterise-central (4 cells at 4 corners, two workers) | 220 s | 221 s |
| periphery-central | 41 s | 38 s |
| block-central (comparator) | 64 s | 63 s |
| signoff on `signoff/central.toml`, with its 4 planted faults | 142 s | 146 s |
| library (the 7 new cells and the level shifter routed, the central cells kept) | 50 s | 50 s |
| characterise (the 7 new cells at 4 corners, the central cells kept) | 719 s | 722 s |
| periphery (every cell) | 69 s | 70 s |
| crosscheck | 4 s | 3 s |
| block (arithmetic unit) | 77 s | 79 s |
| signoff on `signoff/edtrak.toml` | 310 s | 315 s |
| signoff on `signoff/lsbuf.toml`, with its planted fault | 100 s | 109 s |
| whole run | 35 min 13 s (2113 s) | 35 min 20 s (2120 s) |

The characterisation stages take about 40% longer than in the runs of commit a9e1115 below, because the transients' charge tolerance of 10 aC lets ngspice take smaller steps through each output edge.

## Level shifter's layout

These are the stage times of `.ci/run` on two clean clones of commit a9e1115, the level shifter's layout. Each run had an empty HOME and was limited to two cores with `taskset` (run 1 on cores 0 and 1, run 2 on cores 2 and 3) of an eight-core machine of the project's kind. Run 2 started 20 s after run 1, and the other cores were idle. Both ended with exit 0, 901 passed tests and 3 listed misses, `SIGNOFF PASS central` (its four planted faults caught), `SIGNOFF PASS edtrak` and `SIGNOFF OPEN lsbuf`, whose open checks are all on the pending list and whose planted fault was caught.

| stage | run 1 | run 2 |
|---|---|---|
| install (pip, the package and its test extras) | 7 s | 7 s |
| pytest (two workers, 904 tests) | 227 s | 223 s |
| library-central (9 cells from source, with LEF, GDS and the hit-point recount) | 22 s | 19 s |
| characterise-central (4 cells at 4 corners, two workers) | 162 s | 163 s |
| periphery-central | 34 s | 31 s |
| block-central (comparator) | 56 s | 55 s |
| signoff on `signoff/central.toml`, with its 4 planted faults | 112 s | 111 s |
| library (the 7 new cells and the level shifter routed, the central cells kept) | 40 s | 42 s |
| characterise (the 7 new cells at 4 corners, the central cells kept) | 501 s | 530 s |
| periphery (every cell) | 72 s | 62 s |
| crosscheck | 3 s | 4 s |
| block (arithmetic unit) | 68 s | 71 s |
| signoff on `signoff/edtrak.toml` | 250 s | 253 s |
| signoff on `signoff/lsbuf.toml`, with its planted fault | 80 s | 82 s |
| whole run | 27 min 14 s (1634 s) | 27 min 33 s (1653 s) |

The level shifter adds its route (about 10 s of the library stage), its periphery check and the 80 s of its own sign-off. An earlier clone of commit e868ffc ran on cores 0 and 1 beside two others and took 24 min 53 s (1493 s). It ended with exit 2, because the whole library's hit-point bench refused a build folder that also held the level shifter, which that bench's netlist left out. Commit a9e1115 names the bench's cells.

## Cells sized by energy

These are the stage times of `.ci/run` on clean clones of commit d638203, the stacks and buffer first stages sized by energy. Each run had an empty HOME and was limited to two cores with `taskset` (runs 1, 2 and 3 on cores 0 and 1, 2 and 3, and 4 and 5) of an eight-core machine of the project's kind. The three ran side by side, started 20 s apart, and cores 6 and 7 held the random-context study at the tap policy's limit and then the corner matrix during them, so memory and caches were shared. All three ended with `SIGNOFF PASS central` (its four planted faults caught) and `SIGNOFF PASS edtrak`, and with exit 2, because one of the 702 tests failed in each: `tests/test_datasheet.py::test_missing_gds_is_an_error` reached the new energy table before the missing GDS, on a clone with no extracted netlists. Commit 8a83c7c gives that test no energy table.

| stage | run 1 | run 2 | run 3 |
|---|---|---|---|
| install (pip, the package and its test extras) | 8 s | 7 s | 7 s |
| pytest (two workers, 702 tests) | 206 s | 203 s | 204 s |
| library-central (9 cells from source, with LEF, GDS and the hit-point recount) | 17 s | 18 s | 18 s |
| characterise-central (4 cells at 4 corners, two workers) | 148 s | 153 s | 149 s |
| periphery-central | 33 s | 40 s | 37 s |
| block-central (comparator) | 58 s | 59 s | 59 s |
| signoff on `signoff/central.toml`, with its 4 planted faults | 113 s | 122 s | 120 s |
| library (the 7 new cells routed, the central cells kept from the central build) | 41 s | 37 s | 36 s |
| characterise (the 7 new cells at 4 corners, the central cells kept) | 513 s | 511 s | 511 s |
| periphery (every cell) | 53 s | 56 s | 58 s |
| crosscheck | 3 s | 4 s | 4 s |
| block (arithmetic unit) | 72 s | 74 s | 74 s |
| signoff on `signoff/edtrak.toml` | 263 s | 251 s | 245 s |
| whole run | 25 min 28 s (1528 s) | 25 min 35 s (1535 s) | 25 min 23 s (1523 s) |

A fourth clean clone, of commit 11aa6e2 (the test fix and this report's first table), ran alone on cores 0 and 1 while cores 2 to 7 held the router benchmarks, the missing-rule probe, the corner matrix's sign-off and the gmin report. It ended with exit 0 in 28 min 44 s (1724 s), with 698 passed tests and 4 listed misses, `SIGNOFF PASS central` and `SIGNOFF PASS edtrak`. Its stages took 10 s (install), 239 s (pytest), 17 s, 164 s, 50 s, 65 s and 133 s (the central stages in the order of the table), and 48 s, 571 s, 68 s, 4 s, 66 s and 289 s (the whole library's).

The whole run is the wall time from the start of `.ci/run` to its exit. The lock check passed in each, because the clones had `../shared` beside them. The budget is 60 minutes on two cores, and these runs took 25 to 29 minutes, against 29 to 30 minutes for the review repairs below. The sized cells characterise a little faster, and the new tests of the energy bench and the sweep added no time that the pytest stage shows.

## Review repairs of the first release

These are the stage times of `.ci/run` on clean clones of the review repairs of the first release, commit 8d10d73 (run 3) and commit 0861039 (runs 1 and 2), which differs from it only in `tests/test_block.py`. Each run had an empty HOME and was limited to two cores with `taskset` (runs 1, 2 and 3 on cores 0 and 1, 2 and 3, and 4 and 5) of an eight-core machine of the project's kind. The three ran side by side, run 3 started 11 minutes before the other two, and cores 6 and 7 held a context study, the noise margin reports and the corner matrix during most of them, so memory and caches were shared. All three ended with exit 0, 598 passed tests, `SIGNOFF PASS central` (its four planted faults caught) and `SIGNOFF PASS edtrak`.

| stage | run 1 | run 2 | run 3 |
|---|---|---|---|
| install (pip, the package and its test extras) | 12 s | 11 s | 12 s |
| pytest (two workers, 598 tests) | 215 s | 220 s | 177 s |
| library-central (9 cells from source, with LEF, GDS and the hit-point recount) | 19 s | 20 s | 12 s |
| characterise-central (4 cells at 4 corners, two workers) | 173 s | 161 s | 169 s |
| periphery-central | 30 s | 41 s | 44 s |
| block-central (comparator) | 70 s | 72 s | 74 s |
| signoff on `signoff/central.toml`, with its 4 planted faults | 143 s (faults 40 s) | 139 s (faults 39 s) | 150 s (faults 44 s) |
| library (the 7 new cells routed, the central cells kept from the central build) | 42 s | 46 s | 41 s |
| characterise (the 7 new cells at 4 corners, the central cells kept) | 583 s | 576 s | 542 s |
| periphery (every cell) | 73 s | 71 s | 70 s |
| crosscheck | 4 s | 4 s | 5 s |
| block (arithmetic unit) | 82 s | 90 s | 87 s |
| signoff on `signoff/edtrak.toml` | 361 s | 341 s | 354 s |
| whole run | 30 min 6 s (1806 s) | 29 min 52 s (1792 s) | 28 min 57 s (1737 s) |

The whole run is the wall time from the start of `.ci/run` to its exit. The lock check passed in each, because the clones had `../shared` beside them.

### Budget of the review repairs

The budget is 60 minutes on two cores, and these runs took 29 to 30 minutes, against 40 to 52 minutes for the whole first release below. Four changes made the difference, each measured by the stage that it touches:

- **Router.** The router counts its levels as pseudo-Boolean constraints on z3's finite-domain solver and lowers each by bisection, and every route of a cell spends from one count. inv_4 now closes in one route where it took three, so library-central fell from 201 to 277 s to 12 to 20 s and library from 263 to 431 s to 41 to 46 s. `reports/router_benchmark.md` gives the count and time of every cell from inv_1 to inv_16.
- **Planted faults.** Each fault rebuilds only the cell that it damages (`python3 -m edtrak build CELL`) instead of every central cell, and with the faster router the four faults took 39 to 44 s of signoff-central, against 231 s in the first run of the first release.
- **Block.** `tools/block` runs the flow in one make call, so every step runs once. block-central fell from 157 to 181 s to 70 to 74 s and block from 185 to 203 s to 82 to 90 s.
- **Leakage.** Each cell and corner now runs a second, short ngspice process for its leakage points at gmin 1e-15, which the characterise stages hold. They did not grow measurably.

characterise is now the largest stage, at 542 to 583 s for seven cells, with a21oi_2 the costliest as before. The second release's flip-flops add to this stage, and the time of one flip-flop's corner is to be measured before they land.

## First release

These are the stage times of `.ci/run` on clean clones of three commits of the whole first release, 4959c7b, cb6a67f and 6341515. Each run had an empty HOME and was limited to two cores with `taskset -c 0,1` on an eight-core machine of the project's kind. taskset limits the processors only, so memory and caches were those of the larger machine. The other six cores were idle during all three runs, and all three ended with exit 0. cb6a67f differs from 4959c7b in its tests, which route and netlist into their own folders. 6341515 differs from cb6a67f in two continuation lines of the router, a comment and a redundant guard of the characteriser, and this report. In the run of 4959c7b, pytest wrote the routes of inv_1 and tie_1 into the project's route folder, so library-central kept them.

| stage | 4959c7b | cb6a67f | 6341515 |
|---|---|---|---|
| install (pip, the package and its test extras) | 10 s | 14 s | 10 s |
| pytest (two workers; 411 tests, then 417) | 226 s | 261 s | 241 s |
| library-central (9 cells from source, with LEF, GDS and the hit-point recount) | 201 s | 204 s | 277 s |
| characterise-central (4 cells at 4 corners, two workers) | 163 s | 197 s | 180 s |
| periphery-central | 35 s | 42 s | 40 s |
| block-central (comparator) | 157 s | 162 s | 181 s |
| signoff on `signoff/central.toml`, with its 4 planted faults | 296 s (faults 231 s) | 334 s | 501 s |
| library (the 7 new cells routed, the central cells kept from the central build) | 299 s | 263 s | 431 s |
| characterise (the 7 new cells at 4 corners, the central cells kept) | 441 s | 508 s | 598 s |
| periphery (every cell) | 55 s | 59 s | 66 s |
| crosscheck | 5 s | 3 s | 3 s |
| block (arithmetic unit) | 186 s | 185 s | 203 s |
| signoff on `signoff/edtrak.toml` | 312 s | 260 s | 367 s |
| whole run | 39 min 46 s (2386 s) | 41 min 32 s (2492 s) | 51 min 38 s (3098 s) |

All three runs ended in `SIGNOFF PASS central` and `SIGNOFF PASS edtrak`. The lock check was N/A, because a clone has no `../shared` beside it. The machine is a virtual one (top reports steal time). The same jobs ran at different speeds in the three runs, with the same code and the same idle cores. a21oi_2 took 104 to 123 s a corner to characterise in the first run, 125 to 157 s in the second and 161 to 165 s in the third. inv_8 took 218 s to route in the first run and 313 s in the third. The differences between the runs are of that kind.

### Budget of the first release

The budget is 60 minutes on two cores. The runs took 39 min 46 s, 41 min 32 s and 51 min 38 s, so the slowest left 8 minutes. The plan revisits the budget before more cells are added once a measured total passes 50 minutes, and the third run did. The largest items that are left are the routes of inv_4 and inv_8, at 190 to 310 s each. inv_4 is routed three times to clear a notch, and so are the two planted faults that rebuild the central cells. Design review W8 would shorten those routes. The first release's run of commit 4f6d1f1 took 65 min 50 s on the same two cores, but that run shared the machine with three other jobs. Four changes made up the difference, and none of them changes a transient, a route or a figure beyond the simulator's tolerance:

- **Characterisation.** Each point of the deck used to set its sources with `alterparam` and then `reset`, which parses the deck and the kit's models again. It now alters the sources and the load in place with `alter`. On one core, nand2_1 at ss_125C_3v00 took 12.8 s against 28.7 s, and a21oi_1 at ss_125C_4v50 took 65.6 s against 124.9 s. With the committed code, nand2_1 at ss_125C_3v00 gave every delay and transition within 0.01 ps of the old deck and every energy within 0.01%. Its leakage moved by up to 1.1e-5 nW, which is far inside ngspice's current tolerance (abstol 1 pA), probably because each operating point now starts from the last one. The same kind of change to the leakage of tie_1, whose figure lies below that tolerance, moved it from 1.561e-8 to 1.301e-8 nW at ss_125C_3v00. The committed Liberty files and datasheets are rebuilt with the new deck. Their table values differ from the old ones by at most 1e-4 in the file's units (4.1313 against 4.1312 at tt_025C_5v00). Their leakage differs by at most 3.4e-4 nW, which is 1.1% of a21oi_2's state A1 & A2 & B1 at ss_125C_3v00 and is inside the same tolerance. The runs now go costliest first, by transients times netlist elements, so a21oi_2 no longer starts last.
- **Router.** It builds its clauses through z3's C API (`Z3_mk_not`, `Z3_mk_or`), which makes the same terms without the Python argument checks. a21oi_1 routed in 37.4 s against 46.2 s. It spent the same resource count (34756577) and chose the same payloads. A rebuild of every cell gave the same layouts and the same router list.
- **pytest.** It now runs on one worker a core (pytest-xdist), with the tests of a module kept on one worker, since they share its fixtures.
- **Planted faults.** Two of the four faults rebuild the central cells with a patched router or generator. They take less time now because the router is faster.

The plan's ordered fallbacks are early-stopping transients, the slowest side state only, a smaller whole-library run and smaller tables. None of them was taken, so the Liberty tables keep their 25 ns energy window, every side state and 7 by 7 points.

## Block stage times

`tools/block` used to run make once a stage (synth, floorplan, place, cts, route and finish). With `SYNTH_NETLIST_FILES` the flow writes no canonical RTLIL (`1_1_yosys_canonicalize.rtlil`), so each call made synthesis again and every stage before its own. The script now runs the flow in one make call. These runs were made with `taskset -c 6,7 env NUM_CORES=2 tools/block NAME` on the same kind of eight-core machine, with commit c283b7b (before) and commit 85fae71 (after) taking turns, two rounds of each block. Another job pinned to cores 5 and 6 ran during parts of them, so core 6 was shared at times, and the same code ran up to 1.5 times slower in one round than in the other. The flow's output, kept in `build/block/logs/NAME`, gives how often each OpenROAD step started, which was the same for both blocks:

| steps | before | after |
|---|---|---|
| 1_synth | 6 | 1 |
| 2_1_floorplan to 2_4_floorplan_pdn | 5 each | 1 each |
| 3_1_place_gp_skip_io to 3_5_place_dp | 4 each | 1 each |
| 4_1_cts | 3 | 1 |
| 5_1_grt to 5_3_fillcell | 2 each | 1 each |
| 6_1_fill, 6_report | 1 each | 1 each |

The stage times below are, before, the times that the old script printed, which held every earlier stage run again, and after, the time in the flow's logs of the stage's steps and the wall time of the stage. The wall time is the larger, because every step is started by a make of its own, which reads the flow's makefiles again (0.9 s on this machine), and by an OpenROAD run outside the timed command. The script's own synthesis and proof took 0.3 to 1.0 s and is in the whole run only. Both rounds are given, round 1 first.

| comparator stage | before, printed | after, flow logs | after, wall |
|---|---|---|---|
| synth | 5 s, 9 s | 1.4 s, 1.4 s | 13.1 s, 10.2 s |
| floorplan | 11 s, 17 s | 2.6 s, 2.7 s | 14.8 s, 11.6 s |
| place | 25 s, 56 s | 4.3 s, 4.1 s | 19.2 s, 14.4 s |
| cts | 27 s, 44 s | 1.5 s, 0.8 s | 5.2 s, 3.9 s |
| route | 39 s, 61 s | 15.2 s, 14.7 s | 26.8 s, 24.9 s |
| finish | 61 s, 61 s | 10.7 s, 10.3 s | 25.4 s, 23.0 s |
| whole run | 168 s, 249 s | | 106 s, 89 s |

| arithmetic unit stage | before, printed | after, flow logs | after, wall |
|---|---|---|---|
| synth | 13 s, 9 s | 1.3 s, 1.2 s | 9.7 s, 8.9 s |
| floorplan | 29 s, 19 s | 2.5 s, 2.7 s | 10.9 s, 11.1 s |
| place | 65 s, 40 s | 5.2 s, 3.7 s | 15.4 s, 13.6 s |
| cts | 66 s, 41 s | 3.1 s, 3.1 s | 5.5 s, 5.4 s |
| route | 96 s, 70 s | 24.6 s, 23.2 s | 31.3 s, 29.5 s |
| finish | 121 s, 87 s | 7.9 s, 8.6 s | 15.8 s, 17.0 s |
| whole run | 391 s, 268 s | | 91 s, 86 s |

Both blocks came out of every run with the same cells, utilisation, wirelength and worst setup slack. The arbiter of `blocks/arb2` took 65 s in the same way (22.6 s in the flow's logs). These are single runs of `tools/block`. The block stages of the three CI runs at the top were run by the new script.

## Characterisation time per cell and corner

These are the times of one ngspice process each in the two-core run of commit 4959c7b. The central cells come from its characterise-central stage and the others from its characterise stage. The first release's run of commit 4f6d1f1 took 144 to 283 s a corner for a21oi_2 and 144 to 154 s for a21oi_1, with its other jobs on the machine.

| cell | tt_025C_3v30 | ss_125C_3v00 | tt_025C_5v00 | ss_125C_4v50 |
|---|---|---|---|---|
| edtrak__inv_1 | 4.3 s | 4.4 s | 3.8 s | 4.4 s |
| edtrak__inv_2 | 7.9 s | 7.1 s | 7.4 s | 6.9 s |
| edtrak__inv_4 | 10.9 s | 10.6 s | 10.6 s | 9.5 s |
| edtrak__inv_8 | 23.1 s | 20.1 s | 26.0 s | 24.9 s |
| edtrak__buf_2 | 12.4 s | 11.8 s | 12.4 s | 12.6 s |
| edtrak__buf_4 | 17.0 s | 16.9 s | 16.2 s | 15.9 s |
| edtrak__nand2_1 | 11.7 s | 12.1 s | 12.1 s | 12.5 s |
| edtrak__nand2_2 | 30.9 s | 28.3 s | 26.6 s | 26.1 s |
| edtrak__a21oi_1 | 69.0 s | 64.1 s | 59.6 s | 58.8 s |
| edtrak__a21oi_2 | 104.5 s | 105.8 s | 122.7 s | 122.1 s |
| edtrak__tie_1 | 0.3 s | 0.4 s | 0.3 s | 0.3 s |

## Routing time per cell

These are the times of one router process each in the run of commit 4959c7b. The central cells come from library-central and the others from library. inv_1 and tie_1 were kept from pytest's routes, as said above.

| cell | time |
|---|---|
| edtrak__inv_4 | 191.9 s (three routes, two of them to clear a notch) |
| edtrak__a21oi_1 | 34.9 s |
| edtrak__inv_2 | 13.1 s |
| edtrak__inv_8 | 218.4 s |
| edtrak__buf_2 | 38.8 s |
| edtrak__buf_4 | 89.3 s |
| edtrak__nand2_1 | 6.7 s |
| edtrak__nand2_2 | 52.8 s |
| edtrak__a21oi_2 | 149.8 s |

## Extraction with resistance

signoff extracts every cell with `parasitics = "rc"`. On the central build of commit 3915780 and the same two cores, the central signoff stage took 41.1 s with it against 40.5 s with capacitance only.
