/* An arc of Q from a pin that the latch does not have. */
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

    lu_table_template ("delay_template2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1.00000, 2.00000");
        index_2 ("1.00000, 2.00000");
    }
    cell ("ab_grid_latch") {
        area : 10.0;
        latch ("IQ","IQN") {
            enable : "GATE";
            data_in : "D";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("GATE") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "D";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                cell_rise ("delay_template2x2") {
                    index_1 ("0.01, 0.0585");
                    index_2 ("0.0, 0.0209");
                    values ("0.100, 0.200", \
                            "0.110, 0.210");
                }
                rise_transition ("delay_template2x2") {
                    index_1 ("0.01, 0.0585");
                    index_2 ("0.0, 0.0209");
                    values ("0.020, 0.150", \
                            "0.020, 0.150");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template2x2") {
                    index_1 ("0.01, 0.0585");
                    index_2 ("0.0, 0.0209");
                    values ("0.120, 0.220", \
                            "0.130, 0.230");
                }
                rise_transition ("delay_template2x2") {
                    index_1 ("0.01, 0.0585");
                    index_2 ("0.0, 0.0209");
                    values ("0.020, 0.150", \
                            "0.020, 0.150");
                }
            }
            timing () {
                related_pin : "SET_B";
                timing_type : "preset";
                timing_sense : "non_unate";
                cell_rise ("delay_template2x2") {
                    index_1 ("0.01, 0.0585");
                    index_2 ("0.0, 0.0209");
                    values ("0.120, 0.220", \
                            "0.130, 0.230");
                }
                rise_transition ("delay_template2x2") {
                    index_1 ("0.01, 0.0585");
                    index_2 ("0.0, 0.0209");
                    values ("0.020, 0.150", \
                            "0.020, 0.150");
                }
            }
        }
    }
}
