// Dither code for the delay on the TDC's copy of ref.
// The code is the first difference of a uniform five-bit sequence plus 31, so it spans 0 to 62
// and its delay has little power at low frequency. The LFSR takes five steps a cycle, so
// consecutive words share no bit. The macro applies a code at the ref edge after the one that
// loads it, and the detector corrects each reading with the code that was applied to it.
module atarin_dither (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  output logic [5:0] code,
  output logic [5:0] code_applied
);

  localparam logic [15:0] SEED = 16'hACE1;
  localparam logic [5:0]  CODE_MIDDLE = 6'd31;

  logic [15:0] lfsr;
  logic [15:0] lfsr_next;
  logic [4:0]  word_last;
  logic [5:0]  code_next;

  // x^16 + x^14 + x^13 + x^11 + 1, five steps
  always_comb begin
    lfsr_next = lfsr;
    for (int k = 0; k < 5; k++)
      lfsr_next = {lfsr_next[14:0], lfsr_next[15] ^ lfsr_next[13] ^ lfsr_next[12] ^ lfsr_next[10]};
  end

  assign code_next = CODE_MIDDLE + {1'b0, lfsr_next[4:0]} - {1'b0, word_last};

  // The middle code is driven through reset, so the macro's latches hold it from the first edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lfsr         <= SEED;
      word_last    <= 5'd0;
      code         <= CODE_MIDDLE;
      code_applied <= CODE_MIDDLE;
    end else begin
      lfsr         <= lfsr_next;
      word_last    <= lfsr_next[4:0];
      code         <= enable ? code_next : CODE_MIDDLE;
      code_applied <= code;
    end
  end

endmodule
