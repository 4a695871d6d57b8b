# Gaps: what is not met

The one list of what is not met (issue 1): every item of the current release not yet built and
every figure not yet met, each with its reason. CI prints this file; no release is cut while it
holds a row. Nothing is skipped elsewhere: a test that fails stays in and is listed here.

## Release 1: not yet built

Each row is an item of release 1 (`spec/release.yaml`, from issue 1) that does not exist in the
repository, or a view (`<cell>:<view>`) a library cell lacks. `tests/test_release.py` checks both
ways: an item not built needs its row, and a row for an item that is built must go;
`python3 scripts/docs/release.py rows` prints the rows that are due.

| item | what (spec/release.yaml) | why not yet |
|---|---|---|
| `yokecells__spare_1` | spare cell: one C-element and one SR latch, inputs tied off | not started: there is no `cells/yokecells__spare_1/` (definition, stick source, hand schematic) yet. It is the one central cell of issue 1 not built, so release 1's other items (below) have not started either |
| `yokecells__c2_2` | symmetric C-element, 2 inputs, drive 2 | not started: issue 1 builds it only after the five central cells pass every check and route together; the spare cell (`yokecells__spare_1`, above) is not built, and the central cells' figures below are not all met |
| `yokecells__c2_4` | symmetric C-element, 2 inputs, drive 4 | not started: issue 1 builds it only after the five central cells pass every check and route together; the spare cell (`yokecells__spare_1`, above) is not built, and the central cells' figures below are not all met |
| `yokecells__gc2b_2` | buffered GDI C-element, an input inverted by diffusion rewiring, drive 2 | not started: issue 1 builds it only after the five central cells pass every check and route together; the spare cell (`yokecells__spare_1`, above) is not built, and the central cells' figures below are not all met |
| `yokecells__gc2b_4` | buffered GDI C-element, an input inverted by diffusion rewiring, drive 4 | not started: issue 1 builds it only after the five central cells pass every check and route together; the spare cell (`yokecells__spare_1`, above) is not built, and the central cells' figures below are not all met |
| `yokecells__gc2d_1` | dynamic GDI C-element, retention at ss, drive 1 | not started: issue 1 builds it only after the five central cells pass every check and route together; the spare cell (`yokecells__spare_1`, above) is not built, and the central cells' figures below are not all met |
| `yokecells__gc2d_2` | dynamic GDI C-element, retention at ss, drive 2 | not started: issue 1 builds it only after the five central cells pass every check and route together; the spare cell (`yokecells__spare_1`, above) is not built, and the central cells' figures below are not all met |
| `yokecells__gc2d_4` | dynamic GDI C-element, retention at ss, drive 4 | not started: issue 1 builds it only after the five central cells pass every check and route together; the spare cell (`yokecells__spare_1`, above) is not built, and the central cells' figures below are not all met |
| `yokecells__c3_1` | symmetric C-element, 3 inputs, drive 1 | not started: issue 1 builds it only after the five central cells pass every check and route together; the spare cell (`yokecells__spare_1`, above) is not built, and the central cells' figures below are not all met |
| `yokecells__c3_2` | symmetric C-element, 3 inputs, drive 2 | not started: issue 1 builds it only after the five central cells pass every check and route together; the spare cell (`yokecells__spare_1`, above) is not built, and the central cells' figures below are not all met |
| `yokecells__c3_4` | symmetric C-element, 3 inputs, drive 4 | not started: issue 1 builds it only after the five central cells pass every check and route together; the spare cell (`yokecells__spare_1`, above) is not built, and the central cells' figures below are not all met |
| `yokecells__gmux2_1` | GDI 2:1 multiplexer, drive 1 | not started: issue 1 builds it only after the five central cells pass every check and route together; the spare cell (`yokecells__spare_1`, above) is not built, and the central cells' figures below are not all met |
| `yokecells__gf1_1` | GDI F1 cell, drive 1 | not started: issue 1 builds it only after the five central cells pass every check and route together; the spare cell (`yokecells__spare_1`, above) is not built, and the central cells' figures below are not all met |
| `yokecells__gf2_1` | GDI F2 cell, drive 1 | not started: issue 1 builds it only after the five central cells pass every check and route together; the spare cell (`yokecells__spare_1`, above) is not built, and the central cells' figures below are not all met |
| `yokecells__gsrf1_1` | GDI F1 SR latch, drive 1 | not started: issue 1 builds it only after the five central cells pass every check and route together; the spare cell (`yokecells__spare_1`, above) is not built, and the central cells' figures below are not all met |
| `decap` | decap cells | not started: issue 1 builds it only after the five central cells pass every check and route together; the spare cell (`yokecells__spare_1`, above) is not built, and the central cells' figures below are not all met; no width is chosen yet |
| `antenna_diode` | antenna diode cell | not started: issue 1 builds it only after the five central cells pass every check and route together; the spare cell (`yokecells__spare_1`, above) is not built, and the central cells' figures below are not all met; no width is chosen yet |
| `proof_block_xor` | the dual-rail XOR in the proof block | not built: the proof block (`flow/block/`) is the four-stage Muller pipeline alone; the dual-rail XOR is not designed, and `flow/block/block.yaml` names none (`dual_rail_xor`); issue 1 puts it after the central cells |
| `proof_block_faults` | planted faults of the proof block | not built: `flow/block/block.yaml` names no planted fault (`planted`); tests/test_block.py damages copies of the block's GDS and netlist to prove its checkers, which are no planted faults of the design |

## Figures not yet met

Each row is a figure the project has fixed and not yet met, with the test that measures it.

| cell / area | figure | target | measured | test |
|---|---|---|---|---|
| yokecells__c2_1 | `worst_delay` against `kitref__maj3fb_1` at `tt_025C_1v80` (ratio of the largest arc delay at the reference point) | <= 0.55 | 0.786: 0.349 ns (A->Q fall) against 0.443 ns; the 7-site core (pMOS 0.55 under the strap, nMOS 0.42) pulls its inner node more slowly than the old 9-site one (0.654) | tests/test_report.py::test_compare_targets_or_gaps |
