// Phase detector of the loop, in TDC LSB (1/8 of a DCO cycle).
// The reference phase R advances by 8*FCW every reference cycle and wraps at 256 (32 DCO cycles).
// The DCO phase D is the edge count times 8 plus the TDC octant, where the octant picks the count
// whose retime edge lies at least a quarter period from ref. The error R - D is mid-riser, so it is
// kept in half-LSB units and is always odd. R is realigned to D plus an optional phase step
// when tracking starts.
module atarin_phase_detector (
  input  logic              clk,
  input  logic              rst_n,
  input  logic [7:0]        tdc,
  input  logic [4:0]        cnt2,
  input  logic [4:0]        cnt6,
  input  logic [4:0]        fcw,
  input  logic              realign,
  input  logic signed [4:0] phase_step,
  input  logic              track,
  output logic signed [9:0] error_half,
  output logic [7:0]        dco_phase_last,
  output logic [7:0]        ref_phase_last,
  output logic signed [9:0] error_half_last,
  output logic              tdc_fault
);

  logic [7:0] dco_phase;
  logic [7:0] ref_phase;
  logic [7:0] tdc_sample;
  logic [4:0] cnt2_sample;
  logic [4:0] cnt6_sample;

  // Sampling half a period after the TDC and counts settle
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tdc_sample  <= 8'd0;
      cnt2_sample <= 5'd0;
      cnt6_sample <= 5'd0;
    end else begin
      tdc_sample  <= tdc;
      cnt2_sample <= cnt2;
      cnt6_sample <= cnt6;
    end
  end

  // Johnson octant from the ones count, so a single bubble moves it by one octant at most
  logic [3:0] johnson;
  logic [2:0] ones;
  logic [2:0] octant;
  logic       johnson_legal;
  logic [4:0] count;

  assign johnson = {tdc_sample[0], ~tdc_sample[1], tdc_sample[2], ~tdc_sample[3]};
  assign ones = 3'(johnson[3]) + 3'(johnson[2]) + 3'(johnson[1]) + 3'(johnson[0]);
  assign octant = johnson[3] ? 3'(ones - 3'd1) : 3'(3'd7 - ones);

  always_comb begin
    case (johnson)
      4'b1000, 4'b1100, 4'b1110, 4'b1111,
      4'b0111, 4'b0011, 4'b0001, 4'b0000: johnson_legal = 1'b1;
      default:                            johnson_legal = 1'b0;
    endcase
  end

  assign count = octant[2] ? cnt2_sample - 5'd1 : cnt6_sample;
  assign dco_phase = {count, octant};

  // Mid-riser error, 2*(R - D) - 1 with R - D wrapped to a signed byte
  logic signed [7:0] difference;

  assign difference = ref_phase - dco_phase;
  assign error_half = {difference[7], difference, 1'b0} - 10'sd1;

  // Reference accumulator, realigned so that the first tracked error is the step less 1/2 LSB
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ref_phase       <= 8'd0;
      dco_phase_last  <= 8'd0;
      ref_phase_last  <= 8'd0;
      error_half_last <= 10'sd0;
      tdc_fault       <= 1'b0;
    end else begin
      if (realign) ref_phase <= dco_phase + {fcw, 3'b000} + 8'(phase_step);
      else         ref_phase <= ref_phase + {fcw, 3'b000};
      dco_phase_last  <= dco_phase;
      ref_phase_last  <= ref_phase;
      error_half_last <= error_half;
      if (track && (!johnson_legal || tdc_sample[7:4] != ~tdc_sample[3:0])) tdc_fault <= 1'b1;
    end
  end

endmodule
