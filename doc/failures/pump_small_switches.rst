Small pump switches and the gear's headroom
===========================================

Steering switches of 16 fins (PMOS) and 12 fins (NMOS) moved the PLL-mode zero of the charge testbench
to −2.6 ps at tt and VMID (scratch run outside the repository at 300 MHz, on the schematic of commit
24a5923 with the switches resized), against 5.4 ps with 48 and 32 fins. In MDLL mode at
ss_0v665_125c the pump's DC sweep then gave an up current of 121 µA against a down current of 134 µA at
0.445 V, the top of the window, a mismatch of 10.1 %.

The 140 µA of the gear drops about 0.1 V across a 16-fin PMOS switch, and with 0.22 V between VDD and
VCTRL the PMOS sources leave saturation. The replica branch has the same switches and tracks them,
but the trim, which reaches twice its nominal current, then has too little range to lift the up
current to the down current.

The PMOS switches were kept at 32 fins or more (Charge of the pump's steering switches), which holds
the gear's match within 3.8 % at ss and 125 °C.
