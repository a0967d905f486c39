Logic place and route
=====================

Design
------

``wavrix_ctrl`` is placed and routed by the stock ASAP7 flow of OpenROAD-flow-scripts in
``$FLOW_HOME``. The project adds only its configuration (``flow/config.mk``), its constraints
(``flow/constraint.sdc``) and the script that runs the flow and reads its results (``flow/run.py``). Yosys
reads the RTL with its built-in slang front end and synthesises it at the slow Liberty. The flow repairs
timing at the slow and fast Liberty together, builds the clock trees of REF and DIV, routes, and extracts
the parasitics of the routed layout with OpenRCX.

The script runs the flow in its own folder (``$SIGNOFF_DIR/flow`` under signoff, ``build/flow`` when run
by hand), and nothing of ``$FLOW_HOME`` is copied. It then times the routed netlist
(``6_final.v`` with ``6_final.spef``) in OpenSTA once at each corner, with only that corner's Liberty
loaded, propagated clocks and a derate of 0.95 early and 1.05 late on cell and net delays. The violation
count is the detailed router's DRC report, checked against the last count in its log. A corner
whose netlist has an unclocked register, an unconstrained endpoint or a loop fails, as do a failed flow
step, a missing report and an unparsed line.

.. list-table::
   :header-rows: 1

   * - setting
     - value
   * - platform
     - ``asap7``, RVT cells, NLDM Liberty
   * - front end
     - ``SYNTH_HDL_FRONTEND = slang`` (Yosys ``read_slang``)
   * - synthesis corner
     - ``CORNER = WC`` (SS, 0.63 V, 100 C)
   * - repair corners
     - ``CORNERS = slow fast``, with the platform's WC and BC Liberty (SS, 0.63 V, 100 C and FF, 0.77 V, 25 C)
   * - core
     - 25 % utilisation, square, 2 um margin: die 28.57 x 28.57 um, core 594.4 um2
   * - placement density
     - 0.40
   * - repair margins
     - 20 ps for setup and 20 ps for hold
   * - routing
     - M2 to M7 (the platform's), pins on M4 and M5
   * - seed
     - ``OR_SEED = 1``
   * - threads
     - ``NUM_CORES`` from the environment, else the machine's cores, at most 2

Constraints
-----------

Both clocks run at 312.5 MHz, the stretch reference, so REF is timed at its fastest. DIV is the ring's 4.0
to 5.0 GHz divided by 16, so its period is the same, but it has no fixed phase to REF. The two clocks are
one asynchronous group each, which leaves only the paths inside each domain timed. Every crossing goes
through a synchroniser (Control logic, Design). Times are in ps and loads in fF, as in the platform's
Liberty.

.. list-table::
   :header-rows: 1

   * - constraint
     - value
   * - ``ref_clock``, ``div_clock``
     - 3200 ps each, on their ports, asynchronous groups
   * - clock uncertainty
     - 50 ps for setup, 10 ps for hold
   * - ideal clock transition
     - 20 ps
   * - ``el``, ``inwin``, ``vc_hi``, ``vc_lo``, ``reset_n``
     - input delay 1600 ps (max) and 0 (min) against REF
   * - ``register_write``, ``register_address``, ``register_write_data``
     - input delay 640 ps (max) and 160 ps (min) against REF
   * - ``register_read_data``, ``band``, ``cp_en``, ``vc_pre``, ``div_en``, ``repl_en``, ``lock``
     - output delay 640 ps (max) and 0 (min) against REF
   * - every input but the clocks
     - driven by ``BUFx2_ASAP7_75t_R``
   * - every output
     - 4 fF load

The analog inputs and the reset have no phase to REF and reach only synchronisers. Their delay of half a
period keeps the first stage's checks at a realistic arrival and slew.

Results
-------

The figures are from the routed layout with its extracted parasitics, from the run of
``signoff sim signoff/wavrix.toml flow`` on commit 55556d7, at 2 cores (``NUM_CORES=2``). The rows
``flow_setup``, ``flow_hold`` and ``flow_drc`` read the first three.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - limit
   * - worst setup slack, both corners
     - 0.507 ns
     - at least 0
   * - worst hold slack, both corners
     - 0.014 ns
     - at least 0
   * - detailed router's violations
     - 0
     - at most 0
   * - setup slack, slow / fast
     - 0.507 / 0.715 ns
     -
   * - hold slack, slow / fast
     - 0.045 / 0.014 ns
     -
   * - cells (without fill)
     - 1560
     -
   * - cell area
     - 174.6 um2
     -
   * - core area, utilisation
     - 594.4 um2, 29.4 %
     -
   * - routed wire length
     - 3812 um
     -

The worst setup path at both corners runs from a falling-edge BAND register through the register block's
read multiplexer to ``register_read_data``, which leaves it half a period less the output delay. The
worst hold paths are the reference monitor's Gray count on the falling REF edge (fast) and its reset
synchronisers (slow). The flow inserted 46 hold buffers at the clock tree step.

The clean-clone sign-off run of 8b427d3 (``make test``), on the logic with the PLL-only mode, gave a
setup slack of 0.549 ns (slow; 0.733 ns fast), a hold slack of 0.019 ns (fast; 0.053 ns slow), no
routing violation and 1754 cells. These are the figures in the README's results.

The run of 55556d7 took 606 s of CPU (578 s user, 28 s system) and 6 min 52 s of wall time, 354 s of it in detailed
routing. A second, identical run for the fault follows in every sign-off run.

.. image:: flow_layout.png
   :width: 60 %

The picture shows the metals M1 to M6 and the cell outlines of that run's GDS. It is generated by
``python3 flow/plot.py`` (``make flow-plot``) from the newest flow run under ``build/``, and the GDS is not
kept.

Fault
-----

The fault gives the constraint file's clock period in ns (``set clk_period 3.2``), a slip that the
platform's ps units invite. The flow still runs through. In a copy of the project with the patch applied,
``python3 flow/run.py`` (``NUM_CORES=1``) printed a setup slack of -0.846 ns, which fails ``flow_setup``,
and a hold slack of -0.143 ns, with no routing violation. That copy was taken just before commit 55556d7,
with the same flow inputs, and its timing step was repeated with the timing script of 55556d7 on the same
layout, with the same slacks. The run took 782 s of CPU, mostly in timing repair against a 3.2 ps clock
and in detailed routing.

What is not run
---------------

The flow's ``make lvs`` fails as installed, so the layout is not compared with a schematic. It stops at
``Error: cdl.tcl, 5 can't read "::env(CDL_FILE)": no such variable``, because the ASAP7 platform sets no
CDL netlist of its cells. The flow's KLayout DRC (``make drc``) is not run either. The detailed router's
own check is the layout's only rule check here.
