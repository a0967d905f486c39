Charge pump gear headroom
=========================

The first gear kept the pump at 10 µA in PLL mode and added 240 µA with REPL_EN high, through the
existing steering switches (4 fins, then 12 fins). In a testbench of the pump alone at tt, with VCTRL
held at 0.35 V and the gear on, the dump node settled at 0.317 V instead of VCTRL, and at 0.348 V with
VCTRL at 0.45 and 0.55 V. At 250 µA the 12-fin PMOS steering switch dropped 0.25 V and the NMOS one
0.16 V, so the PMOS sources ran out of headroom and the trim loop saturated.

The pump now runs at 5 µA in PLL mode and 125 µA in MDLL mode. The filter's R is doubled and its
capacitors halved to match, which leaves the PLL-mode loop gain, its zero and pole, and the MDLL-mode
gains p and g as they were. The enable switches, whose gates are static, are 64 fins, the PMOS steering
switches 24 fins and the NMOS ones 16 fins. The dump node then follows VCTRL within 8 mV from 0.25 to
0.45 V at tt. The PMOS side still loses headroom above 0.45 V at ss, which the pending list carries.
