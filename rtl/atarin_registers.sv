// Configuration and status registers of the loop.
// Writes are clocked by their own strobe (reg_write rising edge), so the presets can be loaded
// while the reference is still quiet. The fields are quasi-static. The control bits are
// synchronised into the reference domain by the caller. The presets are read at the first edges
// after reset, when they were written before the reference started, or after the synchronised
// preset bit rises.
module atarin_registers (
  input  logic        rst_n,
  input  logic        reg_write,
  input  logic [4:0]  reg_address,
  input  logic [7:0]  reg_write_data,
  output logic [7:0]  reg_read_data,

  output logic        standby,
  output logic        dither_off,
  output logic        preset_start,
  output logic [3:0]  coarse_preset,
  output logic [4:0]  fine_preset,
  output logic [13:0] integral_preset,
  output logic [7:0]  k_preset,
  output logic [7:0]  f_preset,
  output logic [11:0] alpha_preset,
  output logic [12:0] rho_preset,
  output logic [7:0]  dither_step,

  input  logic [20:0] step_estimate,
  input  logic [3:0]  state,
  input  logic        fcw_error,
  input  logic        tdc_fault,
  input  logic        lock,
  input  logic        lol,
  input  logic        cal_fail,
  input  logic        calibrated,
  input  logic [4:0]  fcw_active,
  input  logic [3:0]  coarse,
  input  logic [4:0]  fine,
  input  logic [3:0]  therm_code,
  input  logic [7:0]  k_measured,
  input  logic [7:0]  f_measured,
  input  logic [19:0] integral
);

  // Dither step in 1/32 ps, 2.72 ps
  localparam logic [7:0] DITHER_STEP_DEFAULT = 8'd87;

  // Register addresses
  localparam logic [4:0] ADDRESS_CONTROL       = 5'd0;
  localparam logic [4:0] ADDRESS_COARSE        = 5'd1;
  localparam logic [4:0] ADDRESS_FINE          = 5'd2;
  localparam logic [4:0] ADDRESS_INTEGRAL_LOW  = 5'd3;
  localparam logic [4:0] ADDRESS_INTEGRAL_HIGH = 5'd4;
  localparam logic [4:0] ADDRESS_K             = 5'd5;
  localparam logic [4:0] ADDRESS_F             = 5'd6;
  localparam logic [4:0] ADDRESS_DITHER_STEP   = 5'd7;
  localparam logic [4:0] ADDRESS_ALPHA_LOW     = 5'd8;
  localparam logic [4:0] ADDRESS_ALPHA_HIGH    = 5'd9;
  localparam logic [4:0] ADDRESS_RHO_LOW       = 5'd10;
  localparam logic [4:0] ADDRESS_RHO_HIGH      = 5'd11;
  localparam logic [4:0] ADDRESS_STATUS        = 5'd16;
  localparam logic [4:0] ADDRESS_STATE         = 5'd17;
  localparam logic [4:0] ADDRESS_FCW           = 5'd18;
  localparam logic [4:0] ADDRESS_LIVE_COARSE   = 5'd19;
  localparam logic [4:0] ADDRESS_LIVE_FINE     = 5'd20;
  localparam logic [4:0] ADDRESS_THERM         = 5'd21;
  localparam logic [4:0] ADDRESS_K_MEASURED    = 5'd22;
  localparam logic [4:0] ADDRESS_F_MEASURED    = 5'd23;
  localparam logic [4:0] ADDRESS_LIVE_LOW      = 5'd24;
  localparam logic [4:0] ADDRESS_LIVE_HIGH     = 5'd25;
  localparam logic [4:0] ADDRESS_STEP_ESTIMATE = 5'd26;

  // Presets: coarse 8, fine 0, integral 7.0, K and F of the first loop at 4 GHz, tt, and the
  // gains that normalization sets for that K
  always_ff @(posedge reg_write or negedge rst_n) begin
    if (!rst_n) begin
      standby         <= 1'b0;
      dither_off      <= 1'b0;
      preset_start    <= 1'b0;
      coarse_preset   <= 4'd8;
      fine_preset     <= 5'd0;
      integral_preset <= 14'd7168;
      k_preset        <= 8'd48;
      f_preset        <= 8'd43;
      dither_step     <= DITHER_STEP_DEFAULT;
      alpha_preset    <= 12'd258;
      rho_preset      <= 13'd414;
    end else begin
      case (reg_address)
        ADDRESS_CONTROL:       {preset_start, dither_off, standby} <= reg_write_data[2:0];
        ADDRESS_COARSE:        coarse_preset <= reg_write_data[3:0];
        ADDRESS_FINE:          fine_preset <= reg_write_data[4:0];
        ADDRESS_INTEGRAL_LOW:  integral_preset[7:0] <= reg_write_data;
        ADDRESS_INTEGRAL_HIGH: integral_preset[13:8] <= reg_write_data[5:0];
        ADDRESS_K:             k_preset <= reg_write_data;
        ADDRESS_F:             f_preset <= reg_write_data;
        ADDRESS_DITHER_STEP:   dither_step <= reg_write_data;
        ADDRESS_ALPHA_LOW:     alpha_preset[7:0] <= reg_write_data;
        ADDRESS_ALPHA_HIGH:    alpha_preset[11:8] <= reg_write_data[3:0];
        ADDRESS_RHO_LOW:       rho_preset[7:0] <= reg_write_data;
        ADDRESS_RHO_HIGH:      rho_preset[12:8] <= reg_write_data[4:0];
        default: ;
      endcase
    end
  end

  // Readback, live values are not synchronised (read twice while tracking)
  always_comb begin
    case (reg_address)
      ADDRESS_CONTROL:       reg_read_data = {5'd0, preset_start, dither_off, standby};
      ADDRESS_COARSE:        reg_read_data = {4'd0, coarse_preset};
      ADDRESS_FINE:          reg_read_data = {3'd0, fine_preset};
      ADDRESS_INTEGRAL_LOW:  reg_read_data = integral_preset[7:0];
      ADDRESS_INTEGRAL_HIGH: reg_read_data = {2'd0, integral_preset[13:8]};
      ADDRESS_K:             reg_read_data = k_preset;
      ADDRESS_F:             reg_read_data = f_preset;
      ADDRESS_DITHER_STEP:   reg_read_data = dither_step;
      ADDRESS_ALPHA_LOW:     reg_read_data = alpha_preset[7:0];
      ADDRESS_ALPHA_HIGH:    reg_read_data = {4'd0, alpha_preset[11:8]};
      ADDRESS_RHO_LOW:       reg_read_data = rho_preset[7:0];
      ADDRESS_RHO_HIGH:      reg_read_data = {3'd0, rho_preset[12:8]};
      ADDRESS_STATUS:        reg_read_data = {2'd0, calibrated, cal_fail, lol, lock, tdc_fault,
                                              fcw_error};
      ADDRESS_STATE:         reg_read_data = {4'd0, state};
      ADDRESS_FCW:           reg_read_data = {3'd0, fcw_active};
      ADDRESS_LIVE_COARSE:   reg_read_data = {4'd0, coarse};
      ADDRESS_LIVE_FINE:     reg_read_data = {3'd0, fine};
      ADDRESS_THERM:         reg_read_data = {4'd0, therm_code};
      ADDRESS_K_MEASURED:    reg_read_data = k_measured;
      ADDRESS_F_MEASURED:    reg_read_data = f_measured;
      ADDRESS_LIVE_LOW:      reg_read_data = integral[13:6];
      ADDRESS_LIVE_HIGH:     reg_read_data = {2'd0, integral[19:14]};
      ADDRESS_STEP_ESTIMATE: reg_read_data = (step_estimate[20:19] != 2'd0) ? 8'd255
                                                                            : step_estimate[18:11];
      default:               reg_read_data = 8'd0;
    endcase
  end

endmodule
