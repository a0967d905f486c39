`timescale 1ps / 1fs

module model_band_bench;
  logic ref_clock, div_clock, el, inwin, vc_hi, vc_lo;
  logic [9:0] band;
  logic cp_en, vc_pre, div_en, repl_en;
  real temperature_c, reference_shift_ps, error_ps, vctrl_v;
  int slips;

  wavrix_model model (.*);

  // codes in the order applied, each held until the ring has run two periods on it
  localparam int CODES = 10;
  localparam logic [9:0] SEQUENCE [CODES] = '{10'd512, 10'd513, 10'd515, 10'd516, 10'd519, 10'd515,
                                             10'd512, 10'd511, 10'd508, 10'd512};

  initial begin
    band = SEQUENCE[0];
    cp_en = 1'b0;
    vc_pre = 1'b1;
    div_en = 1'b0;
    repl_en = 1'b0;
    temperature_c = 25.0;
    reference_shift_ps = 0.0;
    repeat (3) @(posedge ref_clock);
    for (int index = 0; index < CODES; index++) begin
      @(negedge ref_clock);
      band = SEQUENCE[index];
      repeat (2) @(posedge ref_clock);
      #1;
      $display("band %0d %.9f %.9f", band, model.t0_ps, vctrl_v);
    end
    $finish;
  end
endmodule
