# Cells as data

A cell is one folder, `cells/<cell>/`, holding its whole definition:

| file | what |
|---|---|
| `cell.yaml` | the definition: ports and roles, kind, logic, drive, sources, characterization settings, targets, procedure parameters, planted faults |
| `<cell>.stick` (named by `layout`) | the stick source the generator draws (docs/generator.md) |
| `<cell>.spice` (named by `schematic`) | the hand schematic LVS compares against (never derived from layout) |

Nothing in `scripts/`, `char/`, `gen/`, `mk/` or `tests/` names a cell, a pin or a cell's logic
(`tests/test_cells.py::test_no_cell_name_in_code`). Every stage derives what it needs from the
definition through `scripts/cell/celldef.py`; a new cell of a known kind costs a folder
(`tests/test_cells.py::test_new_cell_costs_a_folder` copies one and checks that every make step
and every per-cell test picks it up).

## cell.yaml

```yaml
name: yokecells__c2_1          # = the folder; <library>__<function>_<drive>
kind: c_element                # selects kind procedures (scripts/sim/procedures.py)
description: ...
drive: 1                       # the name ends in _<drive>
ports:                         # in the kit's order: inputs, VGND VNB VPB VPWR, outputs
  - {name: A, direction: input, role: signal, drives: gate}   # drives: gate | diffusion
  - {name: VGND, direction: inout, role: ground}              # roles: signal power ground nwell pwell
  - {name: Q, direction: output, role: signal}
function:
  state: [IQ]                  # internal state pins (Liberty statetable outputs); omit for logic
  statetable:
    inputs: [A, B]             # the inputs in port order
    rows: ["L L : - : L", ...] # inputs : state : next state, Liberty symbols (L H - / L H N X)
  outputs: {Q: IQ}             # per output: a Boolean expression (! & | ^, 0, 1) of inputs/state
  forbidden: ["S&R"]           # input states never applied; the model drives X in them
layout: yokecells__c2_1.stick
schematic: yokecells__c2_1.spice
characterization: {capacitance_at: [3, 0], prep_ns: 1, settle_ns: 4}
targets: {rise_fall_ratio: [0.67, 1.5], input_skew_max: 0.25, swing_margin_v: 0.02}
procedures: {<name>: {<parameter>: <value>}}   # parameters of the kind's registered procedures
planted: {planted_<what>: {damage: inner, gate: lvs}}   # faults CI plants and must catch
compare: {reference: kitref__maj3fb_1, area_max: 0.875, worst_delay_max: 0.55, energy_max: 1.0}
compare_with: [<cell>, ...]    # library cells the datasheet sets this one against (a table)
```

`compare` (optional) names a reference definition in `refcells/` and targets for this cell
against it, each a ratio this cell / reference at the first spec corner (tt) and the reference
point (slew index 3, load index 4): `area_max` (sites), `worst_delay_max` (the largest
cell_rise / cell_fall over the arc edges), `energy_max` (the datasheet's `energy_cycle`, the same
cycle on the same bench), `leakage_max` (cell_leakage_power). The datasheet
(scripts/report/make_report.py) gets a comparison section with both cells' figures and the
ratios; a missed target is a GAPS.md row of the form
``| <cell> | `<figure>` against `<reference>` at `<corner>` ... | <= <target> | <ratio> ... | ... |``,
checked both ways by `tests/test_report.py::test_compare_targets_or_gaps`.

## Reference definitions (refcells/)

Kit cells, or circuits around one, measured with our own tools to compare against: never built,
signed off or shipped as library cells (`cells/` holds only the library). A reference
definition is a `refcells/<name>/cell.yaml` in the same format, with `kit_cell` (the
sky130_fd_sc_hd cell whose kit layout `libs.ref/sky130_fd_sc_hd/mag/<kit_cell>.mag` is extracted
into `build/ref/kit/` by the library's C-only `pex` recipe) instead of `layout` and
`schematic`, and, when it is not the kit cell itself, `netlist`: a wrapper subckt named after the
definition that instantiates the extracted kit cell, with a `* kit pins: ...` line giving the kit
cell's pins in the order the wrapper connects them (checked against the extraction). Its arcs,
leakage states and charjob come from celldef as for a library cell. Used by `make refchar`
(references named by a `compare`) and `make calib` (spec/calibration.yaml, reports/calibration.md).

Checks at load time (each error names `file:line`): known keys only; the name matches the folder
and ends in the drive; one port each of power, ground, nwell and pwell; upper-case port names,
no name twice (case-insensitive); a signal input says whether it drives gates or diffusion;
every output has a function naming only inputs and states; the state table covers every
allowed input state and state once; named files exist; a `compare` reference exists in
`refcells/`, is a reference definition, and has this cell's kind and logic (ports matched by
order); a target is a known key with a number > 0; `kit_cell` and `netlist` only in a reference
definition, which has no `layout`, `schematic` or `compare`.

## What is derived (scripts/cell/celldef.py)

| derivation | used by |
|---|---|
| forcing vectors (inputs that set the state whatever it was) and the start state | all below |
| allowed moves: single input changes, and multi-input changes whose every order passes only allowed input states and ends the same (so the result does not hang on skew) | walk, arcs |
| `reachable()`, `transitions()`, `walk()` (vectors taking every transition), `expected()` | sim gate, Verilog model check |
| `arcs()`: per input and output the measured edges with DC-start set-up steps, `timing_sense`, `timing_type` (both output edges: combinational; rise only: preset; fall only: clear) | characterizer, resim, report, Liberty and STA tests |
| `cap_edges()`: per input and direction every change of that input alone from every reachable stable state (`switches`: the output it switches, else None); a pin's capacitance is the **worst state's**, the largest charge any of them draws (a pass device on or off, the Miller charge of a switching output); its input-pin power per direction is the largest energy of the changes that switch no output | characterizer, resim |
| `stable_states()` with Liberty `when` | leakage in characterizer and resim |
| `hold_states()` | the sim gate's static hold instances |
| `liberty_logic()`, `udp_rows()` | Liberty function/statetable, Verilog UDPs |
| `charjob()` | the JSON the characterizer reads |
| `make_vars()` | `build/cells.mk`: `<cell>_LAYOUT`, `_SCHEMATIC`, `_KIND`, `_DEF`, `_COMPARE`; `REF_CELLS`, `<ref>_KIT_CELL`, `_WRAPPER`; `CALIB_CELLS` for make |

`python3 scripts/cell/celldef.py check|list|show CELL|charjob CELL -o F|make -o F`.
