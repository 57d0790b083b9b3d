/* Only toy_dff_2, which has no output pin. */
library ("missing_cell") {
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    lu_table_template ("delay_template2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
    }
    cell ("toy_dff_2") {
        pin ("D") {
            capacitance : 0.0015;
            direction : "input";
        }
    }
}
