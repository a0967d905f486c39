Behavioural loop
================

The loop was first closed on behavioural blocks: an oscillator with f(VCTRL, band) and β = 1/3, the
divider and select window, a PFD and a charge pump in SPICE, and the transistor filter's R, C1 and C2.
It starts at 250 MHz from a preset VCTRL with a 10 ps phase error. The figures below are from one run of
``make behavioural`` on 86d44b8, as printed by ``bench/behavioural/run_loop.py`` (behavioural model, not
transistors).

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - lock held over the last 16 periods
     - yes
   * - settling to within 1 ps
     - 15 periods (60 ns)
   * - mean phase error over the last periods
     - −0.095 ps
   * - worst phase error over the last periods
     - 0.19 ps
   * - static offset, replaced edge against the natural one
     - −0.47 ps
   * - reference spur
     - −62.47 dBc
   * - CPU time
     - 22 s
