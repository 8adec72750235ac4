// A netlist that yosys cannot parse
module garbled (A_P, A_N, Y_P, Y_N);
  input A_P, A_N
  output Y_P, Y_N;
  HINV_1 u1 (.PIN(A_P), .NIN(A_N), .POUT(Y_P) .NOUT(Y_N));
endmodule
