// Testbench of the decode netlist on the cells' Verilog models against decode_ref
`timescale 1ns/1ps
module decode_tb;
  reg [7:0] expect_on, float_on;
  reg expect_run, float_run;
  integer vector, pair, sense, site, checks, misses;

  `include "decode_bench.vh"
  `include "decode_strikes.vh"

  // an output bit passes at its expected level, or at z where float allows it
  function [8:0] wrong(input [8:0] got, input [8:0] expected, input [8:0] float);
    integer index;
    begin
      for (index = 0; index < 9; index = index + 1)
        wrong[index] = got[index] !== expected[index] && !(float[index] && got[index] === 1'bz);
    end
  endfunction

  task check(input [8*24:1] what);
    begin
      checks = checks + 1;
      if (wrong({run, on}, {expect_run, expect_on}, {float_run, float_on}) !== 9'b0) begin
        misses = misses + 1;
        $display("MISS %0s: EN %b FAULT %b FMASK %b SEL %b gives ON %b RUN %b, expected %b %b",
                 what, en, fault, fmask, sel, on, run, expect_on, expect_run);
      end
    end
  endtask

  task expect_reference;
    begin
      expect_on = on_ref;
      expect_run = run_ref;
      float_on = 8'b0;
      float_run = 1'b0;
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

      // A split HSPLIT_1 pair is held by the first or the second gate after it. Where the second is an
      // HMERGE_1, its Y floats and the wire keeps its level, so z passes, and a driven wrong level is a miss.
      for (pair = 0; pair < 6; pair = pair + 1)
        for (sense = 0; sense < 2; sense = sense + 1) begin
          split(pair, sense);
          float_on = 8'hff;
          float_run = 1'b1;
          #10 check(sense ? "split N high" : "split P high");
          drive_legal;
          expect_reference;
          #10 check("after split");
        end

      // a struck gate holds the next one, and the HMERGE_1 after a struck gate floats its output
      for (site = 0; site < STRIKES; site = site + 1) begin
        strike(site, 1);
        if (struck_port(site) == "ON")
          expect_on[struck_output(site)] = 1'bz;
        if (struck_port(site) == "RUN")
          expect_run = 1'bz;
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
