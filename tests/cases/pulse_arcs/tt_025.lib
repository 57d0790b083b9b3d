/* ab_pgen_1 at tt_025 with both CLK to P arcs; at 0.05855 ns and 0.0121 pF cell_rise is 80 ps, rise_transition 30 ps, cell_fall 200 ps and fall_transition 20 ps. */
library ("ablat__tt_025") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1.00000, "pf");
    input_threshold_pct_rise : 50.0000;
    input_threshold_pct_fall : 50.0000;
    output_threshold_pct_rise : 50.0000;
    output_threshold_pct_fall : 50.0000;
    slew_lower_threshold_pct_rise : 20.0000;
    slew_lower_threshold_pct_fall : 20.0000;
    slew_upper_threshold_pct_rise : 80.0000;
    slew_upper_threshold_pct_fall : 80.0000;
    slew_derate_from_library : 1.00000;
    operating_conditions ("tt_025") {
        process : 1.00000;
        voltage : 1.80000;
        temperature : 25.0000;
    }
    default_operating_conditions : "tt_025";

    lu_table_template ("delay_template5x5") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1.00000, 2.00000, 3.00000, 4.00000, 5.00000");
        index_2 ("1.00000, 2.00000, 3.00000, 4.00000, 5.00000");
    }

    cell ("ab_pgen_1") {
        area : 27.1728;
        pin ("CLK") {
            direction : "input";
            capacitance : 0.00529949;
            clock : "true";
        }
        pin ("P") {
            direction : "output";
            pulse_clock : "rise_triggered_high_pulse";
            max_capacitance : 0.0250800;
            timing () {
                related_pin : "CLK";
                timing_sense : "positive_unate";
                cell_rise ("delay_template5x5") {
                    index_1 ("0.01, 0.02602, 0.05855, 0.08782, 0.13172");
                    index_2 ("0.0, 0.0084, 0.0121, 0.01742, 0.02508");
                    values ("0.0384, 0.0432, 0.048, 0.0528, 0.0576", \
                            "0.0512, 0.0576, 0.064, 0.0704, 0.0768", \
                            "0.064, 0.072, 0.08, 0.088, 0.096", \
                            "0.0768, 0.0864, 0.096, 0.1056, 0.1152", \
                            "0.0896, 0.1008, 0.112, 0.1232, 0.1344");
                }
                rise_transition ("delay_template5x5") {
                    index_1 ("0.01, 0.02602, 0.05855, 0.08782, 0.13172");
                    index_2 ("0.0, 0.0084, 0.0121, 0.01742, 0.02508");
                    values ("0.0144, 0.0162, 0.018, 0.0198, 0.0216", \
                            "0.0192, 0.0216, 0.024, 0.0264, 0.0288", \
                            "0.024, 0.027, 0.03, 0.033, 0.036", \
                            "0.0288, 0.0324, 0.036, 0.0396, 0.0432", \
                            "0.0336, 0.0378, 0.042, 0.0462, 0.0504");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_sense : "negative_unate";
                cell_fall ("delay_template5x5") {
                    index_1 ("0.01, 0.02602, 0.05855, 0.08782, 0.13172");
                    index_2 ("0.0, 0.0084, 0.0121, 0.01742, 0.02508");
                    values ("0.096, 0.108, 0.12, 0.132, 0.144", \
                            "0.128, 0.144, 0.16, 0.176, 0.192", \
                            "0.16, 0.18, 0.2, 0.22, 0.24", \
                            "0.192, 0.216, 0.24, 0.264, 0.288", \
                            "0.224, 0.252, 0.28, 0.308, 0.336");
                }
                fall_transition ("delay_template5x5") {
                    index_1 ("0.01, 0.02602, 0.05855, 0.08782, 0.13172");
                    index_2 ("0.0, 0.0084, 0.0121, 0.01742, 0.02508");
                    values ("0.0096, 0.0108, 0.012, 0.0132, 0.0144", \
                            "0.0128, 0.0144, 0.016, 0.0176, 0.0192", \
                            "0.016, 0.018, 0.02, 0.022, 0.024", \
                            "0.0192, 0.0216, 0.024, 0.0264, 0.0288", \
                            "0.0224, 0.0252, 0.028, 0.0308, 0.0336");
                }
            }
        }
    }
}
