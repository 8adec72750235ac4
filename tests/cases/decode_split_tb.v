// Directed splits on the decode netlist: one input pair in one sense, the other inputs non-controlling
`timescale 1ns/1ps
module decode_split_tb;
  wire [11:0] inner_p, inner_n;
  reg [11:0] first;
  integer vector, checks, misses;

  `include "decode_bench.vh"

  // every pair between the gates
  assign inner_p = {dut.en_b_p, dut.go_p, dut.sel_b_p, dut.high_b_p, dut.low_b_p};
  assign inner_n = {dut.en_b_n, dut.go_n, dut.sel_b_n, dut.high_b_n, dut.low_b_n};

  // the gate outputs that a split with P low and N high reaches with its strong networks on
  function [11:0] first_gates(input [2:0] sel);
    case (`PAIR)
      0: first_gates = 12'b100000000000;
      1: first_gates = 12'b011000000000;
      2: first_gates = 12'b000001000010;
      3: first_gates = 12'b000010000000 | (12'b100 << (sel[2] ? 3 : 1));
      default: first_gates = 12'b000100000000 | (12'b100 << (sel[1] ? 3 : 2));
    endcase
  endfunction

  function non_controlling(input en, input fault);
    case (`PAIR)
      0: non_controlling = !fault;
      1: non_controlling = en;
      default: non_controlling = en && !fault;
    endcase
  endfunction

  task check(input [8*24:1] what, input [11:0] split_nets);
    begin
      checks = checks + 1;
      if (on_p !== on_ref || on_n !== on_ref || (inner_p ^ inner_n) !== split_nets
          || (inner_p & split_nets) !== split_nets) begin
        misses = misses + 1;
        $display("MISS %0s: EN %b FAULT %b SEL %b gives ON_P %b ON_N %b, inner P %b N %b, expected ON %b, split %b",
                 what, en, fault, sel, on_p, on_n, inner_p, inner_n, on_ref, split_nets);
      end
    end
  endtask

  initial begin
    checks = 0;
    misses = 0;
    for (vector = 0; vector < 32; vector = vector + 1) begin
      {en, fault, sel} = vector;
      if (non_controlling(en, fault)) begin
        drive_legal;
        #10 check("legal", 0);
        split(`PAIR, `SENSE);
        first = `SENSE ? first_gates(sel) : 0;
        #10 check(`SENSE ? "split N high" : "split P high", first);
        drive_legal;
        #10 check("after split", 0);
      end
    end

    $display("decode_split: %0d checks, %0d misses", checks, misses);
    if (misses != 0)
      $fatal(1, "a split was not held where the gates should hold it");
    $finish;
  end
endmodule
