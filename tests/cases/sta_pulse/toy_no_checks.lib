/* toy.lib without the setup and hold of the latch, which are then taken as zero */
library ("sta_pulse_toy") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.00000, "pf");
    pulling_resistance_unit : "1kohm";
    input_threshold_pct_rise : 50.0000;
    input_threshold_pct_fall : 50.0000;
    output_threshold_pct_rise : 50.0000;
    output_threshold_pct_fall : 50.0000;
    slew_lower_threshold_pct_rise : 20.0000;
    slew_lower_threshold_pct_fall : 20.0000;
    slew_upper_threshold_pct_rise : 80.0000;
    slew_upper_threshold_pct_fall : 80.0000;
    slew_derate_from_library : 1.00000;
    nom_process : 1.00000;
    nom_voltage : 1.80000;
    nom_temperature : 25.0000;
    default_max_transition : 1.50000;

    lu_table_template ("delay_template1x1") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1.00000");
        index_2 ("1.00000");
    }
    lu_table_template ("constraint_template1x1") {
        variable_1 : "constrained_pin_transition";
        variable_2 : "related_pin_transition";
        index_1 ("1.00000");
        index_2 ("1.00000");
    }

    /* P rises 0.12 ns and falls 0.30 ns after the CLK rise, a pulse of 0.18 ns */
    cell ("ab_pgen_1") {
        area : 27.1728;
        pin ("CLK") {
            direction : "input";
            capacitance : 0.00500000;
            clock : "true";
            max_transition : 0.131720;
        }
        pin ("P") {
            direction : "output";
            pulse_clock : "rise_triggered_high_pulse";
            max_capacitance : 0.0250800;
            timing () {
                related_pin : "CLK";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                cell_rise ("delay_template1x1") {
                    index_1 ("0.0585500");
                    index_2 ("0.0121000");
                    values ("0.120000");
                }
                rise_transition ("delay_template1x1") {
                    index_1 ("0.0585500");
                    index_2 ("0.0121000");
                    values ("0.0200000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "combinational";
                timing_sense : "negative_unate";
                cell_fall ("delay_template1x1") {
                    index_1 ("0.0585500");
                    index_2 ("0.0121000");
                    values ("0.300000");
                }
                fall_transition ("delay_template1x1") {
                    index_1 ("0.0585500");
                    index_2 ("0.0121000");
                    values ("0.0300000");
                }
            }
        }
    }

    /* GATE to Q 0.04 ns, D to Q 0.05 ns */
    cell ("ab_dlxtp_p_1") {
        area : 19.1808;
        latch ("IQ","IQN") {
            enable : "GATE";
            data_in : "D";
        }
        pin ("GATE") {
            direction : "input";
            rise_capacitance : 0.00169213;
            fall_capacitance : 0.00168064;
            capacitance : 0.00169213;
            clock : "true";
            max_transition : 1.50000;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.00200000;
            max_transition : 1.50000;
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.155250;
            timing () {
                related_pin : "D";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                cell_rise ("delay_template1x1") {
                    index_1 ("0.0200000");
                    index_2 ("0.00200000");
                    values ("0.0500000");
                }
                cell_fall ("delay_template1x1") {
                    index_1 ("0.0200000");
                    index_2 ("0.00200000");
                    values ("0.0500000");
                }
                rise_transition ("delay_template1x1") {
                    index_1 ("0.0200000");
                    index_2 ("0.00200000");
                    values ("0.0200000");
                }
                fall_transition ("delay_template1x1") {
                    index_1 ("0.0200000");
                    index_2 ("0.00200000");
                    values ("0.0200000");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template1x1") {
                    index_1 ("0.0200000");
                    index_2 ("0.00200000");
                    values ("0.0400000");
                }
                cell_fall ("delay_template1x1") {
                    index_1 ("0.0200000");
                    index_2 ("0.00200000");
                    values ("0.0400000");
                }
                rise_transition ("delay_template1x1") {
                    index_1 ("0.0200000");
                    index_2 ("0.00200000");
                    values ("0.0200000");
                }
                fall_transition ("delay_template1x1") {
                    index_1 ("0.0200000");
                    index_2 ("0.00200000");
                    values ("0.0200000");
                }
            }
        }
    }
}
