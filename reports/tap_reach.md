# Tap reach

The platform places a tap every 28 um in each row and refuses any row with a point more than the latch-up distance from the licon of a tap. Magic's LU.2 and LU.3 in the kit's tech file grow each tap licon by 14.915 um (in steps of 0.84 um outside nwell for a p tap, and 1.27 um inside nwell for an n tap) and flag any diffusion left outside. That is 15 um from the centre of the 0.17 um licon. The tap's licon sits in the middle of its diffusion, 0.72 um inside its outline, so diffusion may lie up to 14.28 um past the tap's outline. The offset of 0.635 um in row Q2 of the Design review of the architecture (section Review of the first release) is the licon's near edge, from which Magic's distance is 14.915 um.

Every number of the policy comes from the rule table, which the platform's `config.mk` reads with `python3 -m edtrak.rules taps`.

| figure | value | from |
|---|---|---|
| latch-up distance | 15.0 um | the lesser of LU.2 and LU.3 in the rule table, which the kit's Magic tech file gives as "must be < 15.0um" |
| licon offset | 0.72 um | half the tap's width (`tap.sites` of 0.48 um sites), the middle of its diffusion from `tap.inset` (0.555 um) to the width less `tap.inset` |
| reach from a tap's outline | 14.28 um | latch-up distance less the offset |
| row end past a tap's outline | 29 sites (13.92 um) | the most whole sites within the reach |
| tap pitch | 28.0 um | `tap.pitch`, which the table refuses above twice the latch-up distance (30 um) |

## Limit tests

These rows are assembled in Magic from the committed layouts (`views/mag`), with one tap and an inverter at the far end, and checked by Magic's full DRC (`drc(full)`). The policy is the platform's Tcl check on the same row. They are tests in `tests/test_tap_reach.py`, run with `python3 -m pytest -n 2 --dist loadscope` on the tree committed as 65569c4, where all 474 tests passed. The inverter's diffusion lies 0.155 um inside its outline.

| row | farthest diffusion from the tap's licon | policy | Magic LU.2 | Magic LU.3 |
|---|---|---|---|---|
| row end 29 sites (13.92 um) past the tap | 14.485 um | accepted, row end at 14.64 um | 0 | 0 |
| row end 30 sites (14.40 um) past the tap | 14.965 um | refused, row end at 15.12 um | 0 | 0 |
| row end 31 sites (14.88 um) past the tap | 15.445 um | refused, row end at 15.60 um | 1 | 1 |
| row start 31 sites before the tap | 15.445 um | refused | 1 | 1 |
| row moved 35 nm away from the tap | 15.000 um | accepted, judged at the diffusion | 0 | 0 |
| row moved 40 nm away from the tap | 15.005 um | refused, judged at the diffusion | 1 | 1 |

The policy measures to the row's end, not to the diffusion, so it refuses the row end at 30 sites that Magic passes. The two moved rows pin Magic's distance to the licon's centre within one 5 nm grid step. Their gap also breaks the li1 and met1 rails, which Magic flags as li.3 and met1.2 (12 each), and those counts are not used.

## Random contexts at the limit

The random-context study was run for the central cells with `--taps limit`, in which each of the three rows of a context holds one tap with random cells filling the room to both row ends, and the central cell stands at one end of the middle row (or is its tap). The command was

```
python3 -m edtrak.context edtrak__inv_1 edtrak__inv_4 edtrak__a21oi_1 edtrak__tie_1 edtrak__tap_1 --taps limit --jobs 1 --work build/context_limit --report build/reports/context_limit.md
```

at commit 65569c4, on the GDS and LEF of `make library` at that commit, whose views equal the committed ones. The same command was run with `--reach 14.40` and `--reach 14.88`, which replace the rule table's reach, to show what the study finds past the limit.

| reach | row end past the tap | contexts | kit deck errors | Magic LU.2 | Magic LU.3 | other Magic errors |
|---|---|---|---|---|---|---|
| 14.28 um, the rule table's | 29 sites | 150 | 0 | 0 | 0 | 0 |
| 14.40 um | 30 sites | 150 | 0 | 0 | 0 | 0 |
| 14.88 um | 31 sites | 150 | 0 | 523 | 523 | 0 |

At 31 sites the errors were inv_1 228, inv_4 206, a21oi_1 216, tie_1 212 and tap_1 184, and the centre of every marker lies within 0.6 um of a row end.

The same command at the rule table's reach was run again on the views of commit 8275e6c, whose cells the router on z3's SAT core routed again. Its 150 contexts gave 0 errors in the kit's deck and 0 in Magic, and the limit tests of `tests/test_tap_reach.py` passed on those views in the clean-clone CI run of commit 7aa30ef. It was run once more on the views of commit d638203, whose stacks and buffer first stages come from the sizing study on extracted cells, and its 150 contexts again gave 0 errors in the kit's deck and 0 in Magic. The runs at 14.40 um and 14.88 um were not repeated.

## Block

`make block` on the tree committed as 65569c4 placed 28 taps in the 11 rows of the arithmetic unit. The farthest point from a tap's licon is 13.92 um in even rows and 14.64 um in odd rows, which start half a pitch in. The old script, with a reach of 15 um from a tap's outline, gives the same positions for these rows.
