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
  logic        inwin_model;
  logic        vc_hi_model;
  bit          vc_hi_held = 1'b0;
  logic        inwin_alternate = 1'b0;
  bit          alternating = 1'b0;
  logic        div_clock;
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
  logic [3:0]  state_last = IDLE;
  int          state_entered = 0;
  logic        checking = 1'b0;
  bit          tracing = 1'b0;
  logic        pll_only_last = 1'b0;
  int          pll_only_periods = 0;

  wavrix_model model (
    .ref_clock          (ref_clock),
    .band               (band),
    .cp_en              (cp_en),
    .vc_pre             (vc_pre),
    .div_en             (div_en),
    .repl_en            (repl_en),
    .el                 (el),
    .inwin              (inwin_model),
    .vc_hi              (vc_hi_model),
    .vc_lo              (vc_lo),
    .temperature_c      (temperature_c),
    .reference_shift_ps (reference_shift_ps),
    .error_ps           (error_ps),
    .vctrl_v            (vctrl_v),
    .slips              (slips),
    .div_clock          (div_clock)
  );

  wavrix_ctrl control (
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

  assign state = control.state;

  // INWIN toggles every period while REPL_EN is high, in the cases that ask for it
  assign inwin = (alternating && repl_en) ? inwin_alternate : inwin_model;
  assign vc_hi = vc_hi_model || vc_hi_held;

  always @(negedge ref_clock)
    inwin_alternate <= !inwin_alternate;

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("check failed at period %0d: %s", periods, what);
    end
  endtask

  // rules that hold in every case
  always @(posedge ref_clock) begin
    periods++;
    if (state != state_last || state == LOCKED || !control.loop_enable)
      state_entered = periods;
    state_last = state;
    if (checking) begin
      if (periods - state_entered == control.sequencer.TIMEOUT_PERIODS + 8)
        check(0, $sformatf("state %0d ends", state));
      check(!$isunknown({band, cp_en, vc_pre, div_en, repl_en, lock}), "outputs known");
      check(!(cp_en && vc_pre), "pump off while precharging");
      check(!lock || control.pll_only != pll_only_last || repl_en != control.pll_only,
            "lock only with REPL_EN in MDLL mode and without it in PLL-only mode");
      check(!repl_en || pll_only_periods < 2, "REPL_EN low in PLL-only mode");
      check(!repl_en || cp_en, "replacement only with the pump on");
      check(!repl_en || div_en, "replacement only with the divider running");
    end
    // the sequencer reads the bit a rising edge after the write, and REPL_EN follows on the falling edge
    pll_only_periods = control.pll_only ? pll_only_periods + 1 : 0;
    pll_only_last = control.pll_only;
  end

  always @(posedge repl_en) begin
    check(!ref_clock, "REPL_EN rises on a falling REF edge");
    repl_rises++;
    error_at_switch = error_ps;
    slips_at_switch = slips;
  end

  always @(negedge div_en)
    if (checking)
      check(!repl_en, "DIV_EN falls only after REPL_EN");

  always @(band) begin
    if (checking) begin
      check(!ref_clock, "band changes on a falling REF edge");
      if (repl_en) begin
        check(band == band_last + 10'd1 || band == band_last - 10'd1, "one code a step in MDLL mode");
        check(periods - band_change_period >= int'(control.registers.STEP_PERIODS_LEAST),
              $sformatf("fine steps at least %0d periods apart", control.registers.STEP_PERIODS_LEAST));
      end
      if (lock && !repl_en) begin
        check(band == band_last + 10'd1 || band == band_last - 10'd1, "one code a step in PLL-only lock");
        check(periods - band_change_period >= control.tracker.REQUEST_PERIODS,
              $sformatf("fine steps at least %0d periods apart in PLL-only lock", control.tracker.REQUEST_PERIODS));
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

  // the code that puts the ring at sixteen times the reference, at VMID and this temperature,
  // rounded to a code of BAND[9:2], the bits that the bias takes
  function automatic int code_for(input real ratio);
    real wanted;
    wanted = 16.0 * FREF_HZ * ratio / F_MID_HZ;
    return 4 * int'(0.25 * (BAND_MID + $ln(wanted) / $ln(1.0 + BAND_STEP)));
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
    check(value == 16'h4003, $sformatf("control after reset reads %h", value));
    read_register(MANUAL, value);
    check(value == 16'd512, $sformatf("manual band after reset reads %h", value));
    write_register(CONTROL, 16'h45fb);
    read_register(CONTROL, value);
    check(value == 16'h450b, $sformatf("control reads back %h", value));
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

  // a reference beyond the top band: every search ends on an end band with VCTRL at a rail
  task automatic case_out_of_range;
    bit reached;
    int lock_seen = 0;
    int repl_seen = 0;
    int count = 0;
    logic [9:0] band_pll = '0;
    logic [15:0] status;
    start();
    while (!control.calibration_failed && count < 20 * LOCK_PERIODS) begin
      @(posedge ref_clock);
      count++;
      if (state == PLL)
        band_pll = band;
      if (lock)
        lock_seen++;
      if (repl_en)
        repl_seen++;
    end
    read_register(STATUS, status);
    $display("calibration failed after %0d periods, band %0d, VCTRL %.3f V", count, band_pll, vctrl_v);
    check(status[6], "calibration-failed flag set");
    check(lock_seen == 0 && repl_seen == 0, "LOCK and REPL_EN stayed low");
    check(!status[5] && status[15:8] == 0, "no loss counted");
    check(band_pll[9:4] == 6'd0 || band_pll[9:4] == 6'd63, "PLL mode ended on an end band");
    wait_state(SEARCH, 200, reached);
    check(reached, "the search runs again with the flag set");
    wait_periods(200);
    read_register(STATUS, status);
    check(status[6] && !lock, "flag still set and LOCK low during the retries");
    write_register(CONTROL, 16'h4002);
    wait_periods(2);
    read_register(STATUS, status);
    check(!status[6] && status[3:0] == IDLE, "disabling the loop clears the flag");
    write_register(CONTROL, 16'h4003);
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

  // time-outs, calibration failure and the tracking interval

  // the longest attempt: precharge, six search bits, the PLL time-out and the switch time-out
  function automatic int attempt_periods();
    return control.sequencer.PRECHARGE_PERIODS
         + 6 * (control.sequencer.SETTLE_PERIODS + control.sequencer.DECIDE_PERIODS)
         + 2 * control.sequencer.TIMEOUT_PERIODS + 16;
  endfunction

  task automatic wait_failed(input int limit, output int count, output int lock_seen);
    count = 0;
    lock_seen = 0;
    while (!control.calibration_failed && count < limit) begin
      @(posedge ref_clock);
      count++;
      if (lock)
        lock_seen++;
    end
  endtask

  // INWIN narrower than the PLL-mode error, so no attempt reaches the switch
  task automatic case_narrow_window;
    int count;
    int lock_seen;
    int restarts_at_flag;
    int failed_seen = 0;
    logic [15:0] status;
    start();
    wait_failed(control.sequencer.ATTEMPTS * attempt_periods(), count, lock_seen);
    read_register(STATUS, status);
    $display("calibration failed after %0d periods and %0d searches, band %0d, VCTRL %.3f V", count,
             divider_restarts / 6, band, vctrl_v);
    check(status[6], "calibration-failed flag set within three attempts");
    check(lock_seen == 0 && !lock, "LOCK stayed low");
    restarts_at_flag = divider_restarts;
    for (int i = 0; i < 2 * attempt_periods(); i++) begin
      @(posedge ref_clock);
      if (control.calibration_failed)
        failed_seen++;
      if (lock)
        lock_seen++;
    end
    $display("%0d more searches after the flag, VCTRL %.3f V", (divider_restarts - restarts_at_flag) / 6,
             vctrl_v);
    check(divider_restarts - restarts_at_flag >= 6, "the search runs again after the flag");
    check(failed_seen == 2 * attempt_periods(), "the flag stays set while the retries fail");
    check(lock_seen == 0, "LOCK stayed low through the retries");
    read_register(STATUS, status);
    check(!status[5] && status[15:8] == 0, "no loss counted");
  endtask

  // INWIN toggling every period in MDLL mode, so SWITCH neither locks nor loses
  task automatic case_switch_stall;
    int count;
    int lock_seen;
    int switch_periods = 0;
    int longest_switch = 0;
    bit locked;
    logic [15:0] status;
    alternating = 1'b1;
    start();
    count = 0;
    while (!control.calibration_failed && count < control.sequencer.ATTEMPTS * attempt_periods()) begin
      @(posedge ref_clock);
      count++;
      if (lock)
        lock_seen++;
      switch_periods = (state == control.sequencer.SWITCH) ? switch_periods + 1 : 0;
      if (switch_periods > longest_switch)
        longest_switch = switch_periods;
    end
    read_register(STATUS, status);
    $display("calibration failed after %0d periods and %0d switches, longest switch %0d periods", count,
             repl_rises, longest_switch);
    check(status[6], "calibration-failed flag set");
    check(repl_rises == control.sequencer.ATTEMPTS,
          $sformatf("one switch in each of %0d attempts, saw %0d", control.sequencer.ATTEMPTS, repl_rises));
    check(longest_switch <= control.sequencer.TIMEOUT_PERIODS, "SWITCH ends by its time-out");
    check(lock_seen == 0, "LOCK stayed low");
    check(!status[5] && status[15:8] == 0, "no loss counted");
    alternating = 1'b0;
    wait_lock(attempt_periods() + LOCK_PERIODS, locked);
    check(locked, "lock reached once INWIN holds");
    read_register(STATUS, status);
    check(!status[6], "lock clears the calibration-failed flag");
    check(control.sequencer.attempt == 0, "lock clears the attempt count");
    hold_lock(2000, "switch stall");
    check(slips == slips_at_switch, "no slips in MDLL mode");
  endtask

  // a half-period reference step halfway through a -40 to 125 C ramp in 200 us
  task automatic case_relock_ramp;
    int ramp_periods;
    int relocked_at = -1;
    int lost_at = -1;
    int failures_seen = 0;
    bit locked;
    logic [15:0] status;
    ramp_periods = int'(200e-6 * FREF_HZ);
    temperature_c = -40.0;
    start();
    wait_lock(LOCK_PERIODS, locked);
    check(locked, "lock reached at -40 C");
    for (int i = 0; i < ramp_periods; i++) begin
      @(posedge ref_clock);
      temperature_c = -40.0 + 165.0 * real'(i) / real'(ramp_periods);
      if (i == ramp_periods / 2)
        reference_shift_ps = 0.5e12 / FREF_HZ;
      if (i > ramp_periods / 2 && lost_at < 0 && !lock)
        lost_at = i;
      if (lost_at >= 0 && relocked_at < 0 && lock)
        relocked_at = i;
      if (control.calibration_failed)
        failures_seen++;
    end
    $display("lost %0d periods after the step at %.0f C, locked again %0d periods after the step",
             lost_at - ramp_periods / 2, -40.0 + 82.5, relocked_at - ramp_periods / 2);
    $display("calibration-failed flag set for %0d periods of the ramp", failures_seen);
    check(lost_at >= 0, "loss declared after the step");
    if (relocked_at < 0) begin
      wait_lock(control.sequencer.ATTEMPTS * attempt_periods(), locked);
      check(locked, "lock reached again after the ramp");
    end
    read_register(STATUS, status);
    check(status[4], "status reads locked");
    check(!status[6], "calibration-failed flag clear in lock");
    check(status[5] && status[15:8] == 8'd1, "lost flag and one loss counted");
    hold_lock(2000, "relock in the ramp");
    check(slips == slips_at_switch, "no slips in MDLL mode after the relock");
  endtask

  // a tracking interval of 0 reads back as the least interval, and a ramp steps no faster
  task automatic case_interval_floor;
    bit locked;
    real lowest_ps = 1e3;
    real highest_ps = -1e3;
    int fine_steps = 0;
    int closest = 0;
    int last_step = 0;
    int outside = 0;
    logic [9:0] band_locked;
    logic [9:0] band_before;
    logic [15:0] value;
    start();
    write_register(CONTROL, 16'h0003);
    read_register(CONTROL, value);
    check(value[15:8] == control.registers.STEP_PERIODS_LEAST,
          $sformatf("interval 0 reads back as %0d", value[15:8]));
    write_register(CONTROL, 16'h0103);
    read_register(CONTROL, value);
    check(value[15:8] == control.registers.STEP_PERIODS_LEAST,
          $sformatf("interval 1 reads back as %0d", value[15:8]));
    wait_lock(LOCK_PERIODS, locked);
    check(locked, "lock reached");
    band_locked = band;
    band_before = band;
    for (int i = 0; i < 40000 && lock; i++) begin
      @(posedge ref_clock);
      temperature_c = 25.0 + 100.0 * real'(i) / 40000.0;
      if (band != band_before) begin
        if (fine_steps > 0 && (closest == 0 || periods - last_step < closest))
          closest = periods - last_step;
        fine_steps++;
        last_step = periods;
        band_before = band;
      end
      if (control.tracker.steps_left != 0 || control.tracker.blank) begin
        lowest_ps = (error_ps < lowest_ps) ? error_ps : lowest_ps;
        highest_ps = (error_ps > highest_ps) ? error_ps : highest_ps;
        if (!inwin)
          outside++;
      end
    end
    $display("band %0d to %0d in %0d fine steps, closest %0d periods apart", band_locked, band, fine_steps,
             closest);
    $display("error %.2f to %.2f ps while stepping, %0d periods outside INWIN", lowest_ps, highest_ps, outside);
    check(lock, "lock held through the ramp");
    check(fine_steps >= 16, $sformatf("band stepped from %0d to %0d", band_locked, band));
    check(closest >= control.registers.STEP_PERIODS_LEAST, "fine steps no closer than the least interval");
    check(control.loss_count == 0, "no loss counted");
    check(slips == slips_at_switch, "no slips in MDLL mode");
  endtask

  // disabling the loop in lock drops REPL_EN before DIV_EN
  task automatic case_disable_in_lock;
    bit locked;
    realtime repl_fell;
    realtime div_fell;
    logic [15:0] status;
    start();
    wait_lock(LOCK_PERIODS, locked);
    check(locked, "lock reached");
    fork
      begin
        @(negedge repl_en);
        repl_fell = $realtime;
      end
      begin
        @(negedge div_en);
        div_fell = $realtime;
      end
      write_register(CONTROL, 16'h4002);
    join
    $display("REPL_EN fell %.0f ps before DIV_EN", div_fell - repl_fell);
    check(div_fell > repl_fell, "REPL_EN falls before DIV_EN");
    wait_periods(4);
    read_register(STATUS, status);
    check(status[3:0] == IDLE && !status[4], "loop disabled reads idle");
    check(vc_pre && !cp_en && !div_en && !repl_en, "loop disabled parks the outputs");
    write_register(CONTROL, 16'h4003);
    wait_lock(LOCK_PERIODS, locked);
    check(locked, "lock reached again once the loop is enabled");
  endtask

  // a half-period reference step in the middle of a band step must still drop LOCK promptly
  task automatic case_loss_in_step;
    bit locked;
    int count = 0;
    int bound;
    start();
    wait_lock(LOCK_PERIODS, locked);
    check(locked, "lock reached");
    // ramp until half the fine steps of a band step are taken
    for (int i = 0; i < 40000 && lock && (control.tracker.steps_left == 0 || control.tracker.steps_left > 8);
         i++) begin
      @(posedge ref_clock);
      temperature_c = 25.0 + 100.0 * real'(i) / 40000.0;
    end
    check(control.tracker.steps_left != 0, "band step under way");
    reference_shift_ps = 0.5e12 / FREF_HZ;
    bound = control.step_periods + control.tracker.BLANK_PERIODS + control.window_count.MISSING_PERIODS + 8;
    while (lock && count < 1000) begin
      @(posedge ref_clock);
      count++;
    end
    $display("LOCK fell %0d periods after the reference step, %0d fine steps left", count,
             control.tracker.steps_left);
    check(!lock && count <= bound, $sformatf("LOCK falls within %0d periods", bound));
  endtask

  // a short VC_HI request starts no band step, a held one does
  task automatic case_short_request;
    bit locked;
    int count = 0;
    logic [9:0] band_locked;
    start();
    wait_lock(LOCK_PERIODS, locked);
    check(locked, "lock reached");
    wait_periods(200);
    band_locked = band;
    @(negedge ref_clock);
    vc_hi_held = 1'b1;
    wait_periods(control.tracker.REQUEST_PERIODS / 2);
    @(negedge ref_clock);
    vc_hi_held = 1'b0;
    wait_periods(4 * control.step_periods);
    check(band == band_locked && control.tracker.steps_left == 0,
          $sformatf("no band step after VC_HI for %0d periods", control.tracker.REQUEST_PERIODS / 2));
    @(negedge ref_clock);
    vc_hi_held = 1'b1;
    while (control.tracker.steps_left == 0 && count < 2 * control.tracker.REQUEST_PERIODS) begin
      @(posedge ref_clock);
      count++;
    end
    @(negedge ref_clock);
    vc_hi_held = 1'b0;
    $display("band step started %0d periods into a held VC_HI", count);
    check(control.tracker.steps_left != 0 && count >= control.tracker.REQUEST_PERIODS,
          "a band step after VC_HI has held for the request count");
    wait_periods(20 * control.step_periods);
    check(band == band_locked + 10'd16, $sformatf("band stepped from %0d to %0d", band_locked, band));
    hold_lock(1000, "short request");
    check(slips == slips_at_switch, "no slips in MDLL mode");
  endtask

  // losses that are seen (DR-36, DR-37)

  localparam real TREF_PS = 1e12 / FREF_HZ;

  // a slip must drop LOCK within this many periods: the run count, the synchroniser and the sequencer
  localparam int LOSS_PERIODS = 7;

  int          shortest_slip_run = 1 << 30;
  int          divider_edges = 0;

  always @(posedge div_clock)
    divider_edges++;

  task automatic lock_on_manual_band(input bit pll_only = 1'b0);
    bit locked;
    start();
    write_register(MANUAL, 16'(code_for(1.0)));
    write_register(CONTROL, pll_only ? 16'h200f : 16'h2007);
    wait_lock(LOCK_PERIODS, locked);
    check(locked, "lock reached on the manual band");
  endtask

  // one disturbance in lock, watched for 400 periods: slips, the longest run without INWIN before the
  // loss, and when LOCK fell
  task automatic disturb(input string what, input real shift_ps, input real temperature, input real home);
    bit locked;
    int slips_before, first_slip, fall, run, longest;
    wait_lock(LOCK_PERIODS, locked);
    check(locked, {what, ": locked before the disturbance"});
    wait_periods(300);
    slips_before = slips;
    first_slip = -1;
    fall = -1;
    run = 0;
    longest = 0;
    reference_shift_ps += shift_ps;
    temperature_c = temperature;
    for (int i = 0; i < 400; i++) begin
      @(posedge ref_clock);
      #1;
      if (tracing && i < 30)
        $display("%s, period %0d: error %.1f ps, INWIN %b, %0d slips, state %0d, LOCK %b", what, i, error_ps,
                 inwin, slips - slips_before, state, lock);
      if (first_slip < 0 && slips != slips_before)
        first_slip = i;
      if (fall < 0 && !lock)
        fall = i;
      if (fall < 0) begin
        run = inwin ? 0 : run + 1;
        if (run > longest)
          longest = run;
      end
    end
    $display("%s: %0d slips, longest run without INWIN %0d, first slip at period %0d, LOCK fell at %0d",
             what, slips - slips_before, longest, first_slip, fall);
    if (first_slip >= 0) begin
      check(fall >= 0, {what, ": a slip drops LOCK"});
      check(fall >= 0 && fall - first_slip <= LOSS_PERIODS,
            $sformatf("%s: LOCK fell %0d periods after the first slip", what, fall - first_slip));
      if (fall >= 0 && longest < shortest_slip_run)
        shortest_slip_run = longest;
    end
    temperature_c = home;
  endtask

  // reference phase jumps either way, from inside the lead and lag to a quarter period
  task automatic case_slip_jump;
    real jumps[] = '{-1000.0, -300.0, -150.0, -100.0, -80.0, -70.0, -60.0, -55.0, -50.0, -45.0, -40.0,
                     -39.0, -38.0, -37.0, -36.0, -35.0, -30.0, -20.0, 20.0, 30.0, 40.0, 50.0, 60.0, 70.0,
                     75.0, 80.0, 85.0, 90.0, 100.0, 150.0, 300.0, 1000.0};
    real home = temperature_c;
    lock_on_manual_band();
    foreach (jumps[i])
      disturb($sformatf("jump %.0f ps", jumps[i]), jumps[i], home, home);
    $display("shortest run without INWIN before a slip's loss = %0d", shortest_slip_run);
    check(shortest_slip_run < 1 << 30, "at least one jump slipped");
  endtask

  // the ring's frequency stepped by a sudden change of die temperature
  task automatic case_slip_step;
    real steps[] = '{-65.0, -40.0, -20.0, -15.0, -10.0, -5.0, 5.0, 10.0, 15.0, 20.0, 40.0, 100.0, 165.0};
    real home = temperature_c;
    lock_on_manual_band();
    foreach (steps[i])
      if (home + steps[i] >= -40.0 && home + steps[i] <= 125.0)
        disturb($sformatf("step %.0f C", steps[i]), 0.0, home + steps[i], home);
    $display("shortest run without INWIN before a slip's loss = %0d", shortest_slip_run);
    check(shortest_slip_run < 1 << 30, "at least one step slipped");
  endtask

  // seeded Gaussian reference jitter in lock, the error near INWIN's edge
  task automatic case_jitter;
    bit locked;
    int unsigned state = 32'h2545f491;
    int outside = 0, run = 0, longest = 0, slips_before, count = 0;
    real first, second, sum = 0.0, squares = 0.0, jitter_ps;
    if (!$value$plusargs("jitter=%f", jitter_ps))
      jitter_ps = 1.5;
    lock_on_manual_band();
    wait_periods(2000);
    slips_before = slips;
    for (int i = 0; i < 100000; i++) begin
      // xorshift32 and Box-Muller
      state ^= state << 13;
      state ^= state >> 17;
      state ^= state << 5;
      first = (real'(state) + 1.0) / 4294967297.0;
      state ^= state << 13;
      state ^= state >> 17;
      state ^= state << 5;
      second = real'(state) / 4294967296.0;
      reference_shift_ps = jitter_ps * $sqrt(-2.0 * $ln(first)) * $cos(6.283185307179586 * second);
      @(posedge ref_clock);
      #1;
      count++;
      sum += error_ps;
      squares += error_ps * error_ps;
      if (!inwin)
        outside++;
      run = inwin ? 0 : run + 1;
      if (run > longest)
        longest = run;
      if (!lock) begin
        check(0, $sformatf("lock held under %.1f ps of jitter", jitter_ps));
        break;
      end
    end
    $display("jitter %.1f ps: mean error %.2f ps, rms about it %.2f ps, %0d of %0d periods without INWIN, longest run %0d",
             jitter_ps, sum / count, $sqrt(squares / count - (sum / count) ** 2), outside, count, longest);
    check(longest < control.RUN_PERIODS, "longest run without INWIN below the loss run");
    check(control.loss_count == 0 && !control.lost, "no loss counted");
    check(slips == slips_before, "no slips");
  endtask

  // REF held low for many periods in lock, then back
  task automatic case_reference_held(input int gap, input bit pll_only = 1'b0);
    bit locked;
    real last_edge, lock_fall, repl_fall, cycles = 0.0;
    int edges_before;
    int edges_at_fall = 0;
    logic [15:0] status;
    lock_on_manual_band(pll_only);
    wait_periods(500);
    @(posedge ref_clock);
    last_edge = $realtime;
    reference_shift_ps += gap * TREF_PS;
    edges_before = divider_edges;
    lock_fall = -1.0;
    repl_fall = -1.0;
    while ($realtime < last_edge + (gap + 0.5) * TREF_PS) begin
      #(TREF_PS / 64.0);
      cycles += TREF_PS / 64.0 / (16.0 * model.t0_ps);
      if (lock_fall < 0.0 && !lock) begin
        lock_fall = $realtime;
        edges_at_fall = divider_edges - edges_before;
      end
      if (repl_fall < 0.0 && !repl_en)
        repl_fall = $realtime;
    end
    if (pll_only)
      $display("REF held %0d periods in PLL-only mode: LOCK fell %.2f periods after the first missing edge, on its divider output %0d, %0d divider outputs for %.1f ring cycles over 16",
               gap, (lock_fall - last_edge) / TREF_PS - 1.0, edges_at_fall - 2, divider_edges - edges_before, cycles);
    else
      $display("REF held %0d periods: LOCK fell %.2f and REPL_EN %.2f periods after the first missing edge, %0d divider outputs for %.1f ring cycles over 16",
               gap, (lock_fall - last_edge) / TREF_PS - 1.0, (repl_fall - last_edge) / TREF_PS - 1.0,
               divider_edges - edges_before, cycles);
    // In PLL-only lock the divider output may trail its reference edge by the lock's error, and the
    // monitor counts divider outputs, so there the bound is the fourth output after the one at the first
    // missing edge. Counted from the last edge, the first two are its own comparison's and that one.
    if (pll_only) begin
      check(lock_fall > 0.0 && edges_at_fall <= 6,
            $sformatf("LOCK fell by the fourth divider output after the first missing edge, saw %0d", edges_at_fall - 2));
      check(repl_rises == 0 && !repl_en, "REPL_EN stayed low in PLL-only mode");
    end else begin
      check(lock_fall > 0.0 && lock_fall - last_edge <= 5.0 * TREF_PS, "LOCK fell within four periods of the first missing edge");
      check(repl_fall > 0.0 && repl_fall - last_edge <= 5.0 * TREF_PS, "REPL_EN fell within four periods of the first missing edge");
    end
    check(!cp_en && vc_pre, "pump off and VCTRL precharged while REF is missing");
    check(divider_edges - edges_before >= $floor(cycles) && divider_edges - edges_before <= $ceil(cycles) + 1,
          "the ring's divider kept counting through the gap");
    wait_periods(4);
    check(!lock && !repl_en, "LOCK and REPL_EN low once REF is back");
    read_register(STATUS, status);
    check(status[5] && status[15:8] == 8'd1, "lost flag and one loss counted");
    read_register(BAND, status);
    check(status[15], "reference-lost bit set");
    wait_lock(LOCK_PERIODS, locked);
    check(locked, "lock reached again after REF returned");
    hold_lock(2000, "after the gap");
    read_register(BAND, status);
    check(status[15], "reference-lost bit still set");
    write_register(STATUS, 16'h0020);
    read_register(BAND, status);
    check(!status[15], "reference-lost bit cleared with the lost flag");
  endtask

  // PLL-only mode

  // lock held with REPL_EN low, and the error's range over the hold
  task automatic hold_pll_only(input int count, input string what);
    real lowest_ps = 1e6;
    real highest_ps = -1e6;
    int slips_before = slips;
    int rises_before = repl_rises;
    int loss_before = control.loss_count;
    for (int i = 0; i < count; i++) begin
      @(posedge ref_clock);
      #1;
      lowest_ps = (error_ps < lowest_ps) ? error_ps : lowest_ps;
      highest_ps = (error_ps > highest_ps) ? error_ps : highest_ps;
      if (!lock) begin
        check(0, {what, ": lock held"});
        break;
      end
    end
    $display("%s: error %.2f to %.2f ps over %0d periods", what, lowest_ps, highest_ps, count);
    check(repl_rises == rises_before && !repl_en, {what, ": REPL_EN stayed low"});
    check(control.loss_count == loss_before, {what, ": no loss counted"});
    check(slips == slips_before, {what, ": no slips"});
  endtask

  task automatic case_pll_lock;
    bit locked;
    logic [15:0] value;
    start();
    write_register(CONTROL, 16'h400b);
    wait_lock(LOCK_PERIODS, locked);
    check(locked, "lock reached in PLL-only mode");
    check(divider_restarts == 6, $sformatf("six divider restarts in the search, saw %0d", divider_restarts));
    check(repl_rises == 0, "no switch to MDLL mode");
    hold_pll_only(4000, "PLL-only lock");
    read_register(STATUS, value);
    check(value[3:0] == LOCKED && value[4], "status reads locked");
    check(!value[6], "calibration-failed flag clear");
    read_register(CONTROL, value);
    check(value == 16'h400b, $sformatf("control reads %h", value));
  endtask

  // drift tracking while the die ramps from -40 to 125 C in 200 us
  task automatic case_pll_track;
    bit locked;
    logic [9:0] band_locked;
    logic [9:0] band_before;
    int ramp_periods;
    int moves = 0;
    int slips_before;
    int last_move;
    int settled = 0;
    real lowest_ps = 1e6;
    real highest_ps = -1e6;
    ramp_periods = int'(200e-6 * FREF_HZ);
    temperature_c = -40.0;
    start();
    write_register(CONTROL, 16'h400b);
    wait_lock(LOCK_PERIODS, locked);
    check(locked, "lock reached in PLL-only mode");
    band_locked = band;
    band_before = band;
    last_move = periods;
    slips_before = slips;
    for (int i = 1; i <= ramp_periods && lock; i++) begin
      @(posedge ref_clock);
      temperature_c = -40.0 + 165.0 * real'(i) / real'(ramp_periods);
      #1;
      if (band != band_before) begin
        moves++;
        last_move = periods;
      end
      band_before = band;
      if (moves > 0 && !inwin && periods - last_move > settled)
        settled = periods - last_move;
      lowest_ps = (error_ps < lowest_ps) ? error_ps : lowest_ps;
      highest_ps = (error_ps > highest_ps) ? error_ps : highest_ps;
    end
    $display("band %0d to %0d in %0d moves, error %.2f to %.2f ps, VCTRL %.3f V", band_locked, band, moves,
             lowest_ps, highest_ps, vctrl_v);
    $display("INWIN last missing %0d periods after a move", settled);
    check(temperature_c == 125.0, $sformatf("ramp reached 125 C, stopped at %.1f C", temperature_c));
    check(lock, "lock held through the ramp");
    check(band != band_locked, $sformatf("band stepped from %0d to %0d", band_locked, band));
    check(control.loss_count == 0, "no loss counted");
    check(slips == slips_before, "no slips");
    check(repl_rises == 0, "REPL_EN stayed low");
    check(settled < control.tracker.SETTLE_PERIODS, "INWIN back within the blank after every move");
  endtask

  // VC_HI held in PLL-only lock until a band step starts, and VCTRL re-centred by the loop after it
  task automatic case_pll_request;
    bit locked;
    int count = 0;
    int slips_before;
    int last_move;
    int settled = 0;
    logic [9:0] band_locked;
    logic [9:0] band_before;
    real vctrl_locked, vctrl_expected;
    real highest_ps = 0.0;
    start();
    write_register(CONTROL, 16'h400b);
    wait_lock(LOCK_PERIODS, locked);
    check(locked, "lock reached in PLL-only mode");
    wait_periods(500);
    band_locked = band;
    vctrl_locked = vctrl_v;
    slips_before = slips;
    @(negedge ref_clock);
    vc_hi_held = 1'b1;
    while (control.tracker.steps_left == 0 && count < 4 * control.tracker.REQUEST_PERIODS) begin
      @(posedge ref_clock);
      count++;
    end
    @(negedge ref_clock);
    vc_hi_held = 1'b0;
    check(control.tracker.steps_left != 0, "a band step after VC_HI has held");
    band_before = band;
    last_move = periods;
    count = 0;
    while (lock && band != band_locked + 10'd16 && count < 32 * control.tracker.SETTLE_PERIODS) begin
      @(posedge ref_clock);
      #1;
      count++;
      if (band != band_before)
        last_move = periods;
      band_before = band;
      if (!inwin && periods - last_move > settled)
        settled = periods - last_move;
      highest_ps = (error_ps > highest_ps) ? error_ps : ((-error_ps > highest_ps) ? -error_ps : highest_ps);
    end
    wait_periods(4 * control.tracker.SETTLE_PERIODS);

    // same ring frequency with the band 16 codes up, the bias taking BAND[9:2]
    vctrl_expected = vctrl_locked - $exp(BAND_STEP * (real'({band_locked[9:2], 2'b00}) - BAND_MID))
                                    * ($exp(16.0 * BAND_STEP) - 1.0) * F_MID_HZ / KV_HZ_PER_V;
    $display("band %0d to %0d in %0d periods, error within %.2f ps, INWIN last missing %0d periods after a move",
             band_locked, band, count, highest_ps, settled);
    $display("VCTRL %.4f V before and %.4f V after, %.4f V expected", vctrl_locked, vctrl_v, vctrl_expected);
    check(band == band_locked + 10'd16, $sformatf("band stepped from %0d to %0d", band_locked, band));
    check(vctrl_v > vctrl_expected - 0.005 && vctrl_v < vctrl_expected + 0.005, "VCTRL re-centred by the loop");
    check(settled < control.tracker.SETTLE_PERIODS, "INWIN back within the blank after every move");
    hold_pll_only(1000, "after the band step");
    check(control.loss_count == 0 && !control.lost, "no loss counted");
    check(slips == slips_before, "no slips");
    check(repl_rises == 0, "REPL_EN stayed low");
  endtask

  // a half-period reference step in lock is a loss, and the loop locks again in the same mode
  task automatic case_pll_loss;
    bit locked;
    int count = 0;
    int bound;
    logic [15:0] status;
    start();
    write_register(CONTROL, 16'h400b);
    wait_lock(LOCK_PERIODS, locked);
    check(locked, "lock reached in PLL-only mode");
    wait_periods(500);
    reference_shift_ps = 0.5e12 / FREF_HZ;
    // the shifted edge, its comparison, the run count, the synchroniser and the sequencer
    bound = 2 + control.window_count.RUN_PERIODS + 3;
    while (lock && count < 1000) begin
      @(posedge ref_clock);
      count++;
    end
    $display("LOCK fell %0d periods after a half-period reference step", count);
    check(!lock && count <= bound, $sformatf("LOCK falls within %0d periods", bound));
    read_register(STATUS, status);
    check(status[5] && status[15:8] == 8'd1, "lost flag and one loss counted");
    wait_lock(LOCK_PERIODS, locked);
    check(locked, "lock reached again");
    hold_pll_only(2000, "after the loss");
    check(repl_rises == 0, "REPL_EN stayed low");
  endtask

  // setting the bit in MDLL-mode lock returns to PLL mode on the same band and locks there
  task automatic case_to_pll_only;
    bit locked;
    int restarts_before;
    int slips_before;
    int written;
    logic [15:0] status;
    start();
    wait_lock(LOCK_PERIODS, locked);
    check(locked && repl_en, "lock reached in MDLL mode");
    hold_lock(500, "MDLL mode");
    restarts_before = divider_restarts;
    slips_before = slips;
    write_register(CONTROL, 16'h400b);
    written = periods;
    wait_periods(2);
    check(!lock && !repl_en && state == PLL, "LOCK and REPL_EN fall and the sequencer returns to PLL mode");
    wait_lock(LOCK_PERIODS, locked);
    $display("locked in PLL-only mode %0d periods after the write", periods - written);
    check(locked && !repl_en, "lock reached in PLL-only mode");
    check(divider_restarts == restarts_before, "no search and no divider restart");
    read_register(STATUS, status);
    check(!status[5] && status[15:8] == 8'd0 && !status[6], "no loss and no calibration failure");
    hold_pll_only(2000, "PLL-only after the change");
    check(slips == slips_before, "no slips");
  endtask

  // clearing the bit in PLL-only lock switches to MDLL mode through the usual switch
  task automatic case_to_mdll;
    bit locked;
    int restarts_before;
    int written;
    logic [15:0] status;
    start();
    write_register(CONTROL, 16'h400b);
    wait_lock(LOCK_PERIODS, locked);
    check(locked && !repl_en, "lock reached in PLL-only mode");
    hold_pll_only(500, "PLL-only mode");
    restarts_before = divider_restarts;
    write_register(CONTROL, 16'h4003);
    written = periods;
    wait_periods(2);
    check(!lock && state == PLL, "LOCK falls and the sequencer returns to PLL mode");
    wait_lock(LOCK_PERIODS, locked);
    $display("locked in MDLL mode %0d periods after the write", periods - written);
    check(locked && repl_en, "lock reached in MDLL mode");
    check(repl_rises == 1, $sformatf("one switch to MDLL mode, saw %0d", repl_rises));
    check(error_at_switch < INWIN_PS && error_at_switch > -INWIN_PS,
          $sformatf("error at the switch %.2f ps inside INWIN", error_at_switch));
    check(divider_restarts == restarts_before, "no search and no divider restart");
    read_register(STATUS, status);
    check(!status[5] && status[15:8] == 8'd0 && !status[6], "no loss and no calibration failure");
    hold_lock(2000, "MDLL mode after the change");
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
      "narrow_window":   case_narrow_window();
      "switch_stall":    case_switch_stall();
      "relock_ramp":     case_relock_ramp();
      "interval_floor":  case_interval_floor();
      "disable_in_lock": case_disable_in_lock();
      "loss_in_step":    case_loss_in_step();
      "short_request":   case_short_request();
      "residual_slow": case_residual(-0.011);
      "residual_fast": case_residual(0.011);
      "initial_error": case_initial_error();
      "relock":        case_relock();
      "manual":        case_manual();
      "registers":     case_registers();
      "out_of_range":  case_out_of_range();
      "track":         case_track();
      "band_end":      case_band_end();
      "slip_jump":     case_slip_jump();
      "slip_step":     case_slip_step();
      "jitter":        case_jitter();
      "reference_held": case_reference_held(40);
      "reference_held_long": case_reference_held(2000);
      "pll_lock":      case_pll_lock();
      "pll_track":     case_pll_track();
      "pll_loss":      case_pll_loss();
      "pll_request":   case_pll_request();
      "pll_reference_held": case_reference_held(40, 1'b1);
      "to_pll_only":   case_to_pll_only();
      "to_mdll":       case_to_mdll();
      default:         check(0, {"known case ", name});
    endcase
    $display("case %s failures = %0d", name, failures);
    $finish;
  end

endmodule
