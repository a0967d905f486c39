localparam real FREF_HZ = 250e6;
localparam real F_MID_HZ = 4.0e9;
localparam real KV_HZ_PER_V = 0.65e9;
