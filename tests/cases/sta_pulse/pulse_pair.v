// One pulse generator whose P opens two pulsed latches in series
module pulse_pair (clk, d, q);
    input clk;
    input d;
    output q;

    wire pulse;
    wire middle;

    ab_pgen_1 generator (.CLK(clk), .P(pulse));
    ab_dlxtp_p_1 first (.D(d), .GATE(pulse), .Q(middle));
    ab_dlxtp_p_1 second (.D(middle), .GATE(pulse), .Q(q));
endmodule
