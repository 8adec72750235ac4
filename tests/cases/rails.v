// Small dual-rail netlists for the rail check, one case a module

module chain_ok (A_P, A_N, Y_P, Y_N);
  input A_P, A_N;
  output Y_P, Y_N;
  wire b_p, b_n;
  HINV_1 u1 (.PIN(A_P), .NIN(A_N), .POUT(b_p), .NOUT(b_n));
  HINV_1 u2 (.PIN(b_p), .NIN(b_n), .POUT(Y_P), .NOUT(Y_N));
endmodule

// u1's POUT also drives u2's NIN-type input: one load on the wrong rail
module one_wrong_load (A_P, A_N, Y_P, Y_N);
  input A_P, A_N;
  output Y_P, Y_N;
  wire b_p, b_n;
  HINV_1 u1 (.PIN(A_P), .NIN(A_N), .POUT(b_p), .NOUT(b_n));
  HINV_1 u2 (.PIN(b_p), .NIN(b_p), .POUT(Y_P), .NOUT(Y_N));
endmodule

// u3's pair takes its P rail from u1 and its N rail from u2
module mixed_pair (A_P, A_N, Y_P, Y_N);
  input A_P, A_N;
  output Y_P, Y_N;
  wire b_p, b_n, c_p, c_n;
  HINV_1 u1 (.PIN(A_P), .NIN(A_N), .POUT(b_p), .NOUT(b_n));
  HINV_1 u2 (.PIN(A_P), .NIN(A_N), .POUT(c_p), .NOUT(c_n));
  HINV_1 u3 (.PIN(b_p), .NIN(c_n), .POUT(Y_P), .NOUT(Y_N));
endmodule

// the output ports take the two rails the wrong way round
module crossed_output (A_P, A_N, Y_P, Y_N);
  input A_P, A_N;
  output Y_P, Y_N;
  HINV_1 u1 (.PIN(A_P), .NIN(A_N), .POUT(Y_N), .NOUT(Y_P));
endmodule

module undriven (A_P, A_N, Y_P, Y_N);
  input A_P, A_N;
  output Y_P, Y_N;
  wire floating;
  HINV_1 u1 (.PIN(A_P), .NIN(floating), .POUT(Y_P), .NOUT(Y_N));
endmodule

module tied (A_P, A_N, Y_P, Y_N);
  input A_P, A_N;
  output Y_P, Y_N;
  HINV_1 u1 (.PIN(A_P), .NIN(1'b0), .POUT(Y_P), .NOUT(Y_N));
endmodule

// the full-swing port A drives both inputs of a pair
module port_on_pair (A, Y_P, Y_N);
  input A;
  output Y_P, Y_N;
  HINV_1 u1 (.PIN(A), .NIN(A), .POUT(Y_P), .NOUT(Y_N));
endmodule

// A full-swing port through HSPLIT_1, then a dual-rail gate
module split_ok (A, Y_P, Y_N);
  input A;
  output Y_P, Y_N;
  wire b_p, b_n;
  HSPLIT_1 u1 (.A(A), .POUT(b_p), .NOUT(b_n));
  HINV_1 u2 (.PIN(b_p), .NIN(b_n), .POUT(Y_P), .NOUT(Y_N));
endmodule

// u1's POUT drives the full-swing input of u2
module pout_on_split (A_P, A_N, Y_P, Y_N);
  input A_P, A_N;
  output Y_P, Y_N;
  wire b_p, b_n;
  HINV_1 u1 (.PIN(A_P), .NIN(A_N), .POUT(b_p), .NOUT(b_n));
  HSPLIT_1 u2 (.A(b_p), .POUT(Y_P), .NOUT(Y_N));
endmodule

// u1's NOUT drives the full-swing input of u2
module nout_on_split (A_P, A_N, Y_P, Y_N);
  input A_P, A_N;
  output Y_P, Y_N;
  wire b_p, b_n;
  HINV_1 u1 (.PIN(A_P), .NIN(A_N), .POUT(b_p), .NOUT(b_n));
  HSPLIT_1 u2 (.A(b_n), .POUT(Y_P), .NOUT(Y_N));
endmodule

// the full-swing port A drives u2's PIN-type input beside a proper N rail
module port_on_pin (A, Y_P, Y_N);
  input A;
  output Y_P, Y_N;
  wire b_p, b_n;
  HSPLIT_1 u1 (.A(A), .POUT(b_p), .NOUT(b_n));
  HINV_1 u2 (.PIN(A), .NIN(b_n), .POUT(Y_P), .NOUT(Y_N));
endmodule
