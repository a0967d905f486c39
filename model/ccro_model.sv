`timescale 1ps / 1fs

module ccro_model (
  input  logic ref_clock,
  input  real  temperature_c,
  input  real  ring_current,
  input  real  current_per_volt,
  input  real  ripple_vs,
  input  real  period_ps,
  input  real  beta,
  input  real  offset_ps,
  input  real  window_lead_ps,
  input  real  window_lag_ps,
  input  logic counting,
  input  logic replacing,
  input  real  error_counted_ps,
  output real  error_ps,
  output real  error_running_ps,
  output real  t0_ps,
  output int   slips
);
  `include "wavrix_parameters.svh"

  real scale, f_first_hz, f_second_hz, f_hz, kick_ps, passed_ps, carried_ps, r;
  logic slipped;

  initial begin
    error_ps = 0.0;
    f_first_hz = F_MID_HZ;
    slips = 0;
  end

  // frequency over 25 C, linear to each end of the range
  function automatic real temperature_scale(input real celsius);
    if (celsius < 25.0) return 1.0 + (F_COLD_RATIO - 1.0) * (25.0 - celsius) / 65.0;
    return 1.0 + (F_HOT_RATIO - 1.0) * (celsius - 25.0) / 100.0;
  endfunction

  // first half of the period, before the band code may change on the falling edge
  always @(negedge ref_clock) f_first_hz <= F_MID_HZ * ring_current * temperature_scale(temperature_c);

  // e(k+1) = e(k) + 16 T0(V(k)) - Tref - r beta (e(k) - o) - p e(k)
  // V(k) is VCTRL's charge-weighted value at the edge, and kick_ps is p e(k) with the tail of earlier kicks.
  // a reference edge outside the window is not passed: the mux switches at the window's edge.
  always_comb begin
    scale = temperature_scale(temperature_c);
    f_second_hz = F_MID_HZ * ring_current * scale;
    f_hz = 0.5 * (f_first_hz + f_second_hz);
    t0_ps = 1e12 / f_hz;
    kick_ps = 1e12 * F_MID_HZ * current_per_volt * scale * ripple_vs / f_hz;
    passed_ps = error_ps;
    if (passed_ps > window_lead_ps) passed_ps = window_lead_ps;
    if (passed_ps < -window_lag_ps) passed_ps = -window_lag_ps;
    r = replacing ? 1.0 : 0.0;

    // divider outputs that fell before this REF edge, which a long gap gives, count whole divider cycles
    // The detector held DN from the first of them, so the comparison keeps error_ps, and the next one
    // starts from the last of them.
    carried_ps = error_ps;
    if (error_ps <= -16.0 * t0_ps)
      carried_ps = error_ps + 16.0 * t0_ps * $floor(-error_ps / (16.0 * t0_ps));
    error_running_ps = carried_ps + 16.0 * t0_ps - period_ps - r * beta * (passed_ps - offset_ps) - kick_ps;
  end

  // a clipped replacement or a lost detector edge
  always_comb begin
    if (replacing)
      slipped = passed_ps != error_ps || error_ps > 0.5 * t0_ps || error_ps < -0.5 * t0_ps;
    else
      slipped = counting && (error_ps >= period_ps || error_ps <= -period_ps);
  end

  always @(posedge ref_clock) begin
    error_ps <= error_counted_ps;
    if (slipped) slips <= slips + 1;
  end

  always @(posedge ref_clock) begin
    assert (temperature_c >= -40.001 && temperature_c <= 125.001) else $error("ccro: die temperature %g C outside -40 to 125 C", temperature_c);
    assert (f_hz > 0.0) else $error("ccro: ring stopped");
  end
endmodule
