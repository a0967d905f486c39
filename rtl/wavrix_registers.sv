module wavrix_registers #(
  parameter logic [7:0] STEP_PERIODS_RESET = 8'd64,
  parameter logic [7:0] STEP_PERIODS_LEAST = 8'd62
) (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        register_write,
  input  logic [1:0]  register_address,
  input  logic [15:0] register_write_data,
  output logic [15:0] register_read_data,
  input  logic [3:0]  state,
  input  logic [9:0]  band,
  input  logic        lock,
  input  logic        reference_missing,
  input  logic        lost,
  input  logic        calibration_failed,
  input  logic        band_end,
  input  logic [7:0]  loss_count,
  output logic        loop_enable,
  output logic        drift_enable,
  output logic        manual_enable,
  output logic        pll_only,
  output logic [7:0]  step_periods,
  output logic [9:0]  manual_band,
  output logic        clear_lost,
  output logic        clear_failed
);

  localparam logic [1:0] CONTROL = 2'd0;
  localparam logic [1:0] MANUAL  = 2'd1;
  localparam logic [1:0] STATUS  = 2'd2;
  localparam logic [1:0] BAND    = 2'd3;

  logic write_status;
  logic reference_lost;

  assign write_status = register_write && (register_address == STATUS);
  assign clear_lost   = write_status && register_write_data[5];
  assign clear_failed = write_status && register_write_data[6];

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      loop_enable   <= 1'b1;
      drift_enable  <= 1'b1;
      manual_enable <= 1'b0;
      pll_only      <= 1'b0;
      step_periods  <= STEP_PERIODS_RESET;
      manual_band   <= 10'd512;
    end else if (register_write) begin
      case (register_address)
        CONTROL: begin
          loop_enable   <= register_write_data[0];
          drift_enable  <= register_write_data[1];
          manual_enable <= register_write_data[2];
          pll_only      <= register_write_data[3];
          // shorter intervals stored as the floor (Control logic, Drift tracking)
          step_periods  <= (register_write_data[15:8] < STEP_PERIODS_LEAST) ? STEP_PERIODS_LEAST
                                                                            : register_write_data[15:8];
        end
        MANUAL:  manual_band <= register_write_data[9:0];
        default: ;
      endcase
    end
  end

  // sticky, cleared with the lost flag
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n)
      reference_lost <= 1'b0;
    else if (reference_missing)
      reference_lost <= 1'b1;
    else if (clear_lost)
      reference_lost <= 1'b0;
  end

  always_comb begin
    case (register_address)
      CONTROL: register_read_data = {step_periods, 4'd0, pll_only, manual_enable, drift_enable, loop_enable};
      MANUAL:  register_read_data = {6'd0, manual_band};
      STATUS:  register_read_data = {loss_count, band_end, calibration_failed, lost, lock, state};
      BAND:    register_read_data = {reference_lost, 5'd0, band};
    endcase
  end

endmodule
