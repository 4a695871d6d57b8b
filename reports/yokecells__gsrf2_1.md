# yokecells__gsrf2_1: GDI F2 SR latch (two cross-coupled GDI F2 cells, node keepers, restored outputs), active-high S and R, drive 1

Written by `scripts/report/make_report.py` from cells/yokecells__gsrf2_1/cell.yaml (regenerated and compared by tests/test_report.py;
re-measured by tests/test_resim.py). Do not edit by hand.

Sources:
- definition: cells/yokecells__gsrf2_1/cell.yaml (kind sr_latch)
- Liberty: lib/yokecells__tt_025C_1v80.lib, lib/yokecells__ss_100C_1v60.lib
- sim gate: build/sim/yokecells__gsrf2_1/sim.json (scripts/sim/sim_gate.py on build/cells/yokecells__gsrf2_1/pex/yokecells__gsrf2_1.pex.spice)
- energy: ngspice on build/cells/yokecells__gsrf2_1/pex/yokecells__gsrf2_1.pex.spice with libs.tech/combined/sky130.lib.spice
- procedures: build/sim/yokecells__gsrf2_1/procedures.json
- area: build/lib/yokecells.lef

Delays, ratio and skew at the reference point: input slew 0.122474 ns, load 0.0110852 pF (spec slew index 3, load index 4).
Energy: one cycle R- S+ S- R+ (from the start state, the shortest sequence of single-input changes that takes every output up and down and returns), cycle load 0.0110852 pF, input slew 0.122474 ns (20-80 %); the load on every output, changes 4 ns apart; VPWR energy including the loads' C*V^2; beside it the energy the input sources deliver into the pins (gate charge, and for a diffusion input the charge it passes into the cell).
Swing: settled outputs at the end of each 4 ns vector period, load 0.005 pF (high = lowest high sample, low = highest low sample).

## Pins

| pin | direction | drives | active level | what its edges do |
|---|---|---|---|---|
| S | input | diffusion | active high | S rise: Q rise (preset), Q_N fall (clear) |
| R | input | diffusion | active high | R rise: Q fall (clear), Q_N rise (preset) |
| Q | output | - | - | - |
| Q_N | output | - | - | - |

Forbidden input states: `S&R` (outputs unknown: the Verilog model drives X).

## Figures

| figure | corner | value | unit |
|---|---|---|---|
| `area_sites` | all | 13 | sites (LEF width 5.98 um / 0.46 um) |
| `area_um2` | all | 16.2656 | um^2 |
| `delay_s_q_rise` | tt_025C_1v80 | 0.6041 | ns |
| `delay_s_q_n_fall` | tt_025C_1v80 | 0.3928 | ns |
| `delay_r_q_fall` | tt_025C_1v80 | 0.4166 | ns |
| `delay_r_q_n_rise` | tt_025C_1v80 | 0.6275 | ns |
| `delay_s_q_rise` | ss_100C_1v60 | 1.2239 | ns |
| `delay_s_q_n_fall` | ss_100C_1v60 | 0.9084 | ns |
| `delay_r_q_fall` | ss_100C_1v60 | 0.9644 | ns |
| `delay_r_q_n_rise` | ss_100C_1v60 | 1.2773 | ns |
| `energy_cycle` | tt_025C_1v80 | 0.1731 | pJ per cycle (VPWR) |
| `energy_cycle_inputs` | tt_025C_1v80 | 0.01477 | pJ per cycle drawn from the input drivers (beside VPWR: the total is their sum) |
| `energy_cycle` | ss_100C_1v60 | 0.141 | pJ per cycle (VPWR) |
| `energy_cycle_inputs` | ss_100C_1v60 | 0.01346 | pJ per cycle drawn from the input drivers (beside VPWR: the total is their sum) |
| `leakage` | tt_025C_1v80 | 0.01374 | nW (cell_leakage_power) |
| `leakage` | ss_100C_1v60 | 0.03065 | nW (cell_leakage_power) |
| `swing_high_q` | tt_025C_1v80 | 1.8000 | V (vdd 1.8) |
| `swing_low_q` | tt_025C_1v80 | 0.0000 | V |
| `swing_high_q_n` | tt_025C_1v80 | 1.8000 | V (vdd 1.8) |
| `swing_low_q_n` | tt_025C_1v80 | 0.0000 | V |
| `swing_high_q` | ss_100C_1v60 | 1.6000 | V (vdd 1.6) |
| `swing_low_q` | ss_100C_1v60 | 0.0000 | V |
| `swing_high_q_n` | ss_100C_1v60 | 1.6000 | V (vdd 1.6) |
| `swing_low_q_n` | ss_100C_1v60 | 0.0000 | V |

## Targets (cells/yokecells__gsrf2_1/cell.yaml targets; ratio and skew at tt_025C_1v80)

| target | band | measured | met |
|---|---|---|---|
| swing of Q within 0.02 V of the rails, tt_025C_1v80 | 0.02 V | 0.0000 / 0.0000 V | yes |
| swing of Q_N within 0.02 V of the rails, tt_025C_1v80 | 0.02 V | 0.0000 / 0.0000 V | yes |
| swing of Q within 0.02 V of the rails, ss_100C_1v60 | 0.02 V | 0.0000 / 0.0000 V | yes |
| swing of Q_N within 0.02 V of the rails, ss_100C_1v60 | 0.02 V | 0.0000 / 0.0000 V | yes |

## Procedures of kind sr_latch (scripts/sim procedures; tests/test_procedures.py)

| procedure | parameters | corner | pass | figures |
|---|---|---|---|---|
| function_corners | period_ns 40 | ff_n40C_1v95 | yes | high_margin_v 0, high_v 1.95, logic_margin_v 0.975, low_margin_v 0, low_v 0 |
| function_corners | period_ns 40 | fs_100C_1v60 | yes | high_margin_v 0, high_v 1.6, logic_margin_v 0.8, low_margin_v 0, low_v 0 |
| function_corners | period_ns 40 | fs_n40C_1v60 | yes | high_margin_v 0, high_v 1.6, logic_margin_v 0.8, low_margin_v 0, low_v 0 |
| function_corners | period_ns 40 | sf_100C_1v60 | yes | high_margin_v 0, high_v 1.6, logic_margin_v 0.8, low_margin_v 0, low_v 0 |
| function_corners | period_ns 40 | sf_n40C_1v60 | yes | high_margin_v 0, high_v 1.6, logic_margin_v 0.8, low_margin_v 0, low_v 0 |
| function_corners | period_ns 40 | ss_100C_1v60 | yes | high_margin_v 0, high_v 1.6, logic_margin_v 0.8, low_margin_v 0, low_v 0 |
| function_corners | period_ns 40 | ss_n40C_1v60 | yes | high_margin_v 0, high_v 1.6, logic_margin_v 0.8, low_margin_v 0, low_v 0 |
| keeper_limit | grid 6, margin 1.88, margin_min 1.1, period_ns 40, scale_max 4 | ff_n40C_1v95 | yes | first_wrong_vector 0, limit_hi 4, limit_lo 3.845, scales_tried 12 |
| keeper_limit | grid 6, margin 1.88, margin_min 1.1, period_ns 40, scale_max 4 | fs_100C_1v60 | yes | first_wrong_vector 2, limit_hi 1.961, limit_lo 1.885, scales_tried 12 |
| keeper_limit | grid 6, margin 1.88, margin_min 1.1, period_ns 40, scale_max 4 | fs_n40C_1v60 | yes | first_wrong_vector 2, limit_hi 3.031, limit_lo 2.914, scales_tried 12 |
| keeper_limit | grid 6, margin 1.88, margin_min 1.1, period_ns 40, scale_max 4 | sf_100C_1v60 | yes | first_wrong_vector 2, limit_hi 3.281, limit_lo 3.154, scales_tried 12 |
| keeper_limit | grid 6, margin 1.88, margin_min 1.1, period_ns 40, scale_max 4 | sf_n40C_1v60 | yes | limit_lo 4, scales_tried 6 |
| keeper_limit | grid 6, margin 1.88, margin_min 1.1, period_ns 40, scale_max 4 | ss_100C_1v60 | yes | first_wrong_vector 2, limit_hi 2.587, limit_lo 2.487, scales_tried 12 |
| keeper_limit | grid 6, margin 1.88, margin_min 1.1, period_ns 40, scale_max 4 | ss_n40C_1v60 | yes | limit_lo 4, scales_tried 6 |
| keeper_limit | grid 6, margin 1.88, margin_min 1.1, period_ns 40, scale_max 4 | tt_025C_1v80 | yes | first_wrong_vector 2, limit_hi 3.031, limit_lo 2.914, scales_tried 12 |
