// Logic under test for the logic bench, with the internal values the checks compare
module logic_harness (
  input  logic               ref_clk,
  input  logic               rst_n,
  input  logic [4:0]         fcw,
  input  logic [7:0]         tdc,
  input  logic [4:0]         cnt2,
  input  logic [4:0]         cnt6,
  input  logic               reg_write,
  input  logic [4:0]         reg_address,
  input  logic [7:0]         reg_write_data,
  output logic [7:0]         reg_read_data,
  output logic [3:0]         coarse,
  output logic [4:0]         fine,
  output logic [14:0]        therm,
  output logic               park,
  output logic [5:0]         dither,
  output logic               lock,
  output logic               lol,
  output logic               cal_fail,
  output logic               calibrated,
  output logic               fcw_error,
  output logic [3:0]         state,
  output logic [7:0]         ref_phase,
  output logic signed [16:0] error,
  output logic [19:0]        integral,
  output logic [7:0]         k_measured,
  output logic [7:0]         f_measured,
  output logic [4:0]         fcw_active,
  output logic [15:0]        step_lsb
);

  atarin_logic logic_core (.*);

  assign ref_phase  = logic_core.ref_phase;
  assign error      = logic_core.error;
  assign integral   = logic_core.integral;
  assign k_measured = logic_core.k_measured;
  assign f_measured = logic_core.f_measured;
  assign fcw_active = logic_core.fcw_active;
  assign step_lsb   = logic_core.step_lsb;

endmodule
