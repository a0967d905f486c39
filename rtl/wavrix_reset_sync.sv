module wavrix_reset_sync (
  input  logic clock,
  input  logic reset_n,
  output logic reset_n_sync
);

  logic first;

  // asserted at once, released two rising edges later
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      first        <= 1'b0;
      reset_n_sync <= 1'b0;
    end else begin
      first        <= 1'b1;
      reset_n_sync <= first;
    end
  end

endmodule
