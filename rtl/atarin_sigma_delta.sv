// First-order sigma-delta modulator from the control word onto the 15-bit thermometer.
// The integer part goes straight to the code and the fraction is carried in a residue, so the
// code toggles between two neighbours with the right duty at the reference rate. The control
// word never exceeds 15.0, so the code stays within 0..15 without a second clamp. Outside
// tracking the code is the sequencer's own and the residue is cleared.
module atarin_sigma_delta (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        track,
  input  logic [19:0] control,
  input  logic [3:0]  force_code,
  output logic [3:0]  code,
  output logic [14:0] therm
);

  logic [9:0]  residue;
  logic [13:0] sum;
  logic [3:0]  code_next;

  assign sum = control[19:6] + {4'd0, residue};
  assign code_next = track ? sum[13:10] : force_code;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      residue <= 10'd0;
      code    <= 4'd7;
      therm   <= 15'h007f;
    end else begin
      residue <= track ? sum[9:0] : 10'd0;
      code    <= code_next;
      therm   <= 15'((16'd1 << code_next) - 16'd1);
    end
  end

endmodule
