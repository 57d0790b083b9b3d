library ("case") {
    cell ("ab_pgen_1") {
        pin ("CLK") {
            direction : "input";
            capacitance : 0.00529949;
        }
        pin ("P") {
            direction : "output";
            max_capacitance : 0.0209000;
        }
    }
    cell ("ab_dlxtp_p_1") {
        pin ("GATE") {
            direction : "input";
            rise_capacitance : 0.00168994;
            fall_capacitance : 0.00168064;
            capacitance : 0.00168994;
        }
    }
}
