// Four HINV_1 in a chain, loaded by a fifth
module hinv_1_chain4 (PIN, NIN, POUT, NOUT);
  input PIN;
  input NIN;
  output POUT;
  output NOUT;

  wire p1, n1, p2, n2, p3, n3;

  HINV_1 stage1 (.PIN(PIN), .NIN(NIN), .POUT(p1), .NOUT(n1));
  HINV_1 stage2 (.PIN(p1), .NIN(n1), .POUT(p2), .NOUT(n2));
  HINV_1 stage3 (.PIN(p2), .NIN(n2), .POUT(p3), .NOUT(n3));
  HINV_1 stage4 (.PIN(p3), .NIN(n3), .POUT(POUT), .NOUT(NOUT));
  HINV_1 load (.PIN(POUT), .NIN(NOUT), .POUT(), .NOUT());
endmodule
