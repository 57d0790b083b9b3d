/* A template with load as index_1 and input transition as index_2. */
library ("swapped") {
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    lu_table_template ("delay_template2x2") {
        variable_1 : "total_output_net_capacitance";
        variable_2 : "input_net_transition";
    }
    cell ("toy_dff_1") {
        pin ("Q") {
            direction : "output";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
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
