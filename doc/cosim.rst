Control logic in the loop decks
===============================

Design
------

``wavrix_ctrl`` enters the loop decks inside ngspice through the XSPICE code model ``d_cosim``. Verilator
compiles the RTL, with a thin wrapper as its top, into a shared library that ``d_cosim`` loads and steps
along with the transient. The logic is the RTL itself, not a model of it. Its pins reach the analog nets
through XSPICE bridges, and every net that the IP's blocks drive or read sees a real load or a real source
impedance, never an ideal source.

``ngspice vlnggen`` orders the top's ports its own way, so the wrapper
(``bench/wavrix_ctrl_cosim.sv``) carries every pin of ``wavrix_ctrl`` in one input vector and one output
vector. In a ``d_cosim`` port list the first net is the highest bit of its vector.

.. list-table::
   :header-rows: 1

   * - vector
     - bits
     - signal
   * - ``inputs``
     - 24, 23
     - ``ref_clock``, ``reset_n``
   * - ``inputs``
     - 22 to 19
     - ``el``, ``inwin``, ``vc_hi``, ``vc_lo``
   * - ``inputs``
     - 18, 17:16, 15:0
     - ``register_write``, ``register_address``, ``register_write_data``
   * - ``outputs``
     - 30:21
     - ``band[9:0]``
   * - ``outputs``
     - 20 to 16
     - ``cp_en``, ``vc_pre``, ``div_en``, ``repl_en``, ``lock``
   * - ``outputs``
     - 15:0
     - ``register_read_data``

The vlnggen shim shifts a plain ``int`` to address a bit, so a vector must stay within 31 bits.

Subcircuit
----------

``bench/cosim_ctrl.spice`` holds the subcircuit ``wavrix_ctrl``, which a loop deck includes and places
once.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - ``VDD``, ``VSS``
     - supply
     - the IP's supply, which also sets the logic levels
   * - ``REF``
     - input
     - the reference, the clock of every register but the reference-loss monitor
   * - ``DIV``
     - input
     - the divider's output, which clocks the reference-loss monitor
   * - ``RESET_N``
     - input
     - reset, active low
   * - ``EL``, ``INWIN``, ``VC_HI``, ``VC_LO``
     - input
     - from the PFD and the window comparator, synchronised inside the logic
   * - ``BAND9`` to ``BAND0``
     - output
     - band code
   * - ``CP_EN``, ``VC_PRE``, ``DIV_EN``, ``REPL_EN``, ``LOCK``
     - output
     - pump enable, precharge, divider release, replacement, lock

Each input pin is loaded by a replica of the input stage of the kit flip-flop DFFHQNx1 (two 3-fin
devices on a data pin, two 2-fin devices on ``REF``), written as transistors without the cell's layout
parasitics. An ``adc_bridge`` senses the pin with both thresholds at VDD/2, so it never passes an unknown
state. Each output leaves a ``dac_bridge`` that swings from 0 to VDD and reaches its net through 2.7 kΩ,
the output resistance of the kit buffer BUFx2 at the typical corner, taken from the slope of its Liberty
delay against load (0.69·R·C). The subcircuit also holds the 2 fF wire of each output net, so the deck
must not add another. The register port is tied low by a ``d_pulldown``, so the registers keep their
reset values (loop and drift tracking enabled), and ``register_read_data`` ends on the internal digital
nodes ``read15_d`` to ``read0_d``.

XSPICE gives each bridge and the co-simulation 1 ns of delay unless told otherwise, so every delay is
set.

.. list-table::
   :header-rows: 1

   * - parameter
     - value
     - reason
   * - ``d_cosim`` delay
     - 50 ps
     - clock to QN of DFFHQNx1 in the kit's typical Liberty (47 to 52 ps at light load)
   * - ``adc_bridge`` rise and fall delay
     - 1 ps
     - the crossing itself is the event
   * - ``dac_bridge`` rise and fall time
     - 20 ps
     - a flip-flop's output edge at light load
   * - ``dac_bridge`` input load, ``d_pulldown`` load
     - 0.5 fF
     - no element here has a load-dependent delay, so these values change nothing

An ``adc_bridge`` sees a crossing only at a time point, so a sensed edge can be late by up to one time
step (1 ps in the loop decks). Outputs change about 70 ps after the REF edge that clocks them. The
same typical delays serve at every corner, although the kit's flip-flop is slower at ss and faster at ff.

Build
-----

``bench/cosim.py`` builds the library into a run folder with ``build(folder)``, which runs

::

    ngspice vlnggen -- --timescale 1ps/1ps --top-module wavrix_ctrl_cosim --build-jobs 1 -y rtl wavrix_ctrl_cosim.v

in that folder. vlnggen names the library after the first ``.v`` file on its command line, so the wrapper
is copied there under that name, and Verilator finds the modules of ``rtl/`` through ``-y``. The RTL has
no delays, so ``--timing`` is not given. vlnggen exits with 0 even when Verilator fails, so ``build``
fails on any Verilator error or warning, or when the library is missing. The model card loads
``./wavrix_ctrl_cosim.so``, so ngspice must run in the folder that holds the library. The library is built
in every run and never into the repository. The build takes about 20 s.

A deck that uses the logic also includes the ASAP7 models, defines ``vdd`` and ``wire``, and checks its
log with ``cosim.check_log``, which fails on the messages that ngspice and ``d_cosim`` can print while
still exiting with 0 (a library that does not load, an output scheduled with an impossible delay, an
event in the past, a full input queue, a step too small).

Use in the loop decks
---------------------

The logic replaces the bench's sources for the band, CP_EN, VC_PRE, DIV_EN and REPL_EN. The deck joins
the logic to the top by their pins alone: the top's instance is written from the ``mdll`` subcircuit's
port list, each pin on the net of its own name, and ``REF`` goes on the reference at the IP's input
(``REF_IN``), ``DIV`` on the top's ``DIV`` pin, ``RESET_N`` on a bench source through 1 kΩ, and
``EL``, ``INWIN``, ``VC_HI`` and ``VC_LO`` on the nets of the same names. The ``mdll`` subcircuit takes
eight band bits, so the deck connects the logic's ``BAND9`` to ``BAND2`` to them, and ``BAND1`` and
``BAND0``, the finest sixteenths, end on their wires.

From reset the logic precharges and searches before the loop closes. For runs that start in lock, such
as the loop testbench's reference cycles, ``cosim.build(folder, preset_band)`` defines ``PRESET_BAND``
for Verilator, and an initial block of the wrapper puts the logic in LOCKED on that ten-bit band: the
reset synchroniser released, the registers at their reset values, the window counter at held, INWIN
synchronised high, CP_EN, DIV_EN, REPL_EN and LOCK high and VC_PRE low. RESET_N must then stay high from
the start, because a reset would undo the preset. The outputs are low until the first ``d_cosim`` step
(50 ps, then the bridge's 20 ps edge), and no operating point of a deck with the logic converges, so the
loop testbench starts such runs with uic and holds the logic's pins at the preset for their first
150 ps (loop testbench document).

Smoke test
----------

``make cosim-smoke`` builds the library into ``build/cosim_smoke`` and runs ``bench/cosim_smoke.sp``
there at one corner (``CORNER``, typical by default). The deck holds no IP block. REF runs at 250 MHz,
the reset is released at 21 ns, and EL, INWIN, VC_HI and VC_LO come from sources, each through 1 kΩ and
2 fF of wire. EL is steered so that the six search bits read late, early, late, late, early, late, and
INWIN is asserted at 600 ns, after the search. VC_HI and VC_LO stay low. Every output is loaded by a
flip-flop input replica. The run lasts 900 ns with a largest step of 2 ps.

``bench/cosim_smoke.py`` reads the waveform and fails on a failed build or run, on any missing figure, and
on any of these differences from the sequencer's first states:

.. list-table::
   :header-rows: 1

   * - check
     - expected
   * - band read on each rising REF edge after reset
     - 512 (reset and first trial), 768, 640, 704, 736, 720, then 728 (coarse 45, fine 8)
   * - band edges
     - in the low half of REF
   * - VC_PRE
     - high from reset, falls once, with the last band change
   * - CP_EN
     - rises as VC_PRE falls
   * - DIV_EN
     - six rises and five falls, high for 4 periods per bit and low for 8 between bits, each edge in
       the high half of REF
   * - REPL_EN
     - rises once, in the low half of REF, 64 to 68 periods after INWIN

The measurement code has its tests in ``tests/test_cosim.py``.

At ff and −40 °C, runs with a largest step of 10 ps stopped with a time step too small at an edge of a
kit-transistor pin (the reset edge with the default solver, a band edge with KLU, and a DIV_EN edge with
KLU and a 1 TΩ shunt on every node). In the run with the default solver, ngspice reported a singular
matrix at a FinFET's thermal node. The deck therefore keeps KLU and the shunt (``rshunt``, under 1 pA)
and takes a largest step of 2 ps, with which all three corners complete. Which of the three is needed was
not separated. The loop decks already take 1 ps.

Results
-------

From ``make cosim-smoke CORNER=...`` on this release, one run at each corner, RTL in ``d_cosim`` with
kit-transistor pin loads and no IP block. Every check passed at all three corners. The ss column is from
a second run, made after the logic gained its preset (which is not built into this deck), because the
table of the first had lost its DIV_EN cell; it repeated every other figure of the first run.

.. list-table::
   :header-rows: 1

   * - figure
     - tt_0v70_25c
     - ss_0v665_125c
     - ff_0v735_m40c
   * - band sequence
     - 512, 768, 640, 704, 736, 720, 728
     - 512, 768, 640, 704, 736, 720, 728
     - 512, 768, 640, 704, 736, 720, 728
   * - VC_PRE falls and CP_EN rises, once
     - 576.080 ns
     - 576.080 ns
     - 576.080 ns
   * - DIV_EN pulses, periods high and low
     - 6, 4.00 and 8.00
     - 6, 4.00 and 8.00
     - 6, 4.00 and 8.00
   * - REPL_EN after INWIN
     - 67.02 periods
     - 67.02 periods
     - 67.02 periods
   * - band and REPL_EN edges, share of a period after the rising REF edge
     - 0.517
     - 0.517
     - 0.517
   * - DIV_EN edges, share of a period after the rising REF edge
     - 0.017
     - 0.017
     - 0.017
   * - CPU time, build included
     - 8.0 min
     - 3.1 min
     - 8.1 min
