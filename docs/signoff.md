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
| LVS | `lvs-<cell>` | netgen: `Circuits match uniquely.` and no `Property errors` against the hand schematic | `tests/test_lvs.py` |
| LEF | `lef-check-<cell>`, `lib-lef-check` | kit form (CLASS CORE, SITE unithd, SYMMETRY X Y R90, VPWR/VGND met1 abutment alone, VPB nwell, VNB pwell), every signal pin on li1 alone (met1 beside li1 only where GAPS.md lists that pin, and a listed pin on li1 alone fails too), every pin RECT on its net's shapes, each signal pin with an mcon landing on a met1 track; `lib/yokecells.lef` equals the regenerated one | `tests/test_lef.py` |
| XOR | `xor-<cell>` | diff, poly, li1 and met1 differ from every kit cell of the same size | `tests/test_xor.py` |
| simulation | `sim` | the extracted netlist (C parasitics), inputs driven by kit inverters, in ngspice at every spec corner agrees with the definition and the generated Verilog model on every input change from every state, at full swing, and holds every held state ([sim.md](sim.md)); kind procedures (`make procedures`) | `tests/test_sim.py`, `tests/test_procedures.py` |
| Liberty | `char` | OpenSTA builds the A->Q and B->Q arcs; every committed figure within 1% (with small floors) of the regenerated one | `tests/test_liberty.py` |
| re-simulation | - | an independent ngspice bench re-measures arcs (5% or 2 ps), every Liberty entry type and every report figure | `tests/test_resim.py` |
| pin access | `pin-access-<cell>` | OpenROAD's `pin_access` (ORFS sky130hd technology LEF and `make_tracks.tcl`) on one instance of the cell's LEF macro in an N row (R0) and one in an FS row (MX) keeps at least 3 access points pairwise apart (more than half the li1 width in x or y, as OpenROAD counts) on every signal pin, and stops on none (DRT-0073); a pin with no point is rerun alone to name it. 3 is OpenROAD's own aim per standard-cell pin; the kit's inv_1 A, nand2_1 A and and2_1 B fall short of it (16 points, 2 apart), nine other kit cells meet it | `tests/test_pin_access.py` |
| block | `block` | three blocks routed by ORFS through the same rules (`block-<block>`): `muller_pipe` (the Muller pipeline), `every_cell` (one instance of every library cell, written from the cell definitions by `scripts/block/every_cell.py`) and `yk_every_cell` (`tests/fixtures/c-block-every-cell`, the block of issue 17). Each: detailed route with 0 violations and an access point on every pin, Magic drc(full) 0, KLayout sky130A_mr (feol, beol, offgrid) 0, netgen LVS match with our cells compared transistor by transistor, and the routed ODB read back with odb (`insts.json`): every netlist instance with its master, nothing added but fill and taps, every library cell in `every_cell` and `yk_every_cell`, every signal pin with an access point the router kept. The two proof blocks are timed at tt and ss (OpenRCX with the kit's rules, OpenSTA with preset/clear arcs on): every arc of every cell on a timed path, max and min, nothing unconstrained or violated | `tests/test_block.py` |

Damaged copies (`tests/test_damage_layout.py`, `tests/test_sim.py`, `tests/test_liberty.py`,
`tests/test_resim.py`) are made in `build/damage/<cell>/` from fresh copies, for every cell where
the damage makes sense, and must each be caught: `damage_spacing`, `damage_contact`,
`damage_inner_node` (cells whose schematic has a non-port node on n and p diffusion),
`damage_lef_pin`, `damage_liberty_halved`; the at-the-limit controls (`spacing_at_rule`, 0.9%
Liberty changes, a 4.5% arc) must pass. A cell's definition can plant faults of its own
(`planted:` in cell.yaml, e.g. `planted_sr_node_cut: {damage: inner, gate: lvs}`); each is run
as `test_planted_fault[<name>-<cell>]` and its gate must fail.

After a layout change, refresh the committed views in this order and commit them:
`make lib-lef-update char lib-update model-update report-update`.
