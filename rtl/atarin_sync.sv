// Two-flop synchroniser for one quasi-static bit
module atarin_sync (
  input  logic clk,
  input  logic rst_n,
  input  logic in,
  output logic out
);

  logic [1:0] stages;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) stages <= 2'b00;
    else        stages <= {stages[0], in};
  end

  assign out = stages[1];

endmodule
