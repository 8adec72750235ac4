// Behavioural reference of the enable decode on single-rail signals
module decode_ref (EN, FAULT, FMASK, SEL, ON, RUN);
  input EN, FAULT, FMASK;
  input [2:0] SEL;
  output [7:0] ON;
  output RUN;

  assign RUN = EN && (!FAULT || FMASK);
  assign ON = RUN ? 8'd1 << SEL : 8'd0;
endmodule
