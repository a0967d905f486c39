`timescale 1ps / 1fs

module logic_bench;

  `include "wavrix_parameters.svh"

  localparam logic [1:0] CONTROL = 2'd0;
  localparam logic [1:0] MANUAL  = 2'd1;
  localparam logic [1:0] STATUS  = 2'd2;
  localparam logic [1:0] BAND    = 2'd3;

  localparam logic [3:0] IDLE      = 4'd0;
  localparam logic [3:0] SEARCH    = 4'd2;
  localparam logic [3:0] PLL       = 4'd3;
  localparam logic [3:0] LOCKED    = 4'd5;
  localparam logic [3:0] FAILED    = 4'd6;

  // reset, precharge, six bits, the PLL pull-in and two window counts fit well inside this
  localparam int LOCK_PERIODS = 6000;

  logic        ref_clock;
  logic        reset_n = 1'b0;
  logic        register_write = 1'b0;
  logic [1:0]  register_address = CONTROL;
  logic [15:0] register_write_data = '0;
  logic [15:0] register_read_data;
  logic [9:0]  band;
  logic        cp_en, vc_pre, div_en, repl_en, lock;
  logic        el, inwin, vc_hi, vc_lo;
  real         temperature_c = 25.0;
  real         reference_shift_ps = 0.0;
  real         error_ps;
  real         vctrl_v;
  int          slips;

  int          failures = 0;
  int          periods = 0;
  int          divider_restarts = 0;
  int          repl_rises = 0;
  real         error_at_switch = 0.0;
  real         first_error = 0.0;
  int          slips_at_switch = 0;
  logic [9:0]  band_last = 10'd512;
  int          band_change_period = 0;
  logic [3:0]  state;
  logic        checking = 1'b0;
  bit          tracing = 1'b0;

  wavrix_model model (
    .ref_clock          (ref_clock),
    .band               (band),
    .cp_en              (cp_en),
    .vc_pre             (vc_pre),
    .div_en             (div_en),
    .repl_en            (repl_en),
    .el                 (el),
    .inwin              (inwin),
    .vc_hi              (vc_hi),
    .vc_lo              (vc_lo),
    .temperature_c      (temperature_c),
    .reference_shift_ps (reference_shift_ps),
    .error_ps           (error_ps),
    .vctrl_v            (vctrl_v),
    .slips              (slips)
  );

  wavrix_ctrl control (
    .ref_clock           (ref_clock),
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

  assign state = control.state;

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("check failed at period %0d: %s", periods, what);
    end
  endtask

  // rules that hold in every case
  always @(posedge ref_clock) begin
    periods++;
    if (checking) begin
      check(!$isunknown({band, cp_en, vc_pre, div_en, repl_en, lock}), "outputs known");
      check(!(cp_en && vc_pre), "pump off while precharging");
      check(!lock || repl_en, "lock only in MDLL mode");
      check(!repl_en || cp_en, "replacement only with the pump on");
      check(!repl_en || div_en, "replacement only with the divider running");
    end
  end

  always @(posedge repl_en) begin
    check(!ref_clock, "REPL_EN rises on a falling REF edge");
    repl_rises++;
    error_at_switch = error_ps;
    slips_at_switch = slips;
  end

  always @(band) begin
    if (checking) begin
      check(!ref_clock, "band changes on a falling REF edge");
      if (repl_en) begin
        check(band == band_last + 10'd1 || band == band_last - 10'd1, "one code a step in MDLL mode");
        check(periods - band_change_period >= 32, "fine steps at least 32 periods apart");
      end
      if (tracing)
        $display("period %0d: band %0d, state %0d, VCTRL %.3f V", periods, band, state, vctrl_v);
    end
    band_last = band;
    band_change_period = periods;
  end

  always @(posedge div_en) begin
    divider_restarts++;
    @(posedge ref_clock);
    #1 first_error = error_ps;
  end

  // each bit of the search follows the sign of the first comparison after its restart
  always @(posedge ref_clock) begin
    if (checking && state == SEARCH && control.sequencer.div_en
        && int'(control.sequencer.timer) == control.sequencer.DECIDE_PERIODS - 1)
      check(control.sequencer.el == (first_error > 0.0),
            $sformatf("search bit %0d read EL %b for a first error of %.1f ps",
                      control.sequencer.bit_index, control.sequencer.el, first_error));
  end

  task automatic wait_periods(input int count);
    repeat (count) @(posedge ref_clock);
  endtask

  task automatic write_register(input logic [1:0] address, input logic [15:0] data);
    @(negedge ref_clock);
    register_address    = address;
    register_write_data = data;
    register_write      = 1'b1;
    @(negedge ref_clock);
    register_write = 1'b0;
  endtask

  task automatic read_register(input logic [1:0] address, output logic [15:0] data);
    @(negedge ref_clock);
    register_address = address;
    #1 data = register_read_data;
  endtask

  task automatic start;
    reset_n = 1'b0;
    wait_periods(4);
    @(negedge ref_clock);
    reset_n  = 1'b1;
    checking = 1'b1;
    // the reset synchroniser releases the registers two rising edges later
    wait_periods(3);
  endtask

  task automatic wait_lock(input int limit, output bit locked);
    int count = 0;
    while (!lock && count < limit) begin
      @(posedge ref_clock);
      count++;
    end
    locked = lock;
    if (locked)
      $display("locked after %0d periods, band %0d, error %.2f ps, VCTRL %.3f V, %0d slips", periods,
               band, error_ps, vctrl_v, slips);
  endtask

  task automatic wait_state(input logic [3:0] wanted, input int limit, output bit reached);
    int count = 0;
    while (state != wanted && count < limit) begin
      @(posedge ref_clock);
      count++;
    end
    reached = (state == wanted);
  endtask

  // the code that puts the ring at sixteen times the reference, at VMID and this temperature
  function automatic int code_for(input real ratio);
    real wanted;
    wanted = 16.0 * FREF_HZ * ratio / F_MID_HZ;
    return int'(BAND_MID + $ln(wanted) / $ln(1.0 + BAND_STEP));
  endfunction

  task automatic hold_lock(input int count, input string what);
    int loss_before;
    logic lost_before;
    logic [15:0] status;
    read_register(STATUS, status);
    loss_before = status[15:8];
    lost_before = status[5];
    for (int i = 0; i < count; i++) begin
      @(posedge ref_clock);
      if (!lock) begin
        check(0, {what, ": lock held"});
        break;
      end
    end
    read_register(STATUS, status);
    check(status[15:8] == loss_before, {what, ": no loss counted"});
    check(status[5] == lost_before, {what, ": lost flag unchanged"});
  endtask

  task automatic case_lock;
    bit locked;
    logic [15:0] status;
    start();
    wait_lock(LOCK_PERIODS, locked);
    check(locked, "lock reached");
    check(divider_restarts == 6, $sformatf("six divider restarts in the search, saw %0d", divider_restarts));
    check(repl_rises == 1, "one switch to MDLL mode");
    check(error_at_switch < INWIN_PS && error_at_switch > -INWIN_PS,
          $sformatf("error at the switch %.2f ps inside INWIN", error_at_switch));
    hold_lock(4000, "lock");
    read_register(STATUS, status);
    check(status[3:0] == LOCKED && status[4], "status reads locked");
    check(status[6] == 1'b0, "calibration-failed flag clear");
    if (repl_rises != 0)
      check(slips == slips_at_switch, $sformatf("no slips in MDLL mode, saw %0d", slips - slips_at_switch));
  endtask

  // one-sided static offset held for 1e5 periods
  task automatic case_offset;
    bit locked;
    int el_changes = 0;
    logic el_before;
    real error_sum = 0.0;
    start();
    wait_lock(LOCK_PERIODS, locked);
    check(locked, "lock reached");
    wait_periods(2000);
    el_before = el;
    for (int i = 0; i < 100000; i++) begin
      @(posedge ref_clock);
      error_sum += error_ps;
      if (el != el_before)
        el_changes++;
      el_before = el;
      if (!lock) begin
        check(0, "lock held over 1e5 periods");
        break;
      end
    end
    $display("mean error %.3f ps, EL changes %0d", error_sum / 100000.0, el_changes);
    check(el_changes == 0, "EL stays on one side");
    check(error_sum / 100000.0 > 2.0 && error_sum / 100000.0 < 3.0, "held offset near 2.5 ps");
    check(control.loss_count == 0 && !control.lost, "no loss counted");
    check(slips == slips_at_switch, "no slips in MDLL mode");
  endtask

  // PLL mode pulls a band code that is off by the given fraction
  task automatic case_residual(input real residual);
    bit locked;
    start();
    write_register(MANUAL, 16'(code_for(1.0 + residual)));
    write_register(CONTROL, 16'h2007);
    wait_lock(LOCK_PERIODS, locked);
    check(locked, $sformatf("lock reached from a %.1f %% residual", 100.0 * residual));
    check(error_at_switch < INWIN_PS && error_at_switch > -INWIN_PS, "error at the switch inside INWIN");
    hold_lock(2000, "residual");
    check(slips == slips_at_switch, "no slips in MDLL mode");
  endtask

  // a reference phase error of 100 ps when the pump first closes the loop
  task automatic case_initial_error;
    bit locked;
    bit reached;
    start();
    wait_state(PLL, LOCK_PERIODS, reached);
    check(reached, "PLL mode reached");
    reference_shift_ps = 100.0;
    wait_lock(LOCK_PERIODS, locked);
    check(locked, "lock reached from a 100 ps initial error");
    hold_lock(2000, "initial error");
    check(slips == slips_at_switch, "no slips in MDLL mode");
  endtask

  task automatic case_relock;
    bit locked;
    int count = 0;
    logic [15:0] status;
    start();
    wait_lock(LOCK_PERIODS, locked);
    check(locked, "lock reached");
    wait_periods(500);
    reference_shift_ps = 0.5e12 / FREF_HZ;
    while (lock && count < 1000) begin
      @(posedge ref_clock);
      count++;
      if (tracing)
        $display("period %0d: error %.1f ps, INWIN %b, VCTRL %.3f V", periods, error_ps, inwin, vctrl_v);
    end
    check(!lock, "loss declared after a half-period reference step");
    wait_periods(1);
    check(!repl_en, "REPL_EN low once lock is lost");
    read_register(STATUS, status);
    check(status[5] && status[15:8] == 8'd1, "lost flag and one loss counted");
    wait_lock(LOCK_PERIODS, locked);
    check(locked, "lock reached again");
    hold_lock(2000, "relock");
    write_register(STATUS, 16'h0020);
    read_register(STATUS, status);
    check(!status[5] && status[15:8] == 8'd0, "lost flag and count cleared");
  endtask

  task automatic case_manual;
    bit locked;
    int code;
    start();
    code = code_for(1.0);
    write_register(MANUAL, 16'(code));
    write_register(CONTROL, 16'h2006);
    write_register(CONTROL, 16'h2007);
    divider_restarts = 0;
    wait_lock(LOCK_PERIODS, locked);
    check(locked, "lock reached on the manual band");
    check(divider_restarts == 1, "no search with a manual band");
    check(band == 10'(code), $sformatf("band %0d is the manual band %0d", band, code));
    hold_lock(1000, "manual");
  endtask

  task automatic case_registers;
    logic [15:0] value;
    start();
    read_register(CONTROL, value);
    check(value == 16'h2003, $sformatf("control after reset reads %h", value));
    read_register(MANUAL, value);
    check(value == 16'd512, $sformatf("manual band after reset reads %h", value));
    write_register(CONTROL, 16'h45fb);
    read_register(CONTROL, value);
    check(value == 16'h4503, $sformatf("control reads back %h", value));
    write_register(MANUAL, 16'hfd5a);
    read_register(MANUAL, value);
    check(value == 16'h015a, $sformatf("manual band reads back %h", value));
    write_register(BAND, 16'hffff);
    read_register(BAND, value);
    check(value == {6'd0, band}, $sformatf("band register %h follows the band %h", value, band));
    read_register(STATUS, value);
    check(value[3:0] == state && value[4] == lock, "status follows state and lock");
    write_register(CONTROL, 16'h2000);
    wait_periods(4);
    read_register(STATUS, value);
    check(value[3:0] == IDLE, "loop disabled reads idle");
    check(vc_pre && !cp_en && !div_en && !repl_en, "loop disabled parks the outputs");
  endtask

  // a reference beyond the top band: the search ends on an end band with VCTRL at a rail
  task automatic case_out_of_range;
    bit reached;
    int lock_seen = 0;
    int repl_seen = 0;
    int count = 0;
    logic [15:0] status;
    start();
    while (!control.calibration_failed && count < 20 * LOCK_PERIODS) begin
      @(posedge ref_clock);
      count++;
      if (lock)
        lock_seen++;
      if (repl_en)
        repl_seen++;
    end
    read_register(STATUS, status);
    $display("calibration failed after %0d periods, band %0d, VCTRL %.3f V", count, band, vctrl_v);
    check(status[6], "calibration-failed flag set");
    check(status[3:0] == FAILED, "state reads failed");
    check(lock_seen == 0 && repl_seen == 0, "LOCK and REPL_EN stayed low");
    check(!status[5] && status[15:8] == 0, "no loss counted");
    check(band[9:4] == 6'd0 || band[9:4] == 6'd63, "search ended on an end band");
    wait_periods(100);
    check(vc_pre && !cp_en && !repl_en && !lock, "parked with VCTRL at VMID");
    write_register(CONTROL, 16'h2002);
    wait_periods(2);
    read_register(STATUS, status);
    check(!status[6] && status[3:0] == IDLE, "disabling the loop clears the flag");
    write_register(CONTROL, 16'h2003);
    wait_state(SEARCH, 200, reached);
    check(reached, "search runs again once the loop is enabled");
  endtask

  // drift tracking in lock while the die ramps from -40 to 125 C in 200 us
  task automatic case_track;
    bit locked;
    logic [9:0] band_locked;
    int ramp_periods;
    ramp_periods = int'(200e-6 * FREF_HZ);
    temperature_c = -40.0;
    start();
    wait_lock(LOCK_PERIODS, locked);
    check(locked, "lock reached");
    band_locked = band;
    for (int i = 1; i <= ramp_periods && lock; i++) begin
      @(posedge ref_clock);
      temperature_c = -40.0 + 165.0 * real'(i) / real'(ramp_periods);
    end
    check(temperature_c == 125.0, $sformatf("ramp reached 125 C, stopped at %.1f C", temperature_c));
    check(lock, "lock held through the ramp");
    check(band != band_locked, $sformatf("band stepped from %0d to %0d", band_locked, band));
    check(control.loss_count == 0, "no loss counted");
    check(slips == slips_at_switch, "no slips in MDLL mode");
  endtask

  // a reference that the top codes reach only with VCTRL above VC_HI
  task automatic case_band_end;
    bit locked;
    logic [15:0] status;
    start();
    write_register(MANUAL, 16'd1015);
    write_register(CONTROL, 16'h2007);
    wait_lock(LOCK_PERIODS, locked);
    check(locked, "lock reached on band 1015");
    hold_lock(2000, "band end");
    read_register(STATUS, status);
    check(status[7], "band end bit set");
    check(!status[6], "calibration-failed flag clear");
    check(band == 10'd1015, $sformatf("band %0d held at 1015", band));
    check(vc_hi, "VCTRL above VC_HI");
    check(slips == slips_at_switch, "no slips in MDLL mode");
  endtask

  initial begin
    string name;
    real start_temperature;
    if ($value$plusargs("temperature=%f", start_temperature))
      temperature_c = start_temperature;
    tracing = $test$plusargs("trace");
    if (!$value$plusargs("case=%s", name))
      name = "none";
    case (name)
      "lock":          case_lock();
      "offset":        case_offset();
      "residual_slow": case_residual(-0.011);
      "residual_fast": case_residual(0.011);
      "initial_error": case_initial_error();
      "relock":        case_relock();
      "manual":        case_manual();
      "registers":     case_registers();
      "out_of_range":  case_out_of_range();
      "track":         case_track();
      "band_end":      case_band_end();
      default:         check(0, {"known case ", name});
    endcase
    $display("case %s failures = %0d", name, failures);
    $finish;
  end

endmodule
