Window comparator and band finger mismatch
==========================================

The window comparator ``vcwin`` watches VCTRL for drift tracking. VCTRL reaches it through 200 kΩ and
100 fF (SENSE, 20 ns), and a ladder of 100, 85 and 119 kΩ from VDD sets its two thresholds at 0.671
and 0.391·VDD. Two clocked comparators, each an slvt input pair of 4 fins on a clocked tail with a
cross-coupled latch, sample SENSE against the taps on every rising edge of REF and set or clear a weak
keeper on their output. VC_HI is asserted when SENSE is above the high tap, VC_LO when it is below the
low tap. The band fingers (``bandfingers``) are binary-weighted PMOS sources of 1 to 128 fins
(30 nm), gated from VBP, beside a 140-fin base device, and feed the ring's rail VR. A coarse band is
four codes, so one band step switches the 4-fin finger or, at a carry, several fingers at once.

A band step that leaves VCTRL outside the window makes the tracking step straight back. The window
must therefore hold two band spans of VCTRL plus 3σ of the difference of the two thresholds plus 3σ
of the error of a band step, all under device mismatch (design review, DR-9). A band span in volts
is the frequency step of one coarse band divided by Kv.

Testbench
---------

``bench/vcwin_mc.py`` runs at one corner, at that corner's temperature, and is registered as the
command bench ``vcwin_mc``, which no spec row reads. Every figure comes from the schematic (xschem leaf
cells with estimated wire loads, the SPICE levels above them).

Mismatch
   Samples use seeds 1 to 30. For each seed a generator (``numpy.random.default_rng(seed)``) draws
   ``delvtrand`` with σ = 20 mV for every device line of ``vcwin`` and then of ``bandfingers``, in
   netlist order, on a copy of the netlist. In the merged view (the default) each device line draws
   once, as drawn, which is 55 draws. In the unit view (``VIEW=unit``) each device is first split into
   one-fin devices of the same total fins, each with its own draw (479 draws), which is how the
   offsets of a multi-fin device average in silicon. Resistors and capacitors take no mismatch.

Comparator trips
   The trip of each output is found by bisection of a held VCTRL. Every step is one transient from
   the operating point with CK low: CK rises at 0.5 ns and the output is read against VDD/2 at 1 ns,
   with a largest time step of 1 ps. Both ends of ±150 mV about the ladder tap are tried first, then
   14 midpoints, which resolves the trip to 18 µV. The trip is the middle of the last bracket, so it
   holds the comparator's offset and the kickback of its own decision. The testbench fails when both
   ends give the same decision, when the decisions sorted by level change more than once, or when the
   bisection does not close. A transient ramp through the running comparator stalled on its latch in
   the blocks testbench, whereas these single decisions from a held point converged in every run below.

Running clock
   Without mismatch the testbench then clocks the comparator ten times at fref with VCTRL held 2 mV
   beyond each side of each trip, and fails if any decision disagrees with the bisection. Each
   decision's kickback is still on SENSE and on the taps at the next edge, so a running clock dithers
   the outputs close to the trip. In a scan of held levels made while the testbench was written (tt,
   no mismatch, ten clocks at each level) VC_HI dithered between 0.4694 and 0.4707 V around the
   single-decision trip of 0.4695 V. That is within 1 mV, far below the mismatch spread.

Band fingers
   The bias block alone, with IREF at 10 µA, VCTRL at VMID and VR held at the ring's VR at the
   operating code, gives the current into VR at code 0, with each bit alone and with every bit set.
   A finger's current is the difference to code 0, as in the blocks testbench, and the testbench
   fails if the fingers miss the every-bit current by more than 2 %. The error of each coarse step
   (code c to c + 4, c a multiple of 4) is the change of its current against the run without
   mismatch, in units of one nominal band (the 4-fin finger's nominal current). Its σ over the 30
   seeds is taken for every step, and the margin uses the worst one, which in every run is the carry
   of the top bit (124 to 128). The σ of the step from the operating code is printed beside it.

Band span
   The span comes from the ring. The whole top runs free with VCTRL held, as in the blocks testbench:
   a run at code 128 and VMID places the code nearest 16·fref through the ring's measured f(I), and
   four runs at that code at VMID − 20 mV, VMID + 20 mV and VMID, and at the code + 4 at VMID, give
   Kv and the coarse band's frequency step directly. The band step is not taken from the fit.

Margin
   The DR-9 margin is the window width without mismatch less two band spans, 3σ of the width over the
   seeds (the difference of the two thresholds) and 3σ of the worst band step in volts.

The testbench fails on any ngspice failure message or exit code, a log at another temperature, a
decision or current that is not printed, and a missing figure. One exception is accepted: for the
window decks, ngspice may reach the operating point through its transient fallback after source
stepping fails, which the unit view needed at −40 °C.

Results
-------

Each column is one run of ``make vcwin-mc CORNER=NAME`` (merged view) or
``make vcwin-mc CORNER=NAME VIEW=unit`` (unit view), on the schematic at 250 MHz. Every figure is a
schematic figure. The runs were made on d4ff207 and 578dc82, branch commits that are not on main. The
testbench reached main in fb33061 and its acceptance of the transient fallback in a0244ed, but what the
two branch commits held can no longer be read, so the figures must be made again on main before they
are cited by a commit of main. The top's circuits have also changed on main since (the select window,
the lock window, the pump and the detector), and the band span is measured in that top.

Merged view
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - unit
     - ss_0v665_125c
     - tt_0v70_25c
     - ff_0v735_m40c
   * - band code nearest 16·fref at VMID
     - 
     - 127
     - 117
     - 117
   * - Kv at that code
     - GHz/V
     - 0.4180
     - 0.6189
     - 0.8328
   * - coarse band step (4 codes) at VMID
     - MHz
     - 32.73
     - 40.70
     - 45.36
   * - band span, step over Kv
     - mV
     - 78.30
     - 65.76
     - 54.46
   * - ladder taps, low and high
     - V
     - 0.2603 and 0.4463
     - 0.2740 and 0.4697
     - 0.2877 and 0.4932
   * - trips without mismatch, VC_LO and VC_HI
     - V
     - 0.26071 and 0.44620
     - 0.27419 and 0.46962
     - 0.28780 and 0.49321
   * - window width without mismatch
     - mV
     - 185.50
     - 195.43
     - 205.42
   * - VC_LO trip, mean and σ
     - V, mV
     - 0.26227 and 24.42
     - 0.27595 and 24.37
     - 0.28961 and 24.34
   * - VC_HI trip, mean and σ
     - V, mV
     - 0.45444 and 40.45
     - 0.47711 and 39.15
     - 0.49969 and 38.57
   * - window width, mean and σ
     - mV
     - 192.17 and 38.16
     - 201.16 and 37.72
     - 210.07 and 37.74
   * - narrowest window of the 30 seeds
     - mV
     - 94.90
     - 105.42
     - 115.04
   * - finger current σ, bit 2 and bit 7
     - %
     - 42.80 and 34.48
     - 61.04 and 46.80
     - 83.56 and 60.72
   * - band step σ, worst step (at 124 to 128)
     - bands
     - 12.1973
     - 17.1929
     - 23.3620
   * - band step σ, step from the operating code
     - bands
     - 12.1973
     - 1.3710
     - 1.8670
   * - 3σ of the threshold difference
     - mV
     - 114.49
     - 113.16
     - 113.23
   * - 3σ of the worst band step
     - mV
     - 2865.29
     - 3391.83
     - 3817.05
   * - window needed
     - mV
     - 3136.39
     - 3636.51
     - 4039.21
   * - DR-9 margin, worst band step
     - mV
     - −2950.89
     - −3441.08
     - −3833.79
   * - DR-9 margin, step from the operating code
     - mV
     - −2950.89
     - −319.72
     - −321.79
   * - CPU time
     - min
     - 8.46
     - 6.55
     - 11.63

Unit view
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - unit
     - ss_0v665_125c
     - tt_0v70_25c
   * - band code nearest 16·fref at VMID
     - 
     - 127
     - 117
   * - Kv at that code
     - GHz/V
     - 0.4180
     - 0.6189
   * - coarse band step (4 codes) at VMID
     - MHz
     - 32.73
     - 40.70
   * - band span, step over Kv
     - mV
     - 78.30
     - 65.76
   * - ladder taps, low and high
     - V
     - 0.2603 and 0.4463
     - 0.2740 and 0.4697
   * - trips without mismatch, VC_LO and VC_HI
     - V
     - 0.26027 and 0.44598
     - 0.27419 and 0.46947
   * - window width without mismatch
     - mV
     - 185.72
     - 195.28
   * - VC_LO trip, mean and σ
     - V, mV
     - 0.26251 and 12.72
     - 0.27614 and 12.80
   * - VC_HI trip, mean and σ
     - V, mV
     - 0.44974 and 18.91
     - 0.47297 and 17.70
   * - window width, mean and σ
     - mV
     - 187.22 and 21.66
     - 196.83 and 20.76
   * - narrowest window of the 30 seeds
     - mV
     - 141.86
     - 154.78
   * - finger current σ, bit 2 and bit 7
     - %
     - 19.02 and 4.80
     - 26.26 and 6.99
   * - band step σ, worst step (at 124 to 128)
     - bands
     - 1.8300
     - 2.6488
   * - band step σ, step from the operating code
     - bands
     - 1.8300
     - 0.4583
   * - 3σ of the threshold difference
     - mV
     - 64.99
     - 62.29
   * - 3σ of the worst band step
     - mV
     - 429.89
     - 522.56
   * - window needed
     - mV
     - 651.49
     - 716.37
   * - DR-9 margin, worst band step
     - mV
     - −465.77
     - −521.09
   * - DR-9 margin, step from the operating code
     - mV
     - −465.77
     - −88.94
   * - CPU time
     - min
     - 12.63
     - 14.80

The unit view at ff_0v735_m40c failed twice. On d4ff207 the window deck without mismatch stopped on
``source stepping failed``, although ngspice's transient fallback then found the operating point. On
578dc82, which accepts that fallback as a0244ed does on main, seed 30 stopped because the fallback
failed too ("Timestep too small" at the tail node of the high comparator while CK is low, at −40 °C).
In a trial of that one deck, ``.option rshunt=1e12`` let every step converge and moved its low trip by
0.3 mV. That option is not in the testbench, and the unit view at ff has no figures.

Time step
~~~~~~~~~

``signoff sim signoff/wavrix.toml vcwin_mc --corner tt_0v70_25c -D step=0.5`` on d4ff207 repeated the
merged run at tt with a largest time step of 0.5 ps. The trips without mismatch moved by 0.15 mV at
most, the σ of the width by 0.13 mV and the DR-9 margin by 0.5 mV. Over the 60 seeded trips the mean
change was 0.16 mV and the largest 1.7 mV, against a σ of 24 to 39 mV. The testbench keeps its 1 ps
step. That run took 10.8 CPU minutes.

Interpretation
--------------

The DR-9 margin is negative at every corner in both views, by 2.9 to 3.8 V in the merged view and by
0.47 to 0.52 V in the unit view. The band fingers dominate it. They run in weak inversion (DR-25), so
20 mV moves a finger's current by 33 to 105 % in the merged view and a one-fin finger by about 45 to
65 % even in the unit view. The carry of the top bit (code 124 to 128) replaces 31 bands of small
fingers by the 128-fin finger, so its error has a σ of 12 to 23 bands in the merged view and 1.8 to
2.6 bands in the unit view, and a band step there is not even sure to go the right way. At ss the
operating code (127) steps across that carry.

The comparators alone do not fit either. Without mismatch the window holds two spans with 29 mV to
spare at ss, 64 mV at tt and 97 mV at ff. In the merged view 3σ of the threshold difference is 113 to
114 mV (σ of 38 mV, close to the 40 mV that DR-9 estimated), which leaves −86, −49 and −17 mV at ss,
tt and ff before any finger term. In the unit view it is 62 to 65 mV, which leaves −36 mV at ss and
+1 mV at tt. The high comparator spreads more than the low one (σ of 39 to 40 mV against 24 mV in
the merged view).

The following would mend it, and the choice is the lead's:

- Comparators: the input pairs and latches as repeated separate devices (DR-9's own fix), or an
  offset trim. At ss the threshold difference needs a σ of 9.6 mV or less, a quarter of the merged
  figure.
- Fingers: strong-inversion mirrors with weights of repeated unit devices (DR-25's fix). Because even
  one-fin units leave about 2 bands of σ at the top carry, the coarse bands should also be equal
  (thermometer-coded) units, so that a band step switches one unit and never a binary carry.
- Window and span: a smaller band span (more, finer coarse bands) shrinks the two-span term. A wider
  window is limited by the pump's range at ss (0.24 to 0.54 V in the blocks testbench), and the net
  pump current already reaches 28 % of Icp at the present window's ends.

Running it
----------

``make vcwin-mc`` runs at ss_0v665_125c, ``CORNER=`` chooses another corner and ``VIEW=unit`` the
unit view. The testbench runs at most two ngspice processes at once. It prints the ring's figures,
the trips without mismatch and for every seed, the means and σ, each finger's nominal current and
relative σ, the band step's σ at the worst step and at the operating code, and ``dr9_margin_mv``
(worst step) beside ``dr9_margin_at_code_mv``.
