module wavrix_ctrl (
  input  logic        ref_clock,
  input  logic        div_clock,
  input  logic        reset_n,
  input  logic        el,
  input  logic        inwin,
  input  logic        vc_hi,
  input  logic        vc_lo,
  input  logic        register_write,
  input  logic [1:0]  register_address,
  input  logic [15:0] register_write_data,
  output logic [15:0] register_read_data,
  output logic [9:0]  band,
  output logic        cp_en,
  output logic        vc_pre,
  output logic        div_en,
  output logic        repl_en,
  output logic        lock
);

  // INWIN must hold for 64 periods, about three time constants of the slowest PLL-mode
  // crossover (1.8 MHz) at 250 MHz. Loss takes 32 periods without it, shorter than the MDLL mode's
  // slowest tail at ss and 4.8 GHz (Control logic, the count table).
  localparam int HELD_PERIODS    = 64;
  localparam int MISSING_PERIODS = 32;

  // Three periods in a row without INWIN is a loss. A phase jump that just passes the window's lead at
  // tt leaves INWIN for three, and 1.5 ps rms of reference jitter in lock gave runs of two.
  localparam int RUN_PERIODS = 3;

  // two divider outputs without a reference edge, which the band range cannot give with REF present
  localparam int MISSING_EDGES = 2;

  // The pump's full 10 uA crosses the 0.24 V comparator window on 10 pF in about 60 periods,
  // so a loop that has not switched after 2048 periods will not.
  localparam int TIMEOUT_PERIODS = 2048;

  logic       reset_n_sync;
  logic       el_sync;
  logic       inwin_sync;
  logic       vc_hi_sync;
  logic       vc_lo_sync;
  logic       loop_enable;
  logic       drift_enable;
  logic       manual_enable;
  logic       pll_only;
  logic [7:0] step_periods;
  logic [9:0] manual_band;
  logic       clear_lost;
  logic       clear_failed;
  logic       held;
  logic       missing;
  logic       window_restart;
  logic       blank;
  logic       fine_step;
  logic       fine_up;
  logic       band_end;
  logic [3:0] state;
  logic [9:0] band_request;
  logic       cp_en_request;
  logic       vc_pre_request;
  logic       repl_en_request;
  logic       lost;
  logic       calibration_failed;
  logic [7:0] loss_count;
  logic       locked;
  logic       reference_missing;
  logic       reference_missing_sync;
  logic       output_reset_n;

  wavrix_reset_sync reset_sync (
    .clock        (ref_clock),
    .reset_n      (reset_n),
    .reset_n_sync (reset_n_sync)
  );

  wavrix_sync #(.WIDTH(4)) input_sync (
    .clock    (ref_clock),
    .reset_n  (reset_n_sync),
    .data_in  ({el, inwin, vc_hi, vc_lo}),
    .data_out ({el_sync, inwin_sync, vc_hi_sync, vc_lo_sync})
  );

  wavrix_registers registers (
    .clock               (ref_clock),
    .reset_n             (reset_n_sync),
    .register_write      (register_write),
    .register_address    (register_address),
    .register_write_data (register_write_data),
    .register_read_data  (register_read_data),
    .state               (state),
    .band                (band),
    .lock                (lock),
    .reference_missing   (reference_missing_sync),
    .lost                (lost),
    .calibration_failed  (calibration_failed),
    .band_end            (band_end),
    .loss_count          (loss_count),
    .loop_enable         (loop_enable),
    .drift_enable        (drift_enable),
    .manual_enable       (manual_enable),
    .pll_only            (pll_only),
    .step_periods        (step_periods),
    .manual_band         (manual_band),
    .clear_lost          (clear_lost),
    .clear_failed        (clear_failed)
  );

  wavrix_window_count #(
    .HELD_PERIODS    (HELD_PERIODS),
    .MISSING_PERIODS (MISSING_PERIODS),
    .RUN_PERIODS     (RUN_PERIODS)
  ) window_count (
    .clock   (ref_clock),
    .reset_n (reset_n_sync),
    .restart (window_restart),
    .blank   (blank),
    .inwin   (inwin_sync),
    .held    (held),
    .missing (missing)
  );

  // armed from the sequencer's replacement request, or its lock in PLL-only mode, so that the flag
  // holds until the sequencer has seen it and left MDLL mode or lock
  // The two requests never change in opposite directions on one edge, so their OR cannot glitch.
  wavrix_reference_monitor #(
    .MISSING_EDGES (MISSING_EDGES)
  ) reference_monitor (
    .ref_clock (ref_clock),
    .div_clock (div_clock),
    .reset_n   (reset_n_sync),
    .enable    (repl_en_request || locked),
    .missing   (reference_missing)
  );

  wavrix_sync reference_sync (
    .clock    (ref_clock),
    .reset_n  (reset_n_sync),
    .data_in  (reference_missing),
    .data_out (reference_missing_sync)
  );

  wavrix_tracker #(
    .REQUEST_PERIODS (HELD_PERIODS)
  ) tracker (
    .clock        (ref_clock),
    .reset_n      (reset_n_sync),
    .enable       (drift_enable && lock),
    .pll_only     (pll_only),
    .settled      (held),
    .vc_hi        (vc_hi_sync),
    .vc_lo        (vc_lo_sync),
    .band         (band_request),
    .step_periods (step_periods),
    .fine_step    (fine_step),
    .fine_up      (fine_up),
    .blank        (blank),
    .band_end     (band_end)
  );

  wavrix_sequencer #(
    .TIMEOUT_PERIODS (TIMEOUT_PERIODS),
    .RAIL_PERIODS    (HELD_PERIODS)
  ) sequencer (
    .clock              (ref_clock),
    .reset_n            (reset_n_sync),
    .loop_enable        (loop_enable),
    .manual_enable      (manual_enable),
    .pll_only           (pll_only),
    .manual_band        (manual_band),
    .el                 (el_sync),
    .vc_hi              (vc_hi_sync),
    .vc_lo              (vc_lo_sync),
    .held               (held),
    .missing            (missing || reference_missing_sync),
    .fine_step          (fine_step),
    .fine_up            (fine_up),
    .clear_lost         (clear_lost),
    .clear_failed       (clear_failed),
    .window_restart     (window_restart),
    .state              (state),
    .band               (band_request),
    .cp_en              (cp_en_request),
    .vc_pre             (vc_pre_request),
    .div_en             (div_en),
    .repl_en            (repl_en_request),
    .lock               (locked),
    .lost               (lost),
    .calibration_failed (calibration_failed),
    .loss_count         (loss_count)
  );

  // a missing reference drops LOCK at once and holds the output stage in reset
  // The flag clears on a rising REF edge, once the sequencer has left MDLL mode, so the stage leaves
  // reset half a period before the falling edge that loads it.
  assign lock           = locked && !reference_missing;
  assign output_reset_n = reset_n_sync && !reference_missing;

  // the band, the pump and the replacement change on the falling edge, half a period away
  // from the reference edge that the mux may be passing
  always_ff @(negedge ref_clock or negedge output_reset_n) begin
    if (!output_reset_n) begin
      band    <= 10'd512;
      cp_en   <= 1'b0;
      vc_pre  <= 1'b1;
      repl_en <= 1'b0;
    end else begin
      band    <= band_request;
      cp_en   <= cp_en_request;
      vc_pre  <= vc_pre_request;
      repl_en <= repl_en_request;
    end
  end

endmodule
