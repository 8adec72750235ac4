// Behavioural reference of the enable decode on single-rail signals
module decode_ref (EN, FAULT, SEL, ON);
  input EN, FAULT;
  input [2:0] SEL;
  output [7:0] ON;

  assign ON = (EN && !FAULT) ? 8'd1 << SEL : 8'd0;
endmodule
