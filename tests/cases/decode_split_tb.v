// Directed splits on the decode netlist: one HSPLIT_1 output pair in one sense, on every vector
`timescale 1ns/1ps
module decode_split_tb;
  // bit of each pair between the gates in inner_p and inner_n
  localparam ON_B = 0, HIGH = 8, SEL = 16, SEL_B = 19, RUN_B = 22, EN_LOW_B = 23, LOW = 25, FMASK = 27,
             FMASK_B = 28, FAULT = 29, FAULT_B = 30, EN = 31, EN_B = 32;

  wire [32:0] inner_p, inner_n;
  reg [32:0] forced, first;
  integer vector, checks, misses;

  `include "decode_bench.vh"

  assign inner_p = {dut.en_b_p, dut.en_p, dut.fault_b_p, dut.fault_p, dut.fmask_b_p, dut.fmask_p, dut.low_p,
                    dut.en_low_b_p, dut.run_b_p, dut.sel_b_p, dut.sel_p, dut.high_p, dut.on_b_p};
  assign inner_n = {dut.en_b_n, dut.en_n, dut.fault_b_n, dut.fault_n, dut.fmask_b_n, dut.fmask_n, dut.low_n,
                    dut.en_low_b_n, dut.run_b_n, dut.sel_b_n, dut.sel_n, dut.high_n, dut.on_b_n};

  // the split pair itself
  function [32:0] split_pair(input integer pair);
    case (pair)
      0: split_pair = 33'b1 << EN_B;
      1: split_pair = 33'b1 << FAULT_B;
      2: split_pair = 33'b1 << FMASK_B;
      default: split_pair = 33'b1 << (SEL_B + pair - 3);
    endcase
  endfunction

  // the gate outputs that a split with P low and N high reaches with its strong networks on,
  // which are the gates after it whose other inputs are non-controlling
  function [32:0] first_gates(input en, input fault, input fmask, input [2:0] sel);
    case (`PAIR)
      0: first_gates = 33'b1 << EN;
      1: first_gates = 33'b1 << FAULT | (en && !fmask ? 33'b1 << RUN_B : 0);
      2: first_gates = 33'b1 << FMASK | (en && fault ? 33'b1 << (LOW + sel[0]) : 0);
      3: first_gates = 33'b1 << SEL | (en ? 33'b1 << EN_LOW_B : 0);
      4: first_gates = 33'b1 << (SEL + 1) | 33'b11 << (HIGH + (sel[2] ? 6 : 2));
      default: first_gates = 33'b1 << (SEL + 2) | 33'b11 << (HIGH + (sel[1] ? 6 : 4));
    endcase
  endfunction

  // An HMERGE_1 whose input pair shows P high and N low floats its output, which keeps the wire's
  // level and is not a wrong value. So z is expected exactly there, and a driven level elsewhere must
  // be the reference's.
  function [8:0] outputs(input [32:0] split_p);
    integer index;
    begin
      outputs = {run_ref, on_ref};
      for (index = 0; index < 8; index = index + 1)
        if (split_p[ON_B + index])
          outputs[index] = 1'bz;
      if (split_p[RUN_B])
        outputs[8] = 1'bz;
    end
  endfunction

  // split_p nets must show P high and N low, split_n nets P low and N high, and no other pair may disagree
  task check(input [8*24:1] what, input [32:0] split_p, input [32:0] split_n);
    begin
      checks = checks + 1;
      if ({run, on} !== outputs(split_p)
          || (inner_p ^ inner_n) !== (split_p | split_n)
          || (inner_p & split_p) !== split_p || (inner_n & split_n) !== split_n) begin
        misses = misses + 1;
        $display("MISS %0s: EN %b FAULT %b FMASK %b SEL %b gives ON %b RUN %b, inner P %b N %b, expected ON RUN %b, split %b %b",
                 what, en, fault, fmask, sel, on, run, inner_p, inner_n, outputs(split_p), split_p, split_n);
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
