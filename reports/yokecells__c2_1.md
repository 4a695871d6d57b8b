# yokecells__c2_1: 2-input symmetric Muller C-element (after Peeters and van Berkel), drive 1

Written by `scripts/report/make_report.py` from cells/yokecells__c2_1/cell.yaml (regenerated and compared by tests/test_report.py;
re-measured by tests/test_resim.py). Do not edit by hand.

Sources:
- definition: cells/yokecells__c2_1/cell.yaml (kind c_element)
- Liberty: lib/yokecells__tt_025C_1v80.lib, lib/yokecells__ss_100C_1v60.lib
- sim gate: build/sim/yokecells__c2_1/sim.json (scripts/sim/sim_gate.py on build/cells/yokecells__c2_1/pex/yokecells__c2_1.pex.spice)
- energy: ngspice on build/cells/yokecells__c2_1/pex/yokecells__c2_1.pex.spice with libs.tech/combined/sky130.lib.spice
- area: build/lib/yokecells.lef

Delays, ratio and skew at the reference point: input slew 0.122474 ns, load 0.0110852 pF (spec slew index 3, load index 4).
Energy: one cycle A+ B+ A- B- (from the start state, the shortest sequence of single-input changes that takes every output up and down and returns), cycle load 0.0110852 pF, input slew 0.122474 ns (20-80 %); the load on every output, changes 4 ns apart; VPWR energy including the loads' C*V^2; beside it the energy the input sources deliver into the pins (gate charge, and for a diffusion input the charge it passes into the cell).
Swing: settled outputs at the end of each 4 ns vector period, load 0.005 pF (high = lowest high sample, low = highest low sample).

## Pins

| pin | direction | drives | active level | what its edges do |
|---|---|---|---|---|
| A | input | gate | both edges | A rise: Q rise (combinational); A fall: Q fall (combinational) |
| B | input | gate | both edges | B rise: Q rise (combinational); B fall: Q fall (combinational) |
| Q | output | - | - | - |

Forbidden input states: none.

## Figures

| figure | corner | value | unit |
|---|---|---|---|
| `area_sites` | all | 7 | sites (LEF width 3.22 um / 0.46 um) |
| `area_um2` | all | 8.7584 | um^2 |
| `delay_a_q_rise` | tt_025C_1v80 | 0.2415 | ns |
| `delay_a_q_fall` | tt_025C_1v80 | 0.3486 | ns |
| `delay_b_q_rise` | tt_025C_1v80 | 0.2491 | ns |
| `delay_b_q_fall` | tt_025C_1v80 | 0.3477 | ns |
| `delay_a_q_rise` | ss_100C_1v60 | 0.3725 | ns |
| `delay_a_q_fall` | ss_100C_1v60 | 0.5281 | ns |
| `delay_b_q_rise` | ss_100C_1v60 | 0.3786 | ns |
| `delay_b_q_fall` | ss_100C_1v60 | 0.5265 | ns |
| `energy_cycle` | tt_025C_1v80 | 0.06999 | pJ per cycle (VPWR) |
| `energy_cycle_inputs` | tt_025C_1v80 | 0.000674 | pJ per cycle drawn from the input drivers (beside VPWR: the total is their sum) |
| `energy_cycle` | ss_100C_1v60 | 0.05584 | pJ per cycle (VPWR) |
| `energy_cycle_inputs` | ss_100C_1v60 | 0.0006131 | pJ per cycle drawn from the input drivers (beside VPWR: the total is their sum) |
| `leakage` | tt_025C_1v80 | 0.003647 | nW (cell_leakage_power) |
| `leakage` | ss_100C_1v60 | 0.007987 | nW (cell_leakage_power) |
| `swing_high_q` | tt_025C_1v80 | 1.8000 | V (vdd 1.8) |
| `swing_low_q` | tt_025C_1v80 | 0.0000 | V |
| `swing_high_q` | ss_100C_1v60 | 1.6000 | V (vdd 1.6) |
| `swing_low_q` | ss_100C_1v60 | 0.0000 | V |
| `rise_fall_ratio_a_q` | tt_025C_1v80 | 0.693 | rise / fall delay |
| `rise_fall_ratio_b_q` | tt_025C_1v80 | 0.716 | rise / fall delay |
| `input_skew_q_rise` | tt_025C_1v80 | 0.031 | (max-min)/mean of A, B->Q, rise |
| `input_skew_q_fall` | tt_025C_1v80 | 0.002 | (max-min)/mean of A, B->Q, fall |

## Targets (cells/yokecells__c2_1/cell.yaml targets; ratio and skew at tt_025C_1v80)

| target | band | measured | met |
|---|---|---|---|
| rise/fall ratio A->Q | 0.67 .. 1.5 | 0.693 | yes |
| rise/fall ratio B->Q | 0.67 .. 1.5 | 0.716 | yes |
| input skew A/B->Q rise | <= 0.25 | 0.031 | yes |
| input skew A/B->Q fall | <= 0.25 | 0.002 | yes |
| swing of Q within 0.02 V of the rails, tt_025C_1v80 | 0.02 V | 0.0000 / 0.0000 V | yes |
| swing of Q within 0.02 V of the rails, ss_100C_1v60 | 0.02 V | 0.0000 / 0.0000 V | yes |

## Comparison with kitref__maj3fb_1 (cells/yokecells__c2_1/cell.yaml compare; tt_025C_1v80, reference point)

Reference: refcells/kitref__maj3fb_1/cell.yaml, the kit's sky130_fd_sc_hd__maj3_1 with X fed back to C (a 2-input C-element; reference, not shipped). Measured as this cell is: area from the kit LEF MACRO sky130_fd_sc_hd__maj3_1 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef); worst delay = the largest cell_rise / cell_fall of every arc edge at the reference point and leakage = cell_leakage_power, from build/ref/lib/kitref__maj3fb_1__tt_025C_1v80.lib (yokechar on build/ref/kitref__maj3fb_1/kitref__maj3fb_1.spice, the kit's layout extracted with this library's recipe); energy: the same cycle on the same bench. Ratio = this cell / reference; targets are ratios.

| figure | unit | this cell | reference | ratio | target | met |
|---|---|---|---|---|---|---|
| area | sites | 7 | 8 | 0.875 | <= 0.875 | yes |
| worst_delay | ns | 0.3486 | 0.4434 | 0.786 | <= 0.55 | NO (GAPS.md) |
| energy | pJ per cycle | 0.06999 | 0.07527 | 0.930 | <= 1 | yes |
| leakage | nW | 0.003647 | 0.006283 | 0.580 | - | - |
