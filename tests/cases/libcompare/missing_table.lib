/* theirs.lib without fall_transition. */
library ("theirs") {
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    lu_table_template ("delay_template2x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
    }
    lu_table_template ("constraint_template2x2") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
    }
    cell ("toy_dff_1") {
        area : 10.0;
        pin ("CLK") {
            capacitance : 0.0020;
            clock : "true";
            direction : "input";
        }
        pin ("D") {
            capacitance : 0.0015;
            direction : "input";
            timing () {
                related_pin : "CLK";
                rise_constraint ("constraint_template2x2") {
                    index_1("0.01, 0.10");
                    index_2("0.01, 0.10");
                    values("0.050, 0.060", \
                        "0.070, 0.080");
                }
                timing_type : "setup_rising";
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                cell_rise ("delay_template2x3") {
                    index_1("0.01, 0.10");
                    index_2("0.0, 0.01, 0.02");
                    values("0.100, 0.200, 0.300", \
                        "0.150, 0.270, 0.390");
                }
                cell_fall ("delay_template2x3") {
                    index_1("0.01, 0.10");
                    index_2("0.0, 0.01, 0.02");
                    values("0.120, 0.180, 0.240", \
                        "0.160, 0.220, 0.280");
                }
                rise_transition ("delay_template2x3") {
                    index_1("0.01, 0.10");
                    index_2("0.0, 0.01, 0.02");
                    values("0.020, 0.080, 0.140", \
                        "0.040, 0.100, 0.160");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
    }
}
