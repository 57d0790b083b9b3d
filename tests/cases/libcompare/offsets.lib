/* toy_dff_1 of theirs.lib with known errors at each grid point, in the role of ours. */
library ("offsets") {
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    lu_table_template ("delay_template2x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
    }
    cell ("toy_dff_1") {
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                /* -10 %, +2 %, 0 % and +1 %, 0 %, +4 % */
                cell_rise ("delay_template2x3") {
                    index_1("0.01, 0.10");
                    index_2("0.0, 0.01, 0.02");
                    values("0.090, 0.204, 0.300", \
                        "0.1515, 0.270, 0.4056");
                }
                /* +3 %, 0 %, 0 % and +1 %, 0 %, -5 % */
                cell_fall ("delay_template2x3") {
                    index_1("0.01, 0.10");
                    index_2("0.0, 0.01, 0.02");
                    values("0.1236, 0.180, 0.240", \
                        "0.1616, 0.220, 0.266");
                }
                /* +20 %, -5 %, +3 % and +10 %, 0 %, +1 % */
                rise_transition ("delay_template2x3") {
                    index_1("0.01, 0.10");
                    index_2("0.0, 0.01, 0.02");
                    values("0.024, 0.076, 0.1442", \
                        "0.044, 0.100, 0.1616");
                }
                /* -2 %, 0 %, +6 % and 0 %, 0 %, +10 % */
                fall_transition ("delay_template2x3") {
                    index_1("0.01, 0.10");
                    index_2("0.0, 0.01, 0.02");
                    values("0.0098, 0.050, 0.0954", \
                        "0.030, 0.070, 0.121");
                }
            }
        }
    }
}
