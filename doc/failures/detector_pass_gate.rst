Detector output through a pass gate
===================================

The phase detector's first flip-flop drove its UP output through a pass gate straight from the dynamic
node. After short feedback pulses the heavily loaded dynamic node was restored only halfway, which gave
3 to 10 ps of detector offset in the detector's own testbench. A buffer now follows the dynamic node, a
weak keeper finishes the reset, and the evaluate stack has the clock on top, so there is no charge
sharing at rearm. The net UP minus DN width is now linear through zero with no dead zone.
