localparam real FREF_HZ = 250e6;
localparam real VDD_V = 0.70 V;
localparam real VMID_V = 0.35;
