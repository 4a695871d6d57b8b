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
| Liberty | `char` | OpenSTA builds every arc of the definition; every committed figure within `1 %` (with small floors) of the regenerated one | `tests/test_liberty.py` |
| re-simulation | - | an independent ngspice bench re-measures arcs (`5 %` or `2 ps`), every Liberty entry type and every report figure | `tests/test_resim.py` |
| device models | `models` | the row-device library every bench loads (`build/models/sky130_rows.lib.spice`, from the kit's `libs.tech/combined/sky130.lib.spice`) gives the kit library's figures for a kit inverter pair at every model section; a missing section or device, or a subcircuit without `.ends`, stops its writer naming the file | `tests/test_models.py` |
| one crossing | `char` | every table point of every arc edge crosses each threshold (lower slew, delay, upper slew) once in its direction (`crossings.json`); an edge that glitches anywhere is a GAPS.md row with its count of points; the Liberty holds the last crossings, and the case `tests/fixtures/c-sr-last-crossing` re-simulated on its own must give its delay | `tests/test_crossings.py` |
| power entries | `char` | no leakage figure of either Liberty file is negative or not a number (a state below the solves' resolution, `characterization.leakage_resolution_nw`, is written as it), no internal power entry is not a number, and no internal power group's rise + fall entry is below zero (one edge alone may be, as in the kit's Liberty) | `tests/test_liberty.py` |
| block | `block` | the Muller pipeline routed by ORFS: Magic and KLayout DRC, netgen LVS, OpenSTA at tt and ss with per-corner OpenRCX parasitics | `tests/test_block.py` |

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
