module wavrix_ctrl_cosim (
  input  logic [24:0] inputs,
  output logic [30:0] outputs
);

  // vlnggen reorders ports, so the pins travel in one input and one output vector.
  // The first net of a d_cosim port list is the vector's highest bit.
  logic        ref_clock;
  logic        reset_n;
  logic        el;
  logic        inwin;
  logic        vc_hi;
  logic        vc_lo;
  logic        register_write;
  logic [1:0]  register_address;
  logic [15:0] register_write_data;
  logic [15:0] register_read_data;
  logic [9:0]  band;
  logic        cp_en;
  logic        vc_pre;
  logic        div_en;
  logic        repl_en;
  logic        lock;

  assign {ref_clock, reset_n, el, inwin, vc_hi, vc_lo,
          register_write, register_address, register_write_data} = inputs;

  assign outputs = {band, cp_en, vc_pre, div_en, repl_en, lock, register_read_data};

  wavrix_ctrl ctrl (
    .ref_clock           (ref_clock),
    .reset_n             (reset_n),
    .el                  (el),
    .inwin               (inwin),
    .vc_hi               (vc_hi),
    .vc_lo               (vc_lo),
    .register_write      (register_write),
    .register_address    (register_address),
    .register_write_data (register_write_data),
    .register_read_data  (register_read_data),
    .band                (band),
    .cp_en               (cp_en),
    .vc_pre              (vc_pre),
    .div_en              (div_en),
    .repl_en             (repl_en),
    .lock                (lock)
  );

endmodule
