// Shared by the decode testbenches: the netlist and its reference on one set of inputs
  reg en, fault, fmask;
  reg [2:0] sel;
  wire [7:0] on, on_ref;
  wire run, run_ref;

  decode dut (.EN(en), .FAULT(fault), .FMASK(fmask), .SEL(sel), .ON(on), .RUN(run));
  decode_ref reference (.EN(en), .FAULT(fault), .FMASK(fmask), .SEL(sel), .ON(on_ref), .RUN(run_ref));

  // the inputs reach the gates legally again
  task drive_legal;
    begin
      release dut.u_en_b.POUT; release dut.u_en_b.NOUT;
      release dut.u_fault_b.POUT; release dut.u_fault_b.NOUT;
      release dut.u_fmask_b.POUT; release dut.u_fmask_b.NOUT;
      release dut.u_sel_b0.POUT; release dut.u_sel_b0.NOUT;
      release dut.u_sel_b1.POUT; release dut.u_sel_b1.NOUT;
      release dut.u_sel_b2.POUT; release dut.u_sel_b2.NOUT;
    end
  endtask

  // The output pair of one input's HSPLIT_1 made to disagree. Sense 0 leaves P high and N low, as a
  // strike does. Sense 1 is the other way round, which turns on both strong networks downstream.
  task split(input integer pair, input integer sense);
    begin
      case (pair)
        0: begin force dut.u_en_b.POUT = !sense; force dut.u_en_b.NOUT = sense; end
        1: begin force dut.u_fault_b.POUT = !sense; force dut.u_fault_b.NOUT = sense; end
        2: begin force dut.u_fmask_b.POUT = !sense; force dut.u_fmask_b.NOUT = sense; end
        3: begin force dut.u_sel_b0.POUT = !sense; force dut.u_sel_b0.NOUT = sense; end
        4: begin force dut.u_sel_b1.POUT = !sense; force dut.u_sel_b1.NOUT = sense; end
        default: begin force dut.u_sel_b2.POUT = !sense; force dut.u_sel_b2.NOUT = sense; end
      endcase
    end
  endtask
