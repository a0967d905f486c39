Select window opening after the natural edge
============================================

With the counter's early and late taps on N2 and N1, 0.2·T0 either side of the natural edge at N4, the
first settle run opened SEL 15 ps after the natural edge at the mux input, so no reference edge could
be passed. The window logic takes 45 ps at tt (62 ps at ss) from TAPE to SEL, which the plan's
symmetric taps did not allow for.

The early tap moved to N5, which rises T0/3 before N4, and the late tap to N9, T0/15 after it. At tt
SEL now rises about 23 ps before the natural edge and falls about 73 ps after it, and the divider's
output pulse stays longer than the 50 ps that the detector needs. At ss the window opens only a few ps
before the natural edge, so the corners need a faster window stack (pending with the loop bench).
