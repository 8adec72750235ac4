// Two HINV_1 in a chain into HMERGE_1
module hinv_1_merge (PIN, NIN, Y);
  input PIN;
  input NIN;
  output Y;

  wire p1, n1, p2, n2;

  HINV_1 stage1 (.PIN(PIN), .NIN(NIN), .POUT(p1), .NOUT(n1));
  HINV_1 stage2 (.PIN(p1), .NIN(n1), .POUT(p2), .NOUT(n2));
  HMERGE_1 merge (.PIN(p2), .NIN(n2), .Y(Y));
endmodule
