module wavrix_window_count #(
  parameter int HELD_PERIODS    = 64,
  parameter int MISSING_PERIODS = 32,
  parameter int RUN_PERIODS     = 4
) (
  input  logic clock,
  input  logic reset_n,
  input  logic restart,
  input  logic blank,
  input  logic inwin,
  output logic held,
  output logic missing
);

  localparam int HELD_BITS    = $clog2(HELD_PERIODS + 1);
  localparam int MISSING_BITS = $clog2(MISSING_PERIODS + 1);
  localparam int RUN_BITS     = $clog2(RUN_PERIODS + 1);

  logic [HELD_BITS-1:0]    held_count;
  logic [MISSING_BITS-1:0] missing_count;
  logic [RUN_BITS-1:0]     run_count;

  assign held    = (held_count == HELD_BITS'(HELD_PERIODS));
  assign missing = (missing_count == MISSING_BITS'(MISSING_PERIODS)) || (run_count == RUN_BITS'(RUN_PERIODS));

  // held counts consecutive periods in the window
  // The missing count goes up for each period out of it and down for each period in it, because an
  // error swinging through zero is inside INWIN for single periods and would clear a plain run count.
  // The run count catches a fast excursion that comes back before the missing count is reached.
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      held_count    <= '0;
      missing_count <= '0;
      run_count     <= '0;
    end else if (restart) begin
      held_count    <= '0;
      missing_count <= '0;
      run_count     <= '0;
    end else if (inwin) begin
      if (!held)
        held_count <= held_count + 1'b1;
      if (missing_count != '0)
        missing_count <= missing_count - 1'b1;
      run_count <= '0;
    end else begin
      held_count <= '0;
      if (blank) begin
        missing_count <= '0;
        run_count     <= '0;
      end else begin
        if (missing_count != MISSING_BITS'(MISSING_PERIODS))
          missing_count <= missing_count + 1'b1;
        if (run_count != RUN_BITS'(RUN_PERIODS))
          run_count <= run_count + 1'b1;
      end
    end
  end

endmodule
