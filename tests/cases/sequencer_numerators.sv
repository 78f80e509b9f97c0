// Gains of a test sequencer, known numerators for the budget's reader
module sequencer_numerators;
  localparam int ALPHA_NUMERATOR = 11111;  // in 2^-8
  localparam int RHO_NUMERATOR   = 22222;  // in 2^-14
endmodule
