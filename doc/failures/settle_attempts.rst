Settle attempts
===============

The settle testbench has not yet shown the transistor loop holding lock at the typical corner. Each
attempt below is one run of ``bench/settle.py`` at tt, 0.70 V, 25 °C, 250 MHz, with a 1 ps largest step.

.. list-table::
   :header-rows: 1

   * - attempt
     - change before the run
     - what the run showed
   * - 1
     - counter taps N2 and N1, 0.2·T0 either side of the natural edge
     - SEL opened 15 ps after the natural edge, so no reference edge was passed
       (select_window_late.rst)
   * - 2
     - taps N5 and N9, a DC-coupled replica restorer, the filter preset corrected
     - 16 cycles in every period, but the replacement clipped at −21 ps and e(k) rang with a period
       of about 40 reference cycles, reaching 56 ps
   * - 3
     - early tap N0 (window lead 34 ps), band pick on a settled ring, loop released after 6 ns
     - 16 cycles in every period, e(k) from −10 ps to +66 ps and back to −40 ps, still ringing after
       40 periods, lock_held = 0
   * - 4
     - the mux's coupling tristate switched off with its A path, so that a late reference can retard
       the replaced edge
     - e(k) grew from −10 ps to +38 ps in three periods, then the detector missed a comparison, VCTRL
       jumped by 264 mV and the loop lost the count (15 to 17 cycles a period)

In attempts 3 and 4 the first periods show a frequency error of about 15 ps a period (0.4 %), although
the band pick set VCTRL for 4.0 GHz from the free-running ring in the same deck. The error is larger
than the ring's injection can hold inside the window, so the integral path would have to correct it
within two or three periods. The next attempts are to find why the closed loop's ring runs slower than
the band pick's (the pump's dump node and the counter's and detector's loads on VR and the taps are
candidates), to widen the window lead, and to raise the integral gain for the first periods.
