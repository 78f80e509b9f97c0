// Reset test: every output of atarin_logic must be known while reset is held
`timescale 1ns/1ps
module logic_reset_tb;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [4:0]  fcw = 5'd16;
  logic [7:0]  tdc = 8'h0f;
  logic [4:0]  cnt2 = 5'd0;
  logic [4:0]  cnt6 = 5'd0;
  logic        reg_write = 1'b0;
  logic [4:0]  reg_address = 5'd0;
  logic [7:0]  reg_write_data = 8'd0;

  logic [3:0]  coarse;
  logic [4:0]  fine;
  logic [14:0] therm;
  logic        park;
  logic [5:0]  dither;
  logic [7:0]  reg_read_data;
  logic        lock;
  logic        lol;
  logic        cal_fail;
  logic        calibrated;
  logic        fcw_error;
  logic [3:0]  state;

  atarin_logic dut (.*);

  integer unknowns = 0;
  integer checked = 0;

  task automatic check(input string name, input logic [31:0] value, input integer width);
    for (integer k = 0; k < width; k++) begin
      checked++;
      if (value[k] === 1'bx || value[k] === 1'bz) begin
        unknowns++;
        $display("unknown %s[%0d]", name, k);
      end
    end
  endtask

  always #2 ref_clk = ~ref_clk;

  initial begin
    // An explicit falling edge, then reset held over several reference edges
    #1 rst_n = 1'b0;
    #20;
    check("coarse", coarse, 4);
    check("fine", fine, 5);
    check("therm", therm, 15);
    check("park", park, 1);
    check("dither", dither, 6);
    check("lock", lock, 1);
    check("lol", lol, 1);
    check("cal_fail", cal_fail, 1);
    check("calibrated", calibrated, 1);
    check("fcw_error", fcw_error, 1);
    check("state", state, 4);
    for (integer address = 0; address < 32; address++) begin
      reg_address = address[4:0];
      #1 check($sformatf("reg_read_data@%0d", address), reg_read_data, 8);
    end
    $display("reset_bits_checked = %0d", checked);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
