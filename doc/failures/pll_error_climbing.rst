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

The cause was the fitted deck itself. Scratch runs of the sign-off run's fitted deck at tt and
250 MHz, with a 0 V source in series with each block on VCTRL, showed the pump delivering -0.35 fC a
period at a detector error of 0.8 ps, which the charge testbench gives at -20 ps. DN rose 6.4 ps
before UP while DIV crossed mid-rail 0.8 ps after REFD: the deck carried none of the top's wire loads,
so DIV, without the 2 fF that REFD has inside the PFD, reached the down flop with a faster edge. A DIV
pulse of 125 ps instead of 2 ns in the charge testbench left its charges unchanged, and the window
comparator's kickback, -0.07 fC a period and decaying, is a small real part.

Fix: the fitted deck takes the top's wire load on every net it shares with the top, read from
``spice/mdll.spice``, and holds VCTRL until a quarter period after the first comparison, since with
the loads on REF the ``uic`` start set UP at once. A scratch run of the sign-off run's fitted
parameters on the mended deck at tt and 250 MHz held INWIN before the switch, with -1.93 ps at the mux
and 1.43 ps at the detector at the switch. The loop testbench's figures with the fix are in the Loop
testbench document.
