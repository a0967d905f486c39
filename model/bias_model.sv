`timescale 1ps / 1fs

module bias_model (
  input  logic [9:0] band,
  input  real        vctrl_v,
  output real        ring_current,
  output real        current_per_volt,
  output real        vmid_v
);
  `include "wavrix_parameters.svh"

  // The bias takes BAND[9:2], so the two low bits of the code reach no finger. BAND_STEP is a quarter of
  // the measured eight-bit step, so the code is read with those bits cleared.
  logic [9:0] bias_code;

  initial
    assert (BAND_MID == 4.0 * $floor(BAND_MID / 4.0))
      else $fatal(1, "bias: BAND_MID %g is not a code of BAND[9:2]", BAND_MID);

  // ring current relative to the one at BAND_MID and VMID
  always_comb begin
    bias_code = {band[9:2], 2'b00};
    current_per_volt = KV_HZ_PER_V / F_MID_HZ;
    ring_current = $exp(BAND_STEP * (real'(bias_code) - BAND_MID)) + current_per_volt * (vctrl_v - VMID_V);
    vmid_v = VMID_V;
  end

  always @(band or vctrl_v)
    assert (ring_current > 0.0) else $error("bias: ring current %g at band %0d and VCTRL %g V", ring_current, band, vctrl_v);
endmodule
