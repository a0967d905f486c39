Reference spur at ss and 300 MHz
================================

In the clean-clone sign-off run of 00e2167 the spur was −34.23 dBc at ss and 300 MHz, against a limit
of −35 dBc, and −36.65 to −42.75 dBc elsewhere. The spur follows the replacement that the loop needs
every period in lock. The pump settles the detector's error at its charge zero, and the ring's natural
period then differs from T/16 by what the replaced edge takes back, β(e − o), where o is the error at
which a replacement moves nothing. Read from that run's figures:

.. list-table::
   :header-rows: 1

   * - corner, reference
     - β
     - o, ps
     - charge zero at the detector, ps
     - β(e − o), ps a period
     - spur, dBc
   * - ss, 300 MHz
     - 0.302
     - 6.55
     - −2.04
     - −2.59
     - −34.23
   * - tt, 312.5 MHz
     - 0.192
     - 6.83
     - −1.94
     - −1.68
     - −37.33
   * - ss, 250 MHz
     - 0.268
     - 4.17
     - −1.79
     - −1.60
     - −36.65
   * - tt, 300 MHz
     - 0.190
     - 6.13
     - −1.96
     - −1.54
     - −37.97
   * - tt, 250 MHz
     - 0.182
     - 1.33
     - −1.96
     - −0.60
     - −42.75
   * - ff, 300 MHz
     - 0.150
     - 0.94
     - −1.56
     - −0.38
     - −42.72

The four largest corrections give the four highest spurs. Where the correction is small the
spur stops near −43 dBc, which is the floor left by the rest of the period's disturbances. The limit
at ss and 300 MHz needs the correction about 10 % smaller. o rises from 1.3 ps at 250 MHz to 6 to
7 ps at 300 MHz and above, so a fixed delay in either the reference or the divider path cannot bring
the detector's zero onto o at both references. The fix is to find and remove what makes o grow with
the ring's frequency, which includes the window's own effect on the ring (design note: Select window
lifting the ring's rail at ff). No fix is placed yet, and ref_spur stays in ``signoff/pending``.
