Design review
=============

The plan was reviewed before any cell was designed. The reviewers had no part
in the plan and were given only the requirements and the plan. They worked
concrete failing cases through it, most of them with a small Magic, KLayout,
xschem, ngspice or OpenROAD run, and the plan was changed as each fix below
says. Rows R1 to R13 come from the plan's design review. Rows S1 to S4 are
cases 1 to 4 of the second review of the plan, which were found by reading the
plan and the specification without simulation and were not graded. Rows T1 to
T5 were found while the first cells were built, and rows T2 to T4 by a review
of the changed tap cell, held in the same way as the first review. Rows L1 to
L5 come from the review of the first landing, which measured the built cells
from a clean clone and against the kit's thick-oxide library. Rows P1 to P5
come from a review of the general placer, pin access and the order of
undesired patterns, held in the same way on the committed views of inv_4 and
a21oi_1 before they landed. Rows C1 to C3 come from a review of conditional
timing arcs, the random-context study and the noise-margin bench. Rows W1 to
W8 come from a review of the route and characterisation caches, the router's
count for each level, the notch re-route and the new candidates, held before
the whole library landed. The reviewer read the code and wrote a failing
pytest case for W1 to W5; W6 to W8 were found by reading the code alone.
Rows Q1 to Q7 come from the review of the whole first release, which measured
it from a clean clone on two cores, at the eight-corner matrix, in one ngspice
bench beside the kit's thick-oxide library, in random contexts with a new
seed, by OpenROAD's pin access, with designs that the project had not seen,
and by a spot check of its Liberty files against separate decks. Rows N1 to
N5 come from the review of the plan of the second release, held in the same
way with small ngspice, KLayout and OpenROAD runs on the kit's cells. N2 to N5
are built by later work and stand as pending rows until then. Rows G1 to G9
come from the review of the width steps, the output order and the sizing
sweep of row Q5, held before they landed by a reviewer who had no part in
them. The reviewer built the library and test cells through Magic's full DRC,
extracted four cells with ``signoff extract`` and wrote a pytest case for each
finding in ``tests/test_review_widths.py``. Rows V1 to V5 come from the
review of the two-row level shifter's template, placement and routing, held
before it landed by a reviewer who had no part in it. The reviewer built the
cell and drive-table variants of it through the kit's KLayout deck and
Magic's full DRC, laid it beside itself in all 16 pairs of flips and in 104
neighbourhoods of 13 row cells, and wrote ``tests/test_review_shifter.py``
and the scripts in ``tests/cases/review_shifter/``, whose results are in
that folder's ``results.md``.

The status is the state of the project at the time of writing. Every check
marked pending stands as a row on the pending list until it is built.

.. list-table::
   :header-rows: 1
   :widths: 5 33 7 25 20 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - Magic grows the implants only round the diffusion, so mirrored rows
       leave NSDM 0.23 um apart (nsdm.1 needs 0.38 um), HVNTM 0.11 um apart
       (hvntm.2 needs 0.70 um) and PSDM 0.22 um apart (psdm.1). Magic's parent
       DRC hides this, but the block's KLayout merge does not.
     - High
     - NSDM from 0 to 1.365 um, HVNTM from 0 to 1.425 um and PSDM from 2.08 to
       4.44 um are drawn as Magic mask hints across every row cell.
     - Signoff ``abutment`` and ``drc`` on ``signoff/central.toml``, and
       ``routed`` on the comparator block, whose GDS the flow merges in
       KLayout from the cells' own GDS and which passed Magic's full rules
       and the kit's KLayout deck with no error. The random-context study
       (``make context`` and the ``context`` bench of ``signoff run
       signoff/central.toml --only spec``) placed each central cell in 30
       contexts of mirrored rows. Neither the kit's KLayout deck nor
       Magic's full DRC found an error in the 150 contexts (row C2).
     - Fixed
   * - R2
     - A one-site gap leaves nwells 0.12 um apart (nwell.2a needs 1.27 um)
       and HVI and HVNTM 0.48 um apart (0.70 um needed). Gaps up to 4 sites
       still break nwell.8, so ``routed`` fails.
     - High
     - fill_1, fill_2, fill_4 and fill_8 are built with the central cells and
       are the platform's FILL_CELLS.
     - Signoff ``drc``, ``abutment`` and ``routed`` on the comparator block
       of ``make block``, whose 41 fill cells leave no site empty.
     - Fixed
   * - R3
     - With no buffer in the Liberty file, OpenROAD's ``buffer_ports`` and
       ``repair_design`` stop with RSZ-0022.
     - High
     - The central block runs with DONT_BUFFER_PORTS, SKIP_INCREMENTAL_REPAIR,
       SKIP_CTS_REPAIR_TIMING and a no-op ``repair_design`` as a stated
       workaround. The flow also needed REMOVE_ABC_BUFFERS, no timing-driven
       global placement and no clock tree synthesis (RSZ-0110), all given
       in the platform's README. The whole library's block runs the flow
       unchanged.
     - The central block's flow log and signoff ``routed``.
     - Worked around
   * - R4
     - An nwell edge at y = 2.20 to 2.22 um overlaps a 2.0 um p finger (from
       y = 2.205 um) by 0.005 um or less, where diff/tap.17 needs 0.33 um.
     - High
     - One nwell edge at y = 1.73 um in every cell, inside the window from
       1.58 um (diff/tap.9) to 1.875 um (diff/tap.17).
     - ``tests/test_rules.py`` derives the window from the largest fingers and
       fails for an edge just outside it on either side. Signoff ``drc``.
       inv_4 is not built yet.
     - Fixed
   * - R5
     - On a 0.12 um grid, rail mcons of the rows above and below can land
       0.12 or 0.24 um apart on the shared edge, which breaks ct.2 (0.19 um)
       and ct.1_b.
     - High
     - Rail contacts only at x = 0.24 + 0.48k um, with a 0.36 um keep-out for
       other mcons and other nets' li1.
     - Keep-out cases in ``tests/test_router.py``, signoff ``abutment``, and
       ``routed`` on the comparator block's six mirrored rows. The
       random-context study gave no ct.2 or ct.1_b error from either deck in
       150 contexts with rows mirrored about the shared rails, and a least
       met1 spacing to the neighbours of 0.200 um (met1.2 is 0.14 um).
     - Fixed
   * - R6
     - xschem writes the schematic's absolute path into the ``** sch_path:``
       line, so ``rebuilt`` fails on a copy in another folder.
     - High
     - The netlister rewrites that line to a path relative to the project
       root.
     - ``tests/test_schematic.py`` netlists one cell from two folders.
       Signoff ``rebuilt``.
     - Fixed
   * - R7
     - A folded series stack gives two stacks with two inner nets in the
       layout against one in the CDL, and netgen merges only parallel
       devices. nand2_1 would take 9 sites and a21oi_1 12 (the kit's cells
       take 5 and 7).
     - High
     - No stack is folded at drive 1, and series devices use the largest
       finger. A stack that must fold becomes whole parallel copies, which
       the schematic template also writes.
     - ``tests/test_place.py``: a21oi_1's stacks at drive 1 are one finger
       of 1.0 um and 2.0 um, and a stack at drive 2 is refused until the
       templates write parallel copies. Signoff ``lvs`` on a21oi_1. nand2
       and the drive-2 stacks are pending.
     - Fixed at drive 1
   * - R8
     - a21oi_1's B1 needs one n and two p fingers on a shared poly column.
       Two n fingers of 0.375 um have no model bin, so the extracted netlist
       does not simulate.
     - High
     - Each input gets max(ceil(Wn / 1.0 um), ceil(Wp / 2.0 um)) fingers with
       a floor of 0.42 um a finger, and a raised width is written into the
       schematic.
     - ``tests/test_place.py`` places a21oi_1 at the unit size (one finger
       an input, 7 sites, shared gate columns). Signoff ``lvs`` and ``pex``
       on a21oi_1. ``logic`` and ``arcs`` wait for the characteriser.
     - Fixed
   * - R9
     - A one-site tap cell cannot keep its p tap 0.37 um from a neighbour's n
       diffusion (diff/tap.15b) and leave an HVNTM opening of 0.70 um round it.
     - High
     - The plan's two-site tap was replaced by the five-site tap of row T1,
       and that by the three-site tap of row L2.
     - Signoff ``drc`` and ``abutment`` on ``signoff/central.toml``, and
       ``routed`` on the comparator block with its nine taps. The
       random-context study gave no diff/tap, LU.2 or LU.3 error from either
       deck, with taps below and above every central cell. The least
       diffusion or tap spacing across a side was 0.310 um from a logic
       cell and 0.710 um from tap_1.
     - Fixed, amended by T1 and L2
   * - R10
     - li1 on the x = 0.06 um line crosses the cell side, and a met1 pad on
       the x = 0.18 um line ends 0.07 um from its mirrored neighbour's pad
       (met1.2 needs 0.14 um), yet counts as a hit point.
     - Medium
     - No li1 on the outermost grid line and no mcon or met1 pad within
       0.215 um of a side, in the router and in the recount.
     - Keep-out cases in ``tests/test_router.py``. ``tests/test_hitpoints.py``
       rejects pads round x = 0.18 um and x = 0.30 um (0.1175 um from the
       side) and accepts x = 0.42 um.
     - Fixed
   * - R11
     - A 0.23 um x 0.29 um pad has 0.067 um2 against the 0.083 um2 of met1.6,
       so a pin could be credited with a hit point that cannot be used.
     - Low
     - The pad is 0.23 um x 0.36 um, long side along the track. Row L1
       found this still short and made it 0.23 um x 0.365 um.
     - In the rule table. ``tests/test_hitpoints.py`` rejects a pad that
       has room for 0.29 um beside another net's met1 but not for 0.365 um,
       and accepts one 0.1405 um clear of it.
     - Fixed, amended by L1
   * - R12
     - Deleting an illegal pattern only removes constraints (licon.2 gains
       nothing at the central widths), so z3 may return the clean layout and
       ``faults`` fails.
     - Medium
     - A probe picks a pattern whose deletion strictly improves the router's
       cost vector for a central cell. If none qualifies, the fault is a
       listed miss.
     - ``python3 -m edtrak.probe`` routed the four central logic cells
       without each of li.3, met1.2, licon.2, ct.2, li.5 and poly.2. licon.2
       qualified on inv_1 (``reports/missing_rule_probe.md``), and
       ``tests/faults/router_missing_licon2.patch`` deletes it. Signoff
       ``faults`` caught it with licon.2 errors of the KLayout deck on
       a21oi_1. ``tests/test_probe.py`` covers the lexicographic comparison
       in both orders.
     - Fixed
   * - R13
     - The stage estimates summed to 58 of 60 minutes with no line for pytest
       or the faults. Recomputed from measured costs (9 s a model load, 0.04
       to 0.26 s a transient), CI takes about 69 minutes on 2 cores.
     - Medium
     - Every stage prints its elapsed time, and the faults run in the central
       configuration only. If the total is still over budget, the whole
       library is signed off only on what the central run did not cover, and
       smaller Liberty tables come last, with their own review.
     - The stage times of the first clean-clone run, given in the CI timing
       report. The random-context study took 55 s on two cores, alone and as
       the ``context`` bench, whose ``signoff run signoff/central.toml --only
       spec`` took 73 s in all. The whole first release ran in 39 min 46 s
       on two cores, on a clean clone of commit 4959c7b, with none of the
       ordered fallbacks taken. ngspice runs alter their sources in place of
       a ``reset`` each point, and the router builds its clauses through
       z3's C API.
     - Times reported
   * - S1
     - Function is compared with the Verilog only at a typical and a slow
       corner, and the four matrix corners have no function row. tie_1 has
       no input or arc, so a HI at a middle level at ff, -40 C, 5.5 V or
       ss, -40 C, 3.0 V would pass every row.
     - Not graded
     - The tie cell has a power-up bench (``benches/tie_powerup.sp``) with
       the rows tie_high (HI at least 0.9 of VDD) and tie_low (LO within 0.1
       of VDD of ground). ``make matrix`` runs it, and signoff's ``logic``
       check of every input state of each extracted logic cell, at all eight
       corners.
     - ``signoff run signoff/central.toml`` runs the tie bench at the four CI
       corners, and the planted fault ``tests/faults/tie_diode_pullup.patch``
       (a diode-connected pull-up, HI 0.83 of VDD at tt_025C_3v30) must fail
       tie_high. ``make matrix`` runs ``signoff run
       signoff/edtrak-matrix.toml`` at all eight corners, with the tie bench
       and the ``logic`` check of every input vector of inv_1, inv_4 and
       a21oi_1; it ended in SIGNOFF PASS (``reports/matrix.md``).
     - Fixed
   * - S2
     - Transients stop at 80% of the output swing but also give the internal
       energy. For a rising output at 5.0 V into 100 fF the load has had
       about 2.0 pJ at the stop, so subtracting 2.5 pJ leaves the energy
       0.5 pJ low. With a slow input the later short-circuit current is lost.
     - Not graded
     - Every transient runs 25 ns past the end of the input ramp, and the
       energy is the supply's charge over the whole run times VDD, less the
       worst leakage over the run and, for a rising output, the load's CV2.
       No transient stops early.
     - Signoff ``arcs`` compares each pin's rise plus fall energy with its
       own simulation at every CI corner.
     - Fixed
   * - S3
     - For B1 rising, A1=1, A2=0 is the slowest side state at a fast input,
       but A1=A2=0 raises the switching threshold and is slowest at a slow
       input and light load. Chosen at one fast point, the table misses about
       45 ps on a 3 ns, 3.3 V ramp, against a tolerance of 5% or 2 ps.
     - Not graded
     - Each side state that sensitises an input is an arc of its own, with
       a ``when`` condition, an ``sdf_cond`` and its own tables. Taking the
       slowest state at every point was tried first and gave a21oi_1 a B1
       fall transition table that fell with load at ff, -40 C, 3.6 V (0.277
       to 0.256 ns), because the slowest state changed between loads.
     - ``tests/test_characterise.py`` (three B1 arcs with their conditions in
       the Liberty and the Verilog), signoff ``arcs`` on a21oi_1 at every CI
       corner and ``make matrix`` at the other four.
     - Fixed
   * - S4
     - A pin 0.29 um wide under one met1 track holds two mcon sites 0.12 um
       apart with overlapping pads. Counted as two hit points, the pin passes
       ``hitpoints.min_per_pin`` although one foreign wire on that track
       blocks it.
     - Not graded
     - The hit-point definition will count two hit points as distinct only if
       they lie on different met1 tracks or their pads are at least met1.2
       apart, in the router and in the recount.
     - ``tests/test_router.py`` (points 0.48 um apart on one track count
       once, 0.60 um apart twice) and the same pair of cases in
       ``tests/test_hitpoints.py``.
     - Fixed
   * - T1
     - With the two-site tap, whose p tap lay 0.14 um above the VGND edge,
       the pockets that the taps cut into the NSDM, PSDM and HVNTM bands
       reached the rails. Taps in mirrored rows one or two sites apart then
       left Z-shaped gaps across the shared rail, and fill_1 between two taps
       left a 0.48 um finger of HVNTM. Signoff's ``abutment`` run reported
       hvntm.1, hvntm.2, nsdm.1 and psdm.1 from the KLayout deck and hvntm.1
       from Magic.
     - High
     - tap_1 was made five sites wide, with its p tap (y 0.885 to 1.295 um)
       and n tap (y 3.525 to 3.935 um) 0.885 um in from each side, each in a
       pocket of its band, so that every band stays whole along both rails
       and the walls beside a pocket are at least 0.70 um (HVNTM) and
       0.38 um (NSDM, PSDM) wide. Row L2 keeps the pockets and narrows the
       tap to three sites. Logic-cell end contacts now have 0.06 um of diffusion
       beyond them (licon.5c), which puts diffusion 0.155 um from the side.
     - Signoff ``drc`` and ``abutment``. ``python3 -m edtrak.periphery`` on
       the standard rows of ``edtrak/rows.py`` (taps in mirrored rows at
       offsets of 0 to 6 sites, a tap on each side of fill_1, logic cells at
       row ends, rows that end in taps), run by ``make test``.
     - Fixed
   * - T2
     - The tap's HVNTM band covered its p tap (hvntm.6a). Magic adds the
       HVNTM mask hint after it has cleared the band from p taps, so the
       pocket that the design relied on was never cut. Neither the kit's
       KLayout deck nor Magic checks hvntm.6a, so both passed it.
     - High
     - The tap draws HVNTM as a U that keeps 0.185 um from its p tap
       (``tap.hvntm_clearance``). The project's own deck
       ``edtrak/periphery.drc`` checks hvntm.3, hvntm.5, hvntm.6a, hvntm.10
       and the implant enclosure of taps.
     - ``tests/test_periphery.py`` (HVNTM 0.180 and 0.185 um from a p tap,
       and overlapping it) and the ``periphery`` stage of ``make test`` on
       every cell and the standard rows.
     - Fixed
   * - T3
     - Magic grows HVNTM 0.185 um round n diffusion that ends 0.155 um from
       the side, so it stood 0.03 um past the side of a logic cell. Where a
       row ends in a logic cell, two such bumps in mirrored rows left a gap
       of 0.11 um or 0.055 um (hvntm.2 asks 0.70 um). Signoff's rows always
       end in taps and did not show it.
     - Medium
     - The HVNTM band runs 0.18 um past each side of every row cell
       (``implants.side_overhang``), as HVI does.
     - ``tests/test_rows.py`` runs the kit's KLayout deck on three mirrored
       rows that start with inv_1. With ``side_overhang`` set to 0 the same
       assembly gave one hvntm.2 error. Signoff ``routed`` on the comparator
       block, whose odd rows start with a logic or fill cell at the core
       edge.
     - Fixed
   * - T4
     - A tap pitch of 28 um, staggered on alternate rows, leaves the outer
       rail of a block's first and last rows with that row's own taps only.
       On a six-row, 60 um block a cell ending at the block edge lay 15.36 um
       from its nearest tap, over the 15 um of the kit's tap distance.
     - Low
     - The platform's ``tapcell.tcl`` adds a tap at either end of a row
       that would otherwise lie over 15 um from a tap, and stops the
       floorplan if any point of any row is over 15 um from a tap outline,
       counting only the row's own taps.
     - ``tests/test_platform.py`` (a row 15.01 um past its tap fails, one
       14.99 um past passes, and rows of 11.52 to 60 um all reach) and
       signoff ``routed``.
     - Fixed
   * - T5
     - On the 0.185 um y grid a drain finger under 0.445 um has no licon
       site that keeps licon.5c and also keeps its li1 0.36 um from the rail
       edge. tie_1 at 0.42 um missed in the router with "no legal access".
     - Medium
     - tie_1 uses 0.5 um devices. Any finger that carries a signal drain must
       be at least 0.445 um wide. The router reports a terminal with no legal
       access as a miss, so a narrower finger cannot pass unseen.
     - The router list in ``reports/router.md`` and
       ``tests/test_router.py`` (a drain strip too narrow for any licon site
       is a miss).
     - Fixed for tie_1
   * - L1
     - R11's pad of 0.23 um x 0.36 um is 0.0828 um2, still under met1.6
       (0.083 um2), so every hit point would be a pad that cannot be drawn.
       OpenROAD's pin access chose 0.23 um x 0.365 um landings on the same
       cell.
     - Medium
     - The pad is 0.23 um x 0.365 um (``hitpoint.pad_along``). The rule table
       refuses a pad under met1.6, comparing in nm2, and a pad off the
       manufacturing grid.
     - ``tests/test_rules.py``: pads of exactly 0.083 um2 (0.2 um x
       0.415 um), 0.23 um x 0.365 um and 0.24 um x 0.36 um are accepted,
       0.23 um x 0.36 um is refused with a message that names met1.6, and
       0.367 um is refused as off the grid.
     - Fixed
   * - L2
     - The five-site tap takes 8.6% of every row at one tap per 28 um. The
       review drew a three-site tap. With the tap's HVNTM and HVI 0.18 um
       past each side, a row that ends in a tap broke hvntm.1 (a 0.55 um
       wall). With 0.33 um it was clean in the kit's KLayout deck, the
       periphery deck and Magic. A two-site tap needs the HVNTM overhang of
       every logic cell cut to 0.03 um and still broke nsdm.2, psdm.2 and
       hvntm.1 at row ends.
     - Medium
     - tap_1 is three sites wide (``tap.sites``, the only source of its
       width), with the taps 0.555 um in from each side and its own HVNTM
       and HVI 0.33 um past each side (``tap.side_overhang``). The rule table
       refuses a tap whose HVNTM pocket is under hvntm.2 (0.70 um), starts
       inside a neighbour's band, or leaves a row-end wall under hvntm.1. The
       tap takes 5.1% of a row. The two-site tap is a pending study.
     - ``tests/test_rules.py`` (two sites, an inset one step too large, an
       overhang of 0.325 um and 0.18 um, all refused).
       ``tests/test_rows.py`` runs the kit's KLayout deck on rows that end in
       a tap at each end, upright and mirrored, flipped and not. The same
       rows built with a 0.18 um tap overhang gave 8 hvntm.1 errors, one at
       each row end, in a run outside the test suite. The periphery stage
       and signoff ``drc`` and ``abutment`` run with the three-site tap.
     - Fixed
   * - L3
     - Every diffusion terminal of inv_1 and tie_1 has one licon. With
       Magic's contact resistance the single p contact costs 10.7% of the
       p device's on-current at tt, 3.3 V, where the kit's four cost 3.0%.
     - High
     - A fifth and lowest router objective, the most licons on every
       diffusion terminal. A licon site counts only where its li1 can keep
       li.5 on the terminal's own net, so that a finger is not charged for
       a site that the rail keep-out makes useless.
     - Licon counts per terminal in ``reports/router.md`` and
       ``tests/test_router.py``. ``python3 -m edtrak.contacts``, after
       ``signoff extract signoff/central.toml edtrak__inv_1 edtrak__inv_4``,
       compares the p on-current at tt, 3.3 V, 25 C (A low, Y at ground) of
       the RC-extracted cell with its schematic, on the unit of the sizing
       study (Wp 1.35 um). inv_1 has 3 licons on the p source and 2 on the
       p drain and loses 4.2% (203.6 against 212.6 uA). The contacts alone,
       in parallel and in series with the device taken as a resistor, give
       3.0% by hand. The extracted source and drain paths (242 and 398 ohm)
       lumped into the schematic give 4.2% in a second simulation. inv_4
       (8 and 8 licons) loses 8.2%, 3.6% by hand and 6.9% lumped. The first
       landing's inv_1 (Wp 1.5 um, one licon a terminal), extracted the
       same way from a worktree of commit be27586, lost 15.6% (964 and
       1038 ohm paths, 7.7% by hand for the contacts alone).
       ``tests/test_contacts.py`` holds the lumped simulation to within 10%
       of the extracted one for inv_1. Terminals short of the most that
       their fingers hold are pending rows.
     - Fixed in part
   * - L4
     - signoff extracts capacitance only unless a cell says
       ``parasitics = "rc"``, so the contact resistance of L3 would not reach
       the characteriser, and Liberty would be optimistic.
     - High
     - ``parasitics = "rc"`` in the library section of
       ``signoff/central.toml``, so that ``pex``, ``lvs`` and every bench run
       on RC netlists.
     - Signoff ``pex`` on RC netlists. The extracted inv_1 carries 9
       resistors, among them 1038 ohm from Y to the p drain and 965 ohm from
       VPWR to the p source. The stage time is in ``reports/ci_times.md``.
       Signoff ``arcs`` waits for the characteriser.
     - Fixed
   * - L5
     - OpenROAD's ``tapcell -distance 14`` placed no taps in rows of 11.5 to
       13 um, and Magic's LU.2 and LU.3 flagged diffusion 6.9 um from a tap
       in hierarchical random contexts.
     - Medium
     - The platform's tap script checks the reach of every row instead of
       trusting the command.
     - Signoff ``routed`` on the central block. ``tests/test_platform.py``
       places taps in rows of 11.52, 12.0 and 12.96 um.
     - Fixed
   * - P1
     - a21oi_1 failed li.3 in signoff ``drc`` and ``abutment``. Two li1
       points of Y 0.24 um apart on one row, with the point between them
       unused, were joined by the old gap fill with a 0.07 um x 0.015 um
       sliver that left a 0.12 um notch against Y's column. The router
       never forbids same-net li1 pairs.
     - High
     - The layout writer fills every space under li.3 or met1.2 inside one
       net, found by KLayout's space check on the net's merged shapes, and
       refuses the cell where a fill would come within the rule of another
       net or spaces remain after four rounds.
     - ``tests/test_layout.py`` (a notch filled, a fill next to another net
       refused, shapes 0.17 um apart left alone). Signoff ``drc`` and
       ``abutment`` on the rebuilt cells.
     - Fixed
   * - P2
     - a21oi_1's Y was joined only through diffusion. Two routes landed on
       two licons of one n terminal with 0.20 um of li1 missing between
       them, so Y's p side hung on the n drain through two contacts and the
       diffusion. LVS passed, the router credited Y with 9 hit points and
       the recount with 2.
     - Medium
     - Every pair of licons or gate contacts that routes land on in one
       terminal must be joined by the li1 strap along its column.
     - ``tests/test_layout.py`` counts the pieces of li1, poly and met1 of
       every built logic cell, with diffusion left out, and asks one piece a
       net. The router's least hit points and the recount agree in
       ``reports/router.md`` and ``reports/hitpoints.md``.
     - Fixed
   * - P3
     - The reason given for one width a strip was wrong. Magic's MV
       diffusion width rule counts the transistor with the diffusion, so
       beside the wider gate the limit is poly.7 (0.25 um), and
       0.25 + 0.075 um (poly.4) fits the 0.34 um between gates at the
       contacted pitch. A drawn a21oi_1 with B1's n device at 0.75 um and
       the step 0.25 um from A2's gate passed signoff ``drc``, ``lvs`` and
       ``abutment``. Raising B1 to 1.0 um costs 10% of B1's input
       capacitance (4.52 to 4.99 fF) and 13% of the Y-high leakage at
       125 C, and speeds B1's fall from 175 to 137 ps.
     - Medium
     - The reason is corrected. The placer still draws a strip as one
       rectangle, and the width step at a contacted boundary is a pending
       row.
     - The pending row ``library:placer:width_step``.
     - Open
   * - P4
     - buf_4 cannot be placed under one width a strip. Its first stage has
       0.75 um and 1.5 um fingers and its second 1.0 um and 2.0 um, and the
       placer refuses the netlist.
     - Medium
     - As P3. buf_4's pending row names the cause.
     - ``tests/test_place.py`` refuses a strip of two widths. The pending
       rows for buf_4 and the width step.
     - Open
   * - P5
     - The single-licon count no longer sees inv_1's n drain. Sites are
       kept only on the 0.185 um licon grid, where the drain holds one, but
       two licons at y 0.445 and 0.785 um were clean in Magic and the kit's
       KLayout deck on an edited copy. The fall delay changed by 0.2 ps.
     - Low
     - None in the router, which keeps its licons on the grid. The terminal
       is a pending row.
     - The pending row ``library:licons:edtrak__inv_1``.
     - Open
   * - C1
     - Conditional arcs are not back-annotated in Icarus. OpenSTA writes a
       ``COND`` IOPATH for each B1 arc of a21oi_1, and Icarus prints "COND
       not supported" and keeps the specify delay of tt_025C_3v30, 32% short
       of the ss_125C_3v00 value in the SDF. With an unknown A1, B1 reached Y
       with no delay, because no condition held.
     - Medium
     - The Verilog model gives an ``ifnone`` path with the slowest state's
       delays beside the conditional ones. Annotating COND entries is left to
       the simulator, and the README says so.
     - ``tests/test_characterise.py`` (the ``ifnone`` path takes the
       slowest state in both orders). The SDF annotation in Icarus is not
       tested.
     - Open in part
   * - C2
     - The random-context study first had Magic read the contexts' GDS with
       ``gds maskhints yes``. Magic then kept as hints only the HVI that it
       would not draw itself, so one merged HVI shape came back as two
       strips 0.06 um apart beside every abutment of two logic cells, and
       Magic reported 271 hvi.5 markers in 150 contexts. The kit's KLayout
       deck found the drawn HVI whole, with no HVI spacing under 0.7 um.
     - Low
     - Magic reads the GDS as the kit's set-up does and grows implants and
       HVI from the devices. The drawn implant and HVI bands are judged by
       the kit's KLayout deck, which reads them as drawn.
     - ``make context`` and the ``context`` bench give 0 errors from both
       decks.
     - Fixed
   * - C3
     - The first noise-margin bench read VOL and VOH on the transfer curve at
       the unity-gain points, so VOL was the output at VIH (about 0.6 V at
       5.0 V). a21oi_1's B1 with A1 = 0 and A2 = 1 then gave a least NML of
       0.141 of VDD at tt_025C_5v00 and 0.170 at ss_125C_4v50, under the
       0.20 of the specification, and 0.238 to 0.261 at 3.3 V. That reading
       counts the output's slope twice, once in VIH and once in VOL.
     - Medium
     - VOL and VOH are the outputs with the input at VDD and at 0, the output
       levels of a logic 0 and 1, and VIL and VIH stay at the unity-gain
       points. The least NML is then 0.263 of VDD (tt_025C_5v00) and the
       least NMH 0.401 (ss_125C_4v50), from ``python3 -m edtrak.noise``. The
       NML stretch row of 0.30 is missed at both 5.0 V corners.
     - ``tests/test_noise.py`` and signoff ``spec`` rows noise_margin_low and
       noise_margin_high at the four CI corners; ``reports/noise_margins.md``.
     - Fixed
   * - W1
     - A notch re-route whose fill had no payload of its own net beside it
       raised a router miss inside the handler of the notch, so the miss left
       the placement loop and stopped the whole build with a traceback.
     - Medium
     - The cut is taken in its own try, and a cut that cannot be made ends
       that placement with its reason, so the next placement is tried and a
       cell with none left is listed as missed.
     - ``tests/test_caches.py`` (notch cut miss gives way to the next
       placement).
     - Fixed
   * - W2
     - The characterisation digest held only the extracted netlist, the
       corner and the characteriser, so a change of the kit's model files, of
       ``edtrak/spice.py``, of ngspice or of a cell's load axis kept stale
       tables.
     - High
     - The digest also holds the text of every model file that the corner
       includes, ``edtrak/spice.py``, ngspice's version and the cell's ports,
       outputs and maximum load.
     - ``tests/test_caches.py`` (models, spice runner, load axis).
     - Fixed
   * - W3
     - The route digest held no tool versions, so a z3 or KLayout upgrade
       kept old layouts in a local build while a clean build routed afresh.
     - Medium
     - The digest holds the versions of z3, KLayout and Python.
     - ``tests/test_caches.py`` (solver version).
     - Fixed
   * - W4
     - A kept route or result was unpickled before its digest was compared,
       so a pickle of a class that had since been renamed raised and stopped
       every build.
     - Low
     - The digest is written as a plain first line and compared before
       anything is unpickled, and any error of reading or unpickling routes
       or simulates the cell again.
     - ``tests/test_caches.py`` and ``tests/test_build.py`` (renamed class,
       garbled and missing files).
     - Fixed
   * - W5
     - A notch fill clipped to half a spacing from the cell's sides could be
       clipped away whole, and the notch inside the margin was then dropped
       as no gap, leaving a li.3 or met1.2 error without a miss.
     - Low
     - A notch that is found but whose fill lies wholly inside the margin
       raises a notch miss, so the cell is routed again without it.
     - ``tests/test_caches.py`` (notch inside the side margin).
     - Fixed
   * - W6
     - Both caches were written with a plain write and their digests computed
       after the work, so a cut-off write or a netlist rewritten during a run
       could file a result under the wrong digest.
     - Medium
     - The characteriser computes each digest before it simulates and passes
       it through, and both caches write through a temporary file and a
       rename. A module edited while a build runs is still hashed after the
       workers have loaded it, so a build must not run while its code is
       edited.
     - ``tests/test_build.py`` (no temporary file left).
     - Fixed for writes and for the characteriser, open for edits during a build
   * - W7
     - A z3 ``unknown`` at a level was taken as the level's own count running
       out from the count alone, so an ``unknown`` for another reason past
       the level's cap would have been kept as the level's best.
     - Low
     - The level is marked as not proven least only when z3 also gives up for
       its resource count, which it reports as ``canceled``. Any other reason
       is a miss.
     - ``tests/test_router.py`` (level unknown counts as spent only when z3
       ran out).
     - Fixed
   * - W8
     - The forbid clauses of the notch re-route forbid every payload of the
       net within one spacing of the fill together with each payload of
       another net near it, so a retry can change an unrelated payload in
       that band, and the grown region cuts its corners.
     - Low
     - Not changed. Six retries bound the loop, after which the next
       placement is tried, and every cell of the release closes.
     - ``reports/router.md``.
     - Open
   * - Q1
     - Liberty leakage was ngspice's gmin, not the devices'. inv_1 with A
       high at tt_025C_3v30 was listed at 10.91 pW, which is 3.3 V across
       the default 1 pS. At a gmin of 1e-15 the models give 0.03 pW, and 13
       of 18 states checked at tt and ss differed by more than 10%.
     - High
     - Leakage operating points run at a gmin of 1e-15 in a deck of their
       own, in the characteriser and the cross-check, with the cell one VDD
       down so that the milliohm rail resistors of the extracted netlist do
       not round the current away. The transients keep ngspice's default,
       because the gmin study (``reports/gmin.md``) moved the delays of the
       stacked cells by up to 3.2 ps at 1e-15. The signoff configurations set
       ``[spice] options = "gmin=1e-15"``, so their leakage items compare
       like with like.
     - ``make crosscheck``: inv_1 with A high against its off p device run
       alone with the extracted W, L, AD, AS, PD and PS, within 10%
       (``reports/crosscheck.md``). ``tests/test_crosscheck.py`` (a doctored
       Liberty value off by a factor of 2 and of 1000, 9.9% and 10.1%, a
       missing netlist or state); signoff ``arcs`` leakage items.
     - Fixed at the four CI corners. Open at one item of the corner
       matrix, nand2_2 with A and B high at ss_n40C_4v50 (0.4582 pW
       against signoff's 0.3094 pW), a pending row
   * - Q2
     - The tap policy measured reach to the tap cell's outline. A row end
       14.88 um (31 sites) past a tap outline passed the 15.0 um check and
       failed Magic's LU.2 and LU.3, which measure from the tap's diffusion,
       0.635 um further in, wherever no tap of the next row covered it.
     - Medium
     - Reach is measured from each tap's licon, where Magic's LU.2 and LU.3
       measure from (15.0 um from the licon's centre, 0.72 um inside the tap's
       outline, not 0.635 um). The latch-up distance is in the rule table
       under LU.2 and LU.3, the offset follows from the tap's width, and the
       platform's ``config.mk`` reads the pitch and reach from the table with
       ``python3 -m edtrak.rules taps``. A row end 29 sites past a tap is
       accepted and 30 are refused.
     - ``tests/test_tap_reach.py`` (rows from the committed layouts in
       Magic's full rules: 31 sites past the tap flagged and refused, 29
       clean and accepted, and diffusion 15.000 um and 15.005 um from the
       licon). The context study at the policy's limit (``--taps limit``),
       150 contexts clean in both decks, in ``reports/tap_reach.md``.
     - Fixed
   * - Q3
     - A user's design could not use the platform as documented. Copied from
       ``blocks/alu4``, synthesis stopped on ``t:edtrak__inv_1`` for a design
       with no inverter, and the block script stopped after the whole flow on
       a listed cell that the design left unused. The platform's
       ``config.mk`` lacked ``ABC_DRIVER_CELL``, ``ABC_LOAD_IN_FF`` and
       ``MIN_BUF_CELL_AND_PORTS``, so the flow's own synthesis stopped.
     - Medium
     - The platform sets the three variables with ``?=``. A block's cells file
       lists the cells that the design may use apart from the cells that a
       sign-off block must contain (``required``), and only ``blocks/alu4``
       and ``blocks/cmp3`` give the latter. ``blocks/arb2`` uses two nand2_1
       and one a21oi_1 and runs both ways.
     - ``tests/test_block.py`` (cell lists, a missing or garbled cells file,
       the arbiter's synthesis with no inverter, the flow's own synthesis of
       it, and ``tools/block`` through the floorplan); ``reports/block.md``.
     - Fixed
   * - Q4
     - The block script ran make once a stage, and with
       ``SYNTH_NETLIST_FILES`` the flow writes no canonical RTLIL, so every
       later stage ran the earlier ones again: alu4's floorplan ran 5 times,
       place 4, CTS 3 and route 2, and the stage times printed were inflated.
     - Medium
     - ``tools/block`` runs the flow in one make call, stops if a step starts
       twice, and prints each stage's time from the flow's logs and the wall
       time.
     - ``tests/test_block.py`` (each step of the arbiter's floorplan started
       once); ``reports/ci_times.md`` (stage times of both blocks before and
       after).
     - Fixed
   * - Q5
     - a21oi_1 spends 1.33 to 1.51 times the kit's energy a cycle at 10 fF.
       Y sits on two unshared end diffusions of 0.315 um2 where the kit's
       cell shares one pair of 0.1425 um2, and the stack devices are 1.0 um
       and 2.0 um against the kit's 0.75 um and 1.5 um.
     - Medium
     - The placer puts each output on diffusion shared between two fingers
       where an order allows it, then the fewest output ends, and steps a
       strip's width at a contacted boundary, so that B1's n device is drawn
       at its own width. The sizing study builds, extracts and measures every
       candidate width of the stacks, B1's n device and the buffers' first
       stages, and takes the least geometric mean over 3.3 V and 5.0 V of
       area, delay and energy a cycle at 10 fF times the drive. Its bench
       gives the first release's figures of this row within 1.2%. a21oi_1's
       Y diffusion fell from 1.26 um2 to 0.71 um2, and its energy a cycle is
       0.91 to 0.92 of the kit's cell. Its average delay at that load is 1.07
       to 1.17 times the first release's, and no candidate of the sweep has
       both. The smaller p stack lowers the least noise margin low of the
       library from 0.261 to 0.229 of VDD (a21oi_2 A2 at tt_025C_5v00),
       which still meets the binding row of 0.20, and the signoff bench's
       least at the eight corners from 0.253 to 0.201 (ff_n40C_5v50).
     - ``tests/test_place.py`` (output order, output area by hand, the step
       just either side of poly.4); ``tests/test_router.py`` (licons at a
       step); ``tests/test_sweep.py``; ``tests/test_energy.py``; the sizing
       report's tables against the first release and the kit's cell.
     - Energy fixed. Delay open, pending rows ``library:delay:edtrak__a21oi_1``,
       ``edtrak__nand2_1`` and ``edtrak__a21oi_2``
   * - Q6
     - The pending list held no cell of the second release.
     - Low
     - ``signoff/pending`` has a row for every cell of the second release
       and for each row of the level shifter's specification, whose locked
       limits file is copied into the project.
     - ``signoff/pending``, printed by ``make test``; ``signoff lock``.
     - Fixed
   * - Q7
     - A cell's resource count was not bounded as the README said. Each
       re-route started a fresh count in a new z3 context, and the router's
       list gave only the last route's count. inv_4 was listed at 44.0 M and
       spent 115.3 M over three routes, buf_2 at 9.5 M and spent 36.2 M over
       four.
     - Medium
     - One count bounds every route of a cell. ``logic.generate`` gives each
       placement and each notch re-route only what the cell has left, and
       the router's list gives the total count and the number of routes. The
       router also counts its levels as pseudo-Boolean constraints on z3's
       finite-domain solver and lowers each by bisection, so inv_4 takes one
       route of 4.5 M where it took three of 115.3 M.
     - ``tests/test_router.py`` (routes that together pass the cell's count
       are a listed miss while each alone fits; the count exactly enough and
       one short); the routes and total columns of ``reports/router.md``.
     - Fixed
   * - N1
     - CI cannot hold 60 minutes on two cores once the flip-flops land. One
       9 ns transient of the kit's dfrtp_1 takes 0.43 s of CPU, so three
       flip-flops at four corners take 31 to 63 minutes of two cores,
       against 8 to 26 minutes left.
     - High
     - A stage budget for the second release. Each planted fault rebuilds
       only the cell that it damages, the block script runs each stage once,
       and the router counts its levels in z3's SAT core. Constraint tables
       of 3 by 3 with brackets from the neighbouring point, and transients
       that stop once the output settles, come with the flip-flops.
     - ``reports/ci_times.md`` after each change.
     - Fixed for the first release's stages: three two-core CI runs took
       29 to 30 minutes. Open for the flip-flops, whose corner time is
       measured before they land.
   * - N2
     - The clocked block of the sequential stage has no buffer for clock-tree
       synthesis, because buffers are built after the sequential cells, and
       ``no_buffer.tcl`` stops on any block with registers.
     - High
     - The counter's clock runs through an inv_4 pair that the wrapper
       places, and the block runs without tree synthesis. The whole-library
       block adds flip-flops with tree synthesis.
     - Signoff ``routed`` on the sequential configuration.
     - Open, pending row ``library:cell:edtrak__dfrtp_1``
   * - N3
     - The placer cannot place a flip-flop. It needs one chain of shared
       diffusion and one finger width a strip, and the kit's dfrtp_1 has 16
       fingers a strip, 6 nets of odd degree and two or four widths, whose
       transmission gates never share a poly column.
     - High
     - Chains split at diffusion breaks (diff/tap.15a), width steps at
       contacted boundaries, split gates in their own columns, and a bounded
       search of chain orders.
     - A placement test of dfrtp_1, and signoff ``drc`` and ``lvs`` on it.
     - Width steps built (row Q5). Chains at breaks and split gates open,
       pending row ``library:cell:edtrak__dfrtp_1``
   * - N4
     - The level shifter's 1.8 V well has no tap. nwell.8 keeps it 2.0 um
       from every 5 V well, so no tap cell reaches it. Magic fails nwell.4
       and LU.3, and LVS sees the thin p device's body float.
     - Medium
     - An N+ tap to LVPWR in that well, as the kit's cell has, recorded
       with the HVI cut-out as the template's two exceptions.
     - Signoff ``drc`` and ``lvs`` on the level shifter.
     - Open, pending row ``library:cell:edtrak__lsbuf_lv2hv_1``
   * - N5
     - The planned setup cross-check compared two criteria that differ by
       more than its tolerance. On the kit's dfrtp_1 a 10% push-out gives
       about 138 ps of setup, the last captured data edge 100 to 120 ps.
     - Low
     - The second search uses the same criterion by another method (a
       linear sweep), and a test holds the push-out setup at or above the
       last captured edge.
     - The characteriser's pytest cases.
     - Open, pending row ``library:cell:edtrak__dfrtp_1``
   * - G1
     - The schematic sizing study still assumed that every finger of a strip
       is drawn at its widest, and four of its tests failed on the new drive
       table.
     - High
     - The study's stack cost and buffer first stage parts are removed,
       since the sweep on extracted cells sizes both. Its unit sweep and
       drive ratios remain, with its report in ``reports/sizing_schematic.md``.
     - ``tests/test_sizing.py``
     - Fixed
   * - G2
     - nand2_2's first order contacted ``stack_n_1`` at both ends of the n
       strip and routed it across the cell, where another order of the same
       sites and output area kept both stack nodes in diffusion. B's energy
       a cycle at 20 fF was 99.81 fJ against 94.50 fJ at 3.3 V.
     - Medium
     - The order counts contacts on nets that are no port after the output
       terms and before the sites, and drops orders that differ only in
       which stack copy goes where.
     - ``test_first_nand2_2_order_keeps_stack_nodes_in_diffusion``
     - Fixed
   * - G3
     - nand2_4 with a 1.0 um n stack routes under the new order with two
       poly contacts of B 15 nm apart on li1, which the notch fill joins
       with a 15 nm strip. Magic's full DRC gives li.1 at (3.265, 1.95) um.
       At the 0.75 um stack of the drive table the cell is clean.
     - Medium
     - The notch fill grows a fill that would leave the net narrower than
       li.1 or met1.1 to that width each way, or raises a notch miss where
       the grown fill comes near another net. Landed with row V2, with no
       change to any cell of the library.
     - ``test_nand2_4_li1_keeps_its_width``,
       ``test_fill_between_diagonal_corners_keeps_the_width``
     - Fixed
   * - G4
     - A finger under 0.44 um beside a step (a21oi_1 with B1 at 0.42 um) or
       at a strip's end (buf_2 with ``first`` 0.5) leaves a terminal with no
       licon clear of the rail keep-out, and the router misses the cell.
     - Low
     - The miss is loud and no candidate of the sweep comes near it. A
       floor of 0.44 um for signal fingers, or a wider pitch at such a
       step, is not built.
     - ``test_some_order_offers_a_licon_to_every_terminal`` (two listed
       misses)
     - Open, pending row ``library:review:narrow_fingers``
   * - G5
     - The tie cell's HI and LO each gate the other device, so the placer
       found no output and the router's list gave no output diffusion.
     - Low
     - The outputs come from the netlist's pin directions.
     - ``test_outputs_are_the_output_pins``
     - Fixed
   * - G6
     - The drive table accepted ``stack_wp`` on nand2 and ``single_wp`` on
       a21oi, which no device takes.
     - Low
     - A width key that reaches no device is refused.
     - ``test_width_key_that_sets_no_device_is_refused``
     - Fixed
   * - G7
     - The sweep's cache digest missed the modules that the energy bench
       runs through (characterise, crosscheck, spice), the model files and
       signoff's version, so a kept point survived a change of its bench.
     - Medium
     - The digest reads them all.
     - ``test_digest_follows_each_module_of_the_bench``
     - Fixed
   * - G8
     - Where two unit candidates tie at 3.3 V, the choice compared the two
       supplies' least points by identity and could drop the point that is
       least at both.
     - Low
     - The choice takes the sets of least points at each supply.
     - ``test_unit_takes_the_point_least_at_both_supplies_through_a_tie``
     - Fixed
   * - G9
     - A point with other arcs at one supply, or with an energy of 0 fJ or
       less, still got a score and could be chosen.
     - Low
     - A point must have the same arcs at both supplies and positive
       energies and delays, or the sweep stops.
     - ``test_point_with_other_arcs_at_one_supply_fails``,
       ``test_non_positive_energy_fails``
     - Fixed
   * - V1
     - Two level shifters side by side in MY beside MX, or R180 beside R0,
       meet with their upper-row wells in a 0.36 um square at the middle
       rail. The kit's deck gives nwell.1 in both pairs, and Magic also
       nwell.8 in R180 beside R0 and beside MY. The LEF offered these flips
       with ``SYMMETRY X Y``.
     - High
     - The level shifter's LEF gives ``SYMMETRY Y`` alone, so a placer puts
       it upright or mirrored in Y on a row whose lower rail is VGND. R0 and
       MY pairs were clean in both decks.
     - ``test_shifter_offers_no_vertical_flip``,
       ``tests/cases/review_shifter/contexts.py pairs``
     - Fixed
   * - V2
     - With ``pull_wn`` 2.0 the cell routed and was listed as closed, but
       two li1 pieces of one net met corner to corner at (6.96, 3.05) um and
       the notch fill joined them with a strip 15 nm wide, under li.1 in both
       decks. Row G3 in another cell.
     - High
     - The notch fill grows a fill that would leave a net under li.1 or
       met1.1 to that width, as row G3 says. The variant is then clean in
       the kit's deck, and Magic gives only the tap items of a lone cell.
     - ``test_fill_between_diagonal_corners_keeps_the_width``,
       ``tests/cases/review_shifter/variants.py pull_wn_2.0``
     - Fixed
   * - V3
     - ``pull_wn`` of 1.0, ``latch_stack`` of 1 or 3 and ``first`` of 2.0
       passed the drive table and failed in the placer with a message that
       named no key, raised out of the build's worker pool, so no cell was
       written.
     - Medium
     - The build refuses, before it draws any schematic, a pull-down that
       folds into other than ``latch_stack`` fingers and an inverter on Q
       of more than one finger, naming the key. The sizing study still
       simulates such circuits, which are only unplaceable. A cell that the placer refuses is a miss of
       the router's list, and the build still writes the other cells.
     - ``test_unequal_lower_row_counts_are_refused``,
       ``test_inverter_on_q_of_two_fingers_is_refused``
     - Fixed
   * - V4
     - The rule table accepted an LVPWR strap on track 0 or 11, over a rail,
       and a strap narrower than met1.1.
     - Medium
     - ``check_shifter`` holds the strap met1.2 from both rails of the
       lower row and at least as wide as an mcon with met1.4 on each side.
     - ``test_strap_on_a_rail_is_refused``,
       ``test_strap_just_past_met1_2_of_the_rail_is_refused``,
       ``test_strap_narrower_than_an_mcon_pad_is_refused``
     - Fixed
   * - V5
     - ``check_shifter`` held the thin devices to their well in y only, so a
       gate moved 5 nm right left the thin p device 0.175 um inside its well,
       and a tap 5 nm wider stood 0.265 um from the p device.
     - Low
     - The check also holds the p device's span across, from the gate and
       the contacts on either side, to difftap.8, and the tap to difftap.3.
     - ``test_thin_p_device_past_its_well_side_is_refused``,
       ``test_tap_near_the_thin_p_device_is_refused``
     - Fixed
