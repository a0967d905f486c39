module wavrix_reference_monitor #(
  parameter int MISSING_EDGES = 2
) (
  input  logic ref_clock,
  input  logic div_clock,
  input  logic reset_n,
  input  logic enable,
  output logic missing
);

  localparam int COUNT_BITS = $clog2(MISSING_EDGES + 1);

  logic [1:0]            reference_count;
  logic [1:0]            reference_count_sync;
  logic [1:0]            reference_count_last;
  logic                  div_reset_n;
  logic                  armed_n;
  logic [COUNT_BITS-1:0] missing_count;

  // reference edges, Gray coded, counted on the falling edge
  // DIV rises near the rising REF edge in lock, so the count is sampled half a period after it moves.
  always_ff @(negedge ref_clock or negedge reset_n) begin
    if (!reset_n)
      reference_count <= '0;
    else
      reference_count <= {reference_count[0], ~reference_count[1]};
  end

  // ring side
  wavrix_reset_sync div_reset_sync (
    .clock        (div_clock),
    .reset_n      (reset_n),
    .reset_n_sync (div_reset_n)
  );

  wavrix_sync #(.WIDTH(2)) count_sync (
    .clock    (div_clock),
    .reset_n  (div_reset_n),
    .data_in  (reference_count),
    .data_out (reference_count_sync)
  );

  always_ff @(posedge div_clock or negedge div_reset_n) begin
    if (!div_reset_n)
      reference_count_last <= '0;
    else
      reference_count_last <= reference_count_sync;
  end

  // The count and the flag are cleared at once when the enable falls, because the divider may already
  // be held. They leave reset two DIV edges after the enable rises and the ring side is out of reset,
  // so that the synchroniser holds a fresh count by then.
  wavrix_reset_sync armed_sync (
    .clock        (div_clock),
    .reset_n      (enable && div_reset_n),
    .reset_n_sync (armed_n)
  );

  // divider outputs in a row without a reference edge
  always_ff @(posedge div_clock or negedge armed_n) begin
    if (!armed_n) begin
      missing_count <= '0;
      missing       <= 1'b0;
    end else if (reference_count_sync != reference_count_last) begin
      missing_count <= '0;
    end else if (!missing) begin
      missing_count <= missing_count + 1'b1;
      missing       <= (missing_count == COUNT_BITS'(MISSING_EDGES - 1));
    end
  end

endmodule
