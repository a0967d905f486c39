Select window lifting the ring's rail at ff
===========================================

At ff, −40 °C and 250 MHz (band code 114, 4.0 GHz) the loop testbench's replacement runs read
β = 0.164 and o = −60.3 ps, against o = 0.94 ps at 300 MHz and −5.8 ps in the blocks testbench at
25 °C. Both replacement runs ended about 10 ps early against the free ring, the one whose reference
came late as well as the one whose reference came early. VR rose 1.8 mV as SEL opened and 4.1 mV by
the end of the replacement, and the ring's cycles ran up to 2.1 ps short for about 3.5 ns. These are
scratch readings of the runs of ``signoff sim signoff/wavrix.toml loop --corner ff_0v735_m40c --at
fref=250e6`` on the working tree that followed 86d44b8.

Cause
-----

The live mux of ring 0 switched, with SEL and SELB, its A stack and its coupling pull-up off VR while
the window held it on B, whose stack runs from VREF. VR is fed by a current, so its load dropped for
the length of the window. Three other things move VR around a window, and the runs below separate
them:

- With the reference idle (the window run), the window passes B's static level and moves ring 0's edge
  to the window's opening, and the ring's own currents change while the three rings pull back into
  step.
- A replacement moves ring 0's edge by the detector error, with the same effect on a smaller scale.
- A divider edge at a uic start can set DN before the first reference edge. The pump's bias lines
  (IBN, IBP) then move when DN is released at the window, and VBP, which sets the band fingers'
  current into VR, follows them for several nanoseconds.

Fix
---

Ring 0's mux now runs wholly on the REF rail: the A stack, the coupling pull-up and their wells moved
from VR to VREF, where the B stack already was, so that the window changes which stack draws from VREF
but leaves VR's load as it was. The repmux lost its VR pin, and the idle muxes of rings 1 and 2 take VR
on their VREF pin, so every mux is the same cell. The cell testbench ties both rails to one source and
is unaffected. ``signoff sim signoff/wavrix.toml cell --corner tt_0v70_25c`` printed
mux_delay_diff_ps = 2.6155, as before, and met eta_formula (10.32 %) and eta_ratios (4) on the schematic.

The blocks testbench prints VR's largest move through each window run (vr_window_move_mv, with the
reference and temperature in the name, as the window's other figures), and the loop testbench prints it
from its own window run. The move is the largest difference of VR's mean over one ring cycle, over the
two cycles from SEL's opening, from its mean over the cycle before the opening.

Results
-------

The readings below are from the schematic at ff, −40 °C and 250 MHz. Before the fix they come from
a scratch script, not committed, that calls the blocks testbench's own tuning, window, free and
replacement runs on a copy of aefe25b (band code 110, 33.7 CPU minutes). After it they come from the
runs of ``signoff sim signoff/wavrix.toml loop --corner ff_0v735_m40c --at fref=250e6`` on d35db04
(band code 95, because the ring now runs faster at a given code with one stage fewer on VR). The rails'
levels and ripple come from each late replacement deck run again by ngspice with VREF, the regulator
and the bias lines saved. The first-cycle move is VR's mean over the first ring cycle after SEL's
opening, less its mean over the cycle before.

.. list-table::
   :header-rows: 1

   * - reading
     - before
     - after
   * - window run, move over two cycles
     - 4.30 mV
     - 3.79 mV
   * - window run, first-cycle move
     - 3.36 mV
     - 2.10 mV
   * - late replacement, first-cycle move
     - 0.81 mV
     - −0.28 mV
   * - early replacement, first-cycle move
     - 1.87 mV
     - 0.74 mV
   * - VREF less VR, mean over 2 ns before the window
     - 0.69 mV
     - 0.01 mV
   * - VR ripple, peak to peak
     - 1.13 mV
     - 4.47 mV
   * - VREF ripple, peak to peak
     - 0.19 mV
     - 1.43 mV
   * - gate of the regulator's pass device
     - 0.457 V
     - 0.424 V
   * - worst spacing of the 30 ring edges, free ring
     - 3.76 ps
     - 3.90 ps
   * - mux stage delay (N4 to N0), free ring
     - 24.53 ps
     - 24.58 ps

The first-cycle move fell by about 1.1 mV in both replacement runs and by 1.3 mV in the window run,
which is about the A stack's share, although the runs after the fix also hold the start of the DN
release described below. The regulator carries the stage with 34 mV more gate drive on its pass device and holds VREF's
mean on VR's. The ripple grew because VR's load is no longer spread evenly over the 15 phases, which
leaves a component at the ring's frequency on both rails. The free ring's spacing moved by 0.14 ps.

The window runs with the reference idle still move VR by 2 to 4 mV, because their forced edge, not the
mux's load, sets that move. So vr_window_move_mv stays above a fraction of a millivolt even where the
mux no longer changes VR's load.

In the loop testbench's runs on d35db04 DN was set by a divider pulse 0.5 ns after the uic start and
held until the first reference edge, in the window and both replacement runs. The free ring, whose
counter is held, had no such pulse. When DN was released at the window, IBN rose by 0.78 mV, IBP fell
by 1.39 mV and VBP by 0.21 mV, and VR rose by 0.68 mV for about 3 ns. Meanwhile the ring's cycles ran
1.2 to 1.4 ps short for eight cycles, 13 ps in all against 3.5 ps before the fix. A copy of the late
replacement deck with a 200 kΩ and 200 fF filter on the regulator's bias gave the same moves, so the
regulator does not carry this kick. The runs before the fix had no such pulse, and their injection
fit read β = 0.1451 and o = −4.27 ps. The earlier o = −60.3 ps may have had the same cause, since
that run's readings resemble these, but its waveforms were not kept. The testbench does not yet check
that UP and DN are low before a replacement run's window.

Loop testbench
--------------

``signoff sim signoff/wavrix.toml loop --corner ff_0v735_m40c --at fref=250e6`` on d35db04 (schematic,
65.1 CPU minutes) printed the figures below. Its replacement runs are the ones with DN held from the
start, so their injection fit took the ring's early run after DN's release as the offset, and the
transistor periods seeded from it did not hold lock.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - ``lock_held``
     - 0 (the fitted settle held lock, the transistor periods did not)
   * - ``beta``
     - 0.1857
   * - ``injection_offset_ps``
     - −40.583
   * - ``vr_window_move_mv``
     - 3.791
   * - ``spur_dbc``
     - −32.87
   * - ``cycle_error_ps_0`` to ``_10``
     - −0.58, 10.50, 14.72, 17.15, 18.09, 17.98, 6.68, 8.29, 8.97, 97.73, 51.92
   * - ``model_step_err_pct``
     - not printed, because the replacement runs hold no whole UP or DN pulse after the start

The ff rows at 250 MHz stay in ``signoff/pending`` under lock, lock_offset, ref_spur and model_step.
The next step is a start of the replacement and window runs that leaves the detector reset before the
window, so that the injection fit reads the window and the replacement alone.
