Tap buffer skew
===============

The first tap buffer was an inverter on VR followed by a cross-coupled pull-up pair on VDD. In its own
testbench at 4 GHz it took 37 to 100 ps and its rising and falling delays differed by 1 to 29 ps, moving
with VR, because the pull-up pair must be overpowered before it flips.

The buffer now couples the ring node through a capacitor into a self-biased inverter (a resistor from
its output to its input) followed by a VDD inverter. The first stage switches at the mean of the ring
node wherever VR sits. Its skew is 0.3 ps at tt, 1.6 to 1.9 ps at ss and −0.3 to −0.8 ps at ff over VR
from 0.40 to 0.50 V, and its delay is 15 ps at tt and 24 ps at ss. The spread between ss and ff still
misses the 0.3 ps aim, which keeps the phase-spacing row pending. With the ring stopped, both stages
rest at their trip points and draw 20 to 36 µA each.
