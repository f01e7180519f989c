# Edtrak platform

This folder is an OpenROAD-flow-scripts platform for the Edtrak cells. It places rows of the `edtrak_hv` site (0.48 um x 4.44 um), routes on the template's met1 and met2 tracks, puts a tap cell in every row at the pitch of the rule table and fills every empty site. The final GDS is merged by KLayout from the GDS that Magic writes for each cell.

The platform reads the kit and the flow where they are installed and the cells' views from `build/` of the Edtrak tree. Nothing of the kit is copied into this folder.

| file | contents |
|---|---|
| `config.mk` | kit technology LEF, cell LEF, Liberty and GDS, site, tap and fill cells, KLayout files |
| `make_tracks.tcl` | met1 horizontal at 0.37 um pitch (offset 0.185 um), met2 vertical at 0.48 um pitch (offset 0.24 um), li1 and met3 to met5 as the kit's |
| `tapcell.tcl`, `tap_reach.tcl` | tap placement and the reach check of every row |
| `pdn.tcl` | 0.48 um met1 rails on the row edges, met4 and met5 straps, supply pins on met5 |
| `setRC.tcl` | layer RC of the sky130A metal stack, taken from the flow's sky130hd platform |
| `no_buffer.tcl` | the resize and clock tree steps for a library without a buffer |

## Using the platform

You need the cell views first. From the Edtrak tree, build and characterise the library, and write the merged cell LEF that the flow reads (the flow takes one cell LEF):

```
make library characterise
python3 -m edtrak.platform build/views/lef/edtrak_hv.lef build/views/lef/edtrak__*.lef --out build/platform/edtrak.lef
```

The platform reads that LEF and the tt_025C_3v30 Liberty file of the whole library from `build/` unless you set `EDTRAK_LEF` and `EDTRAK_LIB`.

Your design's `config.mk` then names the platform and its folder:

```
export DESIGN_NAME = my_block
export PLATFORM = edtrak
export PLATFORM_DIR = /path/to/edtrak/platform/edtrak
export VERILOG_FILES = ...
export SDC_FILE = ...
export DIE_AREA = 0 0 36.48 35.52
export CORE_AREA = 4.80 4.44 31.68 31.08
```

The platform sets the variables of the flow's synthesis below with `?=`, so your `config.mk` can set any of them first.

| variable | platform's value | use |
|---|---|---|
| `MIN_BUF_CELL_AND_PORTS` | `edtrak__buf_2 A X` | buffer that synthesis puts on a wire from an input straight to an output |
| `ABC_DRIVER_CELL` | `edtrak__buf_2` | driver that ABC assumes on every input |
| `ABC_LOAD_IN_FF` | 9 | load in fF that ABC assumes on every output, about two inputs of inv_1 (4.5 fF each) |
| `DONT_USE_CELLS` | none | cells of the Liberty file that neither synthesis nor OpenROAD may place |

A design may use any number of the cells. Every cell that the flow can place must be in the merged LEF, so if you merge only some cells, put the Liberty file's other cells in `DONT_USE_CELLS`.

Run the flow from a work folder of your own, in one make call:

```
make -f $FLOW_HOME/Makefile DESIGN_CONFIG=/path/to/my_block/config.mk NUM_CORES=3
```

`blocks/arb2/config.mk` is a design of this kind, a two-request arbiter that synthesises onto two nand2_1 and one a21oi_1. Its `DONT_USE_CELLS` holds every cell of the Liberty file outside its cells file but inv_1, which ABC needs, because without it ABC picks nand2_2 and a21oi_2 for the delay target. If you hand the flow a netlist of your own with `SYNTH_NETLIST_FILES`, the flow copies it and writes no canonical RTLIL (`1_1_yosys_canonicalize.rtlil`), so a later `make place` or `make route` starts again from synthesis and runs every earlier stage again. Run every stage in one call to avoid that.

The lower left corner of the core must lie on a multiple of 0.48 um in x and of 0.37 um in y, and the core must be a whole number of sites wide and rows high. Tracks start at the die origin, so only then do the met1 tracks cross every row at 0.185 um from its edge and the met2 tracks sit on the cells' rail contacts.

`tools/block NAME` in the Edtrak tree does all of this for a design in `blocks/NAME`, with the design's own synthesis and the cells that `blocks/NAME/cells` lists. `blocks/arb2` is the smallest example. `blocks/alu4` (the whole library, `make block`) and `blocks/cmp3` (the central cells, `make block-central`) are the sign-off blocks of the library, which must contain every row cell.

## Synthesis

The whole library has nand2, a21oi, inverters and buffers, and ABC maps onto it from the Liberty file, as `blocks/alu4/synth.tcl` does. The central cells have no NAND2 or NOR2, and ABC's Liberty mappers cannot use such a library (`map` stops with "Could not match both phases of AIG node", and `&nf` crashes). ABC's mapping also stops ("ABC failed with status B") on the whole library once `DONT_USE_CELLS` leaves it without a buffer or without an inverter, so keep one of each even where your design uses neither. The flow's own synthesis cannot map a design onto the central cells. Synthesise with a Yosys script such as `blocks/cmp3/synth.tcl`, which maps onto ABC's own NOR2, AOI21 and inverter, names the cells with a techmap and proves the netlist equal to the RTL, and hand the netlist to the flow with `SYNTH_NETLIST_FILES`.

## Blocks of the central cells

The central cells have no buffer, so the platform's `MIN_BUF_CELL_AND_PORTS` and `ABC_DRIVER_CELL` name a cell that they lack, and OpenROAD stops with RSZ-0022 ("no buffers found") wherever it would insert or size a buffer. Clock tree synthesis stops with RSZ-0110. A block of the central cells must set:

| variable | value | step that needs it |
|---|---|---|
| `SYNTH_NETLIST_FILES` | the netlist of your own synthesis | synthesis, which ABC cannot map onto the central cells |
| `SYNTH_INSBUF` | 0 | the pass-through buffer of synthesis |
| `ABC_DRIVER_CELL` | `edtrak__inv_1` | ABC's input driver |
| `DONT_BUFFER_PORTS` | 1 | port buffering in global placement |
| `REMOVE_ABC_BUFFERS` | 1 | timing repair in the floorplan |
| `GPL_TIMING_DRIVEN` | 0 | timing-driven global placement, which calls the resizer |
| `PRE_RESIZE_TCL` | `$(PLATFORM_DIR)/no_buffer.tcl` | `repair_design` in the resize step |
| `PRE_CTS_TCL` | `$(PLATFORM_DIR)/no_buffer.tcl` | clock tree synthesis |
| `SKIP_CTS_REPAIR_TIMING` | 1 | timing repair after clock tree synthesis |
| `SKIP_INCREMENTAL_REPAIR` | 1 | timing repair after global routing |

`SYNTH_INSBUF` and `ABC_DRIVER_CELL` are read only by the flow's own synthesis, which `SYNTH_NETLIST_FILES` skips. They are set so that no setting of the block names a cell outside the central cells. `no_buffer.tcl` turns `repair_design` into a message and skips clock tree synthesis only where the block has no register, so a sequential block still stops. Timing is reported but never repaired, so you should read the slack in the flow's reports yourself. A library with buf_2 and buf_4 runs the flow with none of these settings.

## Taps

Each row gets a tap cell (`edtrak__tap_1`) every `TAP_PITCH`, from the row's start on even rows and from half a pitch on odd rows. A tap is added at either end of a row whose end would otherwise lie more than `TAP_REACH` past a tap's outline. The script then measures, in every row, the farthest point from the licon of a tap and stops the floorplan if any row has a point more than `TAP_LATCHUP` from one. It prints that distance for each row.

The four variables come from the rule table of the Edtrak tree (`edtrak/rules.toml`), and `config.mk` holds no number for them. When the flow reads `config.mk`, it runs `python3 -m edtrak.rules taps` with the project's Python (`PYTHON`, or `python3` when unset) on the platform's own tree. A table that is missing, garbled or refused by its checks stops the flow before anything is placed. You change the pitch or the rules in the rule table only.

| variable | value | from the rule table |
|---|---|---|
| `TAP_PITCH` | 28 um | `tap.pitch` |
| `TAP_LATCHUP` | 15 um | the lesser of LU.2 and LU.3 |
| `TAP_OFFSET` | 0.72 um | the tap's licon, in the middle of its diffusion (`tap.inset` to the width less `tap.inset`), so half the tap's width |
| `TAP_REACH` | 14.28 um | `TAP_LATCHUP` less `TAP_OFFSET` |

Magic measures LU.2 and LU.3 from the tap's licon and not from its outline. It grows the licon by 14.915 um, which is 15 um from the licon's centre, so diffusion may lie up to 14.28 um past the tap's outline. The rule table refuses a pitch of more than twice the latch-up distance, because the point midway between two taps lies half a pitch from both licons.

The script measures to the end of the row, while Magic measures to diffusion, which lies at least 0.155 um inside every cell. On the site grid a row end may therefore lie 29 sites (13.92 um) past a tap's outline. A row end 30 sites (14.40 um) past is refused, although its diffusion is still within Magic's reach, and one 31 sites (14.88 um) past fails both the script and Magic's full DRC. These rows are tests in `tests/test_tap_reach.py`, and `reports/tap_reach.md` gives their results and a random-context study with every row end at the limit.

The taps are not placed by OpenROAD's `tapcell` command, because `tapcell -distance 14` placed no taps in rows of 11.5 to 13 um. The reach is measured within each row, so the rows above and below are not counted on.

## Fill and GDS

`FILL_CELLS` is edtrak__fill_1, fill_2, fill_4 and fill_8. A block with an empty site breaks nwell.2a, hvi.2a and hvntm.2, so every site must be filled. The merge uses the kit's `sky130A.lyt` and `sky130A.map`, and the cells' GDS from `build/gds`, which carries the implant bands, HVI and nwell that abutted cells share.

The flow's `make drc` and `make lvs` are not set up. Its `make lvs` fails as installed. The block is checked by signoff's `routed` check, with the routed `.odb` and merged GDS as its `[routed]` inputs.
