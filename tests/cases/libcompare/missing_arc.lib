/* An arc on the falling edge of CLK, which theirs.lib does not have. */
library ("missing_arc") {
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    lu_table_template ("delay_template2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
    }
    cell ("toy_dff_1") {
        pin ("Q") {
            direction : "output";
            timing () {
                related_pin : "CLK";
                timing_type : "falling_edge";
                cell_rise ("delay_template2x2") {
                    index_1("0.01, 0.10");
                    index_2("0.0, 0.02");
                    values("0.100, 0.300", \
                        "0.150, 0.390");
                }
            }
        }
    }
}
