/* tests/cases/docs/case.lib: a small library for tests/test_docs.py (not a library cell).
   Leakage in pW and time in ps, so the reader's unit scales are exercised. Two cells hold the
   same leakage states in opposite orders (a min/max that swapped would show). */
library ("docs_case") {
    time_unit : "1ps";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1pW";
    capacitive_load_unit (1.0, "ff");
    lu_table_template ("delay_template_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("10.0, 100.0");
        index_2("1.0, 10.0");
    }
    cell ("case_up") {
        area : 4.5;
        cell_leakage_power : 2.5;
        leakage_power () { when : "!A"; value : 1.25; }
        leakage_power () { when : "A"; value : 3.75; }
        pin ("A") { direction : "input"; capacitance : 1.5; }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("delay_template_2x2") {
                    index_1("10.0, 100.0");
                    index_2("1.0, 10.0");
                    values("20.0, 40.0", "30.0, 55.0");
                }
            }
        }
    }
    cell ("case_down") {
        area : 4.5;
        cell_leakage_power : 2.5;
        leakage_power () { when : "A"; value : 3.75; }
        leakage_power () { when : "!A"; value : 1.25; }
        pin ("A") { direction : "input"; capacitance : 1.5; }
    }
}
