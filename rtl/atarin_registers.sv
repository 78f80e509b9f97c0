// Configuration and status registers of the loop.
// Writes are clocked by their own strobe (reg_write rising edge), so the presets can be loaded
// while the reference is still quiet. The fields are quasi-static: they are written after rst_n
// is released and before the loop is put into track, or while the loop is idle. Only the mode and
// park bits are synchronised into the reference domain, by the caller.
module atarin_registers (
  input  logic        rst_n,
  input  logic        reg_write,
  input  logic [3:0]  reg_address,
  input  logic [7:0]  reg_write_data,
  output logic [7:0]  reg_read_data,

  output logic [1:0]  mode,
  output logic        park_request,
  output logic [4:0]  phase_step,
  output logic [3:0]  coarse_preset,
  output logic [4:0]  fine_preset,
  output logic [13:0] integral_preset,
  output logic [7:0]  alpha,
  output logic [7:0]  rho,

  input  logic [3:0]  state,
  input  logic        fcw_error,
  input  logic        tdc_fault,
  input  logic        lock,
  input  logic        lol,
  input  logic        cal_fail,
  input  logic [4:0]  fcw_active,
  input  logic [13:0] integral,
  input  logic [3:0]  therm_code
);

  // Register addresses
  localparam logic [3:0] ADDRESS_CONTROL       = 4'd0;
  localparam logic [3:0] ADDRESS_COARSE        = 4'd1;
  localparam logic [3:0] ADDRESS_FINE          = 4'd2;
  localparam logic [3:0] ADDRESS_INTEGRAL_LOW  = 4'd3;
  localparam logic [3:0] ADDRESS_INTEGRAL_HIGH = 4'd4;
  localparam logic [3:0] ADDRESS_ALPHA         = 4'd5;
  localparam logic [3:0] ADDRESS_RHO           = 4'd6;
  localparam logic [3:0] ADDRESS_STATUS        = 4'd8;
  localparam logic [3:0] ADDRESS_STATE         = 4'd9;
  localparam logic [3:0] ADDRESS_FCW           = 4'd10;
  localparam logic [3:0] ADDRESS_LIVE_LOW      = 4'd11;
  localparam logic [3:0] ADDRESS_LIVE_HIGH     = 4'd12;
  localparam logic [3:0] ADDRESS_THERM         = 4'd13;

  // Defaults, about 4 MHz bandwidth at K = 2.8 MHz (estimate)
  always_ff @(posedge reg_write or negedge rst_n) begin
    if (!rst_n) begin
      mode            <= 2'd0;
      park_request    <= 1'b0;
      phase_step      <= 5'd0;
      coarse_preset   <= 4'd8;
      fine_preset     <= 5'd0;
      integral_preset <= 14'd7168;
      alpha           <= 8'd36;
      rho             <= 8'd14;
    end else begin
      case (reg_address)
        ADDRESS_CONTROL:       {phase_step, park_request, mode} <= reg_write_data;
        ADDRESS_COARSE:        coarse_preset <= reg_write_data[3:0];
        ADDRESS_FINE:          fine_preset <= reg_write_data[4:0];
        ADDRESS_INTEGRAL_LOW:  integral_preset[7:0] <= reg_write_data;
        ADDRESS_INTEGRAL_HIGH: integral_preset[13:8] <= reg_write_data[5:0];
        ADDRESS_ALPHA:         alpha <= reg_write_data;
        ADDRESS_RHO:           rho <= reg_write_data;
        default: ;
      endcase
    end
  end

  // Readback, live values are not synchronised (read twice while tracking)
  logic [7:0] preset_low;
  logic [7:0] preset_high;
  logic [7:0] live_low;
  logic [7:0] live_high;

  assign preset_low  = integral_preset[7:0];
  assign preset_high = {2'd0, integral_preset[13:8]};
  assign live_low    = integral[7:0];
  assign live_high   = {2'd0, integral[13:8]};

  always_comb begin
    case (reg_address)
      ADDRESS_CONTROL:       reg_read_data = {phase_step, park_request, mode};
      ADDRESS_COARSE:        reg_read_data = {4'd0, coarse_preset};
      ADDRESS_FINE:          reg_read_data = {3'd0, fine_preset};
      ADDRESS_INTEGRAL_LOW:  reg_read_data = preset_low;
      ADDRESS_INTEGRAL_HIGH: reg_read_data = preset_high;
      ADDRESS_ALPHA:         reg_read_data = alpha;
      ADDRESS_RHO:           reg_read_data = rho;
      ADDRESS_STATUS:        reg_read_data = {3'd0, cal_fail, lol, lock, tdc_fault, fcw_error};
      ADDRESS_STATE:         reg_read_data = {4'd0, state};
      ADDRESS_FCW:           reg_read_data = {3'd0, fcw_active};
      ADDRESS_LIVE_LOW:      reg_read_data = live_low;
      ADDRESS_LIVE_HIGH:     reg_read_data = live_high;
      ADDRESS_THERM:         reg_read_data = {4'd0, therm_code};
      default:               reg_read_data = 8'd0;
    endcase
  end

endmodule
