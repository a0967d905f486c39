Band finger leakage at ss
=========================

The band fingers are switched at their gates, and an unselected finger's gate is parked at VDD by a
PMOS. At ss, 125 °C, the parking devices leaked into the shared gate bias VBP and the fine band steps
came out up to 65 % off. The parking devices are now rvt with l = 40 nm, which brings the fine steps
within 5 %.
