// Directed splits on the decode netlist: one HSPLIT_1 output pair in one sense, on every vector
`timescale 1ns/1ps
module decode_split_tb;
  wire [16:0] inner_p, inner_n;
  reg [16:0] forced, first;
  integer vector, checks, misses;

  `include "decode_bench.vh"

  // every pair between the gates
  assign inner_p = {dut.en_b_p, dut.fault_b_p, dut.fault_p, dut.go_p, dut.sel_b_p, dut.sel_p, dut.high_b_p,
                    dut.low_b_p};
  assign inner_n = {dut.en_b_n, dut.fault_b_n, dut.fault_n, dut.go_n, dut.sel_b_n, dut.sel_n, dut.high_b_n,
                    dut.low_b_n};

  // the split pair itself
  function [16:0] split_pair(input integer pair);
    case (pair)
      0: split_pair = 17'b1 << 16;
      1: split_pair = 17'b1 << 15;
      default: split_pair = 17'b1 << (9 + pair - 2);
    endcase
  endfunction

  // the gate outputs that a split with P low and N high reaches with its strong networks on,
  // which are the gates after it whose other input is non-controlling
  function [16:0] first_gates(input en, input fault, input [2:0] sel);
    case (`PAIR)
      0: first_gates = fault ? 0 : 17'b11 << 12;
      1: first_gates = 17'b1 << 14;
      2: first_gates = 17'b1 << 6 | (en && !fault ? 17'b1 : 0);
      3: first_gates = 17'b1 << 7 | 17'b1 << (sel[2] ? 4 : 2);
      default: first_gates = 17'b1 << 8 | 17'b1 << (sel[1] ? 3 : 2);
    endcase
  endfunction

  // split_p nets must show P high and N low, split_n nets P low and N high, and no other pair may disagree
  task check(input [8*24:1] what, input [16:0] split_p, input [16:0] split_n);
    begin
      checks = checks + 1;
      if (on_p !== on_ref || on_n !== on_ref || (inner_p ^ inner_n) !== (split_p | split_n)
          || (inner_p & split_p) !== split_p || (inner_n & split_n) !== split_n) begin
        misses = misses + 1;
        $display("MISS %0s: EN %b FAULT %b SEL %b gives ON_P %b ON_N %b, inner P %b N %b, expected ON %b, split %b %b",
                 what, en, fault, sel, on_p, on_n, inner_p, inner_n, on_ref, split_p, split_n);
      end
    end
  endtask

  initial begin
    checks = 0;
    misses = 0;
    for (vector = 0; vector < 32; vector = vector + 1) begin
      {en, fault, sel} = vector;
      drive_legal;
      #10 check("legal", 0, 0);
      split(`PAIR, `SENSE);
      forced = split_pair(`PAIR);
      first = `SENSE ? first_gates(en, fault, sel) : 0;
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
