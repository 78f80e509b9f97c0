// Bench wrapper of atarin_logic for ngspice d_cosim with Verilator.
// vlnggen lists ports in its own order, so the wrapper has one input and one output vector, and
// d_cosim node k is bit (width-1-k), in the node order of logic.inc. Register address 7 drives
// the FCW port, and one line per reference cycle goes to logic_trace.csv in the current directory.
module atarin_cosim (
  input  logic [31:0] in,
  output logic [24:0] out
);

  logic        ref_clk;
  logic [7:0]  tdc;
  logic [4:0]  cnt2;
  logic [4:0]  cnt6;
  logic        rst_n;
  logic        reg_write;
  logic [2:0]  reg_address;
  logic [7:0]  reg_data;
  logic [4:0]  fcw;
  logic [3:0]  coarse;
  logic [4:0]  fine;
  logic [14:0] therm;
  logic        park;

  // Input vector
  assign ref_clk = in[31];
  for (genvar k = 0; k < 8; k++) begin : g_tdc
    assign tdc[k] = in[30-k];
  end
  for (genvar k = 0; k < 5; k++) begin : g_count
    assign cnt2[k] = in[22-k];
    assign cnt6[k] = in[17-k];
  end
  assign rst_n       = in[12];
  assign reg_write   = in[11];
  assign reg_address = in[10:8];
  assign reg_data    = in[7:0];

  // Output vector
  assign out[24] = park;
  for (genvar k = 0; k < 4; k++) begin : g_coarse
    assign out[23-k] = coarse[k];
  end
  for (genvar k = 0; k < 5; k++) begin : g_fine
    assign out[19-k] = fine[k];
  end
  for (genvar k = 0; k < 15; k++) begin : g_therm
    assign out[14-k] = therm[k];
  end

  // FCW port value
  always_ff @(posedge reg_write or negedge rst_n) begin
    if (!rst_n) fcw <= 5'd16;
    else if (reg_address == 3'd7) fcw <= reg_data[4:0];
  end

  /* verilator lint_off PINCONNECTEMPTY */
  atarin_logic logic_core (
    .ref_clk        (ref_clk),
    .rst_n          (rst_n),
    .fcw            (fcw),
    .tdc            (tdc),
    .cnt2           (cnt2),
    .cnt6           (cnt6),
    .coarse         (coarse),
    .fine           (fine),
    .therm          (therm),
    .park           (park),
    .reg_write      (reg_write),
    .reg_address    ({1'b0, reg_address}),
    .reg_write_data (reg_data),
    .reg_read_data  (),
    .lock           (),
    .lol            (),
    .cal_fail       (),
    .state          ()
  );
  /* verilator lint_on PINCONNECTEMPTY */

  // Trace, written after the rising edge has settled
  integer trace;
  integer cycle;

  initial begin
    trace = $fopen("logic_trace.csv", "w");
    $fwrite(trace, "cycle,dco_phase,ref_phase,error_half,integral_q10,therm_code,fine,coarse,state\n");
    $fflush(trace);
  end

  always_ff @(posedge ref_clk or negedge logic_core.rst_sync_n) begin
    if (!logic_core.rst_sync_n) cycle <= 0;
    else cycle <= cycle + 1;
  end

  always @(negedge ref_clk) begin
    if (cycle > 0) begin
      $fwrite(trace, "%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d\n", cycle - 1,
              logic_core.dco_phase_last, logic_core.ref_phase_last,
              logic_core.error_half_last, logic_core.integral, logic_core.therm_code,
              fine, coarse, logic_core.state);
      $fflush(trace);
    end
  end

endmodule
