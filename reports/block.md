# Comparator block

The block is a three-bit magnitude comparator (`blocks/cmp3/cmp3.v`) in a structural wrapper (`blocks/cmp3/edtrak_cmp3.v`) that drives a not-equal output through edtrak__inv_4. It was synthesised by `blocks/cmp3/synth.tcl` with the tt_025C_3v30 Liberty of the central cells, proved equal to the RTL by Yosys's SAT solver, and placed and routed by OpenROAD-flow-scripts on `platform/edtrak`. The GDS was merged by KLayout from the GDS that Magic writes for each cell into `build/gds`.

| port | direction | function |
|---|---|---|
| a[2:0], b[2:0] | input | operands |
| gt, eq, lt | output | a > b, a = b, a < b |
| ne | output | a != b, driven by edtrak__inv_4 |
| id[1:0] | output | block identifier 01, from edtrak__tie_1 |

## Cells

| cell | instances | placed by |
|---|---|---|
| edtrak__a21oi_1 | 14 | synthesis |
| edtrak__inv_1 | 9 | synthesis |
| edtrak__inv_4 | 1 | wrapper |
| edtrak__tie_1 | 2 | synthesis (one for HI, one for LO) |
| edtrak__tap_1 | 9 | `tapcell.tcl` |
| edtrak__fill_1 | 13 | fill |
| edtrak__fill_2 | 5 | fill |
| edtrak__fill_4 | 9 | fill |
| edtrak__fill_8 | 14 | fill |
| all | 76 | |

Twelve of the 14 a21oi_1 are NOR2 gates, with A1 and A2 on one net, because ABC cannot map onto a library with no NAND2 or NOR2 (see the platform's README).

## Figures

| figure | value |
|---|---|
| die | 36.48 um x 35.52 um |
| core | 26.88 um x 26.64 um, 6 rows, 716.1 um2 |
| cell area (logic, tie and tap cells) | 352 um2 |
| utilisation | 49% |
| wirelength | 274 um (met1 114 um, met2 138 um, met3 21 um) |
| detailed route violations | 0 |
| tap reach | 12.00 um in even rows, 13.92 um in odd rows (limit 15 um) |
| worst setup slack | 13.69 ns against a 20 ns virtual clock (flow report, not signed off) |

`python3 tools/block_figures.py` prints the cells, core, area, utilisation and wirelength from the flow's DEF and logs.

## Verdicts

`signoff run signoff/central.toml --only routed` on the outputs of the run below printed:

```
PASS  routed       12 of 12 items passed, 10 s
        note: the block's timing, antennas and density are not checked here
```

Its items were: every one of the nine row cells used as now drawn, LVS (108 devices match), DRC in Magic's full rules (no violation) and DRC in the kit's KLayout deck (no violation), all on the merged GDS. The whole `signoff run signoff/central.toml` of that run ended in `SIGNOFF OPEN`, with `routed` passed and only the three spec rows that were then pending open. After the random-context and noise-margin benches were added, the whole run on this machine, with the block of a later `make block`, ended in `SIGNOFF PASS` with `routed` at 12 of 12 items.

## Run

The block was made by `make block` after `make library characterise`, with `NUM_CORES=3` and the run held to cores 5, 6 and 7 by `taskset -c 5,6,7`, on an eight-core machine where other jobs were running (load average about 6.5 shortly before the run). The routed `.odb` was identical, byte for byte, to that of an earlier run of the same flow without taskset.

| step | wall time |
|---|---|
| synthesis and the flow's synth | 6 s |
| floorplan | 14 s |
| place | 24 s |
| cts | 28 s |
| route | 53 s |
| finish, with the GDS merge | 53 s |
| whole `make block` | 179 s (2 min 59 s), 546 MB peak |

Each step is a separate call of the flow's Makefile, so a few seconds of each are the flow's own start-up.

## Picture

![Routed block](block.png)

`python3 tools/block_picture.py build/block/edtrak_cmp3.gds --out reports/block.png` drew the picture in KLayout in batch, with the kit's layer colours. It shows nwell, diffusion, poly, li1, the metals and their vias, and leaves the implants out.
