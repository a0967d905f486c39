`timescale 1ps / 1fs

module step;
  `include "wavrix_parameters.svh"

  localparam real TREF_PS = 1e12 / FREF_HZ;
  localparam int LOCK_PERIODS = 20000;
  localparam int SETTLE_PERIODS = 400;
  localparam int BEFORE = 4;
  localparam int AFTER_MAX = 100000;
  localparam logic [1:0] CONTROL = 2'd0;
  localparam logic [1:0] MANUAL = 2'd1;

  logic ref_clock, div_clock, el, inwin, vc_hi, vc_lo, lock;
  logic [9:0] band;
  logic cp_en, vc_pre, div_en, repl_en;
  logic reset_n, register_write;
  logic [1:0] register_address;
  logic [15:0] register_write_data, register_read_data;
  real temperature_c, reference_shift_ps, error_ps, vctrl_v;
  int slips;

  real die_c, step_ps, edge_before_ps;
  int after, periods, start_slips, band_changes, lock_losses, k;
  logic [9:0] band_before;
  logic recording;

  wavrix_model model (.*);

  wavrix_ctrl control (
    .ref_clock, .div_clock, .reset_n, .el, .inwin, .vc_hi, .vc_lo, .register_write, .register_address,
    .register_write_data, .register_read_data, .band, .cp_en, .vc_pre, .div_en, .repl_en, .lock);

  // the ring's frequency over 25 C, as in ccro_model
  function automatic real temperature_scale(input real celsius);
    if (celsius < 25.0) return 1.0 + (F_COLD_RATIO - 1.0) * (25.0 - celsius) / 65.0;
    return 1.0 + (F_HOT_RATIO - 1.0) * (celsius - 25.0) / 100.0;
  endfunction

  // the code that puts the ring on 16 fref at VMID at the die temperature, so that the search is skipped
  // It is rounded to a code of BAND[9:2], the bits that the bias takes.
  function automatic logic [9:0] locked_band(input real celsius);
    real code;
    code = BAND_MID + $ln(16.0 * FREF_HZ / (F_MID_HZ * temperature_scale(celsius))) / BAND_STEP;
    if (code < 0.0) code = 0.0;
    if (code > 1020.0) code = 1020.0;
    return 10'(4 * $rtoi(0.25 * code + 0.5));
  endfunction

  task automatic write_register(input logic [1:0] address, input logic [15:0] data);
    @(posedge ref_clock);
    #1;
    register_address = address;
    register_write_data = data;
    register_write = 1'b1;
    @(posedge ref_clock);
    #1;
    register_write = 1'b0;
  endtask

  // k written with m for minus, so that every figure is a plain name
  function automatic string figure(input int index);
    return index < 0 ? $sformatf("step_error_ps_m%0d", -index) : $sformatf("step_error_ps_%0d", index);
  endfunction

  always @(posedge ref_clock)
    if (recording && band != band_before) begin
      band_changes++;
      band_before = band;
    end

  always @(negedge lock)
    if (recording) lock_losses++;

  initial begin
    reset_n = 1'b0;
    register_write = 1'b0;
    register_address = CONTROL;
    register_write_data = '0;
    reference_shift_ps = 0.0;
    recording = 1'b0;
    band_changes = 0;
    lock_losses = 0;

    die_c = 25.0;
    step_ps = 10.0;
    after = 40;
    void'($value$plusargs("temperature_c=%f", die_c));
    void'($value$plusargs("step_ps=%f", step_ps));
    void'($value$plusargs("periods=%d", after));
    if (after < 1 || after > AFTER_MAX) $fatal(1, "step: %0d periods after the step, 1 to %0d allowed", after, AFTER_MAX);
    if (step_ps >= 0.4 * TREF_PS || step_ps <= -0.4 * TREF_PS) $fatal(1, "step: a step of %g ps is not below 0.4 of the period", step_ps);
    temperature_c = die_c;
    $display("step_temperature_c = %.3f", die_c);
    $display("step_ps = %.6f", step_ps);

    // lock on the band of this temperature with drift tracking on, as the ramp does
    repeat (4) @(posedge ref_clock);
    #1;
    reset_n = 1'b1;
    repeat (4) @(posedge ref_clock);
    write_register(MANUAL, {6'd0, locked_band(die_c)});
    write_register(CONTROL, {8'd32, 5'd0, 1'b1, 1'b1, 1'b1});
    periods = 0;
    while (!lock && periods < LOCK_PERIODS) begin
      @(posedge ref_clock);
      periods++;
    end
    $display("step_lock_periods = %0d", periods);

    // the error settles for a count of periods before the step, and without lock there is no step
    if (lock) repeat (SETTLE_PERIODS) @(posedge ref_clock);
    $display("step_start_locked = %0d", lock);
    if (!lock) $finish;

    // e(k) is read 1 ps after each rising edge, once the ring has written it; the shift is set in the
    // first half of period -1, so the edge of period 0 is the first one moved
    start_slips = slips;
    band_before = band;
    recording = 1'b1;
    for (k = -BEFORE; k < after; k++) begin
      @(posedge ref_clock);
      if (k == 0 && ($realtime - edge_before_ps - TREF_PS - step_ps > 1e-3 || $realtime - edge_before_ps - TREF_PS - step_ps < -1e-3))
        $error("step: the edge of period 0 came %.4f ps after the one before, not %.4f", $realtime - edge_before_ps, TREF_PS + step_ps);
      edge_before_ps = $realtime;
      #1;
      $display("%s = %.6f", figure(k), error_ps);
      if (k == -1) reference_shift_ps = step_ps;
    end
    recording = 1'b0;

    $display("step_band_changes = %0d", band_changes);
    $display("step_cycle_slips = %0d", slips - start_slips);
    $display("step_lock_losses = %0d", lock_losses);
    $display("step_lock_held = %0d", lock);
    $finish;
  end
endmodule
