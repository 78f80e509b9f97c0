// Mode sequencer and frequency-word check of the loop.
// The FCW port is taken once it has been equal on two reference edges. A value outside 12..16
// is refused, raises fcw_error and leaves the last legal word in use. A track request passes
// through one ALIGN cycle, which realigns the reference phase and loads the integral preset,
// and then runs the PI. Band search, normalisation and standby will take further states.
module atarin_sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       track_request,
  input  logic [4:0] fcw,
  output logic [4:0] fcw_active,
  output logic       fcw_error,
  output logic [3:0] state,
  output logic       realign,
  output logic       track
);

  localparam logic [3:0] STATE_IDLE  = 4'd0;
  localparam logic [3:0] STATE_ALIGN = 4'd1;
  localparam logic [3:0] STATE_TRACK = 4'd2;

  logic [4:0] fcw_seen;
  logic [4:0] fcw_stable;

  // FCW check
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      fcw_seen   <= 5'd16;
      fcw_stable <= 5'd16;
      fcw_active <= 5'd16;
      fcw_error  <= 1'b0;
    end else begin
      fcw_seen   <= fcw;
      fcw_stable <= fcw_seen;
      if (fcw_stable == fcw_seen) begin
        if (fcw_stable >= 5'd12 && fcw_stable <= 5'd16) begin
          fcw_active <= fcw_stable;
          fcw_error  <= 1'b0;
        end else begin
          fcw_error  <= 1'b1;
        end
      end
    end
  end

  // Mode states
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) state <= STATE_IDLE;
    else if (!track_request) state <= STATE_IDLE;
    else if (state == STATE_IDLE) state <= STATE_ALIGN;
    else state <= STATE_TRACK;
  end

  assign realign = (state == STATE_ALIGN);
  assign track   = (state == STATE_TRACK);

endmodule
