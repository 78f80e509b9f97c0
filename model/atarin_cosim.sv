// Bench wrapper of atarin_logic for ngspice d_cosim with Verilator.
// The shim takes at most 32 bits a port, so the wrapper has two input vectors and one output
// vector, and d_cosim node k of a vector is bit (width-1-k). Verilator declares the 15-bit
// register vector ahead of the 19-bit macro vector, so logic.inc lists the register nodes first.
// Register address 31 drives the FCW port, and one line per reference cycle goes to
// logic_trace.csv in the current directory.
module atarin_cosim (
  input  logic [18:0] macro_in,
  input  logic [14:0] register_in,
  output logic [30:0] out
);

  logic        ref_clk;
  logic [7:0]  tdc;
  logic [4:0]  cnt2;
  logic [4:0]  cnt6;
  logic        rst_n;
  logic        reg_write;
  logic [4:0]  reg_address;
  logic [7:0]  reg_data;
  logic [4:0]  fcw;
  logic [3:0]  coarse;
  logic [4:0]  fine;
  logic [14:0] therm;
  logic        park;
  logic [5:0]  dither;
  logic        lock;
  logic        lol;
  logic        cal_fail;
  logic        calibrated;
  logic        fcw_error;
  logic [3:0]  state;

  // Input vectors
  assign ref_clk = macro_in[18];
  for (genvar k = 0; k < 8; k++) begin : g_tdc
    assign tdc[k] = macro_in[17-k];
  end
  for (genvar k = 0; k < 5; k++) begin : g_count
    assign cnt2[k] = macro_in[9-k];
    assign cnt6[k] = macro_in[4-k];
  end
  assign rst_n       = register_in[14];
  assign reg_write   = register_in[13];
  assign reg_address = register_in[12:8];
  assign reg_data    = register_in[7:0];

  // Output vector
  assign out[30] = park;
  for (genvar k = 0; k < 4; k++) begin : g_coarse
    assign out[29-k] = coarse[k];
  end
  for (genvar k = 0; k < 5; k++) begin : g_fine
    assign out[25-k] = fine[k];
  end
  for (genvar k = 0; k < 15; k++) begin : g_therm
    assign out[20-k] = therm[k];
  end
  for (genvar k = 0; k < 6; k++) begin : g_dither
    assign out[5-k] = dither[k];
  end

  // FCW port value
  always_ff @(posedge reg_write or negedge rst_n) begin
    if (!rst_n) fcw <= 5'd16;
    else if (reg_address == 5'd31) fcw <= reg_data[4:0];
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
    .dither         (dither),
    .reg_write      (reg_write),
    .reg_address    (reg_address),
    .reg_write_data (reg_data),
    .reg_read_data  (),
    .lock           (lock),
    .lol            (lol),
    .cal_fail       (cal_fail),
    .calibrated     (calibrated),
    .fcw_error      (fcw_error),
    .state          (state)
  );
  /* verilator lint_on PINCONNECTEMPTY */

  // Trace: the reading of one ref edge, then the state and codes after the logic took it
  integer             trace;
  integer             cycle;
  logic [7:0]         trace_dco_phase;
  logic [7:0]         trace_ref_phase;
  logic signed [16:0] trace_error;
  logic [5:0]         trace_dither;
  logic [15:0]        trace_step;

  initial begin
    trace = $fopen("logic_trace.csv", "w");
    $fwrite(trace, "cycle,state,lock,lol,cal_fail,calibrated,fcw_error,fcw,park,dco_phase,");
    $fwrite(trace, "ref_phase,error_q8,dither,step_q16,integral_q16,therm,fine,coarse,k_sum,");
    $fwrite(trace, "f_sum,boost\n");
    $fflush(trace);
  end

  always_ff @(posedge ref_clk or negedge logic_core.rst_sync_n) begin
    if (!logic_core.rst_sync_n) begin
      cycle           <= 0;
      trace_dco_phase <= 8'd0;
      trace_ref_phase <= 8'd0;
      trace_error     <= 17'sd0;
      trace_dither    <= 6'd31;
      trace_step      <= 16'd0;
    end else begin
      cycle           <= cycle + 1;
      trace_dco_phase <= logic_core.dco_phase;
      trace_ref_phase <= logic_core.ref_phase;
      trace_error     <= logic_core.error;
      trace_dither    <= logic_core.dither_applied;
      trace_step      <= logic_core.step_lsb;
    end
  end

  always @(negedge ref_clk) begin
    if (cycle > 0) begin
      $fwrite(trace, "%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,", cycle - 1, state, lock, lol,
              cal_fail, calibrated, fcw_error, logic_core.fcw_active, park, trace_dco_phase);
      $fwrite(trace, "%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d\n", trace_ref_phase, trace_error,
              trace_dither, trace_step, logic_core.integral, logic_core.therm_code, fine, coarse,
              logic_core.k_measured, logic_core.f_measured, logic_core.pi_boost);
      $fflush(trace);
    end
  end

endmodule
