`timescale 1ps / 1fs

module model_known_bench;
  logic ref_clock, div_clock, el, inwin, vc_hi, vc_lo;
  logic [9:0] band;
  logic cp_en, vc_pre, div_en, repl_en;
  real temperature_c, reference_shift_ps, error_ps, vctrl_v;
  int slips, period;
  string phase;

  wavrix_model model (.*);

  task automatic periods(input int count);
    repeat (count) begin
      @(negedge ref_clock);
      $display("%s %0d %.6f %.6f %b %b %b %b %0d", phase, period, error_ps, vctrl_v, el, inwin, vc_hi, vc_lo, slips);
      period++;
    end
  endtask

  // controls move 1 ps after a rising edge, as the logic's flip-flops would
  task automatic after_edge;
    @(posedge ref_clock);
    #1;
  endtask

  initial begin
    period = 0;
    band = 10'd512;
    cp_en = 1'b0;
    vc_pre = 1'b1;
    div_en = 1'b0;
    repl_en = 1'b0;
    temperature_c = 25.0;
    reference_shift_ps = 10.0;
    phase = "precharge";
    periods(3);

    // replacement alone
    after_edge;
    vc_pre = 1'b0;
    div_en = 1'b1;
    repl_en = 1'b1;
    phase = "replace";
    periods(8);

    after_edge;
    reference_shift_ps = 30.0;
    phase = "step";
    periods(8);

    after_edge;
    reference_shift_ps = -50.0;
    phase = "clip";
    periods(4);

    // replacement with the geared pump
    after_edge;
    div_en = 1'b0;
    repl_en = 1'b0;
    vc_pre = 1'b1;
    reference_shift_ps = 10.0;
    periods(3);
    after_edge;
    vc_pre = 1'b0;
    div_en = 1'b1;
    repl_en = 1'b1;
    cp_en = 1'b1;
    phase = "settle";
    periods(200);
    after_edge;
    reference_shift_ps = 20.0;
    phase = "gear";
    periods(30);

    // PLL mode
    after_edge;
    repl_en = 1'b0;
    phase = "settle";
    periods(3000);
    after_edge;
    reference_shift_ps = 30.0;
    phase = "pll";
    periods(4);

    // lock point of a band 4 % fast
    after_edge;
    band = 10'd552;
    phase = "settle";
    periods(4000);
    phase = "window";
    periods(2);
    $finish;
  end
endmodule
