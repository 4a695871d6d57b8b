# yokecells__gc2b_1: buffered static GDI C-element, Q = C(!A_N, B), A inverted by diffusion rewiring (no inverter), B buffered inside, drive 1

Written by `scripts/report/make_report.py` from cells/yokecells__gc2b_1/cell.yaml (regenerated and compared by tests/test_report.py;
re-measured by tests/test_resim.py). Do not edit by hand.

Sources:
- definition: cells/yokecells__gc2b_1/cell.yaml (kind gdi_c_element)
- Liberty: lib/yokecells__tt_025C_1v80.lib, lib/yokecells__ss_100C_1v60.lib
- sim gate: build/sim/yokecells__gc2b_1/sim.json (scripts/sim/sim_gate.py on build/cells/yokecells__gc2b_1/pex/yokecells__gc2b_1.pex.spice)
- energy: ngspice on build/cells/yokecells__gc2b_1/pex/yokecells__gc2b_1.pex.spice with libs.tech/combined/sky130.lib.spice
- procedures: build/sim/yokecells__gc2b_1/procedures.json
- area: build/lib/yokecells.lef

Delays, ratio and skew at the reference point: input slew 0.122474 ns, load 0.0110852 pF (spec slew index 3, load index 4).
Energy: one cycle A_N+ B- A_N- B+ (from the start state, the shortest sequence of single-input changes that takes every output up and down and returns), cycle load 0.0110852 pF, input slew 0.122474 ns (20-80 %); the load on every output, changes 6 ns apart; VPWR energy including the loads' C*V^2; beside it the energy the input sources deliver into the pins (gate charge, and for a diffusion input the charge it passes into the cell).
Swing: settled outputs at the end of each 6 ns vector period, load 0.005 pF (high = lowest high sample, low = highest low sample).

## Pins

| pin | direction | drives | active level | what its edges do |
|---|---|---|---|---|
| A_N | input | gate | both edges | A_N rise: Q fall (combinational); A_N fall: Q rise (combinational) |
| B | input | gate | both edges | B rise: Q rise (combinational); B fall: Q fall (combinational) |
| Q | output | - | - | - |

Forbidden input states: none.

## Figures

| figure | corner | value | unit |
|---|---|---|---|
| `area_sites` | all | 28 | sites (LEF width 12.88 um / 0.46 um) |
| `area_um2` | all | 35.0336 | um^2 |
| `delay_a_n_q_rise` | tt_025C_1v80 | 0.7777 | ns |
| `delay_a_n_q_fall` | tt_025C_1v80 | 0.5539 | ns |
| `delay_b_q_rise` | tt_025C_1v80 | 0.8578 | ns |
| `delay_b_q_fall` | tt_025C_1v80 | 0.6551 | ns |
| `delay_a_n_q_rise` | ss_100C_1v60 | 1.1347 | ns |
| `delay_a_n_q_fall` | ss_100C_1v60 | 0.8955 | ns |
| `delay_b_q_rise` | ss_100C_1v60 | 1.2754 | ns |
| `delay_b_q_fall` | ss_100C_1v60 | 1.0327 | ns |
| `energy_cycle` | tt_025C_1v80 | 0.2317 | pJ per cycle (VPWR) |
| `energy_cycle_inputs` | tt_025C_1v80 | 0.003528 | pJ per cycle drawn from the input drivers (beside VPWR: the total is their sum) |
| `energy_cycle` | ss_100C_1v60 | 0.1834 | pJ per cycle (VPWR) |
| `energy_cycle_inputs` | ss_100C_1v60 | 0.002848 | pJ per cycle drawn from the input drivers (beside VPWR: the total is their sum) |
| `leakage` | tt_025C_1v80 | 0.009317 | nW (cell_leakage_power) |
| `leakage` | ss_100C_1v60 | 0.03145 | nW (cell_leakage_power) |
| `swing_high_q` | tt_025C_1v80 | 1.8000 | V (vdd 1.8) |
| `swing_low_q` | tt_025C_1v80 | 0.0000 | V |
| `swing_high_q` | ss_100C_1v60 | 1.6000 | V (vdd 1.6) |
| `swing_low_q` | ss_100C_1v60 | 0.0000 | V |
| `rise_fall_ratio_a_n_q` | tt_025C_1v80 | 1.404 | rise / fall delay |
| `rise_fall_ratio_b_q` | tt_025C_1v80 | 1.309 | rise / fall delay |
| `input_skew_q_rise` | tt_025C_1v80 | 0.098 | (max-min)/mean of A_N, B->Q, rise |
| `input_skew_q_fall` | tt_025C_1v80 | 0.167 | (max-min)/mean of A_N, B->Q, fall |

## Targets (cells/yokecells__gc2b_1/cell.yaml targets; ratio and skew at tt_025C_1v80)

| target | band | measured | met |
|---|---|---|---|
| rise/fall ratio A_N->Q | 0.67 .. 1.5 | 1.404 | yes |
| rise/fall ratio B->Q | 0.67 .. 1.5 | 1.309 | yes |
| input skew A_N/B->Q rise | <= 0.25 | 0.098 | yes |
| input skew A_N/B->Q fall | <= 0.25 | 0.167 | yes |
| swing of Q within 0.02 V of the rails, tt_025C_1v80 | 0.02 V | 0.0000 / 0.0000 V | yes |
| swing of Q within 0.02 V of the rails, ss_100C_1v60 | 0.02 V | 0.0000 / 0.0000 V | yes |

## Procedures of kind gdi_c_element (scripts/sim procedures; tests/test_procedures.py)

| procedure | parameters | corner | pass | figures |
|---|---|---|---|---|
| function_corners | period_ns 20 | ff_n40C_1v95 | yes | high_margin_v 0, high_v 1.95, logic_margin_v 0.975, low_margin_v 0, low_v 0 |
| function_corners | period_ns 20 | fs_100C_1v60 | yes | high_margin_v 0, high_v 1.6, logic_margin_v 0.8, low_margin_v 0, low_v 0 |
| function_corners | period_ns 20 | fs_n40C_1v60 | yes | high_margin_v 0.0008, high_v 1.599, logic_margin_v 0.7992, low_margin_v 0, low_v 0 |
| function_corners | period_ns 20 | sf_100C_1v60 | yes | high_margin_v 0, high_v 1.6, logic_margin_v 0.8, low_margin_v 0, low_v 0 |
| function_corners | period_ns 20 | sf_n40C_1v60 | yes | high_margin_v 0, high_v 1.6, logic_margin_v 0.8, low_margin_v 0, low_v 0 |
| function_corners | period_ns 20 | ss_100C_1v60 | yes | high_margin_v 0, high_v 1.6, logic_margin_v 0.8, low_margin_v 0, low_v 0 |
| function_corners | period_ns 20 | ss_n40C_1v60 | yes | high_margin_v 0, high_v 1.6, logic_margin_v 0.8, low_margin_v 0, low_v 0 |
| keeper_limit | grid 6, margin 1.49, margin_min 1.1, period_ns 20, scale_max 4 | ff_n40C_1v95 | yes | first_wrong_vector 8, limit_hi 3.031, limit_lo 2.914, scales_tried 12 |
| keeper_limit | grid 6, margin 1.49, margin_min 1.1, period_ns 20, scale_max 4 | fs_100C_1v60 | yes | limit_lo 4, scales_tried 6 |
| keeper_limit | grid 6, margin 1.49, margin_min 1.1, period_ns 20, scale_max 4 | fs_n40C_1v60 | yes | first_wrong_vector 8, limit_hi 2.801, limit_lo 2.692, scales_tried 12 |
| keeper_limit | grid 6, margin 1.49, margin_min 1.1, period_ns 20, scale_max 4 | sf_100C_1v60 | yes | first_wrong_vector 8, limit_hi 4, limit_lo 3.845, scales_tried 12 |
| keeper_limit | grid 6, margin 1.49, margin_min 1.1, period_ns 20, scale_max 4 | sf_n40C_1v60 | yes | first_wrong_vector 8, limit_hi 1.546, limit_lo 1.486, scales_tried 12 |
| keeper_limit | grid 6, margin 1.49, margin_min 1.1, period_ns 20, scale_max 4 | ss_100C_1v60 | yes | first_wrong_vector 8, limit_hi 3.845, limit_lo 3.695, scales_tried 12 |
| keeper_limit | grid 6, margin 1.49, margin_min 1.1, period_ns 20, scale_max 4 | ss_n40C_1v60 | yes | first_wrong_vector 8, limit_hi 1.741, limit_lo 1.673, scales_tried 12 |
| keeper_limit | grid 6, margin 1.49, margin_min 1.1, period_ns 20, scale_max 4 | tt_025C_1v80 | yes | first_wrong_vector 8, limit_hi 3.695, limit_lo 3.552, scales_tried 12 |
| real_drivers | tol_pct 10, tol_ps 5 | ss_100C_1v60 | yes | worst_off_pct 1.05 |
| real_drivers | tol_pct 10, tol_ps 5 | tt_025C_1v80 | yes | worst_off_pct 0.8 |

## Against yokecells__c2_1 (a user's choice between the two)

Both cells extracted (C-only) and measured by this script's sources: area from the LEF, worst delay = the slowest arc edge at the reference point (input slew 0.122474 ns, load 0.0110852 pF) in the committed Liberty, energy of each cell's own cycle (as above; for a diffusion input the charge its driver passes into the cell is the inputs' share), leakage = cell_leakage_power, levels and working corners from each cell's sim gate and function_corners procedure.

| figure | unit | yokecells__gc2b_1 | yokecells__c2_1 | ratio |
|---|---|---|---|---|
| area | um^2 | 35.03 | 8.758 | 4.00 |
| worst delay, tt_025C_1v80 | ns | 0.8578 | 0.3486 | 2.46 |
| worst delay, ss_100C_1v60 | ns | 1.2754 | 0.5281 | 2.41 |
| energy per cycle from VPWR, tt_025C_1v80 | pJ | 0.2317 | 0.06999 | 3.31 |
| energy per cycle from the inputs, tt_025C_1v80 | pJ | 0.003528 | 0.000674 | 5.23 |
| energy per cycle, VPWR + inputs, tt_025C_1v80 | pJ | 0.2352 | 0.07066 | 3.33 |
| energy per cycle from VPWR, ss_100C_1v60 | pJ | 0.1834 | 0.05584 | 3.28 |
| energy per cycle from the inputs, ss_100C_1v60 | pJ | 0.002848 | 0.0006131 | 4.65 |
| energy per cycle, VPWR + inputs, ss_100C_1v60 | pJ | 0.1863 | 0.05645 | 3.30 |
| leakage, tt_025C_1v80 | nW | 0.009317 | 0.003647 | 2.55 |
| leakage, ss_100C_1v60 | nW | 0.03145 | 0.007987 | 3.94 |
| worst output level off its rail, tt_025C_1v80 | V | 0.0000 | 0.0000 | - |
| worst output level off its rail, ss_100C_1v60 | V | 0.0000 | 0.0000 | - |
| worst output level off its rail, ss_n40C_1v60 | V | 0.0000 | - | - |
| worst output level off its rail, ff_n40C_1v95 | V | 0.0000 | - | - |
| worst output level off its rail, sf_100C_1v60 | V | 0.0000 | - | - |
| worst output level off its rail, sf_n40C_1v60 | V | 0.0000 | - | - |
| worst output level off its rail, fs_100C_1v60 | V | 0.0000 | - | - |
| worst output level off its rail, fs_n40C_1v60 | V | 0.0008 | - | - |
| corners that work | - | tt_025C_1v80, ss_100C_1v60, ss_n40C_1v60, ff_n40C_1v95, sf_100C_1v60, sf_n40C_1v60, fs_100C_1v60, fs_n40C_1v60 | tt_025C_1v80, ss_100C_1v60 (not simulated: ss_n40C_1v60, ff_n40C_1v95, sf_100C_1v60, sf_n40C_1v60, fs_100C_1v60, fs_n40C_1v60; its kind has no function_corners) | - |
| keeper margin (limit scale at the worst corner) | x | 1.49 (sf_n40C_1v60) | - | - |
