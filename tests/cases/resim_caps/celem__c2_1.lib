/* A synthetic library for tests/test_resim.py::test_pin_caps_worst_state (no simulation): one
   C-element whose pin A draws 2.0 fF from one state and 2.8 fF from another (a 29 % spread);
   its Liberty gives the worst state's figures. The bench figures are in edges.json. */
library ("celem__tt_025C_1v80") {
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1.0000000000, "pf");
    operating_conditions ("tt_025C_1v80") {
        temperature : 25.0000000000;
        voltage : 1.8000000000;
    }
    cell ("celem__c2_1") {
        pin ("A") {
            direction : "input";
            capacitance : 0.0027000000;
            rise_capacitance : 0.0028000000;
            fall_capacitance : 0.0026000000;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0021000000;
            rise_capacitance : 0.0021000000;
            fall_capacitance : 0.0021000000;
        }
        pin ("Q") {
            direction : "output";
        }
    }
}
