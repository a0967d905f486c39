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

The top holds 449 FinFETs with this counter, against at most 450 in the loop deck. The window
logic grew by nine devices over the six-high stack that it replaces, and this fixed the choice of two
two-input gates rather than a matched pair of three-input gates with inverted taps.

Measurement
-----------

The ``window`` testbench (``make window``) runs the ring, its 15 tap buffers, the two counter taps
and ``selcnt``, with the instance lines copied from the top, at each corner's process and supply and at
−40 °C, 25 °C (tt only) and 125 °C. VR is held by a bench source in place of the bias, and REF is held
high so that B stays low, which is the case of a reference edge that never comes. Each temperature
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

RESULTS_TABLE
