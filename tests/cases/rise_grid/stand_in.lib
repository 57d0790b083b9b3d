/* The stand-ins of stand_in.spice at tt_025 (1.8 V) as they are worked out by hand. Q is the RC response to the input's straight ramp, whose full length is the index value over 0.6, with RC of 1 kohm times 10 fF of its own and the load. Below the ramp's end T, Q is VDD/T (t - RC (1 - exp(-t/RC))), and after it VDD (1 - RC/T exp(-(t - T)/RC) (1 - exp(-T/RC))). Each crossing is the root of that, so cell_rise is the 50 % root less T/2, and rise_transition the 80 % root less the 20 % root. */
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
                    values ("0.00805864, 0.0217919", \
                            "0.00997183, 0.0283513");
                }
                rise_transition ("delay_template2x2") {
                    index_1 ("0.01, 0.0585");
                    index_2 ("0.0, 0.0209");
                    values ("0.0161151, 0.0428833", \
                            "0.0590517, 0.0677577");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template2x2") {
                    index_1 ("0.01, 0.0585");
                    index_2 ("0.0, 0.0209");
                    values ("0.00805864, 0.0217919", \
                            "0.00997183, 0.0283513");
                }
                rise_transition ("delay_template2x2") {
                    index_1 ("0.01, 0.0585");
                    index_2 ("0.0, 0.0209");
                    values ("0.0161151, 0.0428833", \
                            "0.0590517, 0.0677577");
                }
            }
        }
    }
    cell ("ab_grid_flop") {
        area : 10.0;
        ff ("IQ","IQN") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template2x2") {
                    index_1 ("0.01, 0.0585");
                    index_2 ("0.0, 0.0209");
                    values ("0.00805864, 0.0217919", \
                            "0.00997183, 0.0283513");
                }
                rise_transition ("delay_template2x2") {
                    index_1 ("0.01, 0.0585");
                    index_2 ("0.0, 0.0209");
                    values ("0.0161151, 0.0428833", \
                            "0.0590517, 0.0677577");
                }
            }
        }
    }
}
