// reference and supply
localparam real FREF_HZ = 250e6;          // the lower reference, at which the ramp runs
localparam real VDD_V = 0.665;            // corner supply
localparam real VMID_V = 0.3325;          // schematic: VDD/2 from the bias ladder, not measured

// ring and band code
// BAND_MID is code 113 of the bias's 8-bit code with two fine bits placed below it, which the bias does not take yet
localparam real BAND_MID = 452.0;         // plan value: the typical corner's code map
localparam real F_MID_HZ = 3.2447e9;      // plan value: the typical figure times 726/895 ps, the kit inverter ring at tt 25 C over ss 0.665 V 25 C (842 ps at -40 C, 977 ps at 125 C)
localparam real BAND_STEP = 0.000716;     // plan value: the typical figure
localparam real KV_HZ_PER_V = 0.5091e9;   // plan value: the typical figure scaled as F_MID_HZ
localparam real F_COLD_RATIO = 1.0632;    // plan value, not measured: the kit's inverter ring at this process, -40 C over 25 C
localparam real F_HOT_RATIO = 0.9163;     // plan value, not measured: the kit's inverter ring at this process, 125 C over 25 C

// replacement
localparam real BETA = 0.19;              // plan value: the typical figure, itself from a scratch run outside the project's benches
localparam real OFFSET_PS = 1.46;         // plan value: the typical figure
localparam real WINDOW_LEAD_PS = 19.8;    // plan value: the typical figure with the window logic's 45 ps at tt scaled by the kit ring's speed at the corner
localparam real WINDOW_LAG_PS = 87.6;     // plan value: the typical figure with the window logic's 41 ps at tt scaled by the kit ring's speed at the corner

// detector and pump
localparam real RESET_PULSE_PS = 40.0;    // plan value, not measured
localparam real INWIN_PS = 12.0;          // plan value, not measured
localparam real ICP_A = 10e-6;            // schematic: pump current from IREF, not measured on its own bench
localparam real ICP_MISMATCH = 0.02;      // plan value, not measured
localparam real GEAR = 25.0;              // plan value: the schematic has no gear yet

// loop filter, plan values: the schematic's lf is still 10 kohm, 200 fF and 20 fF
localparam real R_OHM = 50e3;
localparam real C1_F = 10e-12;
localparam real C2_F = 100e-15;
localparam real RSPREAD = 1.2;           // the corner's rspread
localparam real CSPREAD = 1.2;           // the corner's cspread

// vcwin and VCTRL range
localparam real VC_HIGH_V = 0.4462;       // schematic: vcwin ladder at 0.671 VDD, comparator offset not included
localparam real VC_LOW_V = 0.2188;        // schematic: vcwin ladder at 0.329 VDD, comparator offset not included
localparam real VCTRL_MIN_V = 0.143;      // plan value, not measured: the typical figure scaled with VDD
localparam real VCTRL_MAX_V = 0.523;      // plan value, not measured: the typical figure scaled with VDD
