PLL-mode error outside INWIN at the fast corner
===============================================

In the loop testbench's fitted settle at ff, −40 °C and 300 MHz (clean-clone CI run of d6fc0de, and
``make loop`` on aa7c8b8), the PLL-mode error at the mux settled near 23 ps, while INWIN's window at ff
is about ±6 ps (blocks testbench). INWIN therefore never held in the 16 periods before the switch, and
the control logic, which waits for 64 periods of INWIN, would never switch to MDLL mode there. After the
bench's own switch, MDLL mode settled to −2.5 ps. At tt the same settle held INWIN before the switch with
an error of 24 ps at the mux, so the mux's error and the detector's differ by path offsets that these runs
do not separate; what the ff run shows is that INWIN stayed low there.

The cause is not yet separated. The pump's up current in PLL mode falls 53 % below its down current at
low VCTRL at ff (pending: pump_headroom_ss), which moves the static error, and INWIN's window narrows at
ff. The fix needs a PLL-mode static error well inside INWIN at every corner, from a pump whose currents
match across the window or an INWIN whose width tracks the corner. It stands in ``signoff/pending``
under inwin_threshold and the lock row.
