Design review
=============

The plan was reviewed before any cell was designed. The reviewers had no part
in the plan and were given only the requirements and the plan. They worked
concrete failing cases through it, most of them with a small Magic, KLayout,
xschem, ngspice or OpenROAD run, and the plan was changed as each fix below
says. Rows R1 to R13 come from the plan's design review. Rows S1 to S4 are
cases 1 to 4 of the second review of the plan, which were found by reading the
plan and the specification without simulation and were not graded.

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
     - Signoff ``abutment`` and ``drc`` on ``signoff/central.toml``. The
       random-context study (30 contexts, KLayout merge) is pending.
     - Fixed
   * - R2
     - A one-site gap leaves nwells 0.12 um apart (nwell.2a needs 1.27 um)
       and HVI and HVNTM 0.48 um apart (0.70 um needed). Gaps up to 4 sites
       still break nwell.8, so ``routed`` fails.
     - High
     - fill_1, fill_2, fill_4 and fill_8 are built with the central cells and
       are the platform's FILL_CELLS.
     - Signoff ``drc`` and ``abutment``. The ``routed`` check waits for the
       block and is pending.
     - Fixed
   * - R3
     - With no buffer in the Liberty file, OpenROAD's ``buffer_ports`` and
       ``repair_design`` stop with RSZ-0022.
     - High
     - The central block runs with DONT_BUFFER_PORTS, SKIP_INCREMENTAL_REPAIR,
       SKIP_CTS_REPAIR_TIMING and a no-op ``repair_design`` as a stated
       workaround. The whole library's block runs the flow unchanged.
     - The central block's flow log and signoff ``routed``, pending because
       the block is not built yet.
     - Open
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
     - Keep-out cases in ``tests/test_router.py`` and signoff ``abutment``.
       The random-context study is pending.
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
     - Rule in ``edtrak/drives.py``. Signoff ``lvs`` on nand2 and a21oi is
       pending, because they are not built yet.
     - Rule in place
   * - R8
     - a21oi_1's B1 needs one n and two p fingers on a shared poly column.
       Two n fingers of 0.375 um have no model bin, so the extracted netlist
       does not simulate.
     - High
     - Each input gets max(ceil(Wn / 1.0 um), ceil(Wp / 2.0 um)) fingers with
       a floor of 0.42 um a finger, and a raised width is written into the
       schematic.
     - Finger split in ``edtrak/drives.py``. a21oi is not built yet and is
       pending.
     - Rule in place
   * - R9
     - A one-site tap cell cannot keep its p tap 0.37 um from a neighbour's n
       diffusion (diff/tap.15b) and leave an HVNTM opening of 0.70 um round it.
     - High
     - tap_1 is two sites wide, with its p tap 0.13 um or more above the VGND
       edge and 0.195 um in from each side.
     - Signoff ``drc`` and ``abutment``. The random-context study is pending.
     - Fixed
   * - R10
     - li1 on the x = 0.06 um line crosses the cell side, and a met1 pad on
       the x = 0.18 um line ends 0.07 um from its mirrored neighbour's pad
       (met1.2 needs 0.14 um), yet counts as a hit point.
     - Medium
     - No li1 on the outermost grid line and no mcon or met1 pad within
       0.215 um of a side, in the router and in the recount.
     - Keep-out cases in ``tests/test_router.py``. The hit-point recount and
       its tests/cases layout are pending.
     - Fixed in the router
   * - R11
     - A 0.23 um x 0.29 um pad has 0.067 um2 against the 0.083 um2 of met1.6,
       so a pin could be credited with a hit point that cannot be used.
     - Low
     - The pad is 0.23 um x 0.36 um, long side along the track.
     - In the rule table. The recount is pending.
     - Rule in place
   * - R12
     - Deleting an illegal pattern only removes constraints (licon.2 gains
       nothing at the central widths), so z3 may return the clean layout and
       ``faults`` fails.
     - Medium
     - A probe picks a pattern whose deletion strictly improves the router's
       cost vector for a central cell. If none qualifies, the fault is a
       listed miss.
     - Signoff ``faults`` on ``signoff/central.toml``. The probe is pending.
     - Pending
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
       report.
     - Times reported
   * - S1
     - Function is compared with the Verilog only at a typical and a slow
       corner, and the four matrix corners have no function row. tie_1 has
       no input or arc, so a HI at a middle level at ff, -40 C, 5.5 V or
       ss, -40 C, 3.0 V would pass every row.
     - Not graded
     - A project bench applies every input state to each extracted cell at
       all eight corners, the tie cell from power-up, and checks the output
       levels against the truth table.
     - The bench is not built yet and is pending.
     - Open
   * - S2
     - Transients stop at 80% of the output swing but also give the internal
       energy. For a rising output at 5.0 V into 100 fF the load has had
       about 2.0 pJ at the stop, so subtracting 2.5 pJ leaves the energy
       0.5 pJ low. With a slow input the later short-circuit current is lost.
     - Not graded
     - Energy is integrated until the input ramp has ended and the supply
       current has settled. Early stops are kept for delay-only runs. The
       rule goes into the characteriser's description.
     - The characteriser is not built yet and is pending.
     - Open
   * - S3
     - For B1 rising, A1=1, A2=0 is the slowest side state at a fast input,
       but A1=A2=0 raises the switching threshold and is slowest at a slow
       input and light load. Chosen at one fast point, the table misses about
       45 ps on a 3 ns, 3.3 V ramp, against a tolerance of 5% or 2 ps.
     - Not graded
     - None yet, because a21oi and the characteriser are not built. The
       second review suggests tabulating the worst of all three B1 side
       states at every grid point.
     - Not built yet and pending.
     - Open
   * - S4
     - A pin 0.29 um wide under one met1 track holds two mcon sites 0.12 um
       apart with overlapping pads. Counted as two hit points, the pin passes
       ``hitpoints.min_per_pin`` although one foreign wire on that track
       blocks it.
     - Not graded
     - The hit-point definition will count two hit points as distinct only if
       they lie on different met1 tracks or their pads are at least met1.2
       apart, in the router and in the recount.
     - Pin access and the recount are not built yet and are pending.
     - Open
