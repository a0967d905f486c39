Ramp losing lock on the eight-bit band
======================================

The circuit's bias takes BAND[9:2], and the model now does the same. On the blocks testbench's
parameter files of the clean-clone sign-off run of 8b427d3, copied from that run,
``python3 model/ramp.py PARAMETERS FOLDER`` gave 6, 1 and 8 losses of lock at tt, ss and ff, with no
cycle slip, where the earlier model, which applied a quarter of the eight-bit step at every ten-bit code,
gave none. The committed parameter sets give the same counts, so drift_no_loss, met before, misses at
every corner. The logic testbench (``signoff sim signoff/wavrix.toml logic``) gave 12 failures against
none before, in its track, lock at 300 MHz, interval floor and short request cases, each a loss after a
band step.

Each loss follows the first fine step of a band step that changes BAND[9:2]. The frequency steps by
4·BAND_STEP at once, 0.26 % at tt, and the error rises over about eight periods to 32.2 ps at tt,
27.6 ps at ss and 35.2 ps at ff, inside the window's lead but about three times INWIN. The replacement
and the geared pump take it back at the slow pole, so INWIN stays low past the 16 periods that the
loss counts ignore after a fine step, and the run count of three declares a loss. The design review
expected about four periods outside INWIN, and the model gives 18 before the loss cuts it short.

The tracker's interval (255 periods against the floor of 62) and steps of four codes, each a whole code
of BAND[9:2], left the counts and the peak unchanged, because one code of BAND[9:2] sets both. A blank of
64 periods after each fine step gave no loss but kept LOCK high for up to 33 periods with the error far
outside INWIN, so it was not taken. The runs and their figures are in the document Real-number model,
section Temperature ramp.

No fix is placed. The loop needs the ten-bit bias, or a bias whose eight-bit step is about a quarter of
the present one, with which the same ramp on the tt set kept lock with a peak of 8.0 ps.
