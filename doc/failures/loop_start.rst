Starting the whole loop
=======================

ngspice found no operating point for the whole loop, because the ring's is metastable and the
dynamic logic has none that gmin or source stepping reaches. Started from rest with ``uic`` instead,
the band-finger gate bias (400 fF to VDD) and the pump bias took tens of ns to charge, VR sagged from
0.45 to 0.26 V and the ring stopped within 4 ns.

The settle testbench now finds the operating point of the bias, pump and window comparator alone at
the chosen band and control voltage and starts the loop from it with ``uic``, with the 15 ring nodes set
to one state of the array's own mode. ``uic`` initialises a capacitor from both of its nodes, so the
supply node is given too. Without it the gate bias started 0.7 V above VDD and every finger was off.

VR still settles with a time constant of about 1.5 ns from its starting guess. The first band pick
counted cycles 3 to 11 of a 4 ns run, read the ring about 7 % slow, chose a band too high for VCTRL to
reach 4.0 GHz, and the loop ran VCTRL into the lower rail with 17 cycles a period. The band pick now
runs 14 ns, reads the last eight cycles, fails if their period still moves by more than 0.1 %, and
starts each run from the VR that the previous one ended with.
