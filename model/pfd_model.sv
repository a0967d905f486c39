`timescale 1ps / 1fs

module pfd_model (
  input  logic ref_clock,
  input  logic counting,
  input  real  error_ps,
  input  real  period_ps,
  output real  up_ps,
  output real  down_ps,
  output logic el,
  output logic inwin
);
  `include "wavrix_parameters.svh"

  real decision_ps;

  initial begin
    el = 1'b0;
    inwin = 1'b0;
    assert (RESET_PULSE_PS > 0.0 && INWIN_PS > 0.0) else $fatal(1, "pfd: reset pulse and window must be positive");
  end

  // pulse widths from the reference edge, both ending one reset pulse after the later edge
  // without FB edges (counter held) UP rises on REF and is never reset, so it spans the period.
  always_comb begin
    if (!counting) begin
      up_ps = period_ps;
      down_ps = 0.0;
    end else begin
      up_ps = (error_ps > 0.0 ? error_ps : 0.0) + RESET_PULSE_PS;
      down_ps = (error_ps < 0.0 ? -error_ps : 0.0) + RESET_PULSE_PS;
      if (up_ps > period_ps) up_ps = period_ps;
      if (down_ps > period_ps) down_ps = period_ps;
    end
  end

  // EL and INWIN settle once the reset pulse ends
  // the error is read after the edge, once the ring has written this period's value.
  always @(posedge ref_clock) begin
    #(0.5 * RESET_PULSE_PS);
    decision_ps = error_ps > 0.0 ? error_ps : 0.0;
    if (decision_ps > 0.4 * period_ps) decision_ps = 0.4 * period_ps;
    /* verilator lint_off ZERODLY */
    #(0.5 * RESET_PULSE_PS + decision_ps);
    /* verilator lint_on ZERODLY */
    if (counting) begin
      el = error_ps > 0.0;
      inwin = (error_ps < 0.0 ? -error_ps : error_ps) <= INWIN_PS;
    end else begin
      inwin = 1'b0;
    end
  end

  always @(posedge ref_clock)
    assert (up_ps >= 0.0 && down_ps >= 0.0 && up_ps <= period_ps && down_ps <= period_ps)
      else $error("pfd: pulse widths %g and %g ps outside the period", up_ps, down_ps);
endmodule
