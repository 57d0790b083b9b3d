/* ab_pgen_1 at tt_025 as stand_in.spice gives it by hand at 0.05855 ns and 0.0121 pF. P's time constants are 1 kohm and 2 kohm times 22.1 fF, and cd's is 300 ps. The switches close 29.275 ps, 0.3 of the 97.58 ps ramp, after CLK's 50 % point. cell_rise is 29.275 ps + 1 kohm 22.1 fF ln 2, cell_fall 29.275 ps + 300 ps ln 2 + 2 kohm 22.1 fF ln 2, rise_transition 1 kohm 22.1 fF ln 4 and fall_transition 2 kohm 22.1 fF ln 4. */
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
                    values ("0.0214049, 0.0240805, 0.0267562, 0.0294318, 0.0321074", \
                            "0.0285399, 0.0321074, 0.0356749, 0.0392425, 0.04281", \
                            "0.0356749, 0.0401341, 0.0445936, 0.0490531, 0.0535123", \
                            "0.04281, 0.0481611, 0.0535123, 0.0588637, 0.0642148", \
                            "0.0499447, 0.0561878, 0.0624309, 0.068674, 0.0749171");
                }
                rise_transition ("delay_template5x5") {
                    index_1 ("0.01, 0.02602, 0.05855, 0.08782, 0.13172");
                    index_2 ("0.0, 0.0084, 0.0121, 0.01742, 0.02508");
                    values ("0.0147058, 0.016544, 0.0183823, 0.0202205, 0.0220587", \
                            "0.0196077, 0.0220587, 0.0245097, 0.0269606, 0.0294116", \
                            "0.0245097, 0.0275734, 0.0306371, 0.0337008, 0.0367645", \
                            "0.0294116, 0.0330881, 0.0367645, 0.040441, 0.0441174", \
                            "0.0343136, 0.0386027, 0.0428919, 0.0471811, 0.0514703");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_sense : "negative_unate";
                cell_fall ("delay_template5x5") {
                    index_1 ("0.01, 0.02602, 0.05855, 0.08782, 0.13172");
                    index_2 ("0.0, 0.0084, 0.0121, 0.01742, 0.02508");
                    values ("0.128569, 0.14464, 0.160712, 0.176782, 0.192854", \
                            "0.171426, 0.192854, 0.214282, 0.235711, 0.257139", \
                            "0.214282, 0.241067, 0.267853, 0.294639, 0.321424", \
                            "0.257139, 0.289281, 0.321424, 0.353566, 0.385708", \
                            "0.299995, 0.337494, 0.374994, 0.412493, 0.449993");
                }
                fall_transition ("delay_template5x5") {
                    index_1 ("0.01, 0.02602, 0.05855, 0.08782, 0.13172");
                    index_2 ("0.0, 0.0084, 0.0121, 0.01742, 0.02508");
                    values ("0.0294116, 0.0330881, 0.0367645, 0.040441, 0.0441174", \
                            "0.0392155, 0.0441174, 0.0490194, 0.0539213, 0.0588232", \
                            "0.0490194, 0.0551468, 0.0612742, 0.0674016, 0.073529", \
                            "0.0588232, 0.0661761, 0.073529, 0.0808819, 0.0882348", \
                            "0.0686271, 0.0772055, 0.0857839, 0.0943623, 0.102941");
                }
            }
        }
    }
}
