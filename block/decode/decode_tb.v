// Testbench of the decode netlist on the cells' Verilog models against decode_ref
`timescale 1ns/1ps
module decode_tb;
  reg [7:0] expect_p, expect_n;
  reg expect_run_p, expect_run_n;
  integer vector, pair, sense, site, checks, misses;

  `include "decode_bench.vh"
  `include "decode_strikes.vh"

  task check(input [8*24:1] what);
    begin
      checks = checks + 1;
      if (on_p !== expect_p || on_n !== expect_n || run_p !== expect_run_p || run_n !== expect_run_n) begin
        misses = misses + 1;
        $display("MISS %0s: EN %b FAULT %b FMASK %b SEL %b gives ON_P %b ON_N %b RUN_P %b RUN_N %b, expected %b %b %b %b",
                 what, en, fault, fmask, sel, on_p, on_n, run_p, run_n, expect_p, expect_n, expect_run_p,
                 expect_run_n);
      end
    end
  endtask

  task expect_reference;
    begin
      expect_p = on_ref;
      expect_n = on_ref;
      expect_run_p = run_ref;
      expect_run_n = run_ref;
    end
  endtask

  initial begin
    checks = 0;
    misses = 0;
    for (vector = 0; vector < 64; vector = vector + 1) begin
      {en, fault, fmask, sel} = vector;
      drive_legal;
      #10;
      expect_reference;
      check("legal");

      // a split HSPLIT_1 pair is held by the first or the second gate after it, so every output keeps both rails
      for (pair = 0; pair < 6; pair = pair + 1)
        for (sense = 0; sense < 2; sense = sense + 1) begin
          split(pair, sense);
          #10 check(sense ? "split N high" : "split P high");
          drive_legal;
          #10 check("after split");
        end

      // a struck gate holds the next one; a struck output gate shows P high and N low
      for (site = 0; site < STRIKES; site = site + 1) begin
        strike(site, 1);
        if (struck_port(site) == "ON_P") begin
          expect_p[struck_output(site)] = 1'b1;
          expect_n[struck_output(site)] = 1'b0;
        end
        if (struck_port(site) == "RUN_P") begin
          expect_run_p = 1'b1;
          expect_run_n = 1'b0;
        end
        #10 check(strike_name(site));
        strike(site, 0);
        expect_reference;
        #10 check("after strike");
      end
    end

    $display("decode: %0d checks, %0d misses", checks, misses);
    if (misses != 0)
      $fatal(1, "decode netlist differs from the reference");
    $finish;
  end
endmodule
