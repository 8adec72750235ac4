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

// HMERGE_1 takes a pair and gives the full-swing port Y
module merge_ok (A_P, A_N, Y);
  input A_P, A_N;
  output Y;
  wire b_p, b_n;
  HINV_1 u1 (.PIN(A_P), .NIN(A_N), .POUT(b_p), .NOUT(b_n));
  HMERGE_1 u2 (.PIN(b_p), .NIN(b_n), .Y(Y));
endmodule

// HMERGE_1's Y into HSPLIT_1's A, full-swing to full-swing
module merge_then_split (A_P, A_N, Y_P, Y_N);
  input A_P, A_N;
  output Y_P, Y_N;
  wire b_p, b_n, c;
  HINV_1 u1 (.PIN(A_P), .NIN(A_N), .POUT(b_p), .NOUT(b_n));
  HMERGE_1 u2 (.PIN(b_p), .NIN(b_n), .Y(c));
  HSPLIT_1 u3 (.A(c), .POUT(Y_P), .NOUT(Y_N));
endmodule

// u1's POUT on both inputs of the merge
module merge_nin_on_pout (A_P, A_N, Y);
  input A_P, A_N;
  output Y;
  wire b_p, b_n;
  HINV_1 u1 (.PIN(A_P), .NIN(A_N), .POUT(b_p), .NOUT(b_n));
  HMERGE_1 u2 (.PIN(b_p), .NIN(b_p), .Y(Y));
endmodule

// u1's NOUT on both inputs of the merge
module merge_pin_on_nout (A_P, A_N, Y);
  input A_P, A_N;
  output Y;
  wire b_p, b_n;
  HINV_1 u1 (.PIN(A_P), .NIN(A_N), .POUT(b_p), .NOUT(b_n));
  HMERGE_1 u2 (.PIN(b_n), .NIN(b_n), .Y(Y));
endmodule

// the merge takes its P rail from u1 and its N rail from u2
module merge_mixed_pair (A_P, A_N, Y);
  input A_P, A_N;
  output Y;
  wire b_p, b_n, c_p, c_n;
  HINV_1 u1 (.PIN(A_P), .NIN(A_N), .POUT(b_p), .NOUT(b_n));
  HINV_1 u2 (.PIN(A_P), .NIN(A_N), .POUT(c_p), .NOUT(c_n));
  HMERGE_1 u3 (.PIN(b_p), .NIN(c_n), .Y(Y));
endmodule

// Y on a port of the P rail
module merge_on_rail_port (A_P, A_N, Y_P);
  input A_P, A_N;
  output Y_P;
  wire b_p, b_n;
  HINV_1 u1 (.PIN(A_P), .NIN(A_N), .POUT(b_p), .NOUT(b_n));
  HMERGE_1 u2 (.PIN(b_p), .NIN(b_n), .Y(Y_P));
endmodule

// Y on a PIN-type input beside a proper N rail
module merge_on_pin (A_P, A_N, Y_P, Y_N);
  input A_P, A_N;
  output Y_P, Y_N;
  wire b_p, b_n, c;
  HINV_1 u1 (.PIN(A_P), .NIN(A_N), .POUT(b_p), .NOUT(b_n));
  HMERGE_1 u2 (.PIN(b_p), .NIN(b_n), .Y(c));
  HINV_1 u3 (.PIN(c), .NIN(b_n), .POUT(Y_P), .NOUT(Y_N));
endmodule

// the full-swing port A on both inputs of the merge
module merge_from_port (A, Y);
  input A;
  output Y;
  HMERGE_1 u1 (.PIN(A), .NIN(A), .Y(Y));
endmodule

// NIN left out, then left empty
module merge_missing_nin (A_P, A_N, Y);
  input A_P, A_N;
  output Y;
  wire b_p, b_n;
  HINV_1 u1 (.PIN(A_P), .NIN(A_N), .POUT(b_p), .NOUT(b_n));
  HMERGE_1 u2 (.PIN(b_p), .Y(Y));
endmodule

module merge_empty_nin (A_P, A_N, Y);
  input A_P, A_N;
  output Y;
  wire b_p, b_n;
  HINV_1 u1 (.PIN(A_P), .NIN(A_N), .POUT(b_p), .NOUT(b_n));
  HMERGE_1 u2 (.PIN(b_p), .NIN(), .Y(Y));
endmodule
