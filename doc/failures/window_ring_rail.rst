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

The live mux of ring 0 switches, with SEL and SELB, its A stack and its coupling pull-up off VR while
the window holds it on B, whose stack runs from VREF. VR is fed by a current, so its load drops for
the length of the window. Three other things move VR around a window, and the runs below separate
them:

- With the reference idle (the window run), the window passes B's static level and moves ring 0's edge
  to the window's opening, and the ring's own currents change while the three rings pull back into
  step.
- A replacement moves ring 0's edge by the detector error, with the same effect on a smaller scale.
- A divider edge at a uic start can set DN before the first reference edge. The pump's bias lines
  (IBN, IBP) then move when DN is released at the window, and VBP, which sets the band fingers'
  current into VR, follows them for several nanoseconds.

Measurement
-----------

The blocks testbench prints VR's largest move through each of its window runs at its own reference, and
its sweep (``make blocks-sweep``) at 4.0 and 4.8 GHz (vr_window_move_mv, with the reference and
temperature in the name, as the window's other figures). The loop testbench prints it from its own
window run. The move is the largest difference of VR's mean over one ring cycle, over the
two cycles from SEL's opening, from its mean over the cycle before the opening. The window runs keep the
reference idle, so this figure holds the forced edge's move as well as the mux's.

Attempt: ring 0's mux on the REF rail
-------------------------------------

The A stack, the coupling pull-up and their wells were moved from VR to VREF, where the B stack already
was, so that the window changed which stack drew from VREF but left VR's load as it was. The repmux
lost its VR pin, and the idle muxes of rings 1 and 2 took VR on their VREF pin. The cell testbench ties
both rails to one source, and ``signoff sim signoff/wavrix.toml cell --corner tt_0v70_25c`` printed
mux_delay_diff_ps = 2.6155, as before, and met eta_formula (10.32 %) and eta_ratios (4).

The readings below are from the schematic at ff, −40 °C and 250 MHz, on aefe25b (before, band code
110) and on d35db04 (after, band code 95, because the ring runs faster at a given code with one stage
fewer on VR). They come from a scratch script, not committed, that calls the blocks testbench's own
tuning, window, free and replacement runs, once as the testbench runs them and once with CP_EN held low
in every run, which removes the pump from the comparison. The rails' levels and ripple come from the
late replacement deck run again by ngspice with VREF, the regulator and the bias lines saved. The
first-cycle move is VR's mean over the first ring cycle after SEL's opening, less its mean over the
cycle before.

.. list-table::
   :header-rows: 1

   * - reading
     - before
     - after
   * - window run, vr_window_move_mv
     - 4.30 mV
     - 3.53 mV
   * - late replacement, first-cycle move
     - 0.81 mV
     - −0.25 mV
   * - early replacement, largest one-cycle move
     - 1.87 mV
     - 1.06 mV
   * - β and o, pump off
     - 0.1455, −4.23 ps
     - 0.1613, +10.95 ps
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

The move through a replacement fell by about 1 mV, which is the A stack's share, and the window run's
by 0.8 mV. The regulator carried the stage with 33 mV more gate drive on its pass device. The ripple
grew because VR's load was no longer spread evenly over the 15 phases, which leaves a component at the
ring's frequency on both rails. The offset moved from −4.23 to +10.95 ps, further from zero.

``signoff sim signoff/wavrix.toml loop --corner ff_0v735_m40c --at fref=250e6`` on d35db04 (65.1 CPU
minutes) printed lock_held = 0, β = 0.1857, injection_offset_ps = −40.583, vr_window_move_mv = 3.791
and spur_dbc = −32.87, with cycle errors of −0.58, 10.50, 14.72, 17.15, 18.09, 17.98, 6.68, 8.29, 8.97,
97.73 and 51.92 ps, and no model_step_err_pct, because its replacement runs held no whole UP or DN
pulse. In those runs a divider pulse 0.5 ns after the uic start set DN, which held until the window.
When DN was released, IBN rose by 0.78 mV, IBP fell by 1.39 mV and VBP by 0.21 mV, VR rose by
0.68 mV for about 3 ns, and the ring ran 13 ps early over the 15 cycles that the shift is read after.
A copy of the late replacement deck with a 200 kΩ and 200 fF filter on the regulator's bias gave the
same moves, so the regulator does not carry this kick. The runs on aefe25b had no such pulse. The
earlier o = −60.3 ps may have had the same cause, since that run's readings resemble these, but its
waveforms were not kept.

``signoff sim signoff/wavrix.toml loop --corner ss_0v665_125c --at fref=300e6`` on 84ceec6 (3.5 CPU
minutes) stopped in its tuning: at 125 °C, band code 0 and VCTRL = 0.260 V the ring's period still
moved by 0.13 % over the last eight cycles of its run. The same deck run to 12 ns settled at 355.8 ps
after about 4 ns, while the regulator's pass-device gate settled from 0.430 to 0.418 V. The ring now
waits on the regulator, whose start point carries no ring load.

The attempt is not placed, because it moved o further from zero at ff and slowed the ring runs' start
at ss. A matched dummy branch on VR, which keeps the stage on VR and its load even over the phases, has
not been built. The DN held from the start is cleared in the preroll since 81706d3 (design note:
Detector state at the replacement runs' start). The ff rows at 250 MHz stay in ``signoff/pending`` under lock, lock_offset, ref_spur and
model_step, and since the clearing so do lock, lock_offset and ref_spur at 300 MHz (same design note).
