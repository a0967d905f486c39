Repmux delay against a dcell
============================

The repmux must switch within 0.4 ps of a dcell at every corner, so that the mux outputs N0, N5 and
N10 do not stand out among the 30 phases. The cell testbench measures the four cases of a stage
(rising and falling output, coupling agreeing or not) and prints the largest difference. The present
mux, with its select devices next to OUT on the pull-up side and at the rail on the pull-down side,
differs by 2.6, 3.1 and 2.2 ps at tt, ss and ff.

A sweep of the mux alone in the cell testbench's chain (scratch decks, not committed) tried the select
devices' fins and their place in each stack. The results, as the largest of the four differences:

.. list-table::
   :header-rows: 1

   * - select devices
     - A-path fins, P and N switch fins, coupling switch fins
     - tt
     - ss
     - ff
   * - all at the rail
     - 3, 7 and 4, 32 and 32
     - 0.64 ps
     - 0.59 ps
     - 0.65 ps
   * - all at the rail
     - 2, 16 and 16, 16 and 16
     - 1.90 ps
     - 2.27 ps
     - 1.67 ps
   * - P side off the rail (main switch at OUT, coupling switch mid-stack), N side at the rail
     - 3, 8 and 4, 32 and 32
     - 4.48 ps
     - 5.38 ps
     - 3.73 ps

Only the first arrangement comes near the aim, but it places the SEL-driven PMOS devices with their
sources on VR, so that every select edge would couple into the ring's current-fed rail, which the
design rules out. With the pull-up select devices kept off VR, a wide select device at OUT adds enough
drain capacitance to slow the falling output by 4 to 5 ps. The mux is unchanged in this release. An
A-path gate of three fins also loads N4, N9 and N14 with two fins more than a dcell input, which the
cell testbench does not see.
