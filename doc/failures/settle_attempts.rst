Settle attempts
===============

Each attempt below is one run of ``bench/settle.py`` at tt, 0.70 V, 25 °C, 250 MHz, with a 1 ps largest
step. Attempts 1 to 4 started with the replacement on from a preset read on the ring alone, and none held
lock. Attempts 5 to 7 follow the review of the first loop: the loop is preset at its PLL-mode lock point
and starts at the switch to MDLL mode, and the reference path no longer touches VR.

.. list-table::
   :header-rows: 1

   * - attempt
     - change before the run
     - what the run showed
   * - 1
     - counter taps N2 and N1, 0.2·T0 either side of the natural edge
     - SEL opened 15 ps after the natural edge, so no reference edge was passed
       (design note: Select window opening after the natural edge)
   * - 2
     - taps N5 and N9, a DC-coupled replica restorer, the filter preset corrected
     - 16 cycles in every period, but the replacement clipped at −21 ps and e(k) rang with a period
       of about 40 reference cycles, reaching 56 ps
   * - 3
     - early tap N0 (window lead 31.92 ps), band pick on a settled ring, loop released after 6 ns
     - 16 cycles in every period, e(k) from −10 ps to +66 ps and back to −40 ps, still ringing after
       40 periods, lock_held = 0
   * - 4
     - the mux's coupling tristate switched off with its A path, so that a late reference can retard
       the replaced edge
     - e(k) grew from −10 ps to +38 ps in three periods, then the detector missed a comparison, VCTRL
       jumped by 264 mV and the loop lost the count (15 to 17 cycles a period)
   * - 5
     - REF stage and the mux's B stack on the REF rail, window comparator behind an RC, detector inputs
       from twin restorers on B and A, REPL_EN, preset at the PLL-mode lock point
     - the PLL-mode runs showed a cycle stretch of 0.011 ps (4.9 ps before), but the DN flip-flop did
       not reset, VCTRL fell 68 mV and then rose 165 mV, and the ring lost the count
       (design note: Detector reset with the feedback clock low)
   * - 6
     - DIV through a hold gate, with its twin on the reference input
     - lock_held = 1, but e(k) settled at −9.8 ps against the 10 ps limit (design note: Reference stage
       faster than a ring stage); offset 2.2 ps, spur −38.0 dBc, 30.8 CPU minutes
   * - 7
     - REF stage's coupling gate held at its rail; band pick from two codes, 12 settling periods
     - lock_held = 1, e(k) from −11.6 ps through −0.2 ps at the eighth period to −3.7 ps, where the
       pump's offset holds it; offset 3.0 ps, spur −36.8 dBc, 23.3 CPU minutes

In attempts 3 and 4 the first periods showed a frequency error of about 15 ps a period (0.4 %), although
the band pick had set VCTRL for 4.0 GHz from the free-running ring in the same deck. The review of the
first loop traced it to the reference edges drawing from VR (0.33 %) and to the detector's 15.6 ps input
skew, and attempt 5 removed both.
