Loop filter preset
==================

The settle testbench preset VCTRL but named the filter's inner node with the wrong instance name.
ngspice ignored that initial condition with only a warning, so C1 started at 0 V, shared its charge with
C2 through R and pulled VCTRL from 0.265 V to 29 mV within 4 ns. The name is corrected, and the
testbench now fails on any initial condition on a node that does not exist.
