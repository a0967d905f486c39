Lock window output between the rails
====================================

In the first cut of the present window detector the NOR of the two samplers drove INWIN directly. At tt
and 25 °C, 0.35 ns after a pair of edges 12 ps apart (the window's edge), INWIN stood at 0.457 V and
reached 0.05 V only 100 ps later, and the window testbench stopped on a reading that was not a logic
level. The sampler has no regeneration, so a sample taken right at its aperture leaves its dynamic
node part-way and its output resolves slowly. The run was the blocks testbench's window measurement
called from a scratch script on the uncommitted detector, at the operating point of commit 3173151.

Two inverters now follow the NOR, so that INWIN is a logic level except for a sample within a small
fraction of a picosecond of the aperture. The control logic reads INWIN through its two-flop
synchroniser a reference period later.
