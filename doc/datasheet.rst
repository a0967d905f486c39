Wavrix datasheet
================

Design
------

Wavrix multiplies a 250 to 300 MHz reference by 16 in a multiplying DLL whose oscillator is a
cyclic-coupled ring oscillator (CCRO) of three five-stage rings. Every stage is a tristate delay cell: a
main inverter in parallel with a tristate whose PMOS and NMOS share the coupling gate C, which gives
delay-based injection locking between the rings without short-circuit current ("Energy-Efficient
Cyclic-Coupled Ring Oscillator With Delay-Based Injection Locking", Section II). Stage i of ring r takes
its coupling input from node i−1 of ring r+1, and stage i of ring 2 from node i+1 of ring 0, so the
rings settle 24° apart and the rising and falling edges of the 15 nodes fall every T0/30.

Stage 0 of ring 0 is the replacement mux (repmux). While SEL is high it passes the reference edge, which
enters through a delay cell on the ring rail (the REF stage) so that it has the slope and swing of a
ring edge. Rings 1 and 2 carry idle muxes, so every ring has the same stages and loads. Only ring 0 is
replaced, and the coupling shares the correction among the three rings.

The ring runs on the rail VR, fed by the bias block with a current of a base finger, eight binary band
fingers and a VCTRL-controlled part. The current-fed ring runs at nearly the same frequency for a given
current at every corner, which narrows the band range that the code must cover. BAND[7:2] selects the
band and BAND[1:0] takes quarter steps, so that drift tracking can take a band step as four fine steps.

Level-restoring tap buffers bring the ring's swing to VDD. Each couples the ring node through a
capacitor into a self-biased inverter, so that it switches at the mean of the node wherever VR sits.
Fifteen of them drive the PH outputs, and three more drive the select counter and the detector, so that
the counter's load moves no phase.

The select counter counts 16 ring cycles on the late tap and opens SEL from the early tap (N0, 0.4·T0
before the natural edge at N4) to the late tap (N9, T0/15 after it) in the 16th cycle. The window logic
takes about 45 ps to open and 41 ps to close at tt, so the window sits about 40 ps before and 73 ps
after the natural edge at the mux. DIV is the
buffered N4 edge gated by the window, and the phase detector compares it with REFR, the reference
through a replica of the REF stage and a DC-coupled level restorer whose rising delay matches the tap
buffer's at tt. The detector repeats the divider's gate on its
reference input. The charge pump steers its currents between VCTRL and a dump node that a replica loop
holds at VCTRL, and the loop filter is R in series with C1, in parallel with C2.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - VDD, VSS
     - supply
     - 0.665 to 0.735 V
   * - REF_IN
     - input
     - reference clock, 250 to 300 MHz
   * - IREF
     - input
     - 10 µA bias current into the pin
   * - PH0 to PH14
     - output
     - buffered ring nodes N0 to N14; their rising and falling edges are the 30 phases
   * - BAND7 to BAND0
     - input
     - band code, VDD level
   * - CP_EN
     - input
     - charge pump enable; low steers both pump currents to the dump node
   * - VC_PRE
     - input
     - precharges VCTRL to VMID when high
   * - DIV_EN
     - input
     - releases the select counter; low holds it in reset with SEL low
   * - EL
     - output
     - high when the reference edge led the ring's, held for the period
   * - INWIN
     - output
     - high when the reference edge fell within about ±12 ps of the ring's at tt, held for the period
   * - VC_HI, VC_LO
     - output
     - VCTRL above 0.671·VDD or below 0.329·VDD, sampled on the reference

Blocks
------

.. list-table::
   :header-rows: 1

   * - block
     - view
     - FinFETs
     - role
   * - dcell
     - xschem
     - 6
     - tristate delay cell
   * - repmux
     - xschem
     - 12
     - replacement mux with its coupling tristate
   * - ccro
     - SPICE
     - 114
     - 3×5 array, REF stage and idle muxes
   * - tapbuf
     - xschem
     - 4
     - level-restoring tap buffer (18 in the top)
   * - phload
     - xschem
     - 2
     - replica of a sampler's clock input on each PH output
   * - refbuf
     - xschem
     - 14
     - reference buffer and the replica path REFR
   * - selcnt
     - SPICE over leaves
     - 60
     - divide-by-16 and the select window
   * - pfd
     - SPICE over leaves
     - 51
     - tristate detector with EL and INWIN
   * - cp
     - xschem
     - 19
     - current-steering charge pump with precharge
   * - lf
     - SPICE
     - 0
     - R = 10 kΩ, C1 = 200 fF, C2 = 20 fF, each times its spread
   * - bias
     - SPICE over leaves
     - 36
     - IREF mirrors, band fingers, V-to-I, VMID ladder
   * - vcwin
     - xschem
     - 30
     - clocked window comparator on VCTRL

Operation
---------

In this release the testbench stands in for the control logic. It sets the band code, holds DIV_EN
low while the ring starts, and releases it on a reference edge. The counter opens its first window on
the 16th clock edge after the release, and the charge pump is enabled a quarter of a reference period
before the first reference edge. From then on each reference edge replaces the natural rising edge of
N4 at the mux, and the charge pump moves VCTRL until the reference and the natural edge coincide at the
detector.

Control logic
-------------

The control logic, which replaces the testbench's sources in the next release, must keep to these
rules. The band search decides each of the band bits on the first comparison after the divider has
been restarted on a reference edge, so that no bit is decided on phase left by an earlier trial. If lock
is not declared within a set time after the loop closes, the search runs again, and repeated failure
sets a flag. Lock is declared from INWIN, never from EL. Drift tracking takes each band step as four
steps of BAND[1:0], one loop time constant apart, changing the code on the falling edge of the
reference while the mux is idle.

Results
-------

The results table is in the README, generated from the sign-off run. Each figure there names its
testbench, and all are from the schematic. ``ccro_tuning.png`` shows the ring frequency against VCTRL
for five band codes (``make tuning``). ``settle.png`` shows VCTRL and e(k) of the sign-off run's settle
testbench, in which the loop does not hold lock: after a detector miss near 25 ns the pump drives
VCTRL to the rails and the ring loses the count.
