// Digital loop of the Atarin PLL, clocked by the buffered reference.
// The phase detector compares the reference accumulator with the DCO phase read from the edge
// count and the TDC, the PI filter turns the half-LSB error into a 4.10 thermometer word, and a
// first-order sigma-delta modulator puts that word on the 15-bit thermometer. Coarse and fine
// come from their presets in this cut.
module atarin_logic (
  input  logic        ref_clk,        // ref, renamed because ref is a SystemVerilog keyword
  input  logic        rst_n,
  input  logic [4:0]  fcw,
  input  logic [7:0]  tdc,
  input  logic [4:0]  cnt2,
  input  logic [4:0]  cnt6,

  output logic [3:0]  coarse,
  output logic [4:0]  fine,
  output logic [14:0] therm,
  output logic        park,

  input  logic        reg_write,
  input  logic [3:0]  reg_address,
  input  logic [7:0]  reg_write_data,
  output logic [7:0]  reg_read_data,

  output logic        lock,
  output logic        lol,
  output logic        cal_fail,
  output logic [3:0]  state
);

  logic        rst_sync_n;
  logic [1:0]  mode;
  logic        park_request;
  logic [4:0]  phase_step;
  logic        track_request;
  logic        park_sync;
  logic [3:0]  coarse_preset;
  logic [4:0]  fine_preset;
  logic [13:0] integral_preset;
  logic [7:0]  alpha;
  logic [7:0]  rho;
  logic [4:0]  fcw_active;
  logic        fcw_error;
  logic        realign;
  logic        track;
  logic signed [9:0] error_half;
  logic [13:0] integral;
  logic [13:0] control;
  logic [3:0]  therm_code;

  // Last measurement, for the lock detector of the next cut and the bench trace
  /* verilator lint_off UNUSEDSIGNAL */
  logic [7:0]  dco_phase_last;
  logic [7:0]  ref_phase_last;
  logic signed [9:0] error_half_last;
  /* verilator lint_on UNUSEDSIGNAL */
  logic        tdc_fault;

  // Not in this cut
  assign lock     = 1'b0;
  assign lol      = 1'b0;
  assign cal_fail = 1'b0;

  atarin_reset_sync reset_sync (
    .clk        (ref_clk),
    .rst_n      (rst_n),
    .rst_sync_n (rst_sync_n)
  );

  atarin_registers registers (
    .rst_n           (rst_n),
    .reg_write       (reg_write),
    .reg_address     (reg_address),
    .reg_write_data  (reg_write_data),
    .reg_read_data   (reg_read_data),
    .mode            (mode),
    .park_request    (park_request),
    .phase_step      (phase_step),
    .coarse_preset   (coarse_preset),
    .fine_preset     (fine_preset),
    .integral_preset (integral_preset),
    .alpha           (alpha),
    .rho             (rho),
    .state           (state),
    .fcw_error       (fcw_error),
    .tdc_fault       (tdc_fault),
    .lock            (lock),
    .lol             (lol),
    .cal_fail        (cal_fail),
    .fcw_active      (fcw_active),
    .integral        (integral),
    .therm_code      (therm_code)
  );

  // Mode and park into the reference domain
  atarin_sync track_sync (
    .clk   (ref_clk),
    .rst_n (rst_sync_n),
    .in    (mode == 2'd1),
    .out   (track_request)
  );

  atarin_sync park_sync_stage (
    .clk   (ref_clk),
    .rst_n (rst_sync_n),
    .in    (park_request),
    .out   (park_sync)
  );

  atarin_sequencer sequencer (
    .clk           (ref_clk),
    .rst_n         (rst_sync_n),
    .track_request (track_request),
    .fcw           (fcw),
    .fcw_active    (fcw_active),
    .fcw_error     (fcw_error),
    .state         (state),
    .realign       (realign),
    .track         (track)
  );

  atarin_phase_detector detector (
    .clk             (ref_clk),
    .rst_n           (rst_sync_n),
    .tdc             (tdc),
    .cnt2            (cnt2),
    .cnt6            (cnt6),
    .fcw             (fcw_active),
    .realign         (realign),
    .phase_step      ($signed(phase_step)),
    .track           (track),
    .error_half      (error_half),
    .dco_phase_last  (dco_phase_last),
    .ref_phase_last  (ref_phase_last),
    .error_half_last (error_half_last),
    .tdc_fault       (tdc_fault)
  );

  atarin_loop_filter filter (
    .clk             (ref_clk),
    .rst_n           (rst_sync_n),
    .track           (track),
    .error_half      (error_half),
    .alpha           (alpha),
    .rho             (rho),
    .integral_preset (integral_preset),
    .integral        (integral),
    .control         (control)
  );

  atarin_sigma_delta modulator (
    .clk     (ref_clk),
    .rst_n   (rst_sync_n),
    .track   (track),
    .control (control),
    .code    (therm_code),
    .therm   (therm)
  );

  // Band codes and park, registered
  always_ff @(posedge ref_clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      coarse <= 4'd8;
      fine   <= 5'd0;
      park   <= 1'b0;
    end else begin
      coarse <= coarse_preset;
      fine   <= fine_preset;
      park   <= park_sync;
    end
  end

endmodule
