# Blocks

Three blocks are placed and routed by OpenROAD-flow-scripts on `platform/edtrak`. Each is synthesised by its own Yosys script with the tt_025C_3v30 Liberty of its cells, proved equal to the RTL by Yosys's SAT solver, and its GDS is merged by KLayout from the GDS that Magic writes for each cell into `build/gds`. The arithmetic unit and the comparator are the sign-off blocks of the whole library and of the central cells, and `tools/block` stops if either lacks a row cell of its library. The arbiter is a small design that uses three cells and must contain none in particular.

## Arithmetic unit

The arithmetic unit (`blocks/alu4`) is the `[routed]` design of `signoff/edtrak.toml`. ABC maps `blocks/alu4/alu4.v` onto the whole library, and the wrapper `blocks/alu4/edtrak_alu4.v` drives the carry, the flag and the outputs through the cells that ABC does not choose. `blocks/alu4/keep.tcl` marks the wrapper's cells dont_touch, because global placement removes the buffers of synthesis. The flow runs with its own buffering and repair, and no workaround.

| port | direction | function |
|---|---|---|
| a[3:0], b[3:0], ci | input | operands and carry in |
| op[1:0] | input | 00 add, 01 and, 10 or, 11 xor |
| y[3:0] | output | result; y[0] through buf_4, y[1] through buf_2, y[2] through inv_2 and inv_8 |
| co | output | carry out of a + b + ci, from a21oi_2 and inv_4 |
| nonzero | output | some bit of y is set, from nand2_2 |
| id[1:0] | output | block identifier 10, from edtrak__tie_1 |

| cell | instances | placed by |
|---|---|---|
| edtrak__a21oi_1 | 17 | synthesis |
| edtrak__a21oi_2 | 1 | wrapper |
| edtrak__buf_2 | 13 | wrapper (1) and port buffering (12) |
| edtrak__buf_4 | 1 | wrapper |
| edtrak__inv_1 | 35 | synthesis |
| edtrak__inv_2, inv_4, inv_8 | 1 each | wrapper |
| edtrak__nand2_1 | 29 | synthesis |
| edtrak__nand2_2 | 1 | wrapper |
| edtrak__tie_1 | 2 | synthesis (one for HI, one for LO) |
| edtrak__tap_1 | 28 | `tapcell.tcl` |
| edtrak__fill_1, _2, _4, _8 | 42, 34, 26, 42 | fill |
| all | 274 | |

| figure | value |
|---|---|
| die | 60.00 um x 57.72 um |
| core | 50.40 um x 48.84 um, 11 rows, 2461.5 um2 |
| cell area (logic, tie and tap cells) | 1289 um2 |
| utilisation | 52% |
| wirelength | 1120 um (met1 612 um, met2 458 um, met3 50 um) |
| detailed route violations | 0 |
| worst setup slack | 12.64 ns against a 20 ns virtual clock (flow report, not signed off) |

![Arithmetic unit](block_alu4.png)

## Comparator

The comparator (`blocks/cmp3`) is the `[routed]` design of `signoff/central.toml`. It is a three-bit magnitude comparator in a wrapper that drives a not-equal output through edtrak__inv_4. The central cells have no NAND2, NOR2 or buffer, so ABC maps onto its own NOR2, AOI21 and inverter, a techmap names the cells, and the flow runs with the workarounds of the platform's README.

| cell | instances |
|---|---|
| edtrak__a21oi_1 | 14 |
| edtrak__inv_1 | 9 |
| edtrak__inv_4 | 1 |
| edtrak__tie_1 | 2 |
| edtrak__tap_1 | 9 |
| fill cells | 43 |
| all | 78 |

| figure | value |
|---|---|
| die | 36.48 um x 35.52 um |
| core | 26.88 um x 26.64 um, 6 rows, 716.1 um2 |
| cell area (logic, tie and tap cells) | 352 um2 |
| utilisation | 49% |
| wirelength | 281 um (met1 130 um, met2 116 um, met3 34 um) |
| detailed route violations | 0 |
| worst setup slack | 13.68 ns against a 20 ns virtual clock (flow report, not signed off) |

![Comparator](block.png)

## Arbiter

The arbiter (`blocks/arb2`) grants one of two requests, each gated by its enable, and request 0 wins. No sign-off configuration routes it. ABC maps it onto two nand2_1 and one a21oi_1, with no inverter, and the flow buffers its ports with buf_2. Its cells file lists those three cells and the tap and fill cells, and requires none. The flow runs with its own buffering and repair, and no workaround.

| port | direction | function |
|---|---|---|
| req[1:0] | input | requests |
| enable[1:0] | input | one enable a request |
| grant0_n | output | low while request 0 is asserted and enabled, from nand2_1 |
| grant1 | output | high while request 1 is asserted and enabled and request 0 is not, from a21oi_1 of req[0], enable[0] and the nand2_1 of request 1 |

| cell | instances | placed by |
|---|---|---|
| edtrak__a21oi_1 | 1 | synthesis |
| edtrak__nand2_1 | 2 | synthesis |
| edtrak__buf_2 | 6 | port buffering |
| edtrak__tap_1 | 9 | `tapcell.tcl` |
| edtrak__fill_1, _2, _4, _8 | 6, 4, 7, 26 | fill |
| all | 61 | |

| figure | value |
|---|---|
| die | 36.48 um x 35.52 um |
| core | 26.88 um x 26.64 um, 6 rows, 716.1 um2 |
| cell area (logic, tie and tap cells) | 183 um2 |
| utilisation | 26% |
| wirelength | 105 um (met1 39 um, met2 57 um, met3 8 um) |
| detailed route violations | 0 |
| worst setup slack | 15.06 ns against a 20 ns virtual clock (flow report, not signed off) |

The worst path runs from req[1] through its input buffer, the nand2_1 of request 1, the a21oi_1 and the output buffer of grant1. In the run of commit 85fae71, whose Liberty files were taken at the default gmin and whose cells were routed by the arithmetic router, its four arcs had 0.916 ns of cell delay, and the tt_025C_3v30 tables interpolated by hand at the slews and loads of that path gave the timer's delays within 0.5 ps each. The a21oi_1 arc is B1 rising to Y at its slowest side state (A1 high, A2 low), which is what the timer takes for a max path. `tests/test_block.py` repeats that comparison on the committed Liberty file with the slews, loads and delays of that run, within 2%, and it passes on the rebuilt Liberty files (0.9173 ns by the tables against 0.9159 ns). The timer was not run again on the path of the run below.

![Arbiter](block_arb2.png)

The platform README's own way gave the same cells, fill cells and worst slack on the same views: the flow's own synthesis, from `blocks/arb2/config.mk` alone, with the merged LEF of every cell and `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=blocks/arb2/config.mk NUM_CORES=2` in a work folder of its own (50 s on two cores). Its `DONT_USE_CELLS` keeps ABC to the arbiter's cells and inv_1, and without it ABC picked nand2_1, nand2_2 and a21oi_2 once a21oi_1 was sized by energy.

## Runs

Every figure above is from `taskset -c C,C env NUM_CORES=2 bash tools/block NAME` for cmp3, alu4 and arb2, run side by side on two cores each of an eight-core machine of the project's kind, on the views of commit d12ee5e, whose stacks and buffer first stages come from the sizing study on extracted cells. The comparator took 46 s, the arithmetic unit 54 s and the arbiter 45 s, and each step of the flow ran once. `python3 tools/block_figures.py NAME` prints the cells, core, area, utilisation, wirelength, detailed route violations and worst setup slack from the flow's DEF, logs and final report, and `python3 tools/block_picture.py build/block/edtrak_NAME.gds --out PNG` drew the pictures in KLayout in batch, with the kit's layer colours and without the implants. The sign-off verdicts of the two sign-off blocks are in `reports/ci_times.md`, with the stage times.

The arithmetic unit's figures depend on the number of cores. An eight-core run of the first release's views gave it 275 instances with 145 fill cells (41, 31, 34 and 39) and 1092 um of wire, and two-core runs of the same views gave 269 instances and 1118 um. The cause was not traced.
