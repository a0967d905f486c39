module wavrix_window_count #(
  parameter int HELD_PERIODS    = 64,
  parameter int MISSING_PERIODS = 32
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

  logic [HELD_BITS-1:0]    held_count;
  logic [MISSING_BITS-1:0] missing_count;

  assign held    = (held_count == HELD_BITS'(HELD_PERIODS));
  assign missing = (missing_count == MISSING_BITS'(MISSING_PERIODS));

  // consecutive periods in and out of the window
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      held_count    <= '0;
      missing_count <= '0;
    end else if (restart) begin
      held_count    <= '0;
      missing_count <= '0;
    end else if (inwin) begin
      missing_count <= '0;
      if (!held)
        held_count <= held_count + 1'b1;
    end else begin
      held_count <= '0;
      if (blank)
        missing_count <= '0;
      else if (!missing)
        missing_count <= missing_count + 1'b1;
    end
  end

endmodule
