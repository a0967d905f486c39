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

One gate per edge on N14 and N13
--------------------------------

A first version with one gate per select edge took its early tap from N14 (falling 11/30 of T0 before
the natural edge) and its late tap from N13 (falling 1/30 after it). SEL was a NOR of the early tap
and a prepared enable, SELB a NAND of the late tap and the enable, and the count moved as the early
tap rose. Its own window testbench at 4.0 GHz (``make window`` on 8c39cee, recorded in e990659) gave
at least 25.9 ps of lead and lag at every corner, the lag being smallest at ff and −40 °C because N13
falls so soon after the natural edge. Merged together with the ten-bit bias, the settle testbench at
tt read a window lead of 9 ps and lost lock. Its taps had not been moved for the merged design, and
both changes were taken out.

Early opening on N9
-------------------

The present window was first built with SEL opening as N9 falls, 13/30 of T0 before the natural
edge. Its lead was at least 56.3 ps at 4.8 GHz and 74.1 ps at 4.0 GHz at tt, but the injection offset
o moved from 2.8 ps to −12.2 ps and β from 0.170 to 0.193 (``signoff sim signoff/wavrix.toml blocks
--corner tt_0v70_25c`` on the schematic, on 3173151 and on 810ce23 with the counter clock's PMOS at
three fins). SEL rose about 20 ps after the mux output N0 crossed
VR/2 on its way up, which cut A's pull-up from VR before N0 had finished its rise. B's pull-up from
the REF rail then finished it, so VR kept that charge, and the ring ran fast for about a nanosecond
after every window. The VR excess integrated over the late replacement run (REF 10 ps after the
natural edge) was 1.09 mV·ns, against 0.47 mV·ns for the counter's window logic in the same testbench
on 3173151. Lowering SELB together with SEL, so that N0 never floats, brought o only to −10.1 ps, and
a dummy tap buffer on N0 made it −17.8 ps (replacement runs of the same testbench at fixed operating
points, tt, 25 °C, 4.0 GHz).

The window now opens as N14 falls, 2/30 of T0 later. With the first SEL gate this gave o = 2.1 ps and
a VR excess of 0.46 mV·ns at tt, but a lead of only 32.8 ps at ss, 125 °C and 4.8 GHz, so the SEL gate
now has twelve fins in each device of its opening stack. The blocks testbench on 4bc710d gives o =
1.0 ps at tt, 5.6 ps at ss and −5.4 ps at ff, and a least lead of 39.8 ps at 4.8 GHz (ss, 125 °C).
The late edge is N5 falling (5/30 of T0 after the natural edge), which keeps at least 55 ps of lag,
and SEL returns the mux to A 21.4 ps before A's next falling edge at ss, 125 °C and 4.8 GHz.

With this window, the pump trimmed on its replica and the lock window on the REF rail, the settle
testbench at tt holds lock (``signoff sim signoff/wavrix.toml settle --corner tt_0v70_25c`` on
1c07cb7: final error 0.46 ps, offset 0.35 ps, settled within 1 ps in 68 ns, window lead 64.7 ps).
