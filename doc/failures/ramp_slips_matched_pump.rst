Ramp slips at the slow corner with the matched pump
===================================================

With the replica pump, ``signoff sim signoff/wavrix.toml blocks --corner ss_0v665_125c`` on commit
0dbf5c0 (schematic blocks, model ramp) gave 247 cycle slips on the model's temperature ramp, with one
band step and a peak error of 11.2 ps, so drift_no_slip, met before, missed. The same testbench at tt
and ff gave no slip.

The model's pump makes UP larger than DN by ICP_MISMATCH, and the earlier pump's DC sweep had given
28.5 % there because its trim loop ran open when UP and DN were held on. Over a 30 ps reset pulse that
moved the model's error by about −8.6 ps from the offset o (14.6 ps at ss). The matched pump gives
0.94 %, so the error now sits near o, against a window that opens only 7.7 ps before the natural edge
at 125 °C (window_timing_ss). In the model alone, the earlier testbench's ss parameter file
(``tests/cases/model_ss_0v665_125c.svh``) gives no slip, and the same file with ICP_MISMATCH set to
0.0094 and nothing else changed gives 262.

The pump is not the cause, and the fix belongs to the select window, whose lead at ss must cover the
offset and the ramp's lag (DR-27). The model also leaves out the detector's own zero, −1.9 ps in MDLL
mode at ss and VMID (charge testbench).
