Delay-cell testbench source stage
=================================

In the first cell testbench the stage driving the cell under test always saw its coupling input agree
with its own transition. Its fast edge hid most of the delay modulation, and the measured η fell 16 to
33 % short of 1 + Wc·Lm/(2·Wm·Lc) even at a width ratio of 0.5. The source and next stages now take the
coupling level opposite to the cell under test, so every stage sees the same agreement as it would in
the ring, and the error is 6 to 11 %.
