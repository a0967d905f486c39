PLL-mode error climbing in the fitted settle
============================================

With the replica-trimmed pump, the lock window on the REF rail and the one-gate select window, the
loop testbench's fitted settle held INWIN before the switch at no corner in the clean-clone sign-off
run of 79f6544. At tt and 250 MHz the PLL-mode error at the mux started at 3.6 ps and climbed about
1.5 ps a period, to 50 ps after 33 periods, and 47 ps at the detector at the switch. The charge
testbench puts the PLL-mode static error at the same VCTRL at 1.4 ps, so the climb is no static
offset of the detector and pump as they are measured there.

VCTRL, held at its preset of 344.3 mV through the first comparison, fell to 339 to 340 mV within
the next two reference periods and was still 3 mV low 60 ns later, while the error said that the
ring was late and the pump should raise it. A net sink of about 70 nA on VCTRL would hold the error
near 45 ps against the PLL-mode pump's 6 µA. Removing the window comparator from the deck did not
change the fall, and releasing the hold a quarter period after the first comparison instead of before
it did not either (scratch runs of the sign-off run's fitted deck, tt, 250 MHz, 30 to 140 ns).

The cause is not isolated. The differences between the charge testbench and the loop are VCTRL
floating on the filter instead of held by a source, and DIV's pulse of about half a ring period
instead of the testbench's half reference period. The next runs are the charge testbench with DIV's
own pulse width, and the fitted deck with UP, DN and the pump's replica and dump nodes saved.
