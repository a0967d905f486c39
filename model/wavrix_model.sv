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
  real beta, offset_ps, window_lead_ps, window_lag_ps, inwin_ps, reset_pulse_ps, icp_mismatch, vctrl_min_v, vctrl_max_v;

  // linear between the values at -40, 25 and 125 C
  function automatic real follow(input real cold, input real typical, input real hot, input real celsius);
    if (celsius < 25.0) return typical + (cold - typical) * (25.0 - celsius) / 65.0;
    return typical + (hot - typical) * (celsius - 25.0) / 100.0;
  endfunction

  initial begin
    assert (BETA_COLD > 0.0 && BETA_COLD < 1.0 && BETA > 0.0 && BETA < 1.0 && BETA_HOT > 0.0 && BETA_HOT < 1.0)
      else $fatal(1, "model: beta outside (0, 1)");
    assert (WINDOW_LEAD_COLD_PS > 0.0 && WINDOW_LEAD_PS > 0.0 && WINDOW_LEAD_HOT_PS > 0.0
            && WINDOW_LAG_COLD_PS > 0.0 && WINDOW_LAG_PS > 0.0 && WINDOW_LAG_HOT_PS > 0.0)
      else $fatal(1, "model: window lead and lag must be positive");
    assert (INWIN_COLD_PS > 0.0 && INWIN_PS > 0.0 && INWIN_HOT_PS > 0.0
            && RESET_PULSE_COLD_PS > 0.0 && RESET_PULSE_PS > 0.0 && RESET_PULSE_HOT_PS > 0.0)
      else $fatal(1, "model: reset pulse and window must be positive");
    assert (VCTRL_MIN_COLD_V < VCTRL_MAX_COLD_V && VCTRL_MIN_V < VCTRL_MAX_V && VCTRL_MIN_HOT_V < VCTRL_MAX_HOT_V)
      else $fatal(1, "model: VCTRL range out of order");
  end

  // parameters at the die temperature
  always_comb begin
    beta = follow(BETA_COLD, BETA, BETA_HOT, temperature_c);
    offset_ps = follow(OFFSET_COLD_PS, OFFSET_PS, OFFSET_HOT_PS, temperature_c);
    window_lead_ps = follow(WINDOW_LEAD_COLD_PS, WINDOW_LEAD_PS, WINDOW_LEAD_HOT_PS, temperature_c);
    window_lag_ps = follow(WINDOW_LAG_COLD_PS, WINDOW_LAG_PS, WINDOW_LAG_HOT_PS, temperature_c);
    inwin_ps = follow(INWIN_COLD_PS, INWIN_PS, INWIN_HOT_PS, temperature_c);
    reset_pulse_ps = follow(RESET_PULSE_COLD_PS, RESET_PULSE_PS, RESET_PULSE_HOT_PS, temperature_c);
    icp_mismatch = follow(ICP_MISMATCH_COLD, ICP_MISMATCH, ICP_MISMATCH_HOT, temperature_c);
    vctrl_min_v = follow(VCTRL_MIN_COLD_V, VCTRL_MIN_V, VCTRL_MIN_HOT_V, temperature_c);
    vctrl_max_v = follow(VCTRL_MAX_COLD_V, VCTRL_MAX_V, VCTRL_MAX_HOT_V, temperature_c);
  end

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
    .beta, .offset_ps, .window_lead_ps, .window_lag_ps, .counting, .replacing, .error_counted_ps, .error_ps, .error_running_ps, .t0_ps, .slips);

  selcnt_model selcnt (
    .ref_clock, .div_en, .repl_en, .edge_ps, .period_ps, .t0_ps, .error_ps, .error_running_ps,
    .error_counted_ps, .counting, .replacing, .div_clock);

  pfd_model pfd (
    .ref_clock, .counting, .error_ps, .period_ps, .inwin_ps, .reset_pulse_ps, .up_ps, .down_ps, .el, .inwin);

  cp_model cp (
    .ref_clock, .cp_en, .repl_en, .icp_mismatch, .up_ps, .down_ps, .single_a, .single_ps, .both_a, .both_ps);

  lf_model lf (
    .ref_clock, .vc_pre, .repl_en, .single_a, .single_ps, .both_a, .both_ps, .period_ps, .vmid_v,
    .vctrl_min_v, .vctrl_max_v, .vctrl_v, .integral_v, .ripple_vs);

  vcwin_model vcwin (
    .ref_clock, .vctrl_v, .vc_hi, .vc_lo);
endmodule
