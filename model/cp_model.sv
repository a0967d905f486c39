`timescale 1ps / 1fs

module cp_model (
  input  logic ref_clock,
  input  logic cp_en,
  input  logic repl_en,
  input  real  icp_mismatch,
  input  real  up_ps,
  input  real  down_ps,
  output real  single_a,
  output real  single_ps,
  output real  both_a,
  output real  both_ps
);
  `include "wavrix_parameters.svh"

  logic enabled, geared;
  real icp, up_a, down_a;

  initial begin
    enabled = 1'b0;
    geared = 1'b0;
  end

  // controls held over the period
  always @(posedge ref_clock) begin
    enabled <= cp_en;
    geared <= repl_en;
  end

  // the pulse as one current alone, then both during the reset pulse
  always_comb begin
    icp = geared ? ICP_A * GEAR : ICP_A;
    up_a = enabled ? icp * (1.0 + 0.5 * icp_mismatch) : 0.0;
    down_a = enabled ? icp * (1.0 - 0.5 * icp_mismatch) : 0.0;
    single_ps = up_ps > down_ps ? up_ps - down_ps : down_ps - up_ps;
    single_a = up_ps > down_ps ? up_a : -down_a;
    both_ps = up_ps < down_ps ? up_ps : down_ps;
    both_a = up_a - down_a;
  end
endmodule
