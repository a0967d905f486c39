Phase margin at the slow corner
===============================

The loop gain testbench measures Kv at the band codes nearest 4.0 and 4.8 GHz at the corner's own
temperature and sweeps VCTRL over the window comparator's taps. At ss, 0.665 V and 125 °C the code
nearest 4.8 GHz is 242 of 255, where Kv is 0.30 GHz/V, and at the upper tap the bias table's slope
lowers it by another 12 %. With R and C at 0.8 of nominal the PLL-mode crossover falls to 0.98 MHz,
1.8 times the filter's zero at 0.53 MHz, and the phase margin is 59.67° against the specification's
60° (``signoff sim signoff/wavrix.toml loopgain --corner ss_0v665_125c`` on 45b8be4, schematic). The
blocks testbench's model had given 66.1°, from Kv at 25 °C and 4.0 GHz with a fixed 0.7 to 1.4 spread
of Icp·Kv standing for the band.

The margin at low loop gain is set by the crossover's distance from the zero. A larger R1 raises both
the gain above the zero and the zero's distance: the closed form gives that case 65.4° at 80 kΩ and
69.0° at 90 kΩ, against 61.7° at 72 kΩ, and the highest bandwidth, 4.68 MHz at ff, leaves room for it.
R2 is sized so that R1 in parallel with the gear branch is R1/25 in MDLL mode, which the model
assumes, so R1 cannot move alone without changing the MDLL-mode loop that the loop testbench has
closed at every corner. The core's resizing sets Kv at every code again, so the filter is resized
with it, and the row stands in ``signoff/pending`` until then.
