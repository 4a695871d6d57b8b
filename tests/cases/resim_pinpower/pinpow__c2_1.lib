/* A synthetic library for tests/test_resim.py::test_pin_power_largest_hidden_toggle (no
   simulation): a two-input cell whose input-pin power per direction is the largest energy of the
   edges that switch no output (bench figures in edges.json); B fall, whose every edge switches Q,
   has none. */
library ("pinpow__tt_025C_1v80") {
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1.0000000000, "pf");
    operating_conditions ("tt_025C_1v80") {
        temperature : 25.0000000000;
        voltage : 1.8000000000;
    }
    power_lut_template ("input_energy_template_3") {
        variable_1 : "input_transition_time";
        index_1("0.0100000000, 0.1220000000, 1.5000000000");
    }
    cell ("pinpow__c2_1") {
        pin ("A") {
            direction : "input";
            internal_power () {
                rise_power ("input_energy_template_3") {
                    index_1("0.0100000000, 0.1220000000, 1.5000000000");
                    values("0.0003000000, 0.0003200000, 0.0006000000");
                }
                fall_power ("input_energy_template_3") {
                    index_1("0.0100000000, 0.1220000000, 1.5000000000");
                    values("-0.0001000000, -0.0000900000, 0.0001200000");
                }
            }
        }
        pin ("B") {
            direction : "input";
            internal_power () {
                rise_power ("input_energy_template_3") {
                    index_1("0.0100000000, 0.1220000000, 1.5000000000");
                    values("0.0004000000, 0.0004100000, 0.0007000000");
                }
            }
        }
        pin ("Q") {
            direction : "output";
        }
    }
}
