`timescale 1ps / 1fs

module ramp;
  `include "wavrix_parameters.svh"

  localparam real TREF_PS = 1e12 / FREF_HZ;
  localparam real RAMP_PS = 200e6;
  localparam real COLD_C = -40.0;
  localparam real HOT_C = 125.0;
  localparam int LOCK_PERIODS = 20000;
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

  int start_slips, periods, band_steps, lock_losses;
  real peak_error_ps, inwin_margin_ps, window_margin_ps, elapsed_ps, start_ps;
  logic [5:0] coarse_before;
  logic ramping;

  wavrix_model model (.*);

  wavrix_ctrl control (
    .ref_clock, .div_clock, .reset_n, .el, .inwin, .vc_hi, .vc_lo, .register_write, .register_address,
    .register_write_data, .register_read_data, .band, .cp_en, .vc_pre, .div_en, .repl_en, .lock);

  // the code that puts the cold ring on 16 fref at VMID, so that the search is skipped
  // It is rounded to a code of BAND[9:2], the bits that the bias takes.
  function automatic logic [9:0] cold_band();
    real code;
    code = BAND_MID + $ln(16.0 * FREF_HZ / (F_MID_HZ * F_COLD_RATIO)) / BAND_STEP;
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

  // figures over the ramp, read once a period, the margins against the model's values at the die temperature
  always @(posedge ref_clock) begin
    if (ramping) begin
      if ((error_ps < 0.0 ? -error_ps : error_ps) > peak_error_ps)
        peak_error_ps = error_ps < 0.0 ? -error_ps : error_ps;
      if (model.inwin_ps - (error_ps < 0.0 ? -error_ps : error_ps) < inwin_margin_ps)
        inwin_margin_ps = model.inwin_ps - (error_ps < 0.0 ? -error_ps : error_ps);
      if (model.window_lead_ps - error_ps < window_margin_ps)
        window_margin_ps = model.window_lead_ps - error_ps;
      if (model.window_lag_ps + error_ps < window_margin_ps)
        window_margin_ps = model.window_lag_ps + error_ps;
      if (band[9:4] != coarse_before) band_steps++;
      coarse_before = band[9:4];
    end
  end

  always @(negedge lock)
    if (ramping) lock_losses++;

  initial begin
    reset_n = 1'b0;
    register_write = 1'b0;
    register_address = CONTROL;
    register_write_data = '0;
    temperature_c = COLD_C;
    reference_shift_ps = 0.0;
    ramping = 1'b0;
    peak_error_ps = 0.0;
    inwin_margin_ps = 1e6;
    window_margin_ps = 1e6;
    band_steps = 0;
    lock_losses = 0;

    // lock at the cold end with drift tracking on
    repeat (4) @(posedge ref_clock);
    #1;
    reset_n = 1'b1;
    repeat (4) @(posedge ref_clock);
    write_register(MANUAL, {6'd0, cold_band()});
    write_register(CONTROL, {8'd32, 5'd0, 1'b1, 1'b1, 1'b1});
    periods = 0;
    while (!lock && periods < LOCK_PERIODS) begin
      @(posedge ref_clock);
      periods++;
    end
    $display("ramp_lock_periods = %0d", periods);
    $display("ramp_start_locked = %0d", lock);

    // without lock there is no ramp, and its figures stay unprinted
    if (!lock) $finish;
    repeat (200) @(posedge ref_clock);

    // up and back, the temperature moved once a period
    start_slips = slips;
    coarse_before = band[9:4];
    ramping = 1'b1;
    start_ps = $realtime;
    elapsed_ps = 0.0;
    while (elapsed_ps < 2.0 * RAMP_PS) begin
      @(posedge ref_clock);
      #1;
      elapsed_ps = $realtime - start_ps;
      if (elapsed_ps < RAMP_PS)
        temperature_c = COLD_C + (HOT_C - COLD_C) * elapsed_ps / RAMP_PS;
      else if (elapsed_ps < 2.0 * RAMP_PS)
        temperature_c = HOT_C - (HOT_C - COLD_C) * (elapsed_ps - RAMP_PS) / RAMP_PS;
      else
        temperature_c = COLD_C;
    end
    ramping = 1'b0;

    $display("ramp_cycle_slips = %0d", slips - start_slips);
    $display("ramp_band_steps = %0d", band_steps);
    $display("ramp_peak_error_ps = %.3f", peak_error_ps);
    $display("ramp_inwin_margin_ps = %.3f", inwin_margin_ps);
    $display("ramp_window_margin_ps = %.3f", window_margin_ps);
    $display("ramp_lock_losses = %0d", lock_losses);
    $display("ramp_lock_held = %0d", lock);
    $finish;
  end
endmodule
