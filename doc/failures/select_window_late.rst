Select window opening after the natural edge
============================================

With the counter's early and late taps on N2 and N1, 0.2·T0 either side of the natural edge at N4, the
first settle run opened SEL 15 ps after the natural edge at the mux input, so no reference edge could
be passed. The window logic takes 45 ps at tt (62 ps at ss) from TAPE to SEL, which the plan's
symmetric taps did not allow for.

The early tap then moved to N5 (T0/3 before N4) and the late tap to N9 (T0/15 after it). In the next
settle run SEL opened only 16 ps before the natural edge. Every reference edge that came earlier than
that was passed only when SEL rose, so the replacement clipped at about −21 ps whatever the phase error
was. The clipped correction acted like a much smaller β, and the loop rang with a period of about 40
reference cycles, reaching 56 ps of phase error before it turned.

The early tap is now N0, which rises 0.4·T0 before N4, so SEL opens about 40 ps before the natural
edge at tt. N9 falls only about 8 ps before N0 rises, against about 10 ps that the counter's release
wants, so the window may open a few ps later than that. At ss the window logic is slower still, and
the corners need a faster window stack (pending with the loop bench).

The loop testbench's window run at ss, 125 °C and 300 MHz (ring at 4.65 GHz with VCTRL held at its
operating point) opened SEL 10.4 ps after the natural edge at N4, so that run stopped before its
reference cycles. The early tap's 0.4·T0 is 17 ps shorter at 4.8 GHz than at 4.0 GHz, where the blocks
testbench read a lead of 7.7 ps at 125 °C. An earlier tap, or a window stack that opens faster at ss,
is needed, and must still open after A's previous falling edge at ff.
