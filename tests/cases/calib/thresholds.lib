/* tests/cases/calib/thresholds.lib: a library header for tests/test_calibration.py, with
   thresholds and a slew derate unlike the kit's (10-90 % rise, 30-70 % fall, input 40/60 %,
   output 45/55 %, derate 0.5), so the independent bench must read them, not assume 20-80/50/1. */
library ("calib_case") {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0, "pf");
    input_threshold_pct_rise : 40.0;
    input_threshold_pct_fall : 60.0;
    output_threshold_pct_rise : 45.0;
    output_threshold_pct_fall : 55.0;
    slew_lower_threshold_pct_rise : 10.0;
    slew_upper_threshold_pct_rise : 90.0;
    slew_lower_threshold_pct_fall : 30.0;
    slew_upper_threshold_pct_fall : 70.0;
    slew_derate_from_library : 0.5;
    nom_voltage : 1.8;
    nom_temperature : 25.0;
}
