# Edtrak

```
make library characterise block   # build every cell from source, characterise it and route the block, into build/
make test                         # pytest, then the central set and the whole library from source, each signed off
```

Edtrak generates thick-oxide standard cells for SKY130 (sky130_fd_pr__nfet_g5v0d10v5 and pfet_g5v0d10v5, L of 0.5 um) on one fixed template, for 3.3 V and 5.0 V logic. Each cell is described once as a Jinja2 template of an xschem schematic. The package fills in the fingers and widths for each drive, netlists the schematic with xschem, folds and places the devices, routes the cell with a Boolean router written for z3, and writes the layout in Magic's format. Magic writes the LEF and the GDS from that layout.

This release builds and characterises the sixteen cells of the first release, places and routes two blocks of them with OpenROAD-flow-scripts, and checks them in random neighbour contexts, for noise margins and at the full corner matrix. The central cells (inv_1, inv_4, a21oi_1, tie_1 and tap_1) and the fill cells are signed off first, by `signoff run signoff/central.toml` with a comparator block, and the whole library after them, by `signoff run signoff/edtrak.toml` with an arithmetic unit that uses every row cell. Every figure not yet met is a row of `signoff/pending`, which `make test` prints. So is every cell of the second release (the level shifter from 1.8 V, the flip-flops with reset and the wider drives) until it is built, and every row of the level shifter's specification, `signoff/lsbuf.limits.toml`. That file and the other `*.limits.toml` files are locked copies of the specification, which you copy unchanged from the project's lock folder with the command that `signoff help project` gives, and never edit. `signoff run` compares them with the lock.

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
| tap reach | every point of a row within 15 um (LU.2 and LU.3) of a tap's licon, which lies 0.72 um inside the tap's outline, so a row end lies at most 14.28 um (29 sites) past a tap |

Pins sit on li1 and are reached from the met1 tracks. Taps live in the separate tap cell. Other nets keep 0.36 um of li1 clearance from each rail edge line, and no li1 lies on the outermost x grid line of a cell, so that mirrored and abutted neighbours keep their spacings.

The level shifter breaks two of these rules, and the rule table's `[shifter]` section records both. Its thin-oxide well at LVPWR holds an N+ tap of its own, because nwell.8 keeps that well 2.0 um from every 5 V well and no tap cell can reach it. HVI covers the level shifter but a cut-out of that well's width, from the cell's lower edge up to the well's top, where the thin-oxide devices sit. `check_shifter` in `edtrak/rules.py` refuses a well that comes within nwell.8 of a left neighbour's nwell (which runs 0.18 um into the cell) or of the upper row's, that encloses its tap or p device by less than difftap.10 or difftap.8, or that comes within difftap.9 of the thin n device.

## Cells

| cell | function | sites | ports |
|---|---|---|---|
| edtrak__inv_1, _2, _4, _8 | Y = !A | 3, 5, 7, 12 | A, Y |
| edtrak__buf_2, _4 | X = A | 7, 10 | A, X |
| edtrak__nand2_1, _2 | Y = !(A & B) | 5, 9 | A, B, Y |
| edtrak__a21oi_1, _2 | Y = !((A1 & A2) \| B1) | 7, 12 | A1, A2, B1, Y |
| edtrak__tie_1 | HI = 1, LO = 0 | 3 | HI, LO |
| edtrak__tap_1 | well tap | 3 | (VPWR, VGND only) |
| edtrak__fill_1, _2, _4, _8 | fill | 1, 2, 4, 8 | |
| edtrak__lsbuf_lv2hv_1 | X = A, A from the 1.8 V domain | 22, two rows | A, X, LVPWR |

Every cell but the tap has the supply ports VPWR, VGND, VPB (the nwell) and VNB (the substrate). The unit widths and fill widths are in `cells/drives.toml`, and a drive multiplies the unit. A total width is folded into fingers of at most 1.0 um (n) and 2.0 um (p), so inv_4 (Wn 3.0 um, Wp 5.4 um) has three fingers of 1.0 um and 1.8 um. A series stack is never folded at drive 1. Its devices take the widths `stack_wn` and `stack_wp` of the drive table, and a device of a stacked cell that is in no stack takes `single_wn` or `single_wp`, or the unit where the table gives none. nand2_1's stack is 0.75 um, and a21oi_1 has a 0.875 um n stack, a 1.35 um p stack and a 0.75 um B1 n device. Every finger keeps its own width. Where two neighbours in a strip differ, the placer steps the diffusion at their boundary, which then takes the contacted pitch: the wider diffusion runs poly.7 (0.25 um) past its own gate and stops 0.09 um from the narrower gate's poly, where poly.4 asks for 0.075 um. A licon at the step's column sits on the narrower diffusion.

A buffer is two inverters in one cell, whose inner node `mid` is routed like any other net. Its output stage is the drive times the unit, and its first stage is the drive table's `first` times the unit, which the sizing study sets to 1.25 for buf_2 (one finger of 0.94 um and 1.69 um) and 2.5 for buf_4 (two such fingers, one site more than a first stage of one finger). A cell with a series stack is k parallel copies of its drive-1 stack at drive k, each copy with its own inner nets (`stack_n_1`, `stack_n_2`), so nand2_2 and a21oi_2 are twice nand2_1 and a21oi_1 in one diffusion strip. The schematic sizing report measures the output current of every cell with the output at VDD/2 and compares each drive-k cell with k times its drive-1 cell at 3.3 V and 5.0 V. The tap's width is `tap.sites` in the rule table, which refuses a tap whose HVNTM pocket is narrower than hvntm.2 or whose wall at a row end is narrower than hvntm.1. A two-site tap is a study on the pending list.

## Level shifter

edtrak__lsbuf_lv2hv_1 takes A from a 1.8 V domain at LVPWR and drives X at VPWR. A thin-oxide inverter (`sky130_fd_pr__nfet_01v8` of 0.42 um and `sky130_fd_pr__pfet_01v8_hvt` of 0.55 um, L 0.15 um) between LVPWR and VGND gives A and its complement AN. They drive two thick n pull-downs (MN1 on QN, MN2 on Q), which switch a cross-coupled pair of thick p stacks at VPWR. Each side of the latch is two p devices of `latch_wp` in series, which limit its current, and an inverter pair buffers Q to X. The source is `cells/lsbuf/lsbuf.sch.j2`, and the widths are the drive table's `pull_wn`, `latch_wp`, `latch_stack`, `first`, `wn` and `wp`. The thin-oxide widths are the rule table's, since the stage's region is fixed. The build refuses, before it draws any schematic, a level shifter whose pull-downs fold into other than `latch_stack` fingers, because the lower row needs as many n as p fingers, and one whose inverter on Q folds into more than one finger, because one gate on Q crosses into the lower row.

| pin | use |
|---|---|
| A | input, 0 to LVPWR |
| X | output, 0 to VPWR |
| LVPWR | 1.8 V supply of the input stage and its well, met1 strap |
| VPWR, VGND | 3.3 V or 5.0 V supply and ground |
| VPB, VNB | 5 V nwell and substrate |

The cell is two rows high (8.88 um) and 22 sites wide. VGND runs on both outer edges and VPWR in the middle, as two mirrored rows put them. The LEF gives `SYMMETRY Y`, so a placer puts the cell upright or mirrored in Y on a row whose lower rail is VGND. A flip in X is not offered, because the upper row's well would meet a flipped neighbour's in a neck under nwell.1 (design review V1). The thin-oxide stage sits at a fixed place in the lower row's left part, in its own nwell at LVPWR (2.22 to 3.985 um by 1.20 to 2.26 um) with its tap. The lower row's 5 V well starts nwell.8 right of it, and the upper row's well, which runs 0.18 um below the middle rail, lies nwell.8 above it. LVPWR is a met1 strap, 0.23 um wide, along met1 track 5 of the lower row (y = 2.035 um) across the whole cell, so that level shifters side by side share it. The implant bands of both rows run across the cell, with an NSDM pocket round the thin tap and a PSDM pocket round the thin p device. HVNTM leaves out the thin well's width in the lower row.

The placer splits the thick devices into two rows. Devices with a diffusion terminal on Q or QN, or on a stack's inner net, form the lower row right of the stage (the pull-downs and the latch), and the inverter pair forms the upper row. Each row is placed by the single-row placer. The lower row is moved right until its p diffusion lies difftap.17 inside the lower 5 V well, and the upper row is mirrored and moved so that its gate on Q lies just left of the lower strips. That gate's poly runs down across the middle rail and is contacted in the lower row's n to p gap, which is how Q reaches the upper row. Split gates of one column take the lower and the upper part of the gap, so that their poly keeps poly.2 and npc.2. The router routes the whole cell on one grid of 24 met1 tracks, with rails on three lines, the stage's shapes and the strap fixed, and the stage's input contact and output column as the terminals of A and AN. Its row in `reports/router.md` gives the counts of every level. Pins A and X keep at least two hit points (A has 6 and X 9, `reports/hitpoints.md`).

You size the level shifter's pull-downs with `make sizing-lsbuf` (`python3 -m edtrak.contention --report reports/sizing.md`). It writes the section "Level shifter" at the end of the sizing report and the plot `reports/sizing_lsbuf.png`, and leaves the rest of the report as it is, and `python3 -m edtrak.sweep` keeps that section when it rewrites the report. Each candidate is netlisted from the template by xschem. pull_wn is swept at latch stacks of 1, 2 and 3 at the contention corner (sf_n40C_5v50_lv1v60: slow n, fast p, -40 C, VPWR 5.5 V, LVPWR 1.6 V) and at the typical corners, for the least width at which X follows A both ways within 20 ns. At the chosen stack the width of the latch's p devices, which limit its current, is swept from 0.45 um (the least whose drain takes a licon clear of the rail keep-out) to 1.0 um, for the least pull_wn at the contention corner and the largest slower delay over the corners. The drive table's entry is then run at every corner of `signoff/lsbuf.limits.toml` for its delays and its static current with A held at either level, and the power-up bench `benches/lsbuf_powerup.sp` brings up either supply first. With `--extracted build/extracted/edtrak__lsbuf_lv2hv_1.spice` the same rows run on the netlist that `signoff extract` writes. The run at commit 634fbaa gives a least pull_wn of 0.455 um at the chosen stack of two, so the drive table's 1.5 um has a margin of 3.3. On the extracted cell the slower delay is at most 1.639 ns (ss_125C_3v00_lv1v60), within the 3 ns row but over the 1.0 ns stretch row at four corners, and the static current is at most 0.66 nA. In both power-up orders X settles as A gives, with about 0.012 nA left. The study takes about 3 minutes on two cores and is not part of CI. `tests/test_contention.py` checks its measurements, and compares the pull-down's current at the contention corner with a square-law hand calculation from two operating points of one finger.

`signoff run signoff/lsbuf.toml` (`make signoff-lsbuf`) checks the level shifter with its own specification, `signoff/lsbuf.limits.toml`, a locked copy of the specification's part. The configuration holds every row cell, so that signoff's abutment check lays the level shifter beside each of them in every flip, in rows of 8.88 um, and in rows of 4.44 um beside and above and below. It passes drc (the kit's deck and Magic's full rules), lvs, pex, lef, original, abutment, the hit-point recount and the planted fault. The cell has no Liberty file or Verilog model yet, so the models checks, the routed block and the rows of its specification that need a bench with a second supply stand on the pending list.

## Building

`make library` builds every cell into `build/views` (sch, cdl, mag, lef), writes each cell's GDS into `build/gds`, and prints the router's list. `make library-central` builds the central cells and the fill cells alone. The router runs one process a cell, with the cells of most fingers first. A cell whose netlist, rule table and routing modules are unchanged since its last routing keeps that routing from `build/work/routes`, so that the whole library after the central set routes only the cells that are new. `make views` runs `make library` and `make characterise` and copies the views and reports into `views/` and `reports/`, which are committed. It must be run after any change to the templates, the rule table, the generator or the characteriser. Signoff's `rebuilt` check holds the committed views equal to a fresh build.

The placer chains the fingers of each strip so that neighbours share diffusion, pairs the n and p chains that share the most gate columns, and puts a contact only where a boundary's net goes anywhere else. The outputs are the pins that the netlist's pin directions call outputs. Among the pairs with the most shared columns the placer prefers the one that puts each output on diffusion shared between two fingers, then the fewest output diffusions at a strip's end, then the fewest contacts on nets that are no port, then the fewest sites and then the least output diffusion area, which the router's list gives for each cell. Orders that differ only in which copy of a stack goes where count once. a21oi_1's Y is thus shared between A1's and B1's n fingers (0.286 um2) and ends its p strip (0.425 um2), 0.71 um2 in all against 1.26 um2 in the first release. A boundary with no contact on either strip takes the 0.72 um series pitch, the others 0.84 um. The router tries up to four placements in order.

A net's terminals are joined along a spanning tree that weighs distance along the strips three times distance across them, so that a net joins its n and p terminals in one column before it runs past other columns. Every supply terminal is hooked straight to its rail. The router gives each two-terminal connection up to 8 candidate routes from a maze router that prefers li1, and up to 4 more from one that prefers met1, so that two connections that must cross can pass on met1. Each route is offered with every li1 stub that keeps li.5 at its two end contacts. Pairs of candidates of different nets that clash are pruned before the router calls z3. It must leave every signal pin with at least two distinct hit points. A hit point is a met1 track crossing the pin's li1 where an mcon fits, with a 0.23 um x 0.365 um pad that keeps met1.2 from other nets' met1 and 0.215 um from each side. Two hit points on one track are distinct only if their pads are met1.2 apart. Every licon site of a diffusion terminal is offered with its li1 strap along the finger. The router then lowers these counts in order, each with the earlier ones held:

| level | what is counted |
|---|---|
| single licon | diffusion terminals with one licon where the finger holds two |
| long poly | split gates contacted more than one row (0.185 um) past the row nearest their own diffusion |
| peripheral poly contact | gate contacts more than one row from the middle of the n to p gap, where the gate resistance to both devices is balanced |
| long rail hook-up | rail hook-ups longer than the shortest candidate of their connection |
| licons short | licons missing on every terminal against the most that its finger holds under licon.2 |

z3 solves each route in its SAT core, on the finite-domain logic (`QF_FD`), with every level written as a pseudo-Boolean bound on Boolean literals. A terminal counts as a single licon where exactly one of its licon literals holds, and licons short is held at k or below by holding the licons placed at the most that the fingers hold less k or above. Each level is lowered by bisection between its floor and the least count found so far, and it is then held at its least for the later levels. `python3 benchmarks/descent.py --report reports/router_descent.md` routes every first-release cell with each order. At commit 6cc0565 the bisection spent 63238894 of z3's count over the eleven cells and a descent one below the best count found spent 68608831, with the same level counts in every cell, so the router bisects (`DESCENT` in `edtrak/router.py`). On the cells sized by energy, at commit 11aa6e2, they spent 66861556 and 68234658, again with the same levels.

z3 runs with a fixed seed, never a time limit. Every route of a cell, each placement tried and each route again without a notch, spends from one resource count (`router.rlimit`), and each route is given only what the cell has left. A route that ends in `unknown` or `unsat`, or that passes what is left of the count, gives no layout. Once the count is spent, the cell is not built and the router's list gives it as a miss with the reason. Each level of one route may also spend its own count (`router.level_rlimit`). A level that spends it keeps the least count found so far, and the router's list marks it with an asterisk, because it was not proven least. Any other `unknown` during a level is a miss. The rule table says which routes the two counts were set from.

The layout writer fills notches narrower than li.3 or met1.2 between shapes of one net. A fill that would leave the net narrower than li.1 or met1.1, as between two shapes that meet corner to corner, is grown to that width each way. Where a fill would come near another net, or a net still has a notch after four fills, the same placement is routed again with that net's shapes beside the notch forbidden together with each shape of another net near it, up to six times, before the next placement is tried. The router prints a row for every logic cell that it was asked to route, with the number of its routes and the resource count that they spent together, and the variables, clauses, the count left at each level, the licons and the least hit points of any pin of its last route. The same table, with the licons of every diffusion terminal, is in `reports/router.md`.

`python3 benchmarks/router.py --report reports/router_benchmark.md` places and routes inv_1, inv_2, inv_4, a21oi_1, inv_8 and inv_16 one after another through the build's own path, so that every placement and notch re-route counts, and writes each cell's resource count, routes and times with a least-squares fit of time against fingers an input. Run it on one core (`taskset -c 0`). At commit 6cc0565 inv_16 (twelve fingers an input) closed in one route at 60866928 of z3's count and 56.8 s of processor time, and inv_8 at 15152691 and 12.5 s. The fit of log t = log a + b log f over the six cells gave t = 1.37 f^1.35 s. The benchmark is kept out of `reports/router.md` because that file is a committed view that signoff compares with a rebuilt one, and times differ from run to run.

## Characterisation

`make characterise` has `signoff extract` write the RC netlist of each logic cell and the tie cell of `signoff/edtrak.toml` (`make characterise-central` of `signoff/central.toml`), and simulates that netlist in ngspice at every corner of `signoff/edtrak.limits.toml`, with the kit's models from `libs.tech/combined` for the corner's process, resistors and capacitors. Every ngspice run of the project, the characteriser's and each study's, starts with the kit's start-up file (`libs.tech/ngspice/spinit`, which sets `ngbehavior=hsa`), as signoff's runs do. One ngspice process runs every transient of one cell at one corner on one thread, and a second one runs its leakage points. Each point alters the input sources and the load in place, because `alterparam` needs a `reset`, which parses the deck and the kit's models again and took about half of each run. A pool of workers, one per core, runs the cells and corners in parallel, the costliest first by transients times netlist elements. Each result is kept in its run folder with a digest of the netlist, the corner, the kit's start-up file and the characteriser, and a later run whose four are unchanged takes it from there, so that the whole library after the central set simulates only the cells that are new.

| corner | process | temperature | VDD |
|---|---|---|---|
| tt_025C_3v30 | tt | 25 C | 3.30 V |
| ss_125C_3v00 | ss | 125 C | 3.00 V |
| tt_025C_5v00 | tt | 25 C | 5.00 V |
| ss_125C_4v50 | ss | 125 C | 4.50 V |

Each arc has 7 by 7 tables of delay, transition and internal energy against input slew (0.05 to 3.2 ns, 20% to 80%, from a straight ramp) and load. The load axis is 0.01 to 1 times the cell's max_capacitance, which is 0.1 pF times the drive. Delays are taken at 50% of VDD and transitions from 20% to 80%. The transients hold the charge error of each time step to 10 aC (`chgtol`), because ngspice's default of 10 fC is more than the charge of the least load, so that at a slow input slew the step would stay at its limit of 50 ps through the output's edge. `tests/test_characterise.py` runs B1 of a21oi_1 with A1 high and A2 low at 3.2 ns and 1 fF at ss_125C_3v00, and a second deck of the same point with the kit's model sections and a 1 ps step, and holds the two delays within 5% or 2 ps. Where several side states sensitise an input (B1 of a21oi_1), each state is an arc of its own with a `when` condition and an `sdf_cond`, and its own tables, so that a table never mixes states. The Verilog model gives these as state-dependent paths with an `ifnone` path at the slowest state's delays. Icarus Verilog does not annotate an SDF `COND` entry, so a gate-level simulation in Icarus keeps the specify delays of B1 unless you merge its COND entries into one IOPATH. Energy is the supply's charge over 25 ns past the input ramp times VDD, less leakage and, for a rising output, the load's CV2. Pin capacitance is the input's charge over the swing at 0.4 ns and the least load. A missing netlist, an ngspice error, a failed measurement or a table that falls with load stops that cell and corner, and nothing is written for it.

Leakage is given in every input state, as the supply current of a DC operating point times VDD. These operating points run at a gmin of 1e-15, because ngspice's default of 1e-12 across every junction would add 3.3 pW at 3.3 V to each off device, where the models give inv_1 with A high 0.03 pW. They run in a deck of their own, with VPWR at 0 V and VGND at -VDD. The extracted rails hold resistors of a few milliohms (3.1 milliohms in a21oi_2), and at VDD the current through such a resistor is rounded to its conductance times the spacing of doubles near VDD, about 0.14 pA, which is ten times the off current of a device. With the rails near 0 V the rounding is gone, and a21oi_2, two copies of a21oi_1's stack, gives twice a21oi_1's leakage in each state with B1 high.

The transients keep ngspice's default gmin. `python3 -m edtrak.gmin CELL ... --report reports/gmin.md` characterises the cells twice, with the transients at the default gmin and at 1e-15, and gives the greatest change of each kind of figure at each corner and for each cell. In its run on the ten logic cells at commit 93c44d7, the delays and transitions of the inverters and buffers moved by at most 0.33 ps (0.03%) and those of the nand2 cells by at most 0.25 ps, but those of the a21oi cells moved by up to 3.33 ps (0.17% of that delay at tt_025C_3v30). The largest share was 1.12%, 1.48 ps of an a21oi_2 transition. The inner node of an off stack is held only by leakage and gmin, so at 1e-15 a transient starts from another state. Only the leakage points run at 1e-15, so the delay and transition tables keep the figures of the default gmin. No run at either gmin printed a convergence message at any of the four corners.

signoff simulates at the same gmin, because `signoff/central.toml`, `signoff/edtrak.toml` and `signoff/edtrak-matrix.toml` set `[spice] options = "gmin=1e-15"`, so that the leakage of its `arcs` items is the devices' own. The setting applies to every simulation of signoff, its transients included, and the delays and transitions then differ from the Liberty tables by the changes above, which are well inside the 5% of the `arcs` check. At commit 6c746db, with the Liberty files built there, `signoff run signoff/central.toml --only arcs,logic` and `--only spec` passed every item, and so did `signoff run signoff/edtrak.toml --only arcs,logic -D libs=build/lib/whole`. The same configuration with `--only arcs` on the Liberty files of commit c283b7b, whose leakage was taken at the default gmin, failed 61 leakage items.

The Liberty files are `views/lib/edtrak__CORNER.lib`, one a corner for every cell of the library. The central run reads its own files of the central cells from `build/lib/central`. The Verilog models are `views/verilog/CELL.v`, whose specify delays are the tt_025C_3v30 tables at 0.4 ns input slew and the third load point, as each file's first line says. `make views` copies both from the build, with the layouts and reports, and writes a datasheet of every cell into `doc/datasheets/` with `python3 -m edtrak.datasheet`: its function, size, delays and transitions at each corner at the Verilog's point, input capacitance, leakage and a picture of its layout.

signoff holds Liberty energy, leakage and pin capacitance only within a factor of 1.35, so `make crosscheck` (`python3 -m edtrak.crosscheck`) compares them more tightly for buf_2 and nand2_1 at tt_025C_3v30: the internal energy of one arc and one leakage state against separate full-length ngspice runs of the extracted netlist within 5%, and the input capacitance against a hand calculation from the extracted gate area and the models' oxide thickness and overlap within 25%. It also compares inv_1's leakage with A high, where the p device is off, against a hand calculation within 10%. That device is run alone in a DC operating point at gmin 1e-15, with the extracted netlist's own W, L, AD, AS, PD and PS, its drain at 0 V and its gate, source and body at VDD. The current of the source that holds its source and body, times VDD and the cell's fingers of that device, is compared with the Liberty state, which is the VPWR current times VDD as well. The comparison needs the extracted netlist and the Liberty file of a build, so it runs in `make crosscheck` and not in pytest, whose own tests of it use a doctored Liberty value and a recorded current. The crosscheck fails on any comparison out of its limit or that cannot be made, `make test` runs it after the whole library is characterised, and `reports/crosscheck.md` holds the table of this release.

The widths of the series stacks, a21oi's B1 n device and the buffers' first stages come from the sizing study in `reports/sizing.md`, made by `python3 -m edtrak.sweep --report reports/sizing.md`. It builds each candidate entry of the drive table into its own folder, extracts it with `signoff extract` as the characteriser does, and measures it with `python3 -m edtrak.energy` at tt and 25 C: every input through one full cycle of a 0.2 ns ramp, into 10 fF times the drive, at 3.3 V and 5.0 V. The energy a cycle is the charge drawn from VPWR times VDD, less the load's C VDD^2. A candidate's product is its area times its mean delay times its mean energy a cycle, and the study takes the least geometric mean of the products at the two supplies. The unit is swept the same way, and its widths change only where both supplies' least products fall on the same candidate. They do not, so the unit inverter (Wn 0.75 um, Wp 1.35 um) still comes from the schematic study in `reports/sizing_schematic.md`, made by `python3 -m edtrak.sizing --report reports/sizing_schematic.md` (its plot needs the `study` extra), which also compares the output current of each drive with its drive-1 cell. `tests/test_energy.py` compares inv_1's energy a cycle with C VDD^2 of its switched capacitance, counted by hand from the extracted netlist and the models. Each datasheet gives the energy a cycle and the average delay of every arc at the study's point.

## Block

`platform/edtrak` is a platform of OpenROAD-flow-scripts for the cells, and its README tells you how to point your own design at it. `tools/block NAME` synthesises the design of `blocks/NAME` with the design's own Yosys script (`blocks/NAME/synth.tcl`, which for a design on the whole library names its sources and top and sources `blocks/synth_library.tcl`), proves the netlist equal to the RTL, and runs it through the flow in `build/block/NAME` on every core (`NUM_CORES`). The file `blocks/NAME/cells` gives the block's cells:

| key | contents |
|---|---|
| `lib` | the Liberty file, relative to the tree |
| `cells` | every cell that synthesis and the flow may place, the platform's tap and fill cells included |
| `required` | the cells that the routed block must contain, given only for a sign-off block of the library |

The flow reads the LEF and GDS of the listed cells only, and gets the Liberty file's other cells as `DONT_USE_CELLS`. Synthesis still maps onto the whole Liberty file, because ABC's mapper stops on a library without an inverter or a buffer, so the netlist check stops synthesis on a cell that the list leaves out, and on a required cell that the netlist lacks. `blocks/alu4` and `blocks/cmp3` require every row cell of the whole library and of the central cells. `blocks/arb2`, a two-request arbiter of two nand2_1 and one a21oi_1 with buf_2 for the flow's port buffering, requires none, and it is the one to copy for a design of your own. A missing or garbled cells file stops the script before anything is written.

The flow runs in one make call, so that every step runs once. The script prints each stage as it starts and its time from the flow's logs, and at the end a table of every stage with its steps, the OpenROAD steps started, the time in the flow's logs and the wall time. The wall time is the larger, because the flow starts OpenROAD once before each step and reads its makefiles again for each, outside the logged time. A stage that fails stops the run with the stage's name and logs, and so does a step started twice. `--through STAGE` stops after that stage. Only a finished run writes `build/block/edtrak_NAME.odb` and the merged `build/block/edtrak_NAME.gds`, the `[routed]` inputs of the sign-off.

| make target | block | cells | signed off by |
|---|---|---|---|
| `make block-central` | three-bit comparator, `blocks/cmp3` | central cells | `signoff/central.toml` |
| `make block` | four-bit arithmetic and logic unit, `blocks/alu4` | every row cell | `signoff/edtrak.toml` |
| `tools/block arb2` | two-request arbiter, `blocks/arb2` | nand2_1, a21oi_1 and buf_2 | none, and pytest runs it through the floorplan |

The central set has no buffer, so the comparator runs with the workarounds that the platform's README lists. The arithmetic unit runs the flow unchanged, with its buffers. ABC maps it onto the library, and a structural wrapper drives its outputs and flags through the cells that ABC does not choose. The figures and pictures of the blocks are in `reports/block.md`.

## Corner matrix

`make matrix` characterises every cell at the four further corners of `signoff/edtrak-matrix.limits.toml` (ff_n40C_3v60, ss_n40C_3v00, ff_n40C_5v50, ss_n40C_4v50) and runs `signoff run signoff/edtrak-matrix.toml` at all eight corners, whose `logic` check drives every input vector through each extracted cell. The tie cell's power-up bench runs at every corner too. It writes the verdict, the date and the figures to `reports/matrix.md`. Its run of 2026-12-21 on the views of commit 634fbaa, with leakage taken at gmin 1e-15 and signoff simulating at the same gmin, passed every check but two items of `arcs` and ended in `SIGNOFF OPEN edtrak-matrix`. Every cell worked at every corner, and the least NML over the eight corners was 0.201 of VDD (ff_n40C_5v50). The items are the leakage of nand2_2 with A and B high at ss_n40C_4v50, where the Liberty file gives 0.4582 pW and signoff 0.3058 pW, and that of nand2_1 with A and B low at ss_n40C_3v00, 0.01084 pW against 0.01475 pW. Both are past the check's factor of 1.35 and stand as rows of `signoff/pending`. The matrix is not part of CI.

## Checking

`make test` runs pytest on the package, one worker a core (pytest-xdist). It then builds the central cells from source, characterises them, checks the periphery rules that the kit's KLayout deck leaves out, routes the comparator and runs `signoff run signoff/central.toml`. Only if that verdict is PASS or OPEN does it build the whole library, characterise the cells that are new, route the arithmetic unit and run `signoff run signoff/edtrak.toml`. After the whole library it runs `signoff run signoff/lsbuf.toml` on the level shifter. It prints the time of each stage and the pending list. CI runs `.ci/run`, which installs the package and calls `make test`. The stage times on two cores are in `reports/ci_times.md`.

The periphery check (`make periphery`, or `python3 -m edtrak.periphery`) runs `edtrak/periphery.drc` on the GDS of every cell of the drive table (`make periphery-central` of the central cells) and on a standard set of rows assembled by `edtrak/rows.py`, with taps in mirrored rows at every offset of 0 to 6 sites, logic cells at the row ends, and rows that end in a tap at each end, upright and mirrored, with the tap flipped and not. It covers hvntm.3, hvntm.5, hvntm.6a and hvntm.10 and the implant enclosure of taps, and fails on any error. The hit points are counted again by `edtrak/hitpoints.py`, which imports nothing from the router. It has Magic write each cell's GDS, reads it with KLayout, traces the nets through li1, mcon and met1, and counts the hit points of every signal pin by the definition above. It is the `hitpoints` bench of `signoff/central.toml`, whose `min_per_pin` the specification holds to at least 2, and of `signoff/edtrak.toml`, which names the first release's logic cells because the build also holds the level shifter, and `signoff/lsbuf.toml` recounts them with the level shifter, and `make library` runs it too, writing the table of every pin to `build/reports/hitpoints.md`, which `make views` copies to `reports/hitpoints.md`.

The random-context study (`make context`, or `python3 -m edtrak.context`) follows the method of Prins et al. (Inverse Lithography as a DFM Tool, section 2.3) with the kit's design rules. Each central cell is placed in 30 contexts drawn with a fixed seed. The first is the cell alone between two taps, and every other context is three rows high, with mirrored rows, one or two random library cells on each side, random rows below and above that each hold a tap over part of the central cell, and a random flip of every cell. A two-row cell (the level shifter) stands in two neighbouring rows, the lower upright and the upper mirrored, in a random orientation that its LEF's symmetry allows (N or FN, as DEF names them, for the level shifter's `SYMMETRY Y`), with one or two random cells on each side in both of its rows. The nwell along its middle rail belongs to its own two rows, so on each side one of them starts with a tap. The rows below and above hold a tap over part of the cell, every other row gets more taps wherever a point of it lies more than 13.92 um from a tap's outline, and another level shifter stands beside, below or above it in some contexts. Two-row cells are never drawn into the contexts of a cell of one row, so those draws are the same as in a library without them. The 30 contexts of a cell are assembled in KLayout from the cells' GDS in `build/gds`, 20 um apart in one layout, and checked by the kit's KLayout deck (feol and beol) on a flat copy and by Magic's full DRC after Magic flattens the layout. Magic reads the GDS as the kit's set-up does and grows implants and HVI from the devices, while the kit's deck judges the drawn bands. Each error is given to its context by position. You need `make library` first, because the study reads the GDS and LEF of the build. With `--taps limit` every context is instead three rows that each hold one tap, with both row ends as far from it as the platform's tap policy allows (29 sites), and the central cell at one end of the middle row. A two-row cell is refused with `--taps limit`. `reports/tap_reach.md` gives that study of the central cells. The study writes `reports/context_drc.md` with the errors of every context, their rules and places, and the spread over the contexts of the least spacing between the central cell's shapes and its neighbours' on li1, met1, diffusion and tap, poly, nwell and the implants, against each rule. It is the `context` bench of `signoff/central.toml`, and of `signoff/lsbuf.toml` for the level shifter, which prints `drc_errors`, and the specification holds that figure to 0. A missing GDS, a tool that exits with an error and a report that cannot be read all stop the study without a count.

signoff extracts every cell with its wire, contact and diffusion resistance (`parasitics = "rc"`), so the benches and the characteriser see the contact resistance. The tie cell also has a power-up bench, `benches/tie_powerup.sp`, that signoff runs at every corner of the configuration.

The `vtc` bench, `benches/vtc.sp`, sweeps every input of inv_1, inv_4 and a21oi_1 with the other inputs at each sensitising level (all three states of A1 and A2 for B1) and takes VIL and VIH where the output's slope is -1. VOL and VOH are the outputs with the input at VDD and at 0, the levels of a logic 0 and 1. The bench prints the least NML and NMH over every input as shares of VDD (`nml_share` and `nmh_share`), which the noise margin rows of the specification hold at every corner. `python3 -m edtrak.noise --report reports/noise_margins.md` runs the same deck on the extracted cells at each corner, finds VIL and VIH again from operating points 0.1% of VDD apart around each reported value, and fails if the two differ by more than 2% of VDD. It writes the table of every cell, input and corner to `reports/noise_margins.md`.

The bench `benches/vtc_library.sp` is the same deck for every logic cell of the library (inv_1 to inv_8, buf_2, buf_4, nand2_1, nand2_2, a21oi_1 and a21oi_2). Each nand2 input is swept with the other input high. A buffer does not invert, so its VIL and VIH are the first and the last input at which the slope of X passes +1, and its VOL and VOH are the outputs with the input at 0 and at VDD. Only the output port of a buffer is probed. You run it on extracted netlists with `python3 -m edtrak.noise --deck benches/vtc_library.sp --cells edtrak__inv_1 edtrak__inv_2 edtrak__inv_4 edtrak__inv_8 edtrak__buf_2 edtrak__buf_4 edtrak__nand2_1 edtrak__nand2_2 edtrak__a21oi_1 edtrak__a21oi_2 --config CONFIG --report REPORT`, where CONFIG is a signoff configuration that names every one of them. The cells' ports are read from the CDL in `build/views/cdl` unless `--views` names other folders. It is the `vtc` bench of `signoff/edtrak.toml`, and its report on the extracted cells of this release is `reports/noise_margins_library.md`.

## Planted faults

Each fault is a `[[fault]]` entry of `signoff/central.toml` or, for the level shifter, of `signoff/lsbuf.toml`, which signoff plants in a copy of the project and its build, and checks. A patched fault rebuilds only the cell that it damages, with `python3 -m edtrak build CELL`, because the rest of the build is copied unchanged. The first four faults test central cells, so `signoff/edtrak.toml` does not run them again. A pytest case checks that every patch still applies to the tree and says in its first line that it is a deliberate test bug.

| fault | how it is planted | must fail |
|---|---|---|
| single hit point | `tests/cases/single_hit_point.mag` (pin A of inv_1 cut to one hit point, made by `tests/cases/single_hit_point.py`) replaces inv_1 | `spec:hit_points` |
| missing rule | `tests/faults/router_missing_licon2.patch` deletes the router's licon.2 pattern | `drc` |
| swapped inputs | `tests/faults/a21oi_swapped_inputs.patch` crosses the A1 and B1 routes of a21oi_1 | `lvs` |
| tie pull-up | `tests/faults/tie_diode_pullup.patch` diode-connects the tie cell's pull-up | `spec:tie_high` |
| no thin-well tap | `tests/faults/lsbuf_no_lv_tap.patch` leaves the level shifter's thin-oxide well without its tap (a fault of `signoff/lsbuf.toml`) | `drc` |

The missing rule was chosen by `python3 -m edtrak.probe --report reports/missing_rule_probe.md`, which routes each central cell with and without each illegal pattern and keeps a pattern whose deletion strictly lowers the router's counts. Deleting a pattern only removes constraints, so a pattern that gains nothing would leave the layout clean and the fault uncaught.

## Packages

The plan names Jinja2, z3 and xschem. Jinja2 and z3 come from PyPI (`jinja2`, `z3-solver`). z3 is pinned to one release, because `reports/router.md` holds z3's resource counts and signoff compares the committed report with a rebuilt one. xschem, Magic and KLayout are used where the machine has them.
