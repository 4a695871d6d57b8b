# yokecells

An add-on standard-cell library for SKY130 (sky130_fd_sc_hd rows:
[2.72 um](spec/yokecells.yaml "row.height_um") high, unithd sites, met1 rails, li1 pins) for
asynchronous designs. **Today it holds** a symmetric Muller C-element, a buffered GDI C-element
with an input inverted by diffusion rewiring, a GDI F2 SR latch and a tie cell (the table below).
**Release 1 (issue 1) is not complete**: its spare cell (one of the five central cells), drives 2
and 4 of the C-elements, the dynamic GDI C-element, the 3-input C-elements, the GDI MUX, F1 and
F2 cells, the F1 SR latch, the decap and antenna-diode cells, and the proof block's dual-rail XOR
and planted faults are not built yet; [What the library holds today](#what-the-library-holds-today)
lists them, and GAPS.md gives each one's reason. Every cell is generated from its stick source by
our own C++17 generator, signed off after extraction (Magic and KLayout DRC, netgen LVS) and
characterized with ngspice into Liberty. OpenROAD routes the proof block (a Muller pipeline of
library cells) and a block of one instance of every library cell (written from the cell
definitions), each to Magic and KLayout DRC and netgen LVS; every signal pin of every cell has
three access points apart for the router (`make pin-access`).

## What the library holds today

The cells of `cells/` (each with its LEF macro, Liberty cell at every corner, Verilog model and
datasheet in `reports/`):

| cell | what |
|---|---|
| `yokecells__c2_1` | symmetric Muller C-element, 2 inputs, drive 1 |
| `yokecells__gc2b_1` | buffered GDI C-element, Q = C(!A_N, B), A_N inverted by diffusion rewiring, drive 1 |
| `yokecells__gsrf2_1` | GDI F2 SR latch, active-high S and R, outputs Q and Q_N, a pMOS keeper on each latch node, drive 1 |
| `yokecells__tie_1` | tie-high / tie-low cell (pins as the kit's conb_1): a chain of four devices with no loop, so one DC state; its outputs reach their rails from 0 under the rated DC load (`procedures.tie_dc.load_ua`) after every supply ramp the `powerup` procedure tries, at every corner |

Not yet built: items of release 1 (`spec/release.yaml`, from issue 1), each a row of GAPS.md
with its reason; no release is cut while one is missing:

- `yokecells__spare_1`: the spare cell, one C-element and one SR latch with tied-off inputs (a
  central cell: nothing else of release 1 is started before it)
- `yokecells__c2_2`, `yokecells__c2_4`: the symmetric C-element at drives 2 and 4
- `yokecells__gc2b_2`, `yokecells__gc2b_4`: the buffered GDI C-element at drives 2 and 4
- `yokecells__gc2d_1`, `yokecells__gc2d_2`, `yokecells__gc2d_4`: the dynamic GDI C-element
  (retention at ss)
- `yokecells__c3_1`, `yokecells__c3_2`, `yokecells__c3_4`: the 3-input C-element
- `yokecells__gmux2_1`, `yokecells__gf1_1`, `yokecells__gf2_1`: the GDI MUX, F1 and F2 cells
- `yokecells__gsrf1_1`: the GDI F1 SR latch
- `decap`: decap cells
- `antenna_diode`: an antenna-diode cell
- `proof_block_xor`: the dual-rail XOR in the proof block
- `proof_block_faults`: the proof block's planted faults

`tests/test_release.py` keeps these lists, `spec/release.yaml`, `cells/` and GAPS.md in step: a
cell added or removed, an item built or a row dropped fails it until all four agree.

## Set-up on a fresh machine

The EDA tools (Magic, netgen, KLayout, ngspice, OpenSTA, OpenROAD with OpenROAD-flow-scripts,
Yosys, Icarus Verilog) and the sky130A kit in `$PDK_ROOT` come with the machine; `.ci/run` shows
the packages the project itself installs (a C++17 compiler, CMake, Boost, pytest).

```
make          # build the generator, generate every cell, write all views, sign off, characterize, report
make test     # run every test; ends with the line `N passed, N failed`
```

`make -jN` spreads cells and steps over N cores (every Magic, KLayout, netgen and ngspice run is
single-threaded; `make test` builds the library and the proof block on all of `nproc` cores,
then runs as many pytest workers, whose own make runs take turns).
With `nproc` = 2, the smallest machine CI runs on, `make test` took
[2090 s](reports/ci-cost.md "Wall time[part=total]/wall s in s") in the run reports/ci-cost.md names
(its commit; a clean clone, an empty HOME), under CI's hour; that report also gives the cost of
one more cell and the projection for a larger library.
Every step is incremental per cell: a changed cell is regenerated, signed off and characterized
alone.

Both stop at once, before any work, when `$PDK_ROOT/sky130A` lacks a file the build or the tests
read: one line `nokit: <path> is missing ...; read by <what>` for each, and exit status 2. The
list is `spec/kit.yaml`: Magic's `sky130A.magicrc`, `.tech` and `.tcl`; netgen's
`sky130A_setup.tcl`; KLayout's `sky130A_mr.drc`; `libs.tech/combined/sky130.lib.spice` and every
file it includes, in any section (`libs.tech/combined/...`, `libs.ref/sky130_fd_pr/spice/...`);
the OpenRCX rules of each corner; sky130_fd_sc_hd's GDS, LEF and SPICE, its Liberty at each
corner, and the `.mag` of each kit cell read by name (those of `spec/kit.yaml`, each reference
definition's `kit_cell`, the procedures' drivers). The same check stops them with `noflow: ...`
when `$FLOW_HOME` lacks what our own steps read of OpenROAD-flow-scripts (its `Makefile`, the
sky130hd technology LEF, merged LEF and `make_tracks.tcl`). Every make run checks this while it
reads the makefiles (`scripts/kit/kitlist.py`), whatever its goal, except `make clean`;
`python3 scripts/kit/kitlist.py list` prints every path with what reads it.

## Steps (each a make target)

| target | what it makes |
|---|---|
| `generator` | `build/gen/yokegen` and its unit tests |
| `cells` | `build/cells/<cell>/<cell>.mag` from `cells/<cell>/<cell>.stick`: the generator places, routes and checks each cell, searching its own placement choices for the narrowest cell with signal pins on li1 alone (docs/generator.md) |
| `views` | GDS, LEF, LVS and parasitic extractions per cell; `build/lib/yokecells.lef` |
| `signoff` | DRC (Magic, KLayout) in context, LVS against the hand schematic (and the .subckt port order against it and the definition), LEF form, no kit copy, and pin access: OpenROAD's own `pin_access` on the cell's LEF in an N and an FS row finds 3 access points apart on every signal pin |
| `models` | `build/models/sky130_rows.lib.spice`: the kit's row devices (`spec/yokecells.yaml` `models.devices`) from `libs.tech/combined/sky130.lib.spice`, one section per model corner; every ngspice run loads it (`tests/test_models.py` checks it gives the kit library's figures) |
| `char` | Liberty for tt_025C_1v80 and ss_100C_1v60 in `build/lib/` (`lib-update` copies to `lib/`): one ngspice run per table point; delay and transition at the output's last threshold crossings, and every point's first and last crossings in `crossings.json` (a glitching edge is a GAPS.md row) |
| `model` | each cell's Verilog model generated from its definition, `build/lib/yokecells.v` (`model-update` copies to `lib/`) |
| `sim` | each extracted cell against its definition and its Verilog model in ngspice and Icarus, at both corners |
| `procedures` | the procedures of each cell's kind (a tie cell's DC and power-up tests; a latch's and a GDI C-element's function corners and keeper limit) |
| `refchar` | reference definitions (`refcells/`) named by a cell's `compare`, extracted from the kit's layout and characterized at tt: `build/ref/lib/` |
| `calib` | the kit cells of `spec/calibration.yaml` characterized at the kit's own indices and compared with the kit's Liberty, beside the independent bench (`scripts/calib/independent.py`: the kit's schematic netlists in ngspice at the kit Liberty's points, `build/calib/independent.json`): `build/reports/calibration.md` (`calib-update` copies to `reports/`) |
| `report` | per-cell reports in `build/reports/` (`report-update` copies to `reports/`) |
| `block` | the routed proof blocks in `build/block/<block>/`, each signed off (DRC, LVS, the routed database read back, STA): the Muller pipeline (`muller_pipe`), `every_cell` (one instance of every library cell, written from the definitions, so a new cell is routed and timed in a block with no change elsewhere) and `yk_every_cell` (the hand-mapped every-cell block of `tests/fixtures/c-block-every-cell`); `block-<block>` makes one |
| `ci-cost` | after `make test`: `build/test/ci-cost.md`, wall time per stage and cost of one more cell (`ci-cost-update` copies to `reports/`) |

Per-cell targets exist for each step (`char-<cell>`, `sim-<cell>`, `drc-magic-<cell>`,
`pin-access-<cell>`, ...).

## Cells are data

A cell is one folder, `cells/<cell>/`: its definition `cell.yaml` (ports and roles, kind,
function or state table, forbidden inputs, drive, targets, procedure parameters, planted
faults), its stick source and its hand schematic. Every step derives what it needs from the
definition (`scripts/cell/celldef.py`; see `docs/cells.md`): the characterizer's arcs and
leakage states, the Verilog model, the sim vectors, the re-simulation, the report rows and the
tests' parametrization. Adding a cell of a known kind is adding a folder; `make` and `make test`
pick it up. The cell then also goes into the table of
[What the library holds today](#what-the-library-holds-today), into `spec/release.yaml` if it is
no item of a release yet, its GAPS.md row (if it was a planned item) goes, and its committed
views follow (`make lib-lef-update
lib-update model-update report-update`); `tests/test_release.py` fails until they do.

## Layout of the repository

- `cells/<cell>/`: the cell's definition, stick source and hand schematic.
- `gen/`: the layout generator (see `docs/generator.md`); `char/`: the characterizer.
- `spec/yokecells.yaml`: library-wide values: corners, RC, derates, limits, block SDC values,
  function-only corners (per-cell targets live in each `cell.yaml`).
- `spec/kit.yaml`: every file of the kit (and of OpenROAD-flow-scripts) the build and the tests
  read, each with what reads it; every make run checks it first.
- `lib/`: the committed LEF and Liberty; `reports/`: per-cell reports.
- `flow/block/`: the proof blocks' flow set-up and checks (`scripts/block/every_cell.py` writes the
  every-cell block); `scripts/`: sign-off, simulation and report scripts.
- `refcells/`: reference definitions of kit cells measured to compare against (never shipped);
  `spec/calibration.yaml`: the calibration cells, their bands and what the independent bench
  computes (never a figure).
- `spec/release.yaml`: what each release holds (issue 1): every cell by function and drive,
  the proof block, its planted faults, and the views every cell has, each with the folder or
  file that makes it built.
- `tests/`: the gates (see `docs/signoff.md`), with our own inputs in `tests/cases/` and inputs
  from elsewhere in `tests/fixtures/`.
- `GAPS.md`: the one list of what is not met: the items of release 1 not yet built and the
  figures not yet met, each with its reason.
- `scripts/docs/`: `release.py` (the release against `cells/`, GAPS.md and this README) and
  `docfigures.py` (every figure in this README and `docs/` against the file it comes from).
- `reports/`: per-cell datasheets, `calibration.md` (our characterizer on kit cells against the
  kit's Liberty, and the independent bench's figures) and `ci-cost.md` (wall time per stage, cost of one more cell).

## Figures in these docs

A measured figure in this README or in `docs/` is written as a link to the committed file it
comes from, with the entry in the link's title, e.g.
`[0.00365 nW](../lib/yokecells__tt_025C_1v80.lib "cell(yokecells__c2_1)/cell_leakage_power")`;
`tests/test_docs.py` reads every such entry with the project's readers and fails when the
figure is not the source value rounded to the figure's digits. A number with a unit of time,
power, energy, current, capacitance, voltage, resistance or frequency, a percentage or a ratio
(`1.4x`) anywhere else in the prose, or in a table column whose header ends in such a unit, fails
it too: a setting, limit or tool option is written as code (`2 ps`), a kit rule value with its
rule name, and a figure no committed file holds (a run time, a one-off experiment) is not
stated. Lengths in um (rule values and what follows from them) and counts are outside the rule. After a new characterization `python3 scripts/docs/docfigures.py update` rewrites the
figures from their sources (`scripts/docs/docfigures.py` describes the entry forms).
