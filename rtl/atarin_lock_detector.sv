// Lock after 16 cycles within one LSB, loss after 4 cycles beyond 4 LSB while locked, and slip
// after 4 cycles beyond 4 LSB before lock. Outside tracking (search, park, wake) the detector is
// held cleared and starts afresh.
module atarin_lock_detector (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               enable,
  input  logic signed [16:0] error,
  output logic               lock,
  output logic               loss,
  output logic               slip,
  output logic               near
);

  logic [16:0] magnitude;
  logic [4:0]  within_count;
  logic [2:0]  beyond_count;

  assign magnitude = error[16] ? 17'(-error) : error;
  assign near      = (magnitude <= 17'd1024);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lock    <= 1'b0;
      loss    <= 1'b0;
      slip    <= 1'b0;
      within_count  <= 5'd0;
      beyond_count <= 3'd0;
    end else if (!enable) begin
      lock    <= 1'b0;
      loss    <= 1'b0;
      slip    <= 1'b0;
      within_count  <= 5'd0;
      beyond_count <= 3'd0;
    end else begin
      loss <= 1'b0;
      slip <= 1'b0;
      if (magnitude <= 17'd256) begin
        if (within_count != 5'd16) within_count <= within_count + 5'd1;
        if (within_count == 5'd15) lock <= 1'b1;
      end else within_count <= 5'd0;
      if (!near) begin
        beyond_count <= beyond_count + 3'd1;
        if (beyond_count == 3'd3) begin
          lock    <= 1'b0;
          loss    <= lock;
          slip    <= !lock;
          beyond_count <= 3'd0;
          within_count  <= 5'd0;
        end
      end else beyond_count <= 3'd0;
    end
  end

endmodule
