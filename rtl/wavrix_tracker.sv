module wavrix_tracker #(
  parameter int REQUEST_PERIODS = 64,
  parameter int BLANK_PERIODS   = 16,
  parameter int SETTLE_PERIODS  = 1024
) (
  input  logic       clock,
  input  logic       reset_n,
  input  logic       enable,
  input  logic       pll_only,
  input  logic       settled,
  input  logic       vc_hi,
  input  logic       vc_lo,
  input  logic [9:0] band,
  input  logic [7:0] step_periods,
  output logic       fine_step,
  output logic       fine_up,
  output logic       blank,
  output logic       band_end
);

  localparam int REQUEST_BITS = $clog2(REQUEST_PERIODS + 1);
  localparam int BLANK_BITS   = $clog2(REQUEST_PERIODS + BLANK_PERIODS + 1);
  localparam int SETTLE_BITS  = $clog2(SETTLE_PERIODS + 1);

  logic [4:0]              steps_left;
  logic [7:0]              step_timer;
  logic [9:0]              rest_timer;
  logic [BLANK_BITS-1:0]   blank_timer;
  logic [SETTLE_BITS-1:0]  settle_timer;
  logic [REQUEST_BITS-1:0] request_count;
  logic                    request;
  logic                    requested;
  logic                    idle;
  logic                    room_up;
  logic                    room_down;
  logic                    step_due;

  assign room_up   = (band <= 10'd1007);
  assign room_down = (band >= 10'd16);
  assign idle      = (steps_left == 5'd0) && (rest_timer == 10'd0);
  assign request   = settled && (vc_hi ^ vc_lo);
  assign requested = request && (request_count == REQUEST_BITS'(REQUEST_PERIODS));
  assign step_due  = (steps_left != 5'd0) && (step_timer == 8'd0) && (!pll_only || (settled && !blank));
  assign fine_step = enable && step_due;
  assign blank     = (blank_timer != '0) || (settle_timer != '0);

  // a request is taken only after it has held, with INWIN, for REQUEST_PERIODS
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n)
      request_count <= '0;
    else if (!enable || !idle || !request || requested)
      request_count <= '0;
    else
      request_count <= request_count + 1'b1;
  end

  // only the periods that a fine step disturbs are blanked
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n)
      blank_timer <= '0;
    else if (!enable)
      blank_timer <= '0;
    else if (fine_step)
      blank_timer <= pll_only ? BLANK_BITS'(REQUEST_PERIODS) : BLANK_BITS'(BLANK_PERIODS);
    else if (blank_timer != '0)
      blank_timer <= blank_timer - 1'b1;
  end

  // Without the replacement a step of one code is a frequency step that the charge-pump loop pulls in
  // over a hundred periods or more, so in PLL-only mode the blank is held after its first REQUEST_PERIODS
  // until INWIN has held again, for at most SETTLE_PERIODS, and the next step waits for it.
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n)
      settle_timer <= '0;
    else if (!enable)
      settle_timer <= '0;
    else if (fine_step && pll_only)
      settle_timer <= SETTLE_BITS'(SETTLE_PERIODS);
    else if (settled && blank_timer == '0)
      settle_timer <= '0;
    else if (settle_timer != '0)
      settle_timer <= settle_timer - 1'b1;
  end

  // sixteen fine steps one interval apart, then four intervals before the next request
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      steps_left <= '0;
      step_timer <= '0;
      rest_timer <= '0;
      fine_up    <= 1'b0;
      band_end   <= 1'b0;
    end else if (!enable) begin
      steps_left <= '0;
      step_timer <= '0;
      rest_timer <= '0;
      band_end   <= 1'b0;
    end else if (steps_left != 5'd0) begin
      if (step_due) begin
        steps_left <= steps_left - 1'b1;
        step_timer <= step_periods - 1'b1;
        rest_timer <= {step_periods, 2'b00};
      end else if (step_timer != 8'd0) begin
        step_timer <= step_timer - 1'b1;
      end
    end else if (rest_timer != 10'd0) begin
      rest_timer <= rest_timer - 1'b1;
    end else if (requested) begin
      if (vc_hi ? room_up : room_down) begin
        steps_left <= 5'd16;
        fine_up    <= vc_hi;
        band_end   <= 1'b0;
      end else begin
        band_end <= 1'b1;
      end
    end
  end

endmodule
