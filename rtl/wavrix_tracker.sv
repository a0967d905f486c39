module wavrix_tracker (
  input  logic       clock,
  input  logic       reset_n,
  input  logic       enable,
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

  logic [4:0]  steps_left;
  logic [7:0]  step_timer;
  logic [9:0]  blank_timer;
  logic        room_up;
  logic        room_down;
  logic        step_due;

  assign room_up   = (band <= 10'd1007);
  assign room_down = (band >= 10'd16);
  assign step_due  = (steps_left != 5'd0) && (step_timer == 8'd0);
  assign fine_step = enable && step_due;
  assign blank     = (steps_left != 5'd0) || (blank_timer != 10'd0);

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      steps_left  <= '0;
      step_timer  <= '0;
      blank_timer <= '0;
      fine_up     <= 1'b0;
      band_end    <= 1'b0;
    end else if (!enable) begin
      steps_left  <= '0;
      step_timer  <= '0;
      blank_timer <= '0;
      band_end    <= 1'b0;
    end else if (steps_left != 5'd0) begin
      // one fine step every step_periods, loss counter blanked for four of them after each
      if (step_due) begin
        steps_left  <= steps_left - 1'b1;
        step_timer  <= (step_periods == 8'd0) ? 8'd0 : step_periods - 1'b1;
        blank_timer <= {step_periods, 2'b00};
      end else begin
        step_timer <= step_timer - 1'b1;
      end
    end else if (blank_timer != 10'd0) begin
      blank_timer <= blank_timer - 1'b1;
    // requests are taken only while INWIN holds, never during a phase transient
    end else if (settled && vc_hi && !vc_lo) begin
      if (room_up) begin
        steps_left <= 5'd16;
        fine_up    <= 1'b1;
        band_end   <= 1'b0;
      end else begin
        band_end <= 1'b1;
      end
    end else if (settled && vc_lo && !vc_hi) begin
      if (room_down) begin
        steps_left <= 5'd16;
        fine_up    <= 1'b0;
        band_end   <= 1'b0;
      end else begin
        band_end <= 1'b1;
      end
    end
  end

endmodule
