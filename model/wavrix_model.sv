`timescale 1ps / 1fs

module wavrix_model (
  output logic       ref_clock,
  input  logic [9:0] band,
  input  logic       cp_en,
  input  logic       vc_pre,
  input  logic       div_en,
  input  logic       repl_en,
  output logic       el,
  output logic       inwin,
  output logic       vc_hi,
  output logic       vc_lo,
  input  real        temperature_c,
  input  real        reference_shift_ps,
  output real        error_ps,
  output real        vctrl_v,
  output int         slips,
  output logic       div_clock
);
  `include "wavrix_parameters.svh"

  localparam real TREF_PS = 1e12 / FREF_HZ;

  real edge_ps, period_ps, next_edge_ps, ideal_ps;
  real ring_current, current_per_volt, vmid_v, integral_v, ripple_vs;
  real up_ps, down_ps, single_a, single_ps, both_a, both_ps;
  real t0_ps, error_running_ps, error_counted_ps;
  logic counting, replacing;

  // reference, whose rising edges move with reference_shift_ps
  // the next edge is placed on the falling edge, so a shift made in the second half of a period
  // moves the edge after next.
  initial begin
    ref_clock = 1'b0;
    ideal_ps = TREF_PS;
    edge_ps = 0.0;
    period_ps = TREF_PS;
    next_edge_ps = TREF_PS;
    forever begin
      /* verilator lint_off ZERODLY */
      #(next_edge_ps - $realtime);
      /* verilator lint_on ZERODLY */
      edge_ps = $realtime;
      ref_clock = 1'b1;
      #(0.5 * TREF_PS);
      ref_clock = 1'b0;
      ideal_ps += TREF_PS;
      next_edge_ps = ideal_ps + reference_shift_ps;
      assert (next_edge_ps - $realtime > 0.1 * TREF_PS) else $fatal(1, "model: reference step of %g ps too large", reference_shift_ps);
      period_ps = next_edge_ps - edge_ps;
    end
  end

  bias_model bias (
    .band, .vctrl_v(integral_v), .ring_current, .current_per_volt, .vmid_v);

  ccro_model ccro (
    .ref_clock, .temperature_c, .ring_current, .current_per_volt, .ripple_vs, .period_ps,
    .counting, .replacing, .error_counted_ps, .error_ps, .error_running_ps, .t0_ps, .slips);

  selcnt_model selcnt (
    .ref_clock, .div_en, .repl_en, .edge_ps, .period_ps, .t0_ps, .error_ps, .error_running_ps,
    .error_counted_ps, .counting, .replacing, .div_clock);

  pfd_model pfd (
    .ref_clock, .counting, .error_ps, .period_ps, .up_ps, .down_ps, .el, .inwin);

  cp_model cp (
    .ref_clock, .cp_en, .repl_en, .up_ps, .down_ps, .single_a, .single_ps, .both_a, .both_ps);

  lf_model lf (
    .ref_clock, .vc_pre, .repl_en, .single_a, .single_ps, .both_a, .both_ps, .period_ps, .vmid_v,
    .vctrl_v, .integral_v, .ripple_vs);

  vcwin_model vcwin (
    .ref_clock, .vctrl_v, .vc_hi, .vc_lo);
endmodule
