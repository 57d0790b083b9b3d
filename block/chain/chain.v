// Shift chain of every ablat row cell, from D to Q
module chain (CLK, D, Q);
  input CLK;
  input D;
  output Q;

  wire pulse;
  wire stage1;
  wire stage2;
  wire stage3;
  wire stage4;

  // The latch takes D from the pin, because a pulsed latch fed by another on
  // the same pulse would let data race through both.
  ab_pgen_1 pulse_gen (.CLK(CLK), .P(pulse));
  ab_dlxtp_p_1 latch (.D(D), .GATE(pulse), .Q(stage1));

  // Flip-flops
  ab_dfxtp_tspc_1 tspc1 (.D(stage1), .CLK(CLK), .Q(stage2));
  ab_dfxtp_sft_1 sft1 (.D(stage2), .CLK(CLK), .Q(stage3));
  ab_dfxtp_tspc_1 tspc2 (.D(stage3), .CLK(CLK), .Q(stage4));
  ab_dfxtp_sft_1 sft2 (.D(stage4), .CLK(CLK), .Q(Q));
endmodule
