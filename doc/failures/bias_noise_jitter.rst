Bias noise setting the jitter
=============================

The jitter budget gave 11.10 ps at ss and 14.84 ps at ff against the specification's 3 ps (Jitter
budget, Results). Of that, 10.72 and 14.52 ps come from the bias's current into VR. The ring runs on
the current that the bias feeds it, so the current's noise is frequency noise, and the injection at
β of 0.16 to 0.20 suppresses phase noise only below about β·fref/2π, 5 to 8 MHz. Between 10 and
100 MHz the bias's noise passes almost whole.

The bias's current noise was split by device by rerunning the ff testbench's bias deck
(``m40c_bias_noise.sp`` of ``signoff sim signoff/wavrix.toml blocks --corner ff_0v735_m40c`` on
07e4184) with its noise analysis integrated from 1 to 100 MHz (``noise v(sense) vcontrol dec 10 1meg
100meg 1``, ngspice's per-device totals). The output current was 0.157 µA rms over that band.

.. list-table::
   :header-rows: 1

   * - devices
     - share of the noise power
   * - the reference's NMOS mirror and VBP diode (``biasref`` N1, N3, N5)
     - 83 %
   * - the band fingers' NMOS pass switches (``bandfingers`` N14, N17, N20 at that code)
     - 9 %
   * - the band fingers' PMOS outputs
     - 6 %
   * - the V-to-I converter and the resistors
     - 2 %

The cause is the reference's noise on VBP, which the fingers mirror into VR with a gain of up to nine
(the base finger and band fingers against the 44-fin diode). VBP's only filtering is its 400 fF
decoupling against the diode's 1/gm, a pole near 100 MHz, so the noise is white over the whole
integration band. The mirrors also run in weak inversion (Design review, DR-25), which gives each
device the most current noise for its current.

An RC low-pass on VBP between the diode and the fingers' switches would remove the reference's
share and leave 17 % of the power, about 6 ps at ff from the bias by the same budget. It cannot go on
the present line, because each finger is switched at its gate, between VBP and VDD. A finger that
turns on takes its gate's charge from VBP, and behind a filter with a microsecond time constant the
ring's current would stay off for microseconds after a band change. In lock that is a frequency error
that the replacement turns into a phase error beyond the window. The fix that the budget points to
is therefore a new finger array: every finger's source always biased from a filtered gate line and
its current steered at the drain to VR or to a dump node, so that the line's load never changes, with
the mirrors in strong inversion (Design review, DR-25). The ring's own noise then remains, 2.85 to
3.09 ps, which also needs more injection or a quieter ring before 3 ps is met. No fix is placed, and
jitter stays in ``signoff/pending``.
