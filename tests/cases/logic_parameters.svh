// reference
localparam real FREF_HZ = 250e6;          // plan value, not measured
localparam real OFFSET_PS = 1.46;         // plan value, not measured
localparam real INWIN_PS = 12.0;
