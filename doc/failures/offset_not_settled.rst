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

A third attempt ran the free ring again at the preset, so that the seed leaned on Kv over a fraction of
a mV rather than over the 14 mV of the move at tt and 300 MHz. The free ring there ran at
4.79991 GHz, 2·10⁻⁵ from 16 fref, so Kv had not been the error, and VCTRL still fell by 35 µV a period
in the periods read, against 28 µV before, with the error moving 0.067 ps a period (``signoff sim
signoff/wavrix.toml loop --corner tt_0v70_25c --at fref=300e6`` on a scratch tree of 86d44b8 with that
run added). The run was taken out again, since it cost a CPU minute a loop run for no change.

The limit is out of reach in ten transistor periods. With the slow pole at z = 0.974 (tt, 300 MHz) an
offset is accepted only where it moves by at most 0.3 ps·(1 − z)/z = 0.008 ps a period. VCTRL then
has to start within about 0.15 mV of its settled value, because 1 mV moves the settled error by about
1.9 ps there. The seed takes that value from β and o of two single replacements, and an error of
0.1 ps in o, or of 2 % in β at o = 6 ps, already moves it by more. o carries whatever the window does
to the ring besides the injection (design note: Select window lifting the ring's rail at ff), and the
fast pole of the array (0.55 to 0.76 a period) still leaves 0.1 to 0.3 ps a period at ss and ff when
the first error is 1.2 to 3.5 ps off. Running the slow mode out instead takes about 3/(1 − z) = 115
periods at tt and 300 MHz, 53 CPU minutes a run at the 0.46 CPU minutes that a period costs, against
CI's 180 minutes for the whole sign-off run. lock_offset therefore stays unmet, printed as not settled
with the remaining move, until a longer run outside CI or a start from a locked array's node states is
built.

Fix: the offset at zero net charge
----------------------------------

The loop testbench no longer extrapolates. In lock the pump's integral path settles where the net
charge into the filter over a period is zero, so the static offset is the error at that charge. The
bench reads, in every transistor period after the first, the net charge into the filter (C1 times the
move of its zero node plus C2 times VCTRL's, over one period around the period's reference edge) and
the period's error at the mux, and interpolates the error at zero charge between the periods nearest
zero on either side (Loop testbench, Reference cycles in transistors). A run whose periods all lie on one
side gives no reading. At 250 MHz the 10 ps step and its recovery give the periods below zero, and at
the other references the first error is set 4 ps later than the charge zero, so that the periods before
the step lie above it. The reading is accepted as the offset only where it lies within 1 ps of the
charge testbench's zero referred to the mux, and the bench prints not settled with both values otherwise.
The slow pole no longer enters, so the fitted settle runs 24 MDLL-mode periods instead of 40.

In ``signoff sim signoff/wavrix.toml loop --corner tt_0v70_25c --at fref=250e6`` on bf9c288, the
periods held lock, the charge fell from 0.49 fC in period 1 to 0.17 fC in period 5 with the error at
−0.45 ps, and the step's recovery ended at −0.28 fC and −2.01 ps. The error at zero charge was
−1.048 ps against the charge testbench's −0.040 ps, 1.008 ps apart, so the run printed not settled and
no offset. Lines fitted to the five periods before the step and to the five after it cross zero at
−1.06 and −0.71 ps, so both sides put the loop's zero below the charge testbench's. The loop therefore
settles 0.7 to 1.0 ps earlier at the mux than the charge testbench's zero and the replacements'
detector skew predict. A run of the same command on the working tree just before bf9c288 read
−1.091 ps against −0.076 ps.

At ss and 300 MHz (the same command with ``--corner ss_0v665_125c --at fref=300e6``, on bf9c288) the
first error set 4 ps later than the charge zero put periods 1 to 5 above zero charge, falling to
0.0045 fC at −1.57 ps, and the step put the rest below. The error at zero charge was −1.587 ps against
−0.456 ps, 1.131 ps apart, so again no offset was printed. The periods' own detector inputs show where
the difference lies: their detector error less their mux error averaged −0.92 ps against the
replacement runs' −1.39 ps, and their detector error at zero charge was −2.53 ps against the charge
testbench's −1.85 ps. At tt and 250 MHz the same figures were −1.26 ps against −1.86 ps and
−2.34 ps against −1.90 ps. About 0.5 to 0.6 ps of the difference is the detector-input skew, which
differs between the replacement runs and the locked loop, and 0.4 to 0.7 ps is charge that the pump
and detector deliver in the loop but not in the charge testbench. lock_offset stays open until these
are found.
