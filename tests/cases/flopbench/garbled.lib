/* A made-up library for the tests of scripts/liberty_check.py. */
library ("small") {
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    cell ("toy_dff_1") {
        area : 10.0;
        pin ("CLK") {
            capacitance : 0.0020;
            clock : "true";
            direction : "input";
            internal_power () {
                fall_power ("scalar1") {
                    index_1("0.01, 0.10");
                    values("0.010, 0.020");
                }
                rise_power ("scalar1") {
                    index_1("0.01, 0.10");
                    values("0.030, 0.050");
                }
            }
        }
        pin ("D") {
            capacitance : 0.0015;
            direction : "input";
            timing () {
                related_pin : "CLK";
                rise_constraint ("sethold") {
                    index_1("0.01, 0.10");
                    index_2("0.01, 0.10");
                    values("0.050, 0.060", \
                        "0.070, 0.080");
                }
                fall_constraint ("sethold") {
                    index_1("0.01, 0.10");
                    index_2("0.01, 0.10");
                    values("0.100, 0.110", \
                        "0.120, 0.130");
                }
                timing_type : "setup_rising";
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                cell_rise ("delay") {
                    index_1("0.01, 0.10");
                    index_2("0.0, 0.02");
                    values("0.100, 0.2 0 0" ( \
                        "0.140, 0.240");
                }
                cell_fall ("delay") {
                    index_1("0.01, 0.10");
                    index_2("0.0, 0.02");
                    values("0.150, 0.250", \
                        "0.190, 0.290");
                }
                timing_type : "rising_edge";
            }
        }
    }
}
