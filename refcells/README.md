# Reference cells (not part of the library)

Definitions of kit cells (and circuits built from them) that the project characterizes with its
own tools to compare against, never ships: nothing here is built by `make cells`, placed in
`lib/`, or listed in `cells/`. Each folder holds a `cell.yaml` in the cell-definition format
(docs/cells.md) with `kit_cell` (the sky130_fd_sc_hd cell whose layout,
`libs.ref/sky130_fd_sc_hd/mag/<kit_cell>.mag`, is extracted into `build/ref/kit/` with the
project's own C-only recipe) and, for a circuit around the kit cell, `netlist`: a wrapper
subcircuit named after the folder that instantiates the extracted kit cell.

| folder | what | used by |
|---|---|---|
| `sky130_fd_sc_hd__inv_1`, `sky130_fd_sc_hd__maj3_1` | the kit cells as they are | `make calib` (spec/calibration.yaml, reports/calibration.md) |
| `kitref__maj3fb_1` | the kit's maj3_1 with X fed back to C: a 2-input C-element | `make refchar`; the `compare` of cells/*/cell.yaml |

The kit's layout, extraction and netlists stay in `build/`; only these definitions and wrappers
are committed.
