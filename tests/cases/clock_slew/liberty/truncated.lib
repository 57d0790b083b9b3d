library ("case") {
    cell ("ab_pgen_1") {
        pin ("CLK") {
            direction : "input";
            capacitance : 0.00529949;
        }
        pin ("P") {
            direction : "output";
