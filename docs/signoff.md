# Sign-off gates

Every gate is a make target that writes `build/cells/<cell>/signoff/<gate>.txt` (counts, then
PASS or FAIL), and on PASS the stamp `<gate>.ok` that make tracks: a gate reruns only when a
file it reads changes (the cell's .mag or view, its schematic, the gate scripts). A pytest test
per (gate, cell) fails CI on a miss. `make signoff` runs them all for every cell and collects
`build/signoff/<cell>.txt`; `make -jN signoff` spreads cells and gates over N cores.

| gate | target | what passes | test |
|---|---|---|---|
| Magic DRC | `drc-magic-<cell>` | drc(full) (confirmed from Magic's log) counts 0 and lists no box, for the cell between two kit `tapvpwrvgnd_1` and in a two-row array (upper row flipped, kit `inv_1`/`nand2_1` beside it) | `tests/test_drc.py` |
| KLayout DRC | `drc-klayout-<cell>` | the kit's `sky130A_mr.drc` with feol, beol and offgrid on reports no item on the same two layouts; the cell GDS holds areaid.standardc 81/4 | `tests/test_drc.py` |
| LVS | `lvs-<cell>` | netgen with the kit's `sky130A_setup.tcl`: every `Final result` says `Circuits match uniquely.` and the report has no `Property errors` (W and L within the set-up's tolerance, `{w 0.01} {l 0.01}` for the kit's MOS devices; the gate's result lists the tolerances netgen applied), no `failed pin matching`, no `do not match`, against the hand schematic; and the port order of the extracted netlist's `.subckt` line equals the hand schematic's and the definition's `ports` (netgen pairs pins by name, never by position, so this is the gate's own check; a failure names both orders). The Verilog model's order (outputs, inputs, then power pins, the kit's Verilog form) is generated from the same `ports` and checked by `tests/test_sim.py`; LEF and Liberty name pins and carry no order | `tests/test_lvs.py` |
| LEF | `lef-check-<cell>`, `lib-lef-check` | kit form (CLASS CORE, SITE unithd, SYMMETRY X Y R90, VPWR/VGND met1 abutment alone, VPB nwell, VNB pwell), every signal pin on li1 alone (met1 beside li1 only where GAPS.md lists that pin, and a listed pin on li1 alone fails too), every pin RECT on its net's shapes, each signal pin with an mcon landing on a met1 track; `lib/yokecells.lef` equals the regenerated one | `tests/test_lef.py` |
| XOR | `xor-<cell>` | diff, poly, li1 and met1 differ from every kit cell of the same size | `tests/test_xor.py` |
| simulation | `sim` | the extracted netlist (C parasitics), inputs driven by kit inverters, in ngspice at every spec corner agrees with the definition and the generated Verilog model on every input change from every state, at full swing, and holds every held state ([sim.md](sim.md)); kind procedures (`make procedures`) | `tests/test_sim.py`, `tests/test_procedures.py` |
| keeper limit | `procedures` | every keeper, found from the netlist's structure (pulls from a rail onto a node, one device, fingers or a stack, gated by an inverter of that node; of a cross-coupled pair the weaker inverter), widened together until an input can no longer flip the cell, at every corner of `corners` and `function_corners` on the extracted netlist: each corner's limit at least `margin_min`, the worst the definition's recorded `margin`; a cell whose schematic has a keeper is of a kind that runs it (kinds `sr_latch`, `gdi_c_element`) and a netlist of such a kind without one is an error; the planted `keeper_wide` fault just past the worst corner's limit fails the function test there and just inside passes; the case `tests/fixtures/c-sr-keeper` gets the verdicts of its README | `tests/test_procedures.py`, `tests/test_damage_layout.py` |
| Liberty | `char` | OpenSTA builds every arc of the definition; every committed figure within `1 %` (with small floors) of the regenerated one | `tests/test_liberty.py` |
| re-simulation | - | an independent ngspice bench re-measures arcs (`5 %` or `2 ps`) and every figure of a report's `Figures` table (the picks of its comparison tables: test_report.py, below). Every Liberty entry type has a source in `scripts/resim/entries.py` `ENTRIES`: the bench (tables, capacitances, leakage, functions, timing sense and type), the cell's definition (pins, directions, `pg_pin` types, voltage names and bias pins, every pin's `related_power_pin`/`related_ground_pin`, internal pins, the `statetable` columns and rows, state functions), the spec (corner, thresholds, template and table indices, limits), the layout (area) or the format (units, defaults); the state table and state functions are also run along the bench's walk and must give its output levels; an entry type with no source fails | `tests/test_resim.py`; `tests/test_liberty_entries.py` (each entry type garbled in turn fails; the shared case c-lib-statetable-pg) |
| device models | `models` | the row-device library every bench loads (`build/models/sky130_rows.lib.spice`, from the kit's `libs.tech/combined/sky130.lib.spice`) gives the kit library's figures for a kit inverter pair at every model section; a missing section or device, or a subcircuit without `.ends`, stops its writer naming the file | `tests/test_models.py` |
| one crossing | `char` | every table point of every arc edge crosses each threshold (lower slew, delay, upper slew) once in its direction (`crossings.json`); an edge that glitches anywhere is a GAPS.md row with its count of points; the Liberty holds the last crossings, and the case `tests/fixtures/c-sr-last-crossing` re-simulated on its own must give its delay | `tests/test_crossings.py` |
| power entries | `char` | no leakage figure of either Liberty file is negative or not a number (a state below the solves' resolution, `characterization.leakage_resolution_nw`, is written as it), no internal power entry is not a number, and no internal power group's rise + fall entry is below zero (one edge alone may be, as in the kit's Liberty) | `tests/test_liberty.py` |
| pin access | `pin-access-<cell>` | OpenROAD's `pin_access` (ORFS sky130hd technology LEF and `make_tracks.tcl`) on one instance of the cell's LEF macro in an N row (R0) and one in an FS row (MX) keeps at least 3 access points pairwise apart (more than half the li1 width in x or y, as OpenROAD counts) on every signal pin, and stops on none (DRT-0073); a pin with no point is rerun alone to name it. 3 is OpenROAD's own aim per standard-cell pin; the kit's inv_1 A, nand2_1 A and and2_1 B fall short of it (16 points, 2 apart: `test_kit_cell_is_short_of_the_limit`), the kit's maj3_1 meets it (`test_kit_cell_passes`) | `tests/test_pin_access.py` |
| block | `block` | three blocks routed by ORFS through the same rules (`block-<block>`): `muller_pipe` (the Muller pipeline), `every_cell` (one instance of every library cell, written from the cell definitions by `scripts/block/every_cell.py`) and `yk_every_cell` (`tests/fixtures/c-block-every-cell`, the block of issue 17). Each: detailed route with 0 violations and an access point on every pin, Magic drc(full) 0, KLayout sky130A_mr (feol, beol, offgrid) 0, netgen LVS match with our cells compared transistor by transistor, and the routed ODB read back with odb (`insts.json`): every netlist instance with its master, nothing added but fill and taps, every library cell in `every_cell` and `yk_every_cell`, every signal pin with an access point the router kept. The two proof blocks are timed at tt and ss (OpenRCX with the kit's rules, OpenSTA with preset/clear arcs on): every arc of every cell on a timed path, max and min, nothing unconstrained or violated | `tests/test_block.py` |

LVS damages (`tests/test_lvs.py`, every cell, on copies): one device's W or L (with the fingers netgen merges it with) off by `1.1x` the set-up's tolerance, up and down, must fail on the property error, and by `0.9x` must pass; two ports swapped on the `.subckt` line of the schematic, of the extracted netlist, or of both alike (each with the next, first with last, power with ground, inputs and outputs among themselves) must fail on the port order, named in the test id; the copies in `tests/fixtures/c-lvs-port-order` get the verdicts of their README.

Damaged copies (`tests/test_damage_layout.py`, `tests/test_sim.py`, `tests/test_liberty.py`,
`tests/test_resim.py`) are made in `build/damage/<cell>/` from fresh copies, for every cell where
the damage makes sense, and must each be caught: `damage_spacing`, `damage_contact`,
`damage_inner_node` (cells whose schematic has a non-port node on n and p diffusion),
`damage_lef_pin`, `damage_liberty_halved`; the at-the-limit controls (`spacing_at_rule`, `0.9 %`
Liberty changes, a `4.5 %` arc) must pass. A cell's definition can plant faults of its own
(`planted:` in cell.yaml, e.g. `planted_sr_node_cut: {damage: inner, gate: lvs}`); each is run
as `test_planted_fault[<name>-<cell>]` and its gate must fail.

After a layout change, refresh the committed views in this order and commit them:
`make lib-lef-update char lib-update model-update report-update`, then
`python3 scripts/docs/docfigures.py update` (the docs' figures read from those files).

## Worst, least and greatest picks

Every figure that is the worst, least or greatest of several and is judged (a target, a limit,
a GAPS.md row), reported (a datasheet, reports/calibration.md, reports/ci-cost.md) or written to
Liberty is one small named function, tested on unequal inputs given in both orders so that min
for max (or "the first one") fails; where the pick sits in a script whose output is committed,
the committed figure is also checked against an independent read of its source.

| pick | function | judged / reported / written | tests |
|---|---|---|---|
| worst delay: largest cell_rise / cell_fall of the arc edges at the reference point (this cell, the compare reference, each cell of an `Against` table) | `make_report.worst_delay`, `edge_delays` | datasheet comparison `worst_delay` against `compare.worst_delay_max` (and its GAPS.md row); `worst delay, <corner>` of the `Against` table | `test_report.py`: `test_worst_delay_is_the_largest`; `test_datasheet_picks_match_liberty` (committed datasheet against the committed Liberty read table by table with `scripts/sim/liberty.py`: the largest, not the least where they differ); `test_compare_reference_worst_delay` (reference column against build/ref/lib) |
| input skew: (largest - least) / mean of the inputs' delays to one output edge | `make_report.input_skew`; resim's own `skew_of` | `input_skew_max` | `test_input_skew_is_largest_less_least`, `test_datasheet_picks_match_liberty`, `test_skew_target_just_past_fails`; `test_resim.py::test_resim_picks_both_orders` and the report re-measure |
| worst output level off its rail | `make_report.worst_off_rail`; `procedures.worst_off_rail` (GAPS.md row of a failing corner) | `Against` table | `test_worst_off_rail_is_the_largest`, `test_datasheet_worst_level_off_rail` (against every output's levels in sim.json / function_corners); `test_procedures.py::test_worst_off_rail_is_the_largest` |
| lowest high and highest low level of each output, and of the cell (its worst output); least logic margin | `sim_gate.lowest_high`, `highest_low`, `least_margin`; resim's own `lowest_high`, `highest_low` | swing against `swing_margin_v`; datasheet `swing_high_*` / `swing_low_*` | `test_sim.py::test_level_picks_take_the_worst`, `test_sim_levels_are_the_worst_samples` (sim.json against its own samples and the model's wants); `test_resim_picks_both_orders` |
| keeper limit: largest passing scale, least failing one above it; keeper margin: the least limit over the corners, and its corner | `procedures.keeper_bounds`, `worst_corner` | `margin_min`, the recorded `keeper_limit.margin`; datasheet keeper margin | `test_procedures.py::test_keeper_bounds_largest_pass_least_fail_above`, `test_worst_corner_is_the_least_limit`, `test_recorded_worst_is_picked_from_its_corners`; `test_report.py::test_datasheet_picks_match_liberty` (the datasheet's margin is the least `limit_lo` of its procedure rows, at that corner) |
| tie offset (largest over the outputs), power-up settle (longest), real-driver deviation (largest \|off\|) | `procedures.worst_offset`, `slowest_settle`, `worst_off_pct` | procedure pass / GAPS.md rows; datasheet procedure rows | unit tests in `test_procedures.py`; `test_recorded_worst_is_picked_from_its_corners` |
| pin capacitance: the largest state of each pin and direction | `pick_worst_caps` (char/src/decks.cpp); resim's `worst_caps` | Liberty rise/fall_capacitance (capacitance their mean) | `test_liberty.py::test_pin_capacitance_is_the_worst_states` (regenerated Liberty against caps.json), `test_committed_pin_figures_are_the_largest_states` (committed Liberty against caps.json: the largest, not the least), `test_largest_of_states_sees_min_for_max`; `test_resim.py::test_pin_caps_worst_state`, `test_resim_picks_both_orders`, the min-of-states damage |
| input-pin power: per slew the largest energy of the hidden toggles | `pick_input_energy` (decks.cpp); resim's `pin_energy_spread` | Liberty input-pin rise/fall_power | as the row above, and `test_pin_power_largest_hidden_toggle` |
| max_capacitance: the last load index | liberty.cpp | Liberty max_capacitance | `test_spec.py::test_liberty_max_capacitance_is_last_load_index`, `test_max_capacitance_is_the_largest_load` (the spec's indices rise strictly; every output's max_capacitance is the largest load) |
| worst output transition of each output over its tables | `test_spec.py::worst_transitions_of` | `max_transition_ns`; its GAPS.md rows | `test_worst_transition_is_the_largest_entry` (tests/cases/minmax/transitions.lib: the largest entry in the rise table of one cell, the fall table of the other) |
| calibration range: least .. largest relative difference | `compare.summarize` | reports/calibration.md (the bands judge every point, not the range) | `test_calibration.py::test_summary_range_is_least_to_largest` |
| independent bench: median, least .. largest over a row's points | `independent.summary` | reports/calibration.md, section "Independent bench" | `test_calibration.py::test_bench_summary_is_median_least_largest`; `compare.read_bench` recomputes every row's figures from its points, and `test_report_quotes_the_bench` holds the committed report to the bench's output |
| longest test group, longest build chain, longest step, largest per-cell costs | `ci_cost.longest_group`, `longest_chain`, `longest_steps`, `largest_costs` | reports/ci-cost.md | `tests/test_cost.py` |

Not picks: the cycle energy (one sum), cell_leakage_power (the mean of the states), rise/fall
ratio (one arc's rise over its fall; its band ends have just-past cases), max_transition (the
spec's limit), the block's worst slack (OpenSTA's own: tests/test_block.py reads its max and min
path sections and fails on VIOLATED). Settings, not figures: the calibration run's settle window (from the kit's
largest delay and transition; a short window fails the run's settle checks) and resim's power
convention (the one most entries fit, then every entry must fit it). yokechar has no unit-test
harness: its two picks are checked against the per-state figures it writes (caps.json), whose
order is the definition's: across the library's cells the largest state (of capacitance, and of
hidden-toggle energy) is the first edge of some pins and a later edge of others, so "the first"
or "the last" fails as well as "the least".

