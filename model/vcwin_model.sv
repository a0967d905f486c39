`timescale 1ps / 1fs

module vcwin_model (
  input  logic ref_clock,
  input  real  vctrl_v,
  output logic vc_hi,
  output logic vc_lo
);
  `include "wavrix_parameters.svh"

  initial begin
    vc_hi = 1'b0;
    vc_lo = 1'b0;
    assert (VC_LOW_V < VC_HIGH_V) else $fatal(1, "vcwin: thresholds out of order");
  end

  always @(posedge ref_clock) begin
    vc_hi <= vctrl_v > VC_HIGH_V;
    vc_lo <= vctrl_v < VC_LOW_V;
  end

  assert property (@(posedge ref_clock) !(vc_hi && vc_lo));
endmodule
