# Edtrak

```
make library    # build every cell from source into build/views
make test       # pytest, the cells from source, signoff on the central set
```

Edtrak generates thick-oxide standard cells for SKY130 (sky130_fd_pr__nfet_g5v0d10v5 and pfet_g5v0d10v5, L of 0.5 um) on one fixed template, for 3.3 V and 5.0 V logic. Each cell is described once as a Jinja2 template of an xschem schematic. The package fills in the fingers and widths for each drive, netlists the schematic with xschem, folds and places the devices, routes the cell with a Boolean router written for z3, and writes the layout in Magic's format. Magic writes the LEF and the GDS from that layout.

This release builds the first central cells. inv_4, a21oi_1 and the rest of the library, characterisation, the routed block and the studies follow. Everything that is not built yet is a row of `signoff/pending`, which `make test` prints.

## Set-up

The machine needs Magic, xschem, KLayout, ngspice and the sign-off command `signoff` on PATH, and the SKY130 PDK under `$PDK_ROOT` (`sky130A`). Python 3.11 or newer installs the package and its Python dependencies:

```
python3 -m pip install -e ".[test]"
```

`signoff` is the project's sign-off. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing check is on the pending list.

## Template

Every number of the template lives in `edtrak/rules.toml`, and every kit rule that the router needs is copied there under the name that the SKY130 design rules give it. A missing or malformed table stops the build before anything is written.

| item | value |
|---|---|
| site | `edtrak_hv`, 0.48 um x 4.44 um, symmetry Y |
| met1 tracks | 12, horizontal, pitch 0.37 um, offset 0.185 um |
| rails | VPWR and VGND, 0.48 um met1 centred on the top and bottom edges, li1 strip under each |
| rail contacts | mcon at x = 0.24 + 0.48k um on the edge line |
| li1 and licon grid | x pitch 0.12 um (offset 0.06 um), y pitch 0.185 um |
| nwell | one edge at y = 1.73 um, 0.18 um past each side and the top edge |
| implant bands | NSDM 0 to 1.365 um, HVNTM 0 to 1.425 um (0.18 um past each side), PSDM 2.08 to 4.44 um, drawn as Magic mask hints |
| tap cell | tap_1, three sites, p tap and n tap 0.555 um in from each side, each in a pocket of its band, with its own HVNTM and HVI 0.33 um past each side |
| tap share | 5.1% of a row at one tap per 28 um (1.44 um in 28 um) |

Pins sit on li1 and are reached from the met1 tracks. Taps live in the separate tap cell. Other nets keep 0.36 um of li1 clearance from each rail edge line, and no li1 lies on the outermost x grid line of a cell, so that mirrored and abutted neighbours keep their spacings.

## Cells

| cell | function | sites | ports |
|---|---|---|---|
| edtrak__inv_1 | Y = !A | 3 | A, Y |
| edtrak__tie_1 | HI = 1, LO = 0 | 3 | HI, LO |
| edtrak__tap_1 | well tap | 3 | (VPWR, VGND only) |
| edtrak__fill_1, _2, _4, _8 | fill | 1, 2, 4, 8 | |

Every cell but the tap has the supply ports VPWR, VGND, VPB (the nwell) and VNB (the substrate). Device widths and fill widths are in `cells/drives.toml`. The tap's width is `tap.sites` in the rule table, which refuses a tap whose HVNTM pocket is narrower than hvntm.2 or whose wall at a row end is narrower than hvntm.1. A two-site tap is a study on the pending list.

## Building

`make library` builds every cell into `build/views` (sch, cdl, mag, lef), writes each cell's GDS into `build/gds`, and prints the router's list. `make views` builds into `views/` and `reports/`, which are committed, and must be run after any change to the templates, the rule table or the generator. Signoff's `rebuilt` check holds the committed views equal to a fresh build.

The router prints a row for every logic cell it was asked to route, closed or missed, with its variables, clauses and the resource count that z3 used. The same table is in `reports/router.md`. z3 runs with a fixed seed and a resource limit from the rule table, never a time limit, and `unknown` or `unsat` leaves the cell unbuilt, as a listed miss.

## Checking

`make test` runs pytest on the package, builds the cells from source, checks the periphery rules that the kit's KLayout deck leaves out and runs `signoff run signoff/central.toml`, printing the time of each stage and the pending list. CI runs `.ci/run`, which installs the package and calls `make test`.

The periphery check (`make periphery`, or `python3 -m edtrak.periphery`) runs `edtrak/periphery.drc` on the GDS of every built cell and on a standard set of rows assembled by `edtrak/rows.py`, with taps in mirrored rows at every offset of 0 to 6 sites, logic cells at the row ends, and rows that end in a tap at each end, upright and mirrored, with the tap flipped and not. It covers hvntm.3, hvntm.5, hvntm.6a and hvntm.10 and the implant enclosure of taps, and fails on any error. signoff extracts every cell with its wire, contact and diffusion resistance (`parasitics = "rc"`), so the benches and the characteriser see the contact resistance. The tie cell also has a power-up bench, `benches/tie_powerup.sp`, that signoff runs at every corner of the configuration.

## Packages

The plan names Jinja2, z3 and xschem. Jinja2 and z3 come from PyPI (`jinja2`, `z3-solver`). z3 is pinned to one release, because `reports/router.md` holds z3's resource counts and signoff compares the committed report with a rebuilt one. xschem, Magic and KLayout are used where the machine has them.
