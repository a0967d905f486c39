`timescale 1ns / 1ps

module logic_reset;

  logic        ref_clock = 1'b0;
  logic        ref_running = 1'b0;
  logic        div_clock = 1'b0;
  logic        reset_n = 1'b1;
  logic        register_write = 1'b0;
  logic [1:0]  register_address = 2'd0;
  logic [15:0] register_write_data = 16'd0;
  logic [15:0] register_read_data;
  logic [9:0]  band;
  logic        cp_en, vc_pre, div_en, repl_en, lock;
  int          unknowns = 0;

  // the analog inputs float until the blocks are up
  logic el = 1'bz, inwin = 1'bz, vc_hi = 1'bz, vc_lo = 1'bz;

  always #2 if (ref_running) ref_clock = ~ref_clock;

  wavrix_ctrl dut (.*);

  function automatic int count_unknown(input logic [15:0] value, input int width);
    int count = 0;
    for (int i = 0; i < width; i++)
      if ($isunknown(value[i]))
        count++;
    return count;
  endfunction

  task automatic check_outputs(input string when);
    int found;
    found = count_unknown(register_read_data, 16) + count_unknown(16'(band), 10)
          + count_unknown(16'(cp_en), 1) + count_unknown(16'(vc_pre), 1)
          + count_unknown(16'(div_en), 1) + count_unknown(16'(repl_en), 1)
          + count_unknown(16'(lock), 1);
    if (found != 0)
      $display("unknown output bits %s: %0d", when, found);
    unknowns += found;
  endtask

  // every register address in reset with REF stopped and the inputs floating, again with REF
  // running, then after release
  initial begin
    #1 reset_n = 1'b0;
    #20;
    for (int address = 0; address < 4; address++) begin
      register_address = 2'(address);
      #1 check_outputs($sformatf("in reset with REF stopped, address %0d", address));
    end
    ref_running = 1'b1;
    repeat (4) @(posedge ref_clock);
    for (int address = 0; address < 4; address++) begin
      register_address = 2'(address);
      #1 check_outputs($sformatf("in reset, address %0d", address));
    end
    {el, inwin, vc_hi, vc_lo} = 4'b0000;
    reset_n = 1'b1;
    repeat (8) @(posedge ref_clock);
    for (int address = 0; address < 4; address++) begin
      register_address = 2'(address);
      #1 check_outputs($sformatf("after reset, address %0d", address));
    end
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
