// Shared by the decode testbenches: the netlist and its reference on one set of inputs
  reg en, fault;
  reg [2:0] sel;
  reg en_p, en_n, fault_p, fault_n;
  reg [2:0] sel_p, sel_n;
  wire [7:0] on_p, on_n, on_ref;

  decode dut (.EN_P(en_p), .EN_N(en_n), .FAULT_P(fault_p), .FAULT_N(fault_n),
              .SEL_P(sel_p), .SEL_N(sel_n), .ON_P(on_p), .ON_N(on_n));
  decode_ref reference (.EN(en), .FAULT(fault), .SEL(sel), .ON(on_ref));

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
