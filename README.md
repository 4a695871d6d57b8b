# yokecells

An add-on standard-cell library for SKY130 (sky130_fd_sc_hd rows: 2.72 um high, unithd sites,
met1 rails, li1 pins) with the cells asynchronous designers need: Muller C-elements, SR latches,
GDI cells, spare, tie, decap and antenna cells. Every cell is generated from its stick source by
our own C++17 generator, signed off after extraction (Magic and KLayout DRC, netgen LVS),
characterized with ngspice into Liberty, and proven in an OpenROAD-routed block.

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
Every step is incremental per cell: a changed cell is regenerated, signed off and characterized
alone.

Both stop with a message containing `nokit` when `$PDK_ROOT/sky130A` is missing or incomplete.

## Steps (each a make target)

| target | what it makes |
|---|---|
| `generator` | `build/gen/yokegen` and its unit tests |
| `cells` | `build/cells/<cell>/<cell>.mag` from `cells/<cell>/<cell>.stick`: the generator places, routes and checks each cell, searching its own placement choices for the narrowest cell with signal pins on li1 alone (docs/generator.md) |
| `views` | GDS, LEF, LVS and parasitic extractions per cell; `build/lib/yokecells.lef` |
| `signoff` | DRC (Magic, KLayout) in context, LVS against the hand schematic, LEF form, no kit copy, and pin access: OpenROAD's own `pin_access` on the cell's LEF in an N and an FS row finds 3 access points apart on every signal pin |
| `char` | Liberty for tt_025C_1v80 and ss_100C_1v60 in `build/lib/` (`lib-update` copies to `lib/`) |
| `model` | each cell's Verilog model generated from its definition, `build/lib/yokecells.v` (`model-update` copies to `lib/`) |
| `sim` | each extracted cell against its definition and its Verilog model in ngspice and Icarus, at both corners |
| `procedures` | the procedures of each cell's kind (a tie cell's DC and power-up tests, a latch's function corners) |
| `refchar` | reference definitions (`refcells/`) named by a cell's `compare`, extracted from the kit's layout and characterized at tt: `build/ref/lib/` |
| `calib` | the kit cells of `spec/calibration.yaml` characterized at the kit's own indices and compared with the kit's Liberty: `build/reports/calibration.md` (`calib-update` copies to `reports/`) |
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
pick it up.

## Layout of the repository

- `cells/<cell>/`: the cell's definition, stick source and hand schematic.
- `gen/`: the layout generator (see `docs/generator.md`); `char/`: the characterizer.
- `spec/yokecells.yaml`: library-wide values: corners, RC, derates, limits, block SDC values,
  function-only corners (per-cell targets live in each `cell.yaml`).
- `lib/`: the committed LEF and Liberty; `reports/`: per-cell reports.
- `flow/block/`: the proof blocks' flow set-up and checks (`scripts/block/every_cell.py` writes the
  every-cell block); `scripts/`: sign-off, simulation and report scripts.
- `refcells/`: reference definitions of kit cells measured to compare against (never shipped);
  `spec/calibration.yaml`: the calibration cells and their bands.
- `tests/`: the gates (see `docs/signoff.md`), with our own inputs in `tests/cases/` and inputs
  from elsewhere in `tests/fixtures/`; `GAPS.md`: figures not yet met.
- `reports/`: per-cell datasheets, `calibration.md` (our characterizer on kit cells against the
  kit's Liberty) and `ci-cost.md` (wall time per stage, cost of one more cell).
