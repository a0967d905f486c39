Ring runs still settling after 14 ns
====================================

The ring-frequency runs start from the operating point of the bias with VR at a guess. With the
ten-bit bias, VR rises by about 25 mV in the first 4 ns as the ring starts, and then falls back slowly.
At ss, 125 °C, the ring's period at code 0 still grew by 0.77 % between the first and last four of the
last eight cycles of the 14 ns run (0.16 % at code 1023), against the 0.1 % that ``ring_frequency``
allows. A second run started from the VR at which the first one ended moved by the same amount, so the
guess of VR is not the cause.

Two faults were found on the way. The operating point left out the IREF node, which belongs to the
testbench's top, so the long-channel reference diode's gate (about 1 pF behind the 20 kΩ filter) started
from the wrong voltage. The operating point now sets IREF. The IBN diode had no current at all (design
note: IBN diode fed by a sink). The slow fall of VR after both fixes is not explained yet.

The settle bench keeps the limit of 0.1 %. The tuning and bias mismatch testbenches, which are make
targets outside CI, accept up to 1.5 % and print how far each run still moved, so that each frequency
they give carries its own settling error.
