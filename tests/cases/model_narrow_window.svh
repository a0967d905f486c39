// reference and supply
localparam real FREF_HZ = 250e6;          // settle bench, tt 0.70 V 25 C, clean-clone CI run of commit 208e973
localparam real VDD_V = 0.70;             // corner supply
localparam real VMID_V = 0.35;            // schematic: bias ladder of 50 kohm and 50 kohm, not measured

// ring and band code
// BAND_MID is code 113 of the bias's 8-bit code with two fine bits placed below it, which the bias does not take yet
localparam real BAND_MID = 452.0;         // settle bench, same run: band code 113 picked from the ring alone
localparam real F_MID_HZ = 4.0008e9;      // settle bench, same run: 4.000 GHz at the PLL-mode lock point (0.3487 V), moved to VMID with KV
localparam real BAND_STEP = 0.000716;     // tuning bench at tt: 3.44 GHz at code 72 and 0.2 V, 4.32 GHz at code 136 and 0.5 V, 0.286 % a code with KV taken out, a quarter of it a fine LSB
localparam real KV_HZ_PER_V = 0.6277e9;   // settle bench, same run: Kv at the PLL-mode lock point
localparam real F_COLD_RATIO = 1.063;     // plan value, not measured: kit inverter ring at ss and ff, -40 C over 25 C
localparam real F_HOT_RATIO = 0.917;      // plan value, not measured: kit inverter ring at ss and ff, 125 C over 25 C

// replacement
localparam real BETA = 0.19;              // a scratch run outside the project's benches, not measured by a project bench yet
localparam real BETA_COLD = 0.19;         // held over temperature
localparam real BETA_HOT = 0.19;          // held over temperature
localparam real OFFSET_PS = 1.46;         // settle bench, same run: static offset of the replaced edge against the natural one at the mux
localparam real OFFSET_COLD_PS = 1.46;    // held over temperature
localparam real OFFSET_HOT_PS = 1.46;     // held over temperature
localparam real WINDOW_LEAD_PS = 4.0;     // deliberately narrow, so that every band step clips
localparam real WINDOW_LEAD_COLD_PS = 4.0; // held over temperature
localparam real WINDOW_LEAD_HOT_PS = 4.0; // held over temperature
localparam real WINDOW_LAG_PS = 73.4;     // settle bench, same run: SEL fall after the natural edge at A
localparam real WINDOW_LAG_COLD_PS = 73.4; // held over temperature
localparam real WINDOW_LAG_HOT_PS = 73.4; // held over temperature

// detector and pump
localparam real RESET_PULSE_PS = 40.0;    // plan value, not measured
localparam real RESET_PULSE_COLD_PS = 40.0; // held over temperature
localparam real RESET_PULSE_HOT_PS = 40.0; // held over temperature
localparam real INWIN_PS = 12.0;          // plan value, not measured
localparam real INWIN_COLD_PS = 12.0;     // held over temperature
localparam real INWIN_HOT_PS = 12.0;      // held over temperature
localparam real ICP_A = 10e-6;            // schematic: pump current from IREF, not measured on its own bench
localparam real ICP_MISMATCH = 0.02;      // plan value, not measured
localparam real ICP_MISMATCH_COLD = 0.02; // held over temperature
localparam real ICP_MISMATCH_HOT = 0.02;  // held over temperature
localparam real GEAR = 25.0;              // plan value: the schematic has no gear yet

// loop filter, plan values: the schematic's lf is still 10 kohm, 200 fF and 20 fF
localparam real R_OHM = 50e3;
localparam real C1_F = 10e-12;
localparam real C2_F = 100e-15;
localparam real RSPREAD = 1.0;           // the corner's rspread
localparam real CSPREAD = 1.0;           // the corner's cspread

// vcwin and VCTRL range
localparam real VC_HIGH_V = 0.4697;       // schematic: vcwin ladder at 0.671 VDD, comparator offset not included
localparam real VC_LOW_V = 0.2303;        // schematic: vcwin ladder at 0.329 VDD, comparator offset not included
localparam real VCTRL_MIN_V = 0.15;       // plan value, not measured: the pump's compliance
localparam real VCTRL_MIN_COLD_V = 0.15;  // held over temperature
localparam real VCTRL_MIN_HOT_V = 0.15;   // held over temperature
localparam real VCTRL_MAX_V = 0.55;       // plan value, not measured: the pump's compliance
localparam real VCTRL_MAX_COLD_V = 0.55;  // held over temperature
localparam real VCTRL_MAX_HOT_V = 0.55;   // held over temperature
