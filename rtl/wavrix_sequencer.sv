module wavrix_sequencer #(
  parameter int PRECHARGE_PERIODS = 64,
  parameter int SETTLE_PERIODS    = 8,
  parameter int DECIDE_PERIODS    = 4,
  parameter int TIMEOUT_PERIODS   = 2048,
  parameter int RAIL_PERIODS      = 64,
  parameter int ATTEMPTS          = 3
) (
  input  logic       clock,
  input  logic       reset_n,
  input  logic       loop_enable,
  input  logic       manual_enable,
  input  logic       pll_only,
  input  logic [9:0] manual_band,
  input  logic       el,
  input  logic       vc_hi,
  input  logic       vc_lo,
  input  logic       held,
  input  logic       missing,
  input  logic       fine_step,
  input  logic       fine_up,
  input  logic       clear_lost,
  input  logic       clear_failed,
  output logic       window_restart,
  output logic [3:0] state,
  output logic [9:0] band,
  output logic       cp_en,
  output logic       vc_pre,
  output logic       div_en,
  output logic       repl_en,
  output logic       lock,
  output logic       lost,
  output logic       calibration_failed,
  output logic [7:0] loss_count
);

  localparam logic [3:0] IDLE      = 4'd0;
  localparam logic [3:0] PRECHARGE = 4'd1;
  localparam logic [3:0] SEARCH    = 4'd2;
  localparam logic [3:0] PLL       = 4'd3;
  localparam logic [3:0] SWITCH    = 4'd4;
  localparam logic [3:0] LOCKED    = 4'd5;

  localparam logic [9:0] BAND_MID = 10'd512;

  localparam int TIMER_BITS = $clog2(TIMEOUT_PERIODS + 1);
  localparam int RAIL_BITS  = $clog2(RAIL_PERIODS + 1);

  logic [TIMER_BITS-1:0] timer;
  logic [RAIL_BITS-1:0]  rail_count;
  logic [2:0]            bit_index;
  logic [5:0]            coarse;
  logic [5:0]            decided;
  logic [1:0]            attempt;
  logic                  rail_held;
  logic                  end_band;
  logic                  walk;
  logic                  attempts_spent;
  logic                  mode_change;

  assign decided   = el ? coarse : (coarse & ~(6'd1 << bit_index));
  assign rail_held = (rail_count == RAIL_BITS'(RAIL_PERIODS));
  assign end_band  = vc_hi ? (band[9:4] == 6'd63) : (band[9:4] == 6'd0);
  assign walk      = (state == PLL) && rail_held && !end_band && !held;
  assign attempts_spent = (attempt == 2'(ATTEMPTS - 1));

  // a lock or a switch under way in the mode that the control register no longer asks for
  assign mode_change = (state == LOCKED && repl_en == pll_only) || (state == SWITCH && pll_only);

  // periods with VCTRL past one threshold, afresh after each band move
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n)
      rail_count <= '0;
    else if (!(vc_hi ^ vc_lo) || state != PLL || walk)
      rail_count <= '0;
    else if (!rail_held)
      rail_count <= rail_count + 1'b1;
  end

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      state              <= IDLE;
      timer              <= '0;
      bit_index          <= '0;
      coarse             <= '0;
      attempt            <= '0;
      band               <= BAND_MID;
      cp_en              <= 1'b0;
      vc_pre             <= 1'b1;
      div_en             <= 1'b0;
      repl_en            <= 1'b0;
      lock               <= 1'b0;
      lost               <= 1'b0;
      calibration_failed <= 1'b0;
      loss_count         <= '0;
      window_restart     <= 1'b1;
    end else begin

      // sticky status
      if (clear_lost) begin
        lost       <= 1'b0;
        loss_count <= '0;
      end
      if (clear_failed || !loop_enable)
        calibration_failed <= 1'b0;

      if (!loop_enable) begin
        state          <= IDLE;
        timer          <= '0;
        attempt        <= '0;
        band           <= BAND_MID;
        cp_en          <= 1'b0;
        vc_pre         <= 1'b1;
        repl_en        <= 1'b0;
        lock           <= 1'b0;
        window_restart <= 1'b1;
        // REPL_EN falls on the next falling edge, DIV_EN a rising edge after it, so SEL is never cut
        if (!repl_en)
          div_en <= 1'b0;
      end else begin
        case (state)

          IDLE: begin
            state <= PRECHARGE;
            timer <= '0;
          end

          // vctrl to vmid, pump off, divider held, middle or manual band
          PRECHARGE: begin
            cp_en          <= 1'b0;
            vc_pre         <= 1'b1;
            div_en         <= 1'b0;
            repl_en        <= 1'b0;
            lock           <= 1'b0;
            window_restart <= 1'b1;
            band           <= manual_enable ? manual_band : BAND_MID;
            if (timer == TIMER_BITS'(PRECHARGE_PERIODS - 1)) begin
              timer <= '0;
              if (manual_enable) begin
                state          <= PLL;
                cp_en          <= 1'b1;
                vc_pre         <= 1'b0;
                div_en         <= 1'b1;
                window_restart <= 1'b0;
              end else begin
                state     <= SEARCH;
                bit_index <= 3'd5;
                coarse    <= 6'b100000;
                band      <= {6'b100000, 4'd0};
              end
            end else begin
              timer <= timer + 1'b1;
            end
          end

          // coarse bits from the first comparison after each restart
          // EL is read four periods after the restart: one for the comparison, two in the synchroniser
          // and one into this register.
          SEARCH: begin
            if (!div_en) begin
              if (timer == TIMER_BITS'(SETTLE_PERIODS - 1)) begin
                timer  <= '0;
                div_en <= 1'b1;
              end else begin
                timer <= timer + 1'b1;
              end
            end else if (timer == TIMER_BITS'(DECIDE_PERIODS - 1)) begin
              timer <= '0;
              if (bit_index == 3'd0) begin
                state          <= PLL;
                coarse         <= decided;
                band           <= {decided, 4'd8};
                cp_en          <= 1'b1;
                vc_pre         <= 1'b0;
                window_restart <= 1'b0;
              end else begin
                coarse    <= decided | (6'd1 << (bit_index - 1'b1));
                band      <= {decided | (6'd1 << (bit_index - 1'b1)), 4'd0};
                bit_index <= bit_index - 1'b1;
                div_en    <= 1'b0;
              end
            end else begin
              timer <= timer + 1'b1;
            end
          end

          // charge-pump loop, band walk on a held threshold
          // The window count may still hold its last value in the period after a return from lock, so
          // held is read only once the restart has gone through.
          PLL: begin
            window_restart <= 1'b0;
            if (!window_restart && held && pll_only) begin
              state              <= LOCKED;
              lock               <= 1'b1;
              attempt            <= '0;
              calibration_failed <= 1'b0;
            end else if (!window_restart && held) begin
              state          <= SWITCH;
              repl_en        <= 1'b1;
              timer          <= '0;
              window_restart <= 1'b1;
            end else if (walk) begin
              timer <= timer + 1'b1;
              band  <= vc_hi ? band + 10'd16 : band - 10'd16;
            end else if (timer >= TIMER_BITS'(TIMEOUT_PERIODS - 1)) begin
              state <= PRECHARGE;
              timer <= '0;
              if (attempts_spent)
                calibration_failed <= 1'b1;
              else
                attempt <= attempt + 1'b1;
            end else begin
              timer <= timer + 1'b1;
            end
          end

          // replacement on, lock once the window holds again
          SWITCH: begin
            window_restart <= 1'b0;
            if (mode_change) begin
              state          <= PLL;
              timer          <= '0;
              repl_en        <= 1'b0;
              window_restart <= 1'b1;
            end else if (!window_restart && held) begin
              state              <= LOCKED;
              lock               <= 1'b1;
              attempt            <= '0;
              calibration_failed <= 1'b0;
            end else if ((!window_restart && missing) || timer >= TIMER_BITS'(TIMEOUT_PERIODS - 1)) begin
              state   <= PRECHARGE;
              timer   <= '0;
              repl_en <= 1'b0;
              if (attempts_spent)
                calibration_failed <= 1'b1;
              else
                attempt <= attempt + 1'b1;
            end else begin
              timer <= timer + 1'b1;
            end
          end

          LOCKED: begin
            if (missing) begin
              state   <= PRECHARGE;
              timer   <= '0;
              repl_en <= 1'b0;
              lock    <= 1'b0;
              lost    <= 1'b1;
              if (loss_count != 8'hff)
                loss_count <= loss_count + 1'b1;
            end else if (mode_change) begin
              state          <= PLL;
              timer          <= '0;
              repl_en        <= 1'b0;
              lock           <= 1'b0;
              window_restart <= 1'b1;
            end else if (fine_step) begin
              band <= fine_up ? band + 1'b1 : band - 1'b1;
            end
          end

          default: state <= IDLE;

        endcase
      end
    end
  end

endmodule
