module wavrix_sync #(
  parameter int WIDTH = 1
) (
  input  logic             clock,
  input  logic             reset_n,
  input  logic [WIDTH-1:0] data_in,
  output logic [WIDTH-1:0] data_out
);

  logic [WIDTH-1:0] first;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      first    <= '0;
      data_out <= '0;
    end else begin
      first    <= data_in;
      data_out <= first;
    end
  end

endmodule
