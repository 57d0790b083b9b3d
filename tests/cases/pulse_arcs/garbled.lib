/* tt_025.lib cut off inside the cell_rise table. */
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

    lu_table_template ("delay_template5x5") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1.00000, 2.00000, 3.00000, 4.00000, 5.00000");
        index_2 ("1.00000, 2.00000, 3.00000, 4.00000, 5.00000");
    }

    cell ("ab_pgen_1") {
        area : 27.1728;
        pin ("CLK") {
            direction : "input";
            capacitance : 0.00529949;
            clock : "true";
        }
        pin ("P") {
            direction : "output";
            pulse_clock : "rise_triggered_high_pulse";
            max_capacitance : 0.0250800;
            timing () {
                related_pin : "CLK";
                timing_sense : "positive_unate";
                cell_rise ("delay_template5x5") {
                    index_1 ("0.01, 0.02602, 0.05855, 0.08782, 0.13172");
                    index_2 ("0.0, 0.0084, 0.0121, 0.01742, 0.02508");
                    values ("0.0384, 0.0432, 0.048, 0.0528, 0.0576", \
                            "0.0512, 0.0576, 0.064, 0.0704, 0.0768", \
                            "0.064, 0.07
