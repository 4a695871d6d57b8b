/* Synthetic Liberty (tests/cases/minmax): two cells whose output transitions differ, the
   largest entry (2.4 ns) in the rise table of one and in the fall table of the other, at no
   table corner; the least entry (0.04 ns) in the other table. Read by tests/test_spec.py
   (worst_transitions, both orders). */
library ("minmax_tt") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0000000000, "pf");
    lu_table_template ("delay_template_2x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.1");
        index_2("0.001, 0.01, 0.05");
    }
    cell ("mm__rise_1") {
        area : 1.0;
        pin ("A") {
            direction : "input";
            capacitance : 0.0020;
        }
        pin ("Y") {
            direction : "output";
            function : "A";
            max_capacitance : 0.05;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_rise ("delay_template_2x3") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01, 0.05");
                    values("0.10, 0.20, 0.30", "0.12, 0.22, 0.32");
                }
                cell_fall ("delay_template_2x3") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01, 0.05");
                    values("0.11, 0.21, 0.31", "0.13, 0.23, 0.33");
                }
                rise_transition ("delay_template_2x3") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01, 0.05");
                    values("0.05, 2.40, 0.90", "0.06, 1.10, 0.95");
                }
                fall_transition ("delay_template_2x3") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01, 0.05");
                    values("0.04, 0.70, 1.60", "0.05, 0.80, 1.70");
                }
            }
        }
    }
    cell ("mm__fall_1") {
        area : 1.0;
        pin ("A") {
            direction : "input";
            capacitance : 0.0020;
        }
        pin ("Y") {
            direction : "output";
            function : "A";
            max_capacitance : 0.05;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_rise ("delay_template_2x3") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01, 0.05");
                    values("0.10, 0.20, 0.30", "0.12, 0.22, 0.32");
                }
                cell_fall ("delay_template_2x3") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01, 0.05");
                    values("0.11, 0.21, 0.31", "0.13, 0.23, 0.33");
                }
                rise_transition ("delay_template_2x3") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01, 0.05");
                    values("0.04, 0.70, 1.60", "0.05, 0.80, 1.70");
                }
                fall_transition ("delay_template_2x3") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01, 0.05");
                    values("0.05, 2.40, 0.90", "0.06, 1.10, 0.95");
                }
            }
        }
    }
}
