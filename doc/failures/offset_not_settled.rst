Offset not settled in the transistor periods
============================================

With the offset extrapolated along the MDLL-mode slow pole and accepted only where that moves it by
0.3 ps or less, the loop testbench's first runs read no offset at tt and 250 MHz or at ff and 250 MHz.
These were scratch runs of ``bench/blocks.py --loop`` on the working tree that became 8d24b97, with the
earlier pump, detector and window.
At tt the five periods before the step read 3.23, 2.74, 2.31, 1.95 and 1.63 ps at the mux, falling by
a ratio of about 0.86 a period, and the fitted settle's slow pole was 0.93, so the extrapolation added
4.7 ps and the bench printed not settled. The same periods had given an offset of 2.18 ps when it was
read as a plain mean.

The error rose by 2.9 ps between the first and the second reference edge. Holding VCTRL through a
10 Ω switch until the counter's release, which removed a 3 mV step that the detector's start state
gave the geared pump, did not change that rise. The fall that follows is the array's fast pole, not
the slow one: the three rings start from a free-running state, and the first replacements move the
replaced ring against the other two until the array reaches the phase pattern it keeps in lock, which
the fitted settle's behavioural ring does not model. Seeding the error and VCTRL at the charge zero
therefore starts the periods at the right point of the slow mode but not of the array's own.

The fix is a start that holds the array's lock pattern as well: the periods can start from the ring
nodes' states at a reference edge of an earlier transistor run in lock, or run enough periods in
lock before the step for the fast pole to die away (0.86 a period takes about 20 periods to fall
below the 0.3 ps that the acceptance allows). Until then lock_offset stays open as not settled.

In the clean-clone sign-off run of dd25c80 the periods started 0.9 to 11.3 ps from their settled
error, because their first reference edge was aimed at the natural edge of a window run at the locked
VCTRL while the periods start at the seeded one, where the ring runs faster or slower by β·(e − o) a
period. Moving that edge by the ratio of the two frequencies brought the first error at ss to −1.45 ps
at 250 MHz and −4.06 ps at 300 MHz (from −5.44 and −11.31 ps), in ``signoff sim signoff/wavrix.toml
loop --corner ss_0v665_125c`` on the working tree that became 00e2167. The periods still moved 0.31
and 0.18 ps a period when read, so the offset stays not settled; the array's own pattern remains the
part of the start that is missing.
