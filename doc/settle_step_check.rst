Settle time-step check
======================

The settle testbench was run once with its largest time step halved (``make step-check``, 0.5 ps)
and compared with a run of the same circuit at 1 ps, both on the schematic at tt, 0.70 V, 25 °C,
250 MHz. Both runs predate one change to the testbench: their bias operating point was found with a
1 TΩ shunt on every node instead of with the pump enabled, which starts the loop from the same
converged point. The 1 ps run of the sign-off run of ``make test`` in the README agrees with the
1 ps column below within 0.05 ps and 0.05 dB.

.. list-table::
   :header-rows: 1

   * - figure
     - 1 ps
     - 0.5 ps
     - change
     - margin at 1 ps
   * - lock reached and held
     - 1
     - 1
     - none
     -
   * - VCTRL at the PLL-mode lock point
     - 0.3487 V
     - 0.3483 V
     - −0.4 mV
     -
   * - mean phase error over the held periods
     - −2.394 ps
     - −2.364 ps
     - 0.030 ps
     - 7.6 ps to the 10 ps lock limit
   * - static offset at the mux output
     - 1.442 ps
     - 1.412 ps
     - −0.030 ps
     - 1.56 ps to 3 ps
   * - reference spur
     - −37.71 dBc
     - −37.75 dBc
     - −0.04 dB
     - 2.7 dB to −35 dBc
   * - worst half-cycle error outside the replaced cycle
     - 3.698 ps
     - 3.694 ps
     - −0.004 ps
     -
   * - settling time to within 1 ps
     - 72.05 ns
     - 72.05 ns
     - none
     -
   * - CPU time
     - 26.8 min
     - 45.7 min
     -
     -

Every change is below a tenth of its margin. The testbench now runs at 1.25 ps (``step`` in
``signoff/wavrix.toml``), to keep the sign-off run's CPU sum within CI's budget; that step was not
compared in this way.
