// Directed splits on the decode netlist: one HSPLIT_1 output pair in one sense, on every vector
`timescale 1ns/1ps
module decode_split_tb;
  // bit of each pair between the gates in inner_p and inner_n
  localparam LOW_B = 0, HIGH_B = 2, SEL = 6, SEL_B = 9, RUN_B = 12, GO = 13, FMASK = 15, FMASK_B = 16,
             FAULT = 17, FAULT_B = 18, EN = 19, EN_B = 20;

  wire [20:0] inner_p, inner_n;
  reg [20:0] forced, first;
  integer vector, checks, misses;

  `include "decode_bench.vh"

  assign inner_p = {dut.en_b_p, dut.en_p, dut.fault_b_p, dut.fault_p, dut.fmask_b_p, dut.fmask_p, dut.go_p,
                    dut.run_b_p, dut.sel_b_p, dut.sel_p, dut.high_b_p, dut.low_b_p};
  assign inner_n = {dut.en_b_n, dut.en_n, dut.fault_b_n, dut.fault_n, dut.fmask_b_n, dut.fmask_n, dut.go_n,
                    dut.run_b_n, dut.sel_b_n, dut.sel_n, dut.high_b_n, dut.low_b_n};

  // the split pair itself
  function [20:0] split_pair(input integer pair);
    case (pair)
      0: split_pair = 21'b1 << EN_B;
      1: split_pair = 21'b1 << FAULT_B;
      2: split_pair = 21'b1 << FMASK_B;
      default: split_pair = 21'b1 << (SEL_B + pair - 3);
    endcase
  endfunction

  // the gate outputs that a split with P low and N high reaches with its strong networks on,
  // which are the gates after it whose other inputs are non-controlling
  function [20:0] first_gates(input en, input fault, input fmask, input [2:0] sel);
    case (`PAIR)
      0: first_gates = 21'b1 << EN | (!fault || fmask ? 21'b11 << GO : 0);
      1: first_gates = 21'b1 << FAULT | (en && !fmask ? 21'b1 << RUN_B : 0);
      2: first_gates = 21'b1 << FMASK | (en && fault ? 21'b11 << GO : 0);
      3: first_gates = 21'b1 << SEL | (en && (!fault || fmask) ? 21'b1 << LOW_B : 0);
      4: first_gates = 21'b1 << (SEL + 1) | 21'b1 << (HIGH_B + (sel[2] ? 2 : 0));
      default: first_gates = 21'b1 << (SEL + 2) | 21'b1 << (HIGH_B + (sel[1] ? 1 : 0));
    endcase
  endfunction

  // split_p nets must show P high and N low, split_n nets P low and N high, and no other pair may disagree
  task check(input [8*24:1] what, input [20:0] split_p, input [20:0] split_n);
    begin
      checks = checks + 1;
      if (on_p !== on_ref || on_n !== on_ref || run_p !== run_ref || run_n !== run_ref
          || (inner_p ^ inner_n) !== (split_p | split_n)
          || (inner_p & split_p) !== split_p || (inner_n & split_n) !== split_n) begin
        misses = misses + 1;
        $display("MISS %0s: EN %b FAULT %b FMASK %b SEL %b gives ON_P %b ON_N %b RUN_P %b RUN_N %b, inner P %b N %b, expected ON %b RUN %b, split %b %b",
                 what, en, fault, fmask, sel, on_p, on_n, run_p, run_n, inner_p, inner_n, on_ref, run_ref,
                 split_p, split_n);
      end
    end
  endtask

  initial begin
    checks = 0;
    misses = 0;
    for (vector = 0; vector < 64; vector = vector + 1) begin
      {en, fault, fmask, sel} = vector;
      drive_legal;
      #10 check("legal", 0, 0);
      split(`PAIR, `SENSE);
      forced = split_pair(`PAIR);
      first = `SENSE ? first_gates(en, fault, fmask, sel) : 0;
      #10 check(`SENSE ? "split N high" : "split P high", first | (`SENSE ? 0 : forced), `SENSE ? forced : 0);
      drive_legal;
      #10 check("after split", 0, 0);
    end

    $display("decode_split: %0d checks, %0d misses", checks, misses);
    if (misses != 0)
      $fatal(1, "a split was not held where the gates should hold it");
    $finish;
  end
endmodule
