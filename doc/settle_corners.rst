Settle at the corners
=====================

The settle testbench was run once at each extreme corner at 250 MHz on the schematic
(``make settle CORNER=ss_0v665_125c`` and ``make settle CORNER=ff_0v735_m40c``), beside the typical
run in the README's results table. These runs are recorded here and are not part of ``make test``. The
fast run used the settle script of the commit that ignores a SEL glitch before the counter's release;
its first attempt stopped on that glitch.

.. list-table::
   :header-rows: 1

   * - figure
     - ss_0v665_125c
     - ff_0v735_m40c
   * - band code picked from the ring alone
     - 126
     - 114
   * - Kv at the PLL-mode lock point
     - 0.426 GHz/V
     - 0.846 GHz/V
   * - VCTRL at the PLL-mode lock point
     - 0.330 V
     - 0.365 V
   * - SEL rise before, and SELB rise after, the natural edge at A
     - 8.07 and 93.09 ps
     - 54.25 and 56.04 ps
   * - detector-input skew
     - −1.695 ps
     - −0.699 ps
   * - cycle stretch and edge wander, PLL mode, REF running
     - 0.12 and 0.733 ps
     - 0.061 and 0.246 ps
   * - phase error at the first comparison
     - −10.01 ps
     - −11.94 ps
   * - e(k), periods 1 to 12
     - −2.95, 0.39, 2.69, 4.44, 5.82, 6.90, 7.73, 8.36, 8.82, 9.12, 9.29, 9.35 ps
     - −8.57, −8.01, −7.37, −6.68, −5.98, −5.30, −4.65, −4.05, −3.52, −3.05, −2.64, −2.30 ps
   * - e(k), last held period
     - 2.21 ps
     - −1.62 ps
   * - lock reached and held
     - 1
     - 1
   * - settling time to within 1 ps
     - not settled
     - 48.05 ns
   * - mean phase error over the held periods
     - 4.421 ps
     - −1.468 ps
   * - static offset at the mux output
     - 0.815 ps
     - 0.114 ps
   * - static offset from the replaced period
     - 0.741 ps
     - 1.918 ps
   * - reference spur from ring 0's edges
     - −35.93 dBc
     - −53.74 dBc
   * - supply power over the last 16 periods
     - 0.279 mW
     - 0.343 mW
   * - ring 0 output edges per period, least and most
     - 32 and 32
     - 32 and 32
   * - worst half-cycle error outside the replaced cycle
     - 1.683 ps
     - 5.719 ps
   * - CPU time
     - 25.5 min
     - 28.3 min

At ss the window opens only 8 ps before the natural edge, so the reference edge 10 ps early is clipped
and the first corrections are small. The error then overshoots to 9.35 ps, inside INWIN's ±12 ps, and
falls on the slow tail, still 2.2 ps after 36 periods; the held mean and offsets there are the tail's,
not the equilibrium's. At ff the error approaches −1.6 ps from below without overshoot. The edge wander
in PLL mode, 0.73 ps at ss and 0.25 ps at ff, exceeds the 0.2 ps that the spur budget's ripple share
allows.
