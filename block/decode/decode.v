// Enable decode with fault shutdown and mask: ON[i] = EN & (!FAULT | FMASK) & (SEL == i), on dual-rail pairs,
// and RUN = EN & (!FAULT | FMASK) beside it.
// Each full-swing input enters through an HSPLIT_1, whose POUT/NOUT pair is its complement, and an
// inverter after the split makes the true pair where one is needed. A split pair with P high and N low
// turns off both strong networks of the next gate, which holds. One with P low and N high turns both on,
// so with the other inputs non-controlling that gate gives POUT high and NOUT low, and the gate after it
// holds, which is why every output is at least two gates from every split.
module decode (
  EN, FAULT, FMASK, SEL, ON_P, ON_N, RUN_P, RUN_N
);
  input EN, FAULT, FMASK;
  input [2:0] SEL;
  output [7:0] ON_P, ON_N;
  output RUN_P, RUN_N;

  wire en_b_p, en_b_n;
  wire en_p, en_n;
  wire fault_b_p, fault_b_n;
  wire fault_p, fault_n;
  wire fmask_b_p, fmask_b_n;
  wire fmask_p, fmask_n;
  wire [2:0] sel_b_p, sel_b_n;
  wire [2:0] sel_p, sel_n;
  wire [1:0] go_p, go_n;
  wire run_b_p, run_b_n;
  wire [3:0] high_b_p, high_b_n;
  wire [1:0] low_b_p, low_b_n;

  // inputs
  HSPLIT_1 u_en_b (.A(EN), .POUT(en_b_p), .NOUT(en_b_n));
  HSPLIT_1 u_fault_b (.A(FAULT), .POUT(fault_b_p), .NOUT(fault_b_n));
  HSPLIT_1 u_fmask_b (.A(FMASK), .POUT(fmask_b_p), .NOUT(fmask_b_n));
  HSPLIT_1 u_sel_b0 (.A(SEL[0]), .POUT(sel_b_p[0]), .NOUT(sel_b_n[0]));
  HSPLIT_1 u_sel_b1 (.A(SEL[1]), .POUT(sel_b_p[1]), .NOUT(sel_b_n[1]));
  HSPLIT_1 u_sel_b2 (.A(SEL[2]), .POUT(sel_b_p[2]), .NOUT(sel_b_n[2]));

  // true pairs
  HINV_1 u_en (.PIN(en_b_p), .NIN(en_b_n), .POUT(en_p), .NOUT(en_n));
  // HINV_2 drives the FAULT pair because it feeds both go copies on the shutdown path.
  HINV_2 u_fault (.PIN(fault_b_p), .NIN(fault_b_n), .POUT(fault_p), .NOUT(fault_n));
  HINV_1 u_fmask (.PIN(fmask_b_p), .NIN(fmask_b_n), .POUT(fmask_p), .NOUT(fmask_n));
  HINV_1 u_sel0 (.PIN(sel_b_p[0]), .NIN(sel_b_n[0]), .POUT(sel_p[0]), .NOUT(sel_n[0]));
  HINV_1 u_sel1 (.PIN(sel_b_p[1]), .NIN(sel_b_n[1]), .POUT(sel_p[1]), .NOUT(sel_n[1]));
  HINV_1 u_sel2 (.PIN(sel_b_p[2]), .NIN(sel_b_n[2]), .POUT(sel_p[2]), .NOUT(sel_n[2]));

  // go = !((FAULT & !FMASK) | !EN)
  // One copy for each NAND it feeds. A single go gate (then an HNOR2_1) driving the NA inputs of both
  // NAND gates carried about 11 fF routed, past its max_capacitance.
  HAOI21_1 u_go0 (.PA1(fault_p), .NA1(fault_n), .PA2(fmask_b_p), .NA2(fmask_b_n), .PB1(en_b_p), .NB1(en_b_n),
                  .POUT(go_p[0]), .NOUT(go_n[0]));
  HAOI21_1 u_go1 (.PA1(fault_p), .NA1(fault_n), .PA2(fmask_b_p), .NA2(fmask_b_n), .PB1(en_b_p), .NB1(en_b_n),
                  .POUT(go_p[1]), .NOUT(go_n[1]));

  // RUN = EN & (!FAULT | FMASK)
  // fault_b comes straight from its split, so u_run keeps RUN a second gate away from it.
  HOAI21_1 u_run_b (.PA1(fault_b_p), .NA1(fault_b_n), .PA2(fmask_p), .NA2(fmask_n), .PB1(en_p), .NB1(en_n),
                    .POUT(run_b_p), .NOUT(run_b_n));
  HINV_1 u_run (.PIN(run_b_p), .NIN(run_b_n), .POUT(RUN_P), .NOUT(RUN_N));

  // high_b[j] = !(SEL[2:1] == j)
  HNAND2_1 u_high_b0 (.PA(sel_b_p[2]), .NA(sel_b_n[2]), .PB(sel_b_p[1]), .NB(sel_b_n[1]),
                      .POUT(high_b_p[0]), .NOUT(high_b_n[0]));
  HNAND2_1 u_high_b1 (.PA(sel_b_p[2]), .NA(sel_b_n[2]), .PB(sel_p[1]), .NB(sel_n[1]),
                      .POUT(high_b_p[1]), .NOUT(high_b_n[1]));
  HNAND2_1 u_high_b2 (.PA(sel_p[2]), .NA(sel_n[2]), .PB(sel_b_p[1]), .NB(sel_b_n[1]),
                      .POUT(high_b_p[2]), .NOUT(high_b_n[2]));
  HNAND2_1 u_high_b3 (.PA(sel_p[2]), .NA(sel_n[2]), .PB(sel_p[1]), .NB(sel_n[1]),
                      .POUT(high_b_p[3]), .NOUT(high_b_n[3]));

  // low_b[k] = !(go & SEL[0] == k)
  HNAND2_1 u_low_b0 (.PA(go_p[0]), .NA(go_n[0]), .PB(sel_b_p[0]), .NB(sel_b_n[0]),
                     .POUT(low_b_p[0]), .NOUT(low_b_n[0]));
  HNAND2_1 u_low_b1 (.PA(go_p[1]), .NA(go_n[1]), .PB(sel_p[0]), .NB(sel_n[0]),
                     .POUT(low_b_p[1]), .NOUT(low_b_n[1]));

  // outputs
  HNOR2_1 u_on0 (.PA(high_b_p[0]), .NA(high_b_n[0]), .PB(low_b_p[0]), .NB(low_b_n[0]), .POUT(ON_P[0]), .NOUT(ON_N[0]));
  HNOR2_1 u_on1 (.PA(high_b_p[0]), .NA(high_b_n[0]), .PB(low_b_p[1]), .NB(low_b_n[1]), .POUT(ON_P[1]), .NOUT(ON_N[1]));
  HNOR2_1 u_on2 (.PA(high_b_p[1]), .NA(high_b_n[1]), .PB(low_b_p[0]), .NB(low_b_n[0]), .POUT(ON_P[2]), .NOUT(ON_N[2]));
  HNOR2_1 u_on3 (.PA(high_b_p[1]), .NA(high_b_n[1]), .PB(low_b_p[1]), .NB(low_b_n[1]), .POUT(ON_P[3]), .NOUT(ON_N[3]));
  HNOR2_1 u_on4 (.PA(high_b_p[2]), .NA(high_b_n[2]), .PB(low_b_p[0]), .NB(low_b_n[0]), .POUT(ON_P[4]), .NOUT(ON_N[4]));
  HNOR2_1 u_on5 (.PA(high_b_p[2]), .NA(high_b_n[2]), .PB(low_b_p[1]), .NB(low_b_n[1]), .POUT(ON_P[5]), .NOUT(ON_N[5]));
  HNOR2_1 u_on6 (.PA(high_b_p[3]), .NA(high_b_n[3]), .PB(low_b_p[0]), .NB(low_b_n[0]), .POUT(ON_P[6]), .NOUT(ON_N[6]));
  HNOR2_1 u_on7 (.PA(high_b_p[3]), .NA(high_b_n[3]), .PB(low_b_p[1]), .NB(low_b_n[1]), .POUT(ON_P[7]), .NOUT(ON_N[7]));
endmodule
