# yokecells__tie_1: tie-high / tie-low cell (pins as the kit's conb_1), no gate on a rail, drive 1

Written by `scripts/report/make_report.py` from cells/yokecells__tie_1/cell.yaml (regenerated and compared by tests/test_report.py;
re-measured by tests/test_resim.py). Do not edit by hand.

Sources:
- definition: cells/yokecells__tie_1/cell.yaml (kind tie)
- Liberty: lib/yokecells__tt_025C_1v80.lib, lib/yokecells__ss_100C_1v60.lib
- sim gate: build/sim/yokecells__tie_1/sim.json (scripts/sim/sim_gate.py on build/cells/yokecells__tie_1/pex/yokecells__tie_1.pex.spice)
- procedures: build/sim/yokecells__tie_1/procedures.json
- area: build/lib/yokecells.lef

Swing: settled outputs at the end of each 4 ns vector period, load 0.005 pF (high = lowest high sample, low = highest low sample).

## Pins

| pin | direction | drives | active level | what its edges do |
|---|---|---|---|---|
| HI | output | - | - | - |
| LO | output | - | - | - |

Forbidden input states: none.

## Figures

| figure | corner | value | unit |
|---|---|---|---|
| `area_sites` | all | 4 | sites (LEF width 1.84 um / 0.46 um) |
| `area_um2` | all | 5.0048 | um^2 |
| `leakage` | tt_025C_1v80 | 1e-05 | nW (cell_leakage_power) |
| `leakage` | ss_100C_1v60 | 1e-05 | nW (cell_leakage_power) |
| `swing_high_hi` | tt_025C_1v80 | 1.8000 | V (vdd 1.8) |
| `swing_low_lo` | tt_025C_1v80 | 0.0000 | V |
| `swing_high_hi` | ss_100C_1v60 | 1.6000 | V (vdd 1.6) |
| `swing_low_lo` | ss_100C_1v60 | 0.0000 | V |

## Targets (cells/yokecells__tie_1/cell.yaml targets; ratio and skew at tt_025C_1v80)

| target | band | measured | met |
|---|---|---|---|
| swing of HI within 0.01 V of the rails, tt_025C_1v80 | 0.01 V | 0.0000 / - V | yes |
| swing of LO within 0.01 V of the rails, tt_025C_1v80 | 0.01 V | - / 0.0000 V | yes |
| swing of HI within 0.01 V of the rails, ss_100C_1v60 | 0.01 V | 0.0000 / - V | yes |
| swing of LO within 0.01 V of the rails, ss_100C_1v60 | 0.01 V | - / 0.0000 V | yes |

## Procedures of kind tie (scripts/sim procedures; tests/test_procedures.py)

| procedure | parameters | corner | pass | figures |
|---|---|---|---|---|
| tie_dc | load_ua 0.5, tol_v 0.01 | ff_n40C_1v95 | yes | offset_v 0.002837 |
| tie_dc | load_ua 0.5, tol_v 0.01 | fs_100C_1v60 | yes | offset_v 0.00369 |
| tie_dc | load_ua 0.5, tol_v 0.01 | fs_n40C_1v60 | yes | offset_v 0.003615 |
| tie_dc | load_ua 0.5, tol_v 0.01 | sf_100C_1v60 | yes | offset_v 0.004624 |
| tie_dc | load_ua 0.5, tol_v 0.01 | sf_n40C_1v60 | yes | offset_v 0.005191 |
| tie_dc | load_ua 0.5, tol_v 0.01 | ss_100C_1v60 | yes | offset_v 0.0049 |
| tie_dc | load_ua 0.5, tol_v 0.01 | ss_n40C_1v60 | yes | offset_v 0.005381 |
| tie_dc | load_ua 0.5, tol_v 0.01 | tt_025C_1v80 | yes | offset_v 0.003557 |
| powerup | hold_ns 1000, ramps_ns 1 / 10 / 1000 / 100000 / 1e+07, settle_ns 2, tol_v 0.01 | ff_n40C_1v95 | yes | load_ua 0.5, offset_v 0.002833, settle_ns 0.1413 |
| powerup | hold_ns 1000, ramps_ns 1 / 10 / 1000 / 100000 / 1e+07, settle_ns 2, tol_v 0.01 | fs_100C_1v60 | yes | load_ua 0.5, offset_v 0.003682, settle_ns 0.3192 |
| powerup | hold_ns 1000, ramps_ns 1 / 10 / 1000 / 100000 / 1e+07, settle_ns 2, tol_v 0.01 | fs_n40C_1v60 | yes | load_ua 0.5, offset_v 0.003606, settle_ns 0.8912 |
| powerup | hold_ns 1000, ramps_ns 1 / 10 / 1000 / 100000 / 1e+07, settle_ns 2, tol_v 0.01 | sf_100C_1v60 | yes | load_ua 0.5, offset_v 0.00461, settle_ns 0.3436 |
| powerup | hold_ns 1000, ramps_ns 1 / 10 / 1000 / 100000 / 1e+07, settle_ns 2, tol_v 0.01 | sf_n40C_1v60 | yes | load_ua 0.5, offset_v 0.005175, settle_ns 0.5455 |
| powerup | hold_ns 1000, ramps_ns 1 / 10 / 1000 / 100000 / 1e+07, settle_ns 2, tol_v 0.01 | ss_100C_1v60 | yes | load_ua 0.5, offset_v 0.004885, settle_ns 0.5101 |
| powerup | hold_ns 1000, ramps_ns 1 / 10 / 1000 / 100000 / 1e+07, settle_ns 2, tol_v 0.01 | ss_n40C_1v60 | yes | load_ua 0.5, offset_v 0.005363, settle_ns 0.9712 |
| powerup | hold_ns 1000, ramps_ns 1 / 10 / 1000 / 100000 / 1e+07, settle_ns 2, tol_v 0.01 | tt_025C_1v80 | yes | load_ua 0.5, offset_v 0.00355, settle_ns 0.2613 |
