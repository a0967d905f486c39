`timescale 1ps / 1fs

module pfd_model (
  input  logic ref_clock,
  input  logic counting,
  input  real  error_ps,
  input  real  period_ps,
  input  real  inwin_ps,
  input  real  reset_pulse_ps,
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
  end

  // pulse widths from the reference edge, both ending one reset pulse after the later edge
  // without FB edges (counter held) UP rises on REF and is never reset, so it spans the period.
  always_comb begin
    if (!counting) begin
      up_ps = period_ps;
      down_ps = 0.0;
    end else begin
      up_ps = (error_ps > 0.0 ? error_ps : 0.0) + reset_pulse_ps;
      down_ps = (error_ps < 0.0 ? -error_ps : 0.0) + reset_pulse_ps;
      if (up_ps > period_ps) up_ps = period_ps;
      if (down_ps > period_ps) down_ps = period_ps;
    end
  end

  // EL and INWIN settle once the reset pulse ends
  // the error is read after the edge, once the ring has written this period's value.
  /* verilator lint_off ZERODLY */
  always @(posedge ref_clock) begin
    #(0.5 * reset_pulse_ps);
    decision_ps = error_ps > 0.0 ? error_ps : 0.0;
    if (decision_ps > 0.4 * period_ps) decision_ps = 0.4 * period_ps;
    #(0.5 * reset_pulse_ps + decision_ps);
    if (counting) begin
      el = error_ps > 0.0;
      inwin = (error_ps < 0.0 ? -error_ps : error_ps) <= inwin_ps;
    end else begin
      inwin = 1'b0;
    end
  end
  /* verilator lint_on ZERODLY */

  always @(posedge ref_clock)
    assert (up_ps >= 0.0 && down_ps >= 0.0 && up_ps <= period_ps && down_ps <= period_ps)
      else $error("pfd: pulse widths %g and %g ps outside the period", up_ps, down_ps);
endmodule
