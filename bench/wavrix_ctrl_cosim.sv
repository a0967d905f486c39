module wavrix_ctrl_cosim (
  input  logic [25:0] inputs,
  output logic [30:0] outputs
);

  // vlnggen reorders ports, so the pins travel in one input and one output vector.
  // The first net of a d_cosim port list is the vector's highest bit.
  logic        ref_clock;
  logic        div_clock;
  logic        reset_n;
  logic        el;
  logic        inwin;
  logic        vc_hi;
  logic        vc_lo;
  logic        register_write;
  logic [1:0]  register_address;
  logic [15:0] register_write_data;
  logic [15:0] register_read_data;
  logic [9:0]  band;
  logic        cp_en;
  logic        vc_pre;
  logic        div_en;
  logic        repl_en;
  logic        lock;

  assign {ref_clock, div_clock, reset_n, el, inwin, vc_hi, vc_lo,
          register_write, register_address, register_write_data} = inputs;

  assign outputs = {band, cp_en, vc_pre, div_en, repl_en, lock, register_read_data};

  wavrix_ctrl ctrl (
    .ref_clock           (ref_clock),
    .div_clock           (div_clock),
    .reset_n             (reset_n),
    .el                  (el),
    .inwin               (inwin),
    .vc_hi               (vc_hi),
    .vc_lo               (vc_lo),
    .register_write      (register_write),
    .register_address    (register_address),
    .register_write_data (register_write_data),
    .register_read_data  (register_read_data),
    .band                (band),
    .cp_en               (cp_en),
    .vc_pre              (vc_pre),
    .div_en              (div_en),
    .repl_en             (repl_en),
    .lock                (lock)
  );

`ifdef PRESET_BAND
  // Start in LOCKED on PRESET_BAND, as the logic stands just after it has locked, for loop runs that
  // start in lock. RESET_N must then be high from the start, since a reset would undo it.
  initial begin
    ctrl.reset_sync.first = 1'b1;
    ctrl.reset_sync.reset_n_sync = 1'b1;
    ctrl.input_sync.first = 4'b0100;
    ctrl.input_sync.data_out = 4'b0100;
    ctrl.registers.loop_enable = 1'b1;
    ctrl.registers.drift_enable = 1'b1;
    ctrl.registers.manual_enable = 1'b0;
    ctrl.registers.pll_only = 1'b0;
    ctrl.registers.step_periods = ctrl.registers.STEP_PERIODS_RESET;
    ctrl.registers.manual_band = 10'd512;
    ctrl.window_count.held_count = $bits(ctrl.window_count.held_count)'(ctrl.window_count.HELD_PERIODS);
    ctrl.window_count.missing_count = '0;
    ctrl.sequencer.state = 4'd5;
    ctrl.sequencer.band = 10'(`PRESET_BAND);
    ctrl.sequencer.cp_en = 1'b1;
    ctrl.sequencer.vc_pre = 1'b0;
    ctrl.sequencer.div_en = 1'b1;
    ctrl.sequencer.repl_en = 1'b1;
    ctrl.sequencer.lock = 1'b1;
    ctrl.sequencer.window_restart = 1'b0;
    ctrl.band = 10'(`PRESET_BAND);
    ctrl.cp_en = 1'b1;
    ctrl.vc_pre = 1'b0;
    ctrl.repl_en = 1'b1;
  end
`endif

endmodule
