// Small dual-rail netlists for the depth count, one case a module

// A reaches Y through u1 alone and through u2 then u1
module short_first (A_P, A_N, Y_P, Y_N);
  input A_P, A_N;
  output Y_P, Y_N;
  wire b_p, b_n;
  HNAND2_1 u1 (.PA(A_P), .NA(A_N), .PB(b_p), .NB(b_n), .POUT(Y_P), .NOUT(Y_N));
  HINV_1 u2 (.PIN(A_P), .NIN(A_N), .POUT(b_p), .NOUT(b_n));
endmodule

// the same paths with the two gates named the other way round
module short_last (A_P, A_N, Y_P, Y_N);
  input A_P, A_N;
  output Y_P, Y_N;
  wire b_p, b_n;
  HINV_1 u1 (.PIN(A_P), .NIN(A_N), .POUT(b_p), .NOUT(b_n));
  HNAND2_1 u2 (.PA(b_p), .NA(b_n), .PB(A_P), .NB(A_N), .POUT(Y_P), .NOUT(Y_N));
endmodule

// A_P is one gate from Y and A_N two
module short_p (A_P, A_N, Y_P, Y_N);
  input A_P, A_N;
  output Y_P, Y_N;
  wire b_p, b_n;
  HINV_1 u1 (.PIN(A_P), .NIN(b_n), .POUT(Y_P), .NOUT(Y_N));
  HINV_1 u2 (.PIN(A_N), .NIN(A_N), .POUT(b_p), .NOUT(b_n));
endmodule

// A_N is one gate from Y and A_P two
module short_n (A_P, A_N, Y_P, Y_N);
  input A_P, A_N;
  output Y_P, Y_N;
  wire b_p, b_n;
  HINV_1 u1 (.PIN(b_p), .NIN(A_N), .POUT(Y_P), .NOUT(Y_N));
  HINV_1 u2 (.PIN(A_P), .NIN(A_P), .POUT(b_p), .NOUT(b_n));
endmodule

// u1 and u2 feed each other
module loop (A_P, A_N, Y_P, Y_N);
  input A_P, A_N;
  output Y_P, Y_N;
  wire b_p, b_n, c_p, c_n;
  HNAND2_1 u1 (.PA(A_P), .NA(A_N), .PB(c_p), .NB(c_n), .POUT(b_p), .NOUT(b_n));
  HINV_1 u2 (.PIN(b_p), .NIN(b_n), .POUT(c_p), .NOUT(c_n));
  HINV_1 u3 (.PIN(b_p), .NIN(b_n), .POUT(Y_P), .NOUT(Y_N));
endmodule

// C drives a gate whose outputs go nowhere
module dead_end (A_P, A_N, C_P, C_N, Y_P, Y_N);
  input A_P, A_N, C_P, C_N;
  output Y_P, Y_N;
  wire b_p, b_n;
  HINV_1 u1 (.PIN(A_P), .NIN(A_N), .POUT(Y_P), .NOUT(Y_N));
  HINV_1 u2 (.PIN(C_P), .NIN(C_N), .POUT(b_p), .NOUT(b_n));
endmodule
