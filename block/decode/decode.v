// Enable decode with fault shutdown and mask: ON[i] = EN & (!FAULT | FMASK) & (SEL == i), and
// RUN = EN & (!FAULT | FMASK) beside it, on full-swing outputs.
// Each full-swing input enters through an HSPLIT_1, whose POUT/NOUT pair is its complement, and an
// inverter after the split makes the true pair where one is needed. A split pair with P high and N low
// turns off both strong networks of the next gate, which holds. One with P low and N high turns both on,
// so with the other inputs non-controlling that gate gives POUT high and NOUT low, and the gate after it
// holds, which is why every output is at least two gates from every split. Each output leaves through an
// HMERGE_1, which inverts and floats Y while its pair is split, so the gates ahead of it make ~ON and ~RUN.
module decode (
  EN, FAULT, FMASK, SEL, ON, RUN
);
  input EN, FAULT, FMASK;
  input [2:0] SEL;
  output [7:0] ON;
  output RUN;

  wire en_b_p, en_b_n;
  wire en_p, en_n;
  wire fault_b_p, fault_b_n;
  wire fault_p, fault_n;
  wire fmask_b_p, fmask_b_n;
  wire fmask_p, fmask_n;
  wire [2:0] sel_b_p, sel_b_n;
  wire [2:0] sel_p, sel_n;
  wire [1:0] en_low_b_p, en_low_b_n;
  wire [1:0] low_p, low_n;
  wire run_b_p, run_b_n;
  wire [7:0] high_p, high_n;
  wire [7:0] on_b_p, on_b_n;

  // inputs
  HSPLIT_1 u_en_b (.A(EN), .POUT(en_b_p), .NOUT(en_b_n));
  HSPLIT_1 u_fault_b (.A(FAULT), .POUT(fault_b_p), .NOUT(fault_b_n));
  HSPLIT_1 u_fmask_b (.A(FMASK), .POUT(fmask_b_p), .NOUT(fmask_b_n));
  HSPLIT_1 u_sel_b0 (.A(SEL[0]), .POUT(sel_b_p[0]), .NOUT(sel_b_n[0]));
  HSPLIT_1 u_sel_b1 (.A(SEL[1]), .POUT(sel_b_p[1]), .NOUT(sel_b_n[1]));
  HSPLIT_1 u_sel_b2 (.A(SEL[2]), .POUT(sel_b_p[2]), .NOUT(sel_b_n[2]));

  // true pairs
  HINV_1 u_en (.PIN(en_b_p), .NIN(en_b_n), .POUT(en_p), .NOUT(en_n));
  // HINV_2 drives the FAULT pair because it feeds both low gates on the shutdown path.
  HINV_2 u_fault (.PIN(fault_b_p), .NIN(fault_b_n), .POUT(fault_p), .NOUT(fault_n));
  HINV_1 u_fmask (.PIN(fmask_b_p), .NIN(fmask_b_n), .POUT(fmask_p), .NOUT(fmask_n));
  HINV_1 u_sel0 (.PIN(sel_b_p[0]), .NIN(sel_b_n[0]), .POUT(sel_p[0]), .NOUT(sel_n[0]));
  HINV_1 u_sel1 (.PIN(sel_b_p[1]), .NIN(sel_b_n[1]), .POUT(sel_p[1]), .NOUT(sel_n[1]));
  HINV_1 u_sel2 (.PIN(sel_b_p[2]), .NIN(sel_b_n[2]), .POUT(sel_p[2]), .NOUT(sel_n[2]));

  // RUN = EN & (!FAULT | FMASK)
  // fault_b comes straight from its split, so u_run keeps RUN a second gate away from it.
  HOAI21_1 u_run_b (.PA1(fault_b_p), .NA1(fault_b_n), .PA2(fmask_p), .NA2(fmask_n), .PB1(en_p), .NB1(en_n),
                    .POUT(run_b_p), .NOUT(run_b_n));
  HMERGE_1 u_run (.PIN(run_b_p), .NIN(run_b_n), .Y(RUN));

  // en_low_b[k] = !(EN & SEL[0] == k)
  HNAND2_1 u_en_low_b0 (.PA(en_p), .NA(en_n), .PB(sel_b_p[0]), .NB(sel_b_n[0]),
                        .POUT(en_low_b_p[0]), .NOUT(en_low_b_n[0]));
  HNAND2_1 u_en_low_b1 (.PA(en_p), .NA(en_n), .PB(sel_p[0]), .NB(sel_n[0]),
                        .POUT(en_low_b_p[1]), .NOUT(en_low_b_n[1]));

  // low[k] = EN & (!FAULT | FMASK) & SEL[0] == k
  HAOI21_1 u_low0 (.PA1(fault_p), .NA1(fault_n), .PA2(fmask_b_p), .NA2(fmask_b_n),
                   .PB1(en_low_b_p[0]), .NB1(en_low_b_n[0]), .POUT(low_p[0]), .NOUT(low_n[0]));
  HAOI21_1 u_low1 (.PA1(fault_p), .NA1(fault_n), .PA2(fmask_b_p), .NA2(fmask_b_n),
                   .PB1(en_low_b_p[1]), .NB1(en_low_b_n[1]), .POUT(low_p[1]), .NOUT(low_n[1]));

  // high[i] = SEL[2:1] == i >> 1
  // One HNOR2_1 for each output, because an HNOR2_1 may carry only 10 fF and two NAND inputs with
  // their wire come close to that.
  HNOR2_1 u_high0 (.PA(sel_p[2]), .NA(sel_n[2]), .PB(sel_p[1]), .NB(sel_n[1]), .POUT(high_p[0]), .NOUT(high_n[0]));
  HNOR2_1 u_high1 (.PA(sel_p[2]), .NA(sel_n[2]), .PB(sel_p[1]), .NB(sel_n[1]), .POUT(high_p[1]), .NOUT(high_n[1]));
  HNOR2_1 u_high2 (.PA(sel_p[2]), .NA(sel_n[2]), .PB(sel_b_p[1]), .NB(sel_b_n[1]),
                   .POUT(high_p[2]), .NOUT(high_n[2]));
  HNOR2_1 u_high3 (.PA(sel_p[2]), .NA(sel_n[2]), .PB(sel_b_p[1]), .NB(sel_b_n[1]),
                   .POUT(high_p[3]), .NOUT(high_n[3]));
  HNOR2_1 u_high4 (.PA(sel_b_p[2]), .NA(sel_b_n[2]), .PB(sel_p[1]), .NB(sel_n[1]),
                   .POUT(high_p[4]), .NOUT(high_n[4]));
  HNOR2_1 u_high5 (.PA(sel_b_p[2]), .NA(sel_b_n[2]), .PB(sel_p[1]), .NB(sel_n[1]),
                   .POUT(high_p[5]), .NOUT(high_n[5]));
  HNOR2_1 u_high6 (.PA(sel_b_p[2]), .NA(sel_b_n[2]), .PB(sel_b_p[1]), .NB(sel_b_n[1]),
                   .POUT(high_p[6]), .NOUT(high_n[6]));
  HNOR2_1 u_high7 (.PA(sel_b_p[2]), .NA(sel_b_n[2]), .PB(sel_b_p[1]), .NB(sel_b_n[1]),
                   .POUT(high_p[7]), .NOUT(high_n[7]));

  // on_b[i] = !(low[i & 1] & high[i])
  HNAND2_1 u_on_b0 (.PA(low_p[0]), .NA(low_n[0]), .PB(high_p[0]), .NB(high_n[0]), .POUT(on_b_p[0]), .NOUT(on_b_n[0]));
  HNAND2_1 u_on_b1 (.PA(low_p[1]), .NA(low_n[1]), .PB(high_p[1]), .NB(high_n[1]), .POUT(on_b_p[1]), .NOUT(on_b_n[1]));
  HNAND2_1 u_on_b2 (.PA(low_p[0]), .NA(low_n[0]), .PB(high_p[2]), .NB(high_n[2]), .POUT(on_b_p[2]), .NOUT(on_b_n[2]));
  HNAND2_1 u_on_b3 (.PA(low_p[1]), .NA(low_n[1]), .PB(high_p[3]), .NB(high_n[3]), .POUT(on_b_p[3]), .NOUT(on_b_n[3]));
  HNAND2_1 u_on_b4 (.PA(low_p[0]), .NA(low_n[0]), .PB(high_p[4]), .NB(high_n[4]), .POUT(on_b_p[4]), .NOUT(on_b_n[4]));
  HNAND2_1 u_on_b5 (.PA(low_p[1]), .NA(low_n[1]), .PB(high_p[5]), .NB(high_n[5]), .POUT(on_b_p[5]), .NOUT(on_b_n[5]));
  HNAND2_1 u_on_b6 (.PA(low_p[0]), .NA(low_n[0]), .PB(high_p[6]), .NB(high_n[6]), .POUT(on_b_p[6]), .NOUT(on_b_n[6]));
  HNAND2_1 u_on_b7 (.PA(low_p[1]), .NA(low_n[1]), .PB(high_p[7]), .NB(high_n[7]), .POUT(on_b_p[7]), .NOUT(on_b_n[7]));

  // outputs
  HMERGE_1 u_on0 (.PIN(on_b_p[0]), .NIN(on_b_n[0]), .Y(ON[0]));
  HMERGE_1 u_on1 (.PIN(on_b_p[1]), .NIN(on_b_n[1]), .Y(ON[1]));
  HMERGE_1 u_on2 (.PIN(on_b_p[2]), .NIN(on_b_n[2]), .Y(ON[2]));
  HMERGE_1 u_on3 (.PIN(on_b_p[3]), .NIN(on_b_n[3]), .Y(ON[3]));
  HMERGE_1 u_on4 (.PIN(on_b_p[4]), .NIN(on_b_n[4]), .Y(ON[4]));
  HMERGE_1 u_on5 (.PIN(on_b_p[5]), .NIN(on_b_n[5]), .Y(ON[5]));
  HMERGE_1 u_on6 (.PIN(on_b_p[6]), .NIN(on_b_n[6]), .Y(ON[6]));
  HMERGE_1 u_on7 (.PIN(on_b_p[7]), .NIN(on_b_n[7]), .Y(ON[7]));
endmodule
