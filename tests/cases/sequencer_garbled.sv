// A sequencer whose gain numerators are defined twice and not at all
module sequencer_garbled;
  localparam int ALPHA_NUMERATOR = 12353;
  localparam int ALPHA_NUMERATOR = 12000;
  localparam int RHO_NUMERATR = 19870;
endmodule
