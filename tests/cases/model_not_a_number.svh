localparam real FREF_HZ = 250e6;
localparam real F_MID_HZ = 4.0.0e9;
