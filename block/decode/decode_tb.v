// Testbench of the decode netlist on the cells' Verilog models against decode_ref
`timescale 1ns/1ps
module decode_tb;
  reg [7:0] expect_p, expect_n;
  integer vector, pair, sense, site, checks, misses;

  `include "decode_bench.vh"
  `include "decode_strikes.vh"

  task check(input [8*24:1] what);
    begin
      checks = checks + 1;
      if (on_p !== expect_p || on_n !== expect_n) begin
        misses = misses + 1;
        $display("MISS %0s: EN %b FAULT %b SEL %b gives ON_P %b ON_N %b, expected %b %b",
                 what, en, fault, sel, on_p, on_n, expect_p, expect_n);
      end
    end
  endtask

  initial begin
    checks = 0;
    misses = 0;
    for (vector = 0; vector < 32; vector = vector + 1) begin
      {en, fault, sel} = vector;
      drive_legal;
      #10;
      expect_p = on_ref;
      expect_n = on_ref;
      check("legal");

      // a split HSPLIT_1 pair is held by the first or the second gate after it, so every output keeps both rails
      for (pair = 0; pair < 5; pair = pair + 1)
        for (sense = 0; sense < 2; sense = sense + 1) begin
          split(pair, sense);
          #10 check(sense ? "split N high" : "split P high");
          drive_legal;
          #10 check("after split");
        end

      // a struck gate holds the next one; a struck output gate shows P high and N low
      for (site = 0; site < STRIKES; site = site + 1) begin
        strike(site, 1);
        if (struck_output(site) >= 0) begin
          expect_p[struck_output(site)] = 1'b1;
          expect_n[struck_output(site)] = 1'b0;
        end
        #10 check(strike_name(site));
        strike(site, 0);
        expect_p = on_ref;
        expect_n = on_ref;
        #10 check("after strike");
      end
    end

    $display("decode: %0d checks, %0d misses", checks, misses);
    if (misses != 0)
      $fatal(1, "decode netlist differs from the reference");
    $finish;
  end
endmodule
