`timescale 1ps / 1fs

module selcnt_model (
  input  logic ref_clock,
  input  logic div_en,
  input  logic repl_en,
  input  real  edge_ps,
  input  real  period_ps,
  input  real  t0_ps,
  input  real  error_running_ps,
  output real  error_counted_ps,
  output logic counting,
  output logic replacing
);
  `include "wavrix_parameters.svh"

  int restarts, restarts_seen;
  real restart_ps, earliest_ps, cycles;

  initial begin
    counting = 1'b0;
    replacing = 1'b0;
    restarts = 0;
    restarts_seen = 0;
    restart_ps = 0.0;
  end

  // held while DIV_EN is low, SEL gated by REPL_EN
  always @(posedge ref_clock) begin
    counting <= div_en;
    replacing <= div_en && repl_en;
    restarts_seen <= restarts;
  end

  always @(posedge div_en) begin
    restart_ps = $realtime - edge_ps;
    restarts = restarts + 1;
  end

  // the count restarts on the first ring edge after DIV_EN rises and meets the next REF edge with its
  // 16th, which keeps the running error modulo T0 because ring edges lie a whole T0 apart
  always_comb begin
    earliest_ps = restart_ps + 15.0 * t0_ps - period_ps;
    cycles = (error_running_ps - earliest_ps) / t0_ps;
    if (restarts != restarts_seen)
      error_counted_ps = earliest_ps + t0_ps * (cycles - $ceil(cycles) + 1.0);
    else
      error_counted_ps = error_running_ps;
  end

  assert property (@(posedge ref_clock) replacing |-> counting);
endmodule
