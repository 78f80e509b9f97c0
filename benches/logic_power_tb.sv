// Gate-level replay of a recorded locked run, for the power report
`timescale 1ns/1ps
module logic_power_tb;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [4:0]  fcw = '0;
  logic [7:0]  tdc = '0;
  logic [4:0]  cnt2 = '0;
  logic [4:0]  cnt6 = '0;
  logic        reg_write = 1'b0;
  logic [4:0]  reg_address = '0;
  logic [7:0]  reg_write_data = '0;

  wire [3:0]  coarse;
  wire [4:0]  fine;
  wire [14:0] therm;
  wire        park;
  wire [5:0]  dither;
  wire [7:0]  reg_read_data;
  wire        lock;
  wire        lol;
  wire        cal_fail;
  wire        calibrated;
  wire        fcw_error;
  wire [3:0]  state;

  atarin_logic dut (.*);

  // Same packing as the record
  wire [47:0] observed = {state, fcw_error, calibrated, cal_fail, lol, lock, reg_read_data,
                          dither, park, therm, fine, coarse};

  // One record line
  logic        next_rst_n;
  logic [4:0]  next_fcw;
  logic [7:0]  next_tdc;
  logic [4:0]  next_cnt2;
  logic [4:0]  next_cnt6;
  logic        next_reg_write;
  logic [4:0]  next_reg_address;
  logic [7:0]  next_reg_write_data;
  logic [47:0] after_rise;
  logic [47:0] after_fall;

  integer file;
  integer cycle = 0;
  integer dump_from;
  integer mismatches = 0;
  integer unknowns = 0;
  string  stimulus;
  string  vcd;

  function automatic bit read_line();
    integer fields;
    fields = $fscanf(file, "%h %h %h %h %h %h %h %h %h %h\n", next_rst_n, next_fcw, next_tdc,
                     next_cnt2, next_cnt6, next_reg_write, next_reg_address,
                     next_reg_write_data, after_rise, after_fall);
    if (fields == 10) return 1'b1;
    if (fields > 0 || !$feof(file)) begin
      $display("error: record line %0d has %0d fields", cycle, fields);
      $finish;
    end
    return 1'b0;
  endfunction

  task automatic apply();
    rst_n          = next_rst_n;
    fcw            = next_fcw;
    tdc            = next_tdc;
    cnt2           = next_cnt2;
    cnt6           = next_cnt6;
    reg_write      = next_reg_write;
    reg_address    = next_reg_address;
    reg_write_data = next_reg_write_data;
  endtask

  task automatic check(input logic [47:0] expected, input string edge_name);
    if ($isunknown(observed)) begin
      unknowns = unknowns + 1;
      if (unknowns <= 5) $display("unknown cycle %0d after %s: %h", cycle, edge_name, observed);
    end else if (observed !== expected) begin
      mismatches = mismatches + 1;
      if (mismatches <= 5)
        $display("mismatch cycle %0d after %s: netlist %h, RTL %h", cycle, edge_name, observed,
                 expected);
    end
  endtask

  // Reset with the first line's inputs, then one line a cycle: the rising edge, its outputs,
  // the new inputs 1 ns later, the falling edge at 2 ns and its outputs at 3 ns
  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus) || !$value$plusargs("vcd=%s", vcd)
        || !$value$plusargs("dump_from=%d", dump_from)) begin
      $display("error: give +stimulus=FILE +vcd=FILE +dump_from=CYCLE");
      $finish;
    end
    file = $fopen(stimulus, "r");
    if (file == 0) begin
      $display("error: cannot read %s", stimulus);
      $finish;
    end

    if (!read_line()) begin
      $display("error: the record is empty");
      $finish;
    end
    apply();
    rst_n = 1'b0;
    #1 rst_n = next_rst_n;
    #1 check(after_rise, "reset");
    #1;

    while (read_line()) begin
      cycle = cycle + 1;

      // The dump starts 1 ns before its first rising edge, so the window holds whole cycles
      if (cycle == dump_from) begin
        $dumpfile(vcd);
        $dumpvars(0, dut);
      end
      #1 ref_clk = 1'b1;
      #0.5 check(after_rise, "rise");
      #0.5 apply();
      #1 ref_clk = 1'b0;
      #1 check(after_fall, "fall");
    end

    // The last check is 1 ns before the next rising edge, which closes the window
    $display("cycles = %0d", cycle);
    $display("dumped_cycles = %0d", dump_from > 0 && dump_from <= cycle ? cycle - dump_from + 1 : 0);
    $display("mismatches = %0d", mismatches);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
