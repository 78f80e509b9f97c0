// Phase detector of the loop, in TDC LSB (1/8 of a DCO cycle).
// The reference phase R advances by 8*FCW every reference cycle and wraps at 256 (32 DCO cycles).
// The DCO phase D is the edge count times 8 plus the TDC octant, where the octant picks the count
// whose retime edge lies at least a quarter period from ref. The error R - D - 1/2 is mid-riser,
// and the delay of the dither code that moved this reading is added back, so the error carries
// 8 fraction bits. That delay comes from an on-line estimate of the dither step, the correlation
// of the corrected error with the centred code, kept in picoseconds so that it holds across FCW.
// The frequency word is the phase advance over the last cycle less 8*FCW.
// The samples are taken on the falling edge, so the error and the frequency word are registered
// again on the next rising edge and reach the filter, the lock detector and the sequencer one
// cycle after their reading. The step in LSB and the dither correction are formed a cycle ahead.
module atarin_phase_detector (
  input  logic               clk,
  input  logic               rst_n,
  input  logic [7:0]         tdc,
  input  logic [4:0]         cnt2,
  input  logic [4:0]         cnt6,
  input  logic [4:0]         fcw,
  input  logic               realign,
  input  logic               freeze,
  input  logic               check,
  input  logic [5:0]         dither_applied,
  input  logic [5:0]         dither_next,
  input  logic [7:0]         dither_step,
  input  logic               step_load,
  input  logic               step_adapt,
  output logic [7:0]         dco_phase,
  output logic [7:0]         ref_phase,
  output logic signed [16:0] error,
  output logic signed [16:0] error_registered,
  output logic signed [7:0]  frequency,
  output logic               tdc_fault,
  output logic [20:0]        step_estimate,
  output logic [15:0]        step_lsb
);

  logic [7:0] tdc_sample;
  logic [4:0] cnt2_sample;
  logic [4:0] cnt6_sample;
  logic [7:0] dco_phase_last;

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
  assign ones = {2'd0, johnson[3]} + {2'd0, johnson[2]} + {2'd0, johnson[1]} + {2'd0, johnson[0]};
  assign octant = johnson[3] ? ones - 3'd1 : 3'd7 - ones;

  always_comb begin
    case (johnson)
      4'b1000, 4'b1100, 4'b1110, 4'b1111,
      4'b0111, 4'b0011, 4'b0001, 4'b0000: johnson_legal = 1'b1;
      default:                            johnson_legal = 1'b0;
    endcase
  end

  assign count = octant[2] ? cnt2_sample - 5'd1 : cnt6_sample;
  assign dco_phase = {count, octant};

  // Dither delay per code in LSB with 16 fraction bits, from the estimate in 2^-16 ps:
  // ps * FCW * 8 * 250 MHz = ps * FCW * 0.002, taken as 131/65536. The step is registered, and
  // the correction of the next reading is formed from the code that the dither source applies
  // on the coming edge, so neither product sits in the path from the samples.
  logic [33:0]        step_product;
  logic signed [6:0]  code_offset;
  logic signed [6:0]  code_offset_next;
  logic signed [6:0]  code_offset_registered;
  logic signed [23:0] correction_next;
  logic signed [16:0] correction;

  assign step_product     = step_estimate * fcw * 8'd131;
  assign code_offset      = $signed({1'b0, dither_applied}) - 7'sd31;
  assign code_offset_next = $signed({1'b0, dither_next}) - 7'sd31;
  assign correction_next  = code_offset_next * $signed({1'b0, step_lsb});

  // Error in LSB with 8 fraction bits. A discarded reading gives no error and no frequency.
  logic               discard;
  logic               last_discarded;
  logic signed [7:0]  difference;
  logic signed [16:0] error_raw;

  assign difference = ref_phase - dco_phase;
  assign error_raw  = $signed({difference, 8'd0}) - 17'sd128;
  assign error      = discard ? 17'sd0 : error_raw + correction;

  // Step estimate: LMS on the registered error x (code - 31) with a gain of 2^-8 ps per LSB and
  // code, which gives a time constant of 47 cycles at FCW 16 and 63 at FCW 12. A later edge reads a larger D,
  // so an estimate above the true step leaves a positive correlation. The update runs only
  // within 4 LSB, because a slipping or slewing loop gives large errors whose correlation with
  // the code is noise, and it is held within half and twice the nominal step.
  localparam logic signed [16:0] ADAPT_LIMIT = 17'sd1024;

  logic signed [23:0] gradient;
  logic signed [22:0] step_next;
  logic [20:0]        step_floor;
  logic [20:0]        step_ceiling;
  logic               adapt_now;

  assign gradient     = error_registered * code_offset_registered;
  assign step_next    = $signed({2'd0, step_estimate}) - 23'(gradient);
  assign step_floor   = {2'd0, dither_step, 11'd0} >> 1;
  assign step_ceiling = {1'b0, dither_step, 12'd0};
  assign adapt_now    = step_adapt && !last_discarded && code_offset_registered != 7'sd0
                        && error_registered >= -ADAPT_LIMIT && error_registered <= ADAPT_LIMIT;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) step_estimate <= 21'd0;
    else if (step_load) step_estimate <= {2'd0, dither_step, 11'd0};
    else if (adapt_now) begin
      if (step_next < $signed({2'd0, step_floor})) step_estimate <= step_floor;
      else if (step_next > $signed({2'd0, step_ceiling})) step_estimate <= step_ceiling;
      else step_estimate <= step_next[20:0];
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ref_phase              <= 8'd0;
      dco_phase_last         <= 8'd0;
      tdc_fault              <= 1'b0;
      discard                <= 1'b1;
      last_discarded         <= 1'b1;
      step_lsb               <= 16'd0;
      correction             <= 17'sd0;
      error_registered       <= 17'sd0;
      code_offset_registered <= 7'sd0;
      frequency              <= 8'sd0;
    end else begin
      dco_phase_last <= dco_phase;
      discard        <= freeze;
      last_discarded <= discard;
      if (realign)     ref_phase <= dco_phase + {fcw, 3'b000};
      else if (!freeze) ref_phase <= ref_phase + {fcw, 3'b000};
      if (check && (!johnson_legal || tdc_sample[7:4] != ~tdc_sample[3:0])) tdc_fault <= 1'b1;

      // Formed a cycle ahead
      step_lsb   <= step_product[31:16];
      correction <= 17'((correction_next + 24'sd128) >>> 8);

      // The reading of this cycle, for the filter, the lock detector and the sequencer
      error_registered       <= error;
      code_offset_registered <= code_offset;
      frequency              <= (discard || last_discarded) ? 8'sd0
                                : dco_phase - dco_phase_last - {fcw, 3'b000};
    end
  end

endmodule
