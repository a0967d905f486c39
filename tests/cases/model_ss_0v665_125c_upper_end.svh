// the loop parameters of model_ss_0v665_125c.svh at the 4.8 GHz end of the range, for the MDLL mode's slowest
// time constant (Control logic, Drift tracking): Kv at the code nearest 4.8 GHz at 125 C from the loop gain
// testbench (signoff sim signoff/wavrix.toml loopgain --corner ss_0v665_125c on 45b8be4), and R1, C1 and C2
// at the corner's spread of 1.2; the rest as in that file
localparam real FREF_HZ = 3.0e+08;  // the reference for 4.8 GHz
localparam real F_MID_HZ = 4.0002e+09;  // model_ss_0v665_125c.svh
localparam real KV_HZ_PER_V = 3.00e+08;  // loop gain testbench, ss_0v665_125c, code 242 at VMID, 125 C
localparam real F_COLD_RATIO = 0.994407;  // model_ss_0v665_125c.svh
localparam real F_HOT_RATIO = 1.00863;  // model_ss_0v665_125c.svh
localparam real BETA = 0.202226;  // model_ss_0v665_125c.svh
localparam real ICP_A = 5.9498e-06;  // model_ss_0v665_125c.svh
localparam real GEAR = 23.2512;  // model_ss_0v665_125c.svh
localparam real R_OHM = 86400;  // lf R1, 72 kohm at the corner's rspread of 1.2
localparam real C1_F = 7.8e-12;  // lf C1, 6.5 pF at the corner's cspread of 1.2
localparam real C2_F = 6e-14;  // lf C2, 50 fF at the corner's cspread of 1.2
