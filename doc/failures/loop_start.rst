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
