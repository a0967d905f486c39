Window comparator below the pump's range
========================================

With its ladder at 0.329 and 0.671·VDD, vcwin's low threshold was 0.219 V at ss, while the pump's
currents stay within 10 % of their value at VMID only above 0.240 V there (blocks testbench). In the
model's temperature ramp at ss, VCTRL fell with the heating ring until it stopped at the pump's limit,
still above the threshold, so VC_LO never asserted and no band step was taken. The error grew until
INWIN dropped, the sequencer restarted, and the ramp showed a lock loss, a peak error of 3.5 ns and no
band step.

The ladder is now 100 kΩ, 85 kΩ and 119 kΩ, which puts the thresholds at 0.391 and 0.671·VDD. The low
threshold is then above the pump's limit at every corner (0.36·VDD at ss, 0.32 at tt, 0.29 at ff). The
model's ramp on the measured parameters with the new threshold took one band step at ss, seven at tt
and eight at ff, with no lock loss and no cycle slip.
