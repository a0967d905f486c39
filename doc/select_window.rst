Select window
=============

The replacement mux passes the B input (the reference edge) only while SEL is high and SELB is low.
SEL rises as the early tap TAPE falls, and SELB rises as the late tap TAPL falls. Each of these two
edges passes through one tap buffer and one gate in ``selwin``, so the counter's own logic no longer
sits in the path that times the mux. The other two edges of SEL and SELB fall outside the overlap,
where A and B are at the same level and the mux output does not move.

Taps and gates
--------------

Phases are given in thirtieths of the ring period T0 (one step of the 30 phases), relative to the
natural rising edge at the mux input A (N4).

.. list-table::
   :header-rows: 1

   * - signal
     - formed by
     - edge used
     - phase of the edge
   * - TAPE
     - tap buffer on N14
     - falls, opens the window
     - −11
   * - TAPE
     - tap buffer on N14
     - rises, clocks the count and ends SEL and W
     - +4
   * - TAPL
     - tap buffer on N13
     - falls, closes the window
     - +1
   * - SEL
     - NOR2 of TAPE and ENRB
     - rises
     - −11 plus the gate delay
   * - SELB
     - NAND2 of TAPL and ENR
     - rises
     - +1 plus the gate delay
   * - W
     - NOR2 of TAPE and ENB
     - encloses the rising edge of NATURAL
     - −11 to +4 plus the gate delay

The overlap is 12/30 of T0 (100 ps at 4.0 GHz, 83 ps at 4.8 GHz), narrower than half a ring period.
The early tap leads by more than the late tap lags because the tap buffer and the gate delay both
edges, by about 30 ps at tt. N13 is driven through its coupling tristate from N4 itself, so the close
does not wait for the mux output when the reference edge is late. Both taps are on the third ring,
whose phase sits 4/30 of T0 after the ring that holds the live mux.

The count advances on the rising edge of TAPE, just after the window has closed, and the four-input
decode of QB0 to QB3 (EN) has half a ring cycle to settle while TAPE is high and holds every gate
closed. REPL_EN is folded into the prepared enable (ENR and ENRB), because it changes on the falling
REF edge, half a reference period from any window. The divider output DIV is NATURAL passed through
the hold gate enabled by W, which does not depend on REPL_EN, so DIV keeps the loop running in PLL
mode. The REF path into the detector passes through the same hold gate with its enable tied high.

The top holds 449 FinFETs with this counter, against at most 450 in the loop deck. The nine devices
that the window logic added over the six-high stack left no room for a matched pair of three-input
gates with inverted taps, so each select line has its own two-input gate.

Measurement
-----------

The ``window`` testbench (``make window``) runs the ring, its 15 tap buffers, the two counter taps
and ``selcnt``, with the instance lines copied from the top, at each corner's process and supply and at
−40 °C, 25 °C (tt only) and 125 °C. VR is held by a bench source in place of the bias, the phase loads
are left out (each PH output carries its 2 fF wire), and REF is held high so that B stays low. This
is the case of a reference edge that never comes, in which the mux output holds until SELB rises. Each temperature
is run at two ring supplies 20 mV apart and the figures are interpolated to 16·fref (4.0 GHz). The
divider is released at 2 ns and every run holds two or three windows. The lead is the natural edge
at A (N4 crossing VR/2) less the rise of SEL, and the lag is the rise of SELB less the natural edge,
both at VDD/2, each the smallest over the windows in the run. Note that the close is read from SELB,
because SEL now falls at +4/30 of T0.

Results
-------

Schematic figures from the ``window`` testbench at 4.0 GHz. The earlier design (a six-high dynamic
stack, an inverter, then a NAND with REPL_EN for SELB and a pass gate for SEL, taps on N0 and N9)
was run in the same testbench.

.. list-table::
   :header-rows: 1

   * - corner
     - temperature
     - lead before (ps)
     - lag before (ps)
     - lead now (ps)
     - lag now (ps)
   * - tt, 0.70 V
     - −40 °C
     - 40.1
     - 68.4
     - 60.7
     - 33.3
   * - tt, 0.70 V
     - 25 °C
     - 35.3
     - 72.0
     - 57.9
     - 35.2
   * - tt, 0.70 V
     - 125 °C
     - 29.2
     - 75.8
     - 55.9
     - 37.4
   * - ss, 0.665 V
     - −40 °C
     - 20.7
     - 83.6
     - 50.6
     - 41.8
   * - ss, 0.665 V
     - 125 °C
     - −10.6 at 4.78 GHz
     - 89.3 at 4.78 GHz
     - 45.3
     - 46.3
   * - ff, 0.735 V
     - −40 °C
     - 54.7
     - 56.0
     - 68.5
     - 25.9
   * - ff, 0.735 V
     - 125 °C
     - 45.4
     - 62.5
     - 64.7
     - 29.7

The earlier design at tt, 25 °C gives 35.3 ps of lead and 73.4 ps of lag read at the fall of SEL,
as the settle testbench printed for the same circuit. Its lead fell with temperature and corner
because the window logic slowed while the loop held T0. At ss, 125 °C it opened 10.6 ps after the
natural edge in the first pair of runs (4.78 and 5.06 GHz), and the testbench stopped on a window
that held no natural edge before reaching 4.0 GHz, so that row gives the 4.78 GHz run. Its ss,
−40 °C figures are interpolated by the same rule from the two runs made before it stopped.

The lead now falls by 23 ps from ff cold to ss hot while the lag grows by 20 ps, because a slower
gate moves both edges later. The earlier design kept more lag at ff (56 to 62 ps), where its window
sat late. The window sits about 11 ps early at tt and 21 ps early at ff cold, and
is centred within 1 ps at ss hot. The smallest margin is the lag at ff cold, 25.9 ps.

The runs of the present design cost 18 CPU minutes at tt (three temperatures) and about 12 at ss and
at ff.
