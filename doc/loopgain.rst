Loop gain testbench
===================

The ``loopgain`` testbench (``bench/loopgain.py``, ``make loopgain CORNER=...``) gives the rows
loop_bandwidth and phase_margin. It measures the charge-pump loop's three gains on the schematic at the
corner's own process, supply and temperature, and works out the PLL-mode loop from them with the
model's loop analysis (``model/loop.py``). It runs once a corner in the sign-off run, and the filter
fault runs it again at every corner.

Measurements
------------

.. list-table::
   :header-rows: 1

   * - quantity
     - run
   * - filter impedance at VCTRL
     - ``.ac`` from 10 kHz to 200 MHz, 40 points a decade, at each of the nine R and C scales of 0.8,
       1.0 and 1.2, with REPL_EN low and everything that hangs on VCTRL in the top: the filter, the
       pump with UP and DN low, the bias's V-to-I input, the window comparator and the wire load
   * - pump current
     - DC sweep of VCTRL with UP, DN and both on, in both gears (the blocks testbench's pump sweep)
   * - Kv
     - two ring runs at VMID ± 20 mV at the band codes nearest 4.0 and 4.8 GHz, each read over the
       last eight cycles before 3.5 ns and before 7 ns
   * - band codes
     - the bias DC sweeps, and ring runs at code 128 at VMID and at the top code at the upper ladder tap,
       which place the codes through the bias table and the ring's fitted f(I)

The .ac deck holds VCTRL at VMID through a 1 GH inductor, whose reactance at 10 kHz is 2.6·10⁵
times the filter's, so the operating point is defined and the measured impedance is the node's own.
The pump's output conductance and every capacitance on the node are part of it.

A Kv run fails when the ring's period moves by more than 0.02 % between the two halves of the eight
cycles read before 7 ns. The two readings give ``kv_agreement_pct``, the worst difference between the
3.5 ns and 7 ns Kv. The 7 ns Kv is the one used.

Loop analysis
-------------

The open loop in PLL mode is L(s) = Icp·Kv·Z(s)/(16·s)·exp(−s·Tref/2), with Z the measured impedance
between its points (log-linear in magnitude, linear in unwrapped phase) and the exponential standing for
the detector's sampling delay. The crossover, the phase margin at it and the closed-loop −3 dB bandwidth
are found for every case of:

- the range's two ends, 4.0 GHz at a 250 MHz reference and 4.8 GHz at 300 MHz, each with its own Kv,
- VCTRL at the lower ladder tap, VMID and the upper tap, with Icp read from the pump sweep there and Kv
  scaled by the slope of the bias table through the ring's f(I) there against its slope at VMID,
- R and C at each of the nine scales.

``loop_pm_deg`` is the least margin and ``loop_bw_mhz`` the highest bandwidth over these 54 cases, and
the case that gives each is printed beside it. On impedances sampled from the closed form, the analysis
agrees with ``pll_mode`` within 0.1° and 0.2 % (``tests/test_loopgain.py``).

Results
-------

Schematic, one run a corner of ``signoff sim signoff/wavrix.toml loopgain --corner NAME`` on 45b8be4.

.. list-table::
   :header-rows: 1

   * - figure
     - tt_0v70_25c
     - ss_0v665_125c
     - ff_0v735_m40c
   * - band codes nearest 4.0 and 4.8 GHz
     - 113, 201
     - 127, 242
     - 113, 193
   * - Kv at 4.0 and 4.8 GHz, VMID
     - 0.626, 0.519 GHz/V
     - 0.422, 0.300 GHz/V
     - 0.720, 0.712 GHz/V
   * - Kv at 3.5 ns against 7 ns, worst
     - 1.12 %
     - 0.51 %
     - 0.98 %
   * - Icp, PLL mode, at the lower tap, VMID and the upper tap
     - 5.90, 6.03, 6.17 µA
     - 6.00, 6.13, 6.27 µA
     - 5.92, 6.05, 6.22 µA
   * - gear, MDLL-mode current over PLL-mode current
     - 23.4
     - 22.7
     - 23.5
   * - closed-loop bandwidth, least and most
     - 2.12, 4.24 MHz
     - 1.33, 3.06 MHz
     - 2.74, 4.68 MHz
   * - phase margin, least
     - 67.21°
     - 59.67° (missed)
     - 69.45°
   * - case of the least margin
     - 4.8 GHz, upper tap, R and C at 0.8
     - 4.8 GHz, upper tap, R and C at 0.8
     - 4.0 GHz, upper tap, R and C at 0.8
   * - CPU time
     - 1.75 min
     - 2.07 min
     - 5.65 min

At ss and 125 °C the code nearest 4.8 GHz is 242 of 255 and Kv there is 0.30 GHz/V, so the
crossover at the upper tap with R and C at 0.8 falls to 0.98 MHz, 1.8 times the filter's zero, and
the margin is 0.33° short of the specification's 60°. The blocks testbench's model gave 66.1° at ss
because it took Kv at 25 °C and 4.0 GHz and spread Icp·Kv by 0.7 to 1.4 rather than measuring the
range's ends at 125 °C (design note: Phase margin at the slow corner). The filter is resized with the
core, whose resizing sets Kv at every code again, and the row stands in ``signoff/pending`` until then.

At ff the two readings of Kv agree within 1 %, from a start at −40 °C that takes the 8 ns preroll, which
is most of the testbench's CPU time there.
The blocks testbench's Kv of 0.764 GHz/V at ff is read at 25 °C and feeds the model, not these rows.

Fault
-----

``tests/faults/filter_capacitor_unit.patch`` writes the loop filter's C1 as 6.5 fF instead of 6.5 pF, and
its ``[[fault]]`` entry expects the phase_margin row to fail. The filter's zero moves from 0.34 MHz to
340 MHz, above the crossover. In a copy of the tree of 45b8be4 with the patch applied and its netlists
rebuilt, ``signoff sim signoff/wavrix.toml loopgain --corner tt_0v70_25c`` gave a margin of 11.97° and a
bandwidth of 13.48 MHz, against 67.21° and 4.24 MHz without the patch.

In the clean-clone sign-off run of 23e6f7e (``make test``) the fault's run gave 11.97, 9.56 and 13.11°
and 13.48, 10.80 and 16.04 MHz at tt, ss and ff. Signoff counts a fault only on a row that passes
without it, and phase_margin misses at ss, so the fault stands in ``signoff/pending`` until that row is
met.

CPU
---

In the same run the testbench took 2.2, 2.5 and 9.0 CPU minutes at tt, ss and ff, and the fault's
reruns 2.1, 2.7 and 8.3, against the plan's 2 a run. At ff each ring run takes the −40 °C preroll.
