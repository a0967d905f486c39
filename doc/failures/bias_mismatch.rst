Bias mismatch against the range margin
======================================

The ten-bit bias is built of long-gate 1-fin units, and 20 mV of threshold mismatch on every unit
moves the ring's frequency at a fixed code with σ = 4.6 % at tt, 2.6 % at ss, 125 °C and 7.4 % at ff, −40 °C (``make
bias-mc``, schematic, code 256, 30 seeds). The eight-bit bias, whose mirrors ran in weak inversion on
single devices, moved the ring's period from 250 ps to 148 ps and to 1540 ps on two seeds. The range
must cover 3σ, 7.8 % at ss, 125 °C, and the top code there runs only 5.7 % above 4.8 GHz, so the spread
is still larger than the range margin at the slow end.

The ring current passes four mirror stages: the reference diode N1 (20 units), its copy N6 (60 units),
the finger diode N7 (20 units) and the fingers that are on (48 units at code 256). Their shares of the
current's σ of 6.7 % have not been measured one by one. Counting units, the two diodes should carry the
largest shares. The binary code adds a second fault: with units this loose, 5 and 7 of the 30 seeds
step backwards at the coarse transitions 15 to 16 and 31 to 32 at tt (2 and 6 at ss).

Not yet done: more units in N1 and N7 at a lower current a fin and a longer gate, which keeps the
inversion level while the offsets average over more devices, and a thermometer-coded top of the coarse
code, which makes the coarse steps monotonic by construction. Both change only fin counts in the
merged view, except the decoder, whose devices count against the loop deck's 450.
