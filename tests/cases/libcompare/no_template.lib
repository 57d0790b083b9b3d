/* A table whose template the library does not define. */
library ("no_template") {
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
                timing_type : "rising_edge";
                cell_rise ("delay_template9x9") {
                    index_1("0.01, 0.10");
                    index_2("0.0, 0.02");
                    values("0.100, 0.300", \
                        "0.150, 0.390");
                }
            }
        }
    }
}
