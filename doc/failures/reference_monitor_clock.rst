Reference-loss monitor without a clock
======================================

The control logic's reference-loss monitor is clocked by DIV, the divider's output, and the datasheet
listed DIV among the signals that are pins of ``mdll`` and of ``wavrix_ctrl``. ``mdll`` had no DIV pin:
DIV was an internal net between the select counter's hold gate and the detector. The loop testbench's
d_cosim decks reached it by its flattened name (``xmdll.div``), so every run passed, while logic joined
to the top by its pins would have had nothing on DIV, and LOCK would have stayed high over a stopped
reference.

The loop testbench now joins the logic to the top by their pins alone and, at the typical corner and
250 MHz, holds REF low for six periods after the reference periods' last edge (the project's own row
reference_loss). On 94b8434, before the fix, ``signoff sim signoff/wavrix.toml loop --corner
tt_0v70_25c --at fref=250e6`` gave ``reference_stop_lock_fell = 0``: LOCK was high at the last edge and
stayed at VDD to the run's end, 24 ns later, while the divider's output inside the top rose six times.
In that run the logic's clock pin was also off the divider's output, and the periods' detector skew
read −1.867 ps against −1.264 ps with it, which moved the offset reading from 1.049 to 0.222 ps.

Fix: DIV is a pin of ``mdll``, between REPL_EN and EL. The loop decks put the logic's DIV on it, and
every testbench probes DIV there. The load on DIV is as before: the top's 2 fF wire and, in the decks
with the logic, the logic's clock pin. The same command on a6a3820 gave ``reference_stop_lock_fell = 1``,
with LOCK falling 5.203 periods after the last edge, and the same offset, spur, power, model step and
spacing as the clean-clone sign-off run of 7a6b098.
