// Testbench of the decode netlist on the cells' Verilog models against decode_ref
`timescale 1ns/1ps
module decode_tb;
  reg en, fault;
  reg [2:0] sel;
  reg en_p, en_n, fault_p, fault_n;
  reg [2:0] sel_p, sel_n;
  wire [7:0] on_p, on_n, on_ref;
  reg [7:0] expect_p, expect_n;
  integer vector, pair, sense, site, checks, misses;

  decode dut (.EN_P(en_p), .EN_N(en_n), .FAULT_P(fault_p), .FAULT_N(fault_n),
              .SEL_P(sel_p), .SEL_N(sel_n), .ON_P(on_p), .ON_N(on_n));
  decode_ref reference (.EN(en), .FAULT(fault), .SEL(sel), .ON(on_ref));

  `include "decode_strikes.vh"

  task drive_legal;
    begin
      {en_p, en_n} = {en, en};
      {fault_p, fault_n} = {fault, fault};
      sel_p = sel;
      sel_n = sel;
    end
  endtask

  // one input pair made to disagree: sense 0 leaves P high and N low, as a strike does
  task split(input integer pair, input integer sense);
    begin
      case (pair)
        0: {en_p, en_n} = sense ? 2'b01 : 2'b10;
        1: {fault_p, fault_n} = sense ? 2'b01 : 2'b10;
        default: {sel_p[pair - 2], sel_n[pair - 2]} = sense ? 2'b01 : 2'b10;
      endcase
    end
  endtask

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

      // a split input is held within two gates, so every output keeps both rails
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
