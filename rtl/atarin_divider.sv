// Restoring divider, two quotient bits per reference cycle
module atarin_divider #(
  parameter int NUMERATOR_WIDTH = 16,  // even
  parameter int DENOMINATOR_WIDTH = 9
) (
  input  logic                         clk,
  input  logic                         rst_n,
  input  logic                         start,
  input  logic [NUMERATOR_WIDTH-1:0]   numerator,
  input  logic [DENOMINATOR_WIDTH-1:0] denominator,
  output logic [NUMERATOR_WIDTH-1:0]   quotient,
  output logic                         busy
);

  localparam int COUNT_WIDTH = $clog2(NUMERATOR_WIDTH);

  logic [DENOMINATOR_WIDTH-1:0] remainder;
  logic [DENOMINATOR_WIDTH-1:0] divisor;
  logic [COUNT_WIDTH-1:0]       remaining;

  // Two restoring steps
  logic [DENOMINATOR_WIDTH:0]   shifted_high;
  logic [DENOMINATOR_WIDTH:0]   difference_high;
  logic [DENOMINATOR_WIDTH-1:0] remainder_high;
  logic                         bit_high;
  logic [DENOMINATOR_WIDTH:0]   shifted_low;
  logic [DENOMINATOR_WIDTH:0]   difference_low;
  logic [DENOMINATOR_WIDTH-1:0] remainder_low;
  logic                         bit_low;

  assign shifted_high    = {remainder, quotient[NUMERATOR_WIDTH-1]};
  assign difference_high = shifted_high - {1'b0, divisor};
  assign bit_high        = !difference_high[DENOMINATOR_WIDTH] || shifted_high[DENOMINATOR_WIDTH];
  assign remainder_high  = bit_high ? difference_high[DENOMINATOR_WIDTH-1:0]
                                    : shifted_high[DENOMINATOR_WIDTH-1:0];

  assign shifted_low     = {remainder_high, quotient[NUMERATOR_WIDTH-2]};
  assign difference_low  = shifted_low - {1'b0, divisor};
  assign bit_low         = !difference_low[DENOMINATOR_WIDTH] || shifted_low[DENOMINATOR_WIDTH];
  assign remainder_low   = bit_low ? difference_low[DENOMINATOR_WIDTH-1:0]
                                   : shifted_low[DENOMINATOR_WIDTH-1:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      remainder <= '0;
      divisor   <= '0;
      quotient  <= '0;
      remaining <= '0;
      busy      <= 1'b0;
    end else if (start) begin
      remainder <= '0;
      divisor   <= denominator;
      quotient  <= numerator;
      remaining <= COUNT_WIDTH'(NUMERATOR_WIDTH / 2);
      busy      <= 1'b1;
    end else if (busy) begin
      remainder <= remainder_low;
      quotient  <= {quotient[NUMERATOR_WIDTH-3:0], bit_high, bit_low};
      remaining <= remaining - 1'b1;
      busy      <= (remaining != 1);
    end
  end

endmodule
