// Proportional-integral loop filter on the half-LSB phase error.
// The output and the integral are thermometer codes with 10 fraction bits (4.10, 0 to 15.0).
// The proportional gain alpha is in 2^-6 and the integral gain rho in 2^-10 codes per half LSB,
// both by small multipliers. Outside tracking the integral follows its preset, so a readback
// shows the value the loop will start from, and the integral is clamped to 0..15 against windup.
module atarin_loop_filter (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              track,
  input  logic signed [9:0] error_half,
  input  logic [7:0]        alpha,
  input  logic [7:0]        rho,
  input  logic [13:0]       integral_preset,
  output logic [13:0]       integral,
  output logic [13:0]       control
);

  localparam int CODE_MAX = 15 * 1024;

  logic signed [18:0] proportional;
  logic signed [18:0] increment;
  logic signed [23:0] integral_next;
  logic signed [23:0] control_sum;
  logic [13:0]        control_low;
  logic [13:0]        preset_clamped;

  assign proportional = error_half * $signed({1'b0, alpha});
  assign increment    = error_half * $signed({1'b0, rho});

  assign preset_clamped = (integral_preset > 14'(CODE_MAX)) ? 14'(CODE_MAX) : integral_preset;

  // Integral update with clamp
  assign integral_next = $signed({10'd0, integral}) + 24'(increment);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) integral <= 14'd7168;
    else if (!track) integral <= preset_clamped;
    else if (integral_next < 0) integral <= 14'd0;
    else if (integral_next > 24'(CODE_MAX)) integral <= 14'(CODE_MAX);
    else integral <= integral_next[13:0];
  end

  // Proportional path scaled from 2^-6 to 2^-10, output clamped to the bank
  assign control_sum = $signed({10'd0, integral}) + (24'(proportional) <<< 4);
  assign control_low = control_sum[13:0];

  always_comb begin
    if (!track) control = integral;
    else if (control_sum < 0) control = 14'd0;
    else if (control_sum > 24'(CODE_MAX)) control = 14'(CODE_MAX);
    else control = control_low;
  end

endmodule
