Phase spacing with device mismatch
==================================

The specification allows a worst adjacent-phase spacing error of 0.3 tq over the 30 PH edges at
4 GHz, at the slow corner, with a 20 mV sigma threshold offset on every device and 30 fixed seeds.
The ``ccro_mc`` testbench measures it on the free-running array with its tap buffers and PH loads,
with the band code picked on the real bias and VCTRL at VMID. Every device of the array, the tap
buffers and the PH loads takes its own offset. The row is not met. The three attempts below are
each one run of ``ccro_mc`` at ss_0v665_125c (schematic), started by
``signoff sim signoff/wavrix.toml ccro_mc --corner ss_0v665_125c -D jobs=2``.

.. list-table::
   :header-rows: 1

   * - attempt
     - change before the run
     - band code, ring
     - no mismatch
     - median over seeds
     - worst over seeds
     - CPU
   * - 1
     - none (design as merged, coupling nc = 4, single device per position)
     - 127, 3.972 GHz
     - 0.345 tq (2.90 ps)
     - 0.895 tq
     - 1.421 tq (11.9 ps)
     - 6.5 min
   * - 2
     - coupling tristate widened from nc = 4 to 6 (η from 2 to 2.5 by the formula)
     - 200, 3.990 GHz
     - 0.310 tq (2.59 ps)
     - 0.913 tq
     - 1.037 tq (8.66 ps)
     - 7.3 min
   * - 3
     - unit view of the ring (every dcell and repmux device repeated as one-fin devices), nc = 4,
       ``-D view=unit``
     - 127, 3.972 GHz
     - 0.345 tq (2.90 ps)
     - 0.890 tq
     - 1.228 tq (10.3 ps)
     - 12.8 min

The best figure is 1.037 tq, from attempt 2, which was not kept in the design. The wider coupling
devices load every ring node, and the band pick needed code 200 of 255 at the slow corner, which leaves
the present bias no range towards 4.8 GHz there. The unit view of attempt 3 gives the merged view's
nominal figures to the printed digits, but it averages only the ring's half of the error and costs 12.8 CPU minutes
against the 8 of the plan, so ``ccro_mc`` runs the merged view by default.

Unit and merged views
---------------------

The unit view repeats every device of the dcell and the repmux as one-fin devices of the same total
fins, and the loop decks keep the merged view, one device a position. ``make views`` runs both views
without mismatch in the free-running deck at the middle band code and VCTRL at VMID, at every corner
(schematic, 6 ns from the bias operating point, one cycle read at PH):

.. list-table::
   :header-rows: 1

   * - corner
     - period, merged
     - period difference
     - worst spacing, merged
     - spacing difference
   * - tt_0v70_25c
     - 241.87 ps
     - 0.0002 ps
     - 2.639 ps
     - 0.0001 ps
   * - ss_0v665_125c
     - 251.27 ps
     - 0.0003 ps
     - 2.896 ps
     - 0.0001 ps
   * - ff_0v735_m40c
     - 240.59 ps
     - 0.0002 ps
     - 3.956 ps
     - 0.0001 ps

Both differences must stay within 0.05 ps.

Where the error comes from
--------------------------

Two runs of four seeds each, from the nominal state of attempt 1, drew offsets on part of the devices
only. With the ring cells alone (dcell, repmux, restorer) the worst spacing was 0.39 to 0.87 tq, and
with the tap buffers and PH loads alone it was 0.48 to 1.00 tq. The tap buffers therefore carry about
half of the error, and no averaging in the ring can remove it.

In a testbench of one tap buffer driven by two dcells at 4 GHz (ss, 12 seeds, offsets on the buffer's
own four devices), the rise-against-fall skew at PH had a standard deviation of 1.8 ps. The same seeds
gave nearly the same skews with the second stage AC-coupled and self-biased, with the first stage in
slvt, with a 4 fF input capacitor, and with a second stage of six fins. The first stage sits at its
trip point with little overdrive, so the offsets of its two devices set the skew, and a buffer that
meets 0.45 ps per spacing needs repeated devices there as well, or a first stage with more overdrive.

Without mismatch, the ring nodes themselves are 3.38 ps (0.40 tq) apart at worst in attempt 1, and
the largest errors sit around the mux outputs N0, N5 and N10 and the nodes that carry the counter
taps and the detector restorer (N0, N4, N9). At PH the buffers' rise-against-fall skew adds an
alternating error of 1 to 2 ps.

Equal loads
-----------

A nominal run at code 127 with a dummy tap buffer on each of the 13 nodes without a counter tap and a
dummy restorer on each of the 14 nodes other than N4 (each dummy output with its 2 fF wire) brought
the worst spacing without mismatch from 0.347 to 0.107 tq at PH, and from 0.41 to 0.18 tq at the ring
nodes. The ring slowed from 3.97 to 3.16 GHz at that code, and the dummies add 108 devices, which
takes the loop deck from 440 to 548 against its limit of 450. The dummies are therefore not placed in
this release, and the equal-load item stays open until the device count allows them or the counter
and detector taps move off the ring nodes.

CPU budget
----------

The testbench leaves the detector, pump, filter, window comparator and counter out of its deck (they
are idle with VCTRL held), starts every seed from the nominal run's last state, and reads one cycle
after four. Its deck holds 271 devices in the merged view, and 30 seeds cost about 6.5 CPU minutes.
Averaging 20 mV over n devices lowers the random part by the square root of n, and the measured
median of 0.9 tq against about 0.3 tq means n of about 9 per position in the ring and in the tap
buffers. Such a deck exceeds the 8 CPU minutes of the plan several times over.
