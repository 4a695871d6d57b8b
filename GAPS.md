# Gaps: figures not yet met

Each row is a figure the project has fixed and not yet met. CI prints this file; no release is
cut while it holds a row.

| cell / area | figure | target | measured | test |
|---|---|---|---|---|
| yokecells__gsrf2_1 | output transition of `Q` at `tt_025C_1v80` within max_transition (every table point up to max_capacitance) | 1.5 ns | 1.886 ns (fall) at input slew 0.650743 ns, load 2.4 fF: at light loads the output falls in two steps (a first fall, a bump back, then the rest), so its 80-20 % time spans both | tests/test_spec.py::test_output_transition_within_max_transition |
| yokecells__gsrf2_1 | output transition of `Q_N` at `tt_025C_1v80` within max_transition (every table point up to max_capacitance) | 1.5 ns | 2.274 ns (fall) at input slew 0.650743 ns, load 2.4 fF: at light loads the output falls in two steps (a first fall, a bump back, then the rest), so its 80-20 % time spans both | tests/test_spec.py::test_output_transition_within_max_transition |
| yokecells__gsrf2_1 | output transition of `Q` at `ss_100C_1v60` within max_transition (every table point up to max_capacitance) | 1.5 ns | 3.154 ns (fall) at input slew 0.650743 ns, load 2.4 fF: at light loads the output falls in two steps (a first fall, a bump back, then the rest), so its 80-20 % time spans both | tests/test_spec.py::test_output_transition_within_max_transition |
| yokecells__gsrf2_1 | output transition of `Q_N` at `ss_100C_1v60` within max_transition (every table point up to max_capacitance) | 1.5 ns | 3.842 ns (fall) at input slew 0.650743 ns, load 2.4 fF: at light loads the output falls in two steps (a first fall, a bump back, then the rest), so its 80-20 % time spans both | tests/test_spec.py::test_output_transition_within_max_transition |
| yokecells__c2_1 | `worst_delay` against `kitref__maj3fb_1` at `tt_025C_1v80` (ratio of the largest arc delay at the reference point) | <= 0.55 | 0.786: 0.349 ns (A->Q fall) against 0.443 ns; the 7-site core (pMOS 0.55 under the strap, nMOS 0.42) pulls its inner node more slowly than the old 9-site one (0.654) | tests/test_report.py::test_compare_targets_or_gaps |
