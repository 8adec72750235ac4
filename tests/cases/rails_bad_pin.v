// A netlist that yosys reads but cannot bind: HMERGE_1 has no pin NINN
module merge_bad_pin (A_P, A_N, Y);
  input A_P, A_N;
  output Y;
  wire b_p, b_n;
  HINV_1 u1 (.PIN(A_P), .NIN(A_N), .POUT(b_p), .NOUT(b_n));
  HMERGE_1 u2 (.PIN(b_p), .NINN(b_n), .Y(Y));
endmodule
