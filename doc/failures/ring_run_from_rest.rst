Ring run stopping at −40 °C from rest
=====================================

At −40 °C the top has no operating point, so the ring runs of the blocks testbench start from rest
with ``uic`` and the ring nodes held. With the select window's early tap on N9 and the late tap on N5,
the first run at tt (``signoff sim signoff/wavrix.toml blocks --corner tt_0v70_25c`` on 810ce23,
schematic) stopped in the ring run at code 114 and VMID with ``Timestep too small`` at the IREF node,
0.37 ns into the run. The same deck ran through with the late tap moved back to N0, with one fin less
in the counter clock's PMOS, with one fin less in the SELB gate, or with a 0.4 ps first step instead of
0.5 ps, so the stop follows the time-step sequence of that deck and not a fault of the circuit.

The counter clock's PMOS now has three fins. The testbench has no second start for a run from rest,
so the same stop may come back after another change to the top.
