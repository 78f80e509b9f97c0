// Reset synchroniser, asynchronous assertion and release on the second clock edge.
// The stages hold the reset as active high and set on rst_n, so a two-state simulator that
// starts every flop at 0 still sees the domain's reset fall when rst_n is pulsed.
module atarin_reset_sync (
  input  logic clk,
  input  logic rst_n,
  output logic rst_sync_n
);

  logic [1:0] held;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) held <= 2'b11;
    else        held <= {held[0], 1'b0};
  end

  assign rst_sync_n = !held[1];

endmodule
