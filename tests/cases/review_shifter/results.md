# Level shifter review runs

These runs checked the level shifter of commit bd99355, built by `taskset -c 2,3 make library`. Each script writes into `build/review_shifter/` and prints its errors. The single-row cells of that build were byte for byte equal to `views/mag`.

## Drive variants

`PYTHONPATH=. taskset -c 2,3 python3 tests/cases/review_shifter/variants.py build/review_shifter/variants` builds the shifter with one drive table value changed and runs the kit's KLayout deck (feol and beol) and Magic's full DRC on the cell's GDS. A cell alone has no tap, so Magic's LU.2, LU.3 and nwell.4 items are expected in every variant and in the shipped cell.

| variant | result | kit deck | Magic, other than LU.2, LU.3 and nwell.4 |
|---|---|---|---|
| shipped entry | built | 0 | 0 |
| pull_wn = 1.0 | refused while routing: "n and p fingers differ (2 and 4)" | not run | not run |
| pull_wn = 2.0 | built, reported as closed | 2 li.1 | li.1 and li.c1 at (6.96, 3.05) um |
| latch_stack = 1 | refused while routing: "n and p fingers differ (4 and 2)" | not run | not run |
| latch_stack = 3 | refused while routing: "n and p fingers differ (4 and 6)" | not run | not run |
| first = 2.0 | refused while routing: "the upper row needs exactly one shared gate on a lower-row net, and has ['Q', 'Q']" | not run | not run |
| drive = 2 | built | 0 | 0 |

Each refusal was raised out of the build's worker pool, so the build stopped and wrote no cell.

## Two-row neighbourhoods

`PYTHONPATH=. taskset -c 2,3 python3 tests/cases/review_shifter/contexts.py pairs` puts two level shifters side by side in each of the 16 pairs of R0, MY, MX and R180. `... contexts.py neighbours` puts the level shifter in each of the four flips between two copies of a row cell in both of its rows, with the same cell tiled in the row below and the row above, upright and flipped, for 13 row cells (104 contexts). Only the contexts of tap_1 hold a tap, so the script counts LU.2, LU.3 and nwell.4 apart.

| run | kit deck | Magic, other than LU.2, LU.3 and nwell.4 |
|---|---|---|
| pairs | 4 nwell.1, in MY beside MX and R180 beside R0 | 2 nwell.1 in the same pairs, and 8 nwell.8 in R180 beside R0 and R180 beside MY |
| neighbours | 0 | 0 (the tap_1 contexts had no error at all) |

In both failing pairs the wells of the two cells meet at the shared side in a square of 0.36 um, at the middle rail, between the upper-row nwell of one cell and the mirrored upper-row nwell of the other, each of which runs 0.18 um past the middle rail and 0.18 um past the side.
