`timescale 1ps / 1fs

module selcnt_model (
  input  logic ref_clock,
  input  logic div_en,
  input  logic repl_en,
  input  real  edge_ps,
  input  real  period_ps,
  input  real  t0_ps,
  input  real  error_ps,
  input  real  error_running_ps,
  output real  error_counted_ps,
  output logic counting,
  output logic replacing,
  output logic div_clock
);
  `include "wavrix_parameters.svh"

  localparam real TREF_PS = 1e12 / FREF_HZ;

  int restarts, restarts_seen;
  real restart_ps, earliest_ps, cycles;
  real cycle_ps, last_ps, next_ps;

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

  // DIV, the FB edge of each comparison and then every divider output of the free ring that comes
  // more than three quarters of a divider cycle before the next REF edge, as in a long gap
  // An FB edge that led its REF edge is given at the REF edge.
  // verilator lint_off INITIALDLY
  // verilator lint_off ZERODLY
  task automatic divider_pulse();
    div_clock = 1'b1;
    div_clock <= #(8.0 * t0_ps) 1'b0;
  endtask

  initial begin
    div_clock = 1'b0;
    forever begin
      @(posedge ref_clock);
      #1;
      if (counting) begin
        cycle_ps = 16.0 * t0_ps;
        last_ps = error_ps;
        if (error_ps <= -cycle_ps)
          last_ps = error_ps + cycle_ps * $floor(-error_ps / cycle_ps);
        if (last_ps > -0.75 * cycle_ps) begin
          if (edge_ps + last_ps > $realtime)
            #(edge_ps + last_ps - $realtime);
          divider_pulse();
        end

        // the next REF edge is known once REF has fallen
        if ($realtime < edge_ps + 0.5 * TREF_PS + 1.0)
          #(edge_ps + 0.5 * TREF_PS + 1.0 - $realtime);
        next_ps = edge_ps + last_ps + cycle_ps;
        while (counting && next_ps < edge_ps + period_ps - 0.75 * cycle_ps) begin
          if (next_ps > $realtime)
            #(next_ps - $realtime);
          divider_pulse();
          next_ps += 16.0 * t0_ps;
        end
      end
    end
  end
  // verilator lint_on ZERODLY
  // verilator lint_on INITIALDLY

  assert property (@(posedge ref_clock) replacing |-> counting);
endmodule
