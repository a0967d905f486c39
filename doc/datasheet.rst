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

Stage 0 of ring 0 is the replacement mux (repmux). While SEL is high it passes the reference edge at its
B input, which comes from a delay cell (the REF stage) so that it has the slope and swing of a ring edge.
Rings 1 and 2 carry idle muxes, so every ring has the same stages. Only ring 0 is replaced, and the
coupling shares the correction among the three rings.

VR is fed by a current, so charge drawn from it at the reference frequency would stretch the following
ring cycles. The REF stage and the mux's B stack therefore run on the REF rail VREF, which a small
regulator (refrail) holds at VR's level while drawing nothing from VR but the gate current of its
input, and the select signals switch no device whose source is VR.

The ring runs on the rail VR, fed by the bias block with a current of a base finger, eight binary band
fingers and a VCTRL-controlled part. The current-fed ring runs at nearly the same frequency for a given
current at every corner, which narrows the band range that the code must cover. BAND[7:2] selects the
band and BAND[1:0] takes quarter steps, so a band step of drift tracking reaches the bias as four quarter
steps (Control logic).

Level-restoring tap buffers bring the ring's swing to VDD. Each couples the ring node through a
capacitor into a self-biased inverter, so that it switches at the mean of the node wherever VR sits.
Fifteen of them drive the PH outputs, and two more drive the select counter, so that the counter's load
moves no phase.

The select counter counts 16 ring cycles and samples its enable half a ring cycle ahead of the window.
SEL then opens through one gate as the early tap N14 falls (11/30 of T0 before the natural edge at N4),
and the mux returns to A through one gate as the late tap N5 falls (5/30 of T0 after it), so only those
gates' and the tap buffers' delays move the window with the corner. The least lead over −40, 25 and
125 °C at 4.8 GHz is 47.5, 39.8 and 53.8 ps at tt, ss and ff (blocks testbench, schematic, clean-clone
sign-off run of 79f6544). REPL_EN gates SEL and nothing else: with it low the mux stays on A and the
loop is a charge-pump PLL that divides by 16.

The detector's two inputs leave B and A (N4) of the live mux through two instances of one DC-coupled
restorer, whose input inverter runs on VREF and trips at the middle of a ring swing, so that the two
paths match by construction and the detector nulls where the mux does. The natural edge then passes a hold gate enabled by
the window, which keeps DIV high until N4 falls, and the reference passes an identical gate with its
enable tied high. The charge pump steers its currents between VCTRL and a dump node that a follower
holds at VCTRL. A replica of the output branch with its switches held on sets the up current, through a
trim loop that holds the replica's node at VCTRL, so that the up and down currents match at whatever
level VCTRL takes. The loop filter is R1 in series with C1, in parallel with C2. REPL_EN also shifts a
gear: it multiplies the pump current by about 24 and, through a transmission gate that puts R2 in
parallel with R1, divides R by 25, so that the filter keeps a useful integral gain once the injection
gives the loop its proportional path (Loop filter and MDLL-mode gear). The window comparator sees VCTRL through
200 kΩ and 100 fF, so that its kickback at each reference edge stays off VCTRL. Its thresholds, 0.391
and 0.671·VDD from a resistor ladder, lie inside the range where the pump's currents hold.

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
     - charge pump enable; low opens the switches at the sources' supply ends
   * - VC_PRE
     - input
     - precharges VCTRL to VMID when high
   * - DIV_EN
     - input
     - releases the select counter; low holds it in reset with SEL low
   * - REPL_EN
     - input
     - high for MDLL mode, in which SEL opens in each counted window and the pump and filter take their
       high gear; low for PLL mode
   * - EL
     - output
     - high when the reference edge led the ring's, held for the period
   * - INWIN
     - output
     - high when the reference edge fell within a half-width of 9.5 to 12.5 ps of the ring's at every
       corner and temperature (blocks testbench on 67e160d, schematic), held for the period
   * - VC_HI, VC_LO
     - output
     - VCTRL above 0.671·VDD or below 0.391·VDD, sampled on the reference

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
     - 14
     - replacement mux with its coupling tristate, B stack on VREF
   * - ccro
     - SPICE
     - 128
     - 3×5 array, REF stage, idle muxes and the two detector restorers
   * - restorer
     - xschem
     - 4
     - DC-coupled level restorer from a ring swing to VDD
   * - tapbuf
     - xschem
     - 4
     - level-restoring tap buffer (17 in the top)
   * - phload
     - xschem
     - 2
     - replica of a sampler's clock input on each PH output
   * - refbuf
     - xschem
     - 2
     - reference input buffer
   * - refrail
     - xschem
     - 7
     - regulator that holds VREF at VR's level
   * - selcnt
     - SPICE over leaves
     - 67
     - divide-by-16, the select window and the DIV hold gate
   * - pfd
     - SPICE over leaves
     - 111
     - tristate detector with EL, the INWIN window on the REF rail, and the reference's hold gate
   * - cp
     - xschem
     - 26
     - current-steering charge pump with precharge, trim loop and REPL_EN gear
   * - lf
     - SPICE
     - 2
     - R1 = 72 kΩ, C1 = 6.5 pF, C2 = 50 fF, each times its spread; R2 = 2.66 kΩ through a
       transmission gate in MDLL mode
   * - bias
     - SPICE over leaves
     - 36
     - IREF mirrors, band fingers, V-to-I, VMID ladder
   * - vcwin
     - xschem
     - 30
     - clocked window comparator on VCTRL, behind an RC

Operation
---------

The top's control inputs are pins. In the settle testbench they come from sources; the control logic
``wavrix_ctrl`` drives them in the RTL testbench around the real-number model, in a short d_cosim deck,
and in d_cosim in the loop testbench's ten transistor periods, started in LOCKED (Loop testbench).
The loop acquires in PLL mode (REPL_EN low) and switches to MDLL mode once INWIN has held. The settle
testbench reproduces the switch:
it picks the band from two short runs of the ring alone, finds the PLL-mode lock point from two runs of
the loop deck with REF and the divider running and the replacement and pump off, and then starts the
loop at that VCTRL in MDLL mode with the first reference edge 10 ps after the natural edge at the mux.
The counter opens its first window on the 16th clock edge after DIV_EN rises, and from then on each
reference edge replaces the natural rising edge of N4 at the mux, and the charge pump moves VCTRL until
the reference and the natural edge coincide at the detector.

Control logic
-------------

``wavrix_ctrl`` (``rtl/``; Control logic, Design) runs the start-up sequence: reset,
precharge, a band search that restarts the divider on a reference edge before each bit, PLL mode, the
switch to MDLL mode on a falling reference edge once INWIN has held, lock and loss from INWIN counts, a
time-out with a search retry, and the calibration-failed flag. The logic's band code is ten bits wide,
and drift tracking takes a band step as sixteen fine steps of its four low bits, on falling reference
edges (``rtl/wavrix_tracker.sv``). The bias takes the code's top eight bits as BAND[7:0], so on
transistors every fourth fine step moves BAND[1:0] by one quarter step, and the steps in between are
exercised only in the model.

Results
-------

The results table is in the README, generated from the sign-off run. Each figure there names its
testbench and corner; all are from the schematic, and the loop and ramp rows are the real-number
model's on the blocks testbench's measurements. The loop testbench's rows give lock, offset, spur, power
and the model's step error at each corner and reference. In the sign-off run of 00e2167 it holds lock
at tt at every reference, at ss at 250 and 300 MHz and at ff at 300 MHz; at ff and 250 MHz the
testbench stops in a ring run at −40 °C, and no offset is yet read as settled (Loop testbench). ``ccro_tuning.png`` shows the ring frequency against VCTRL
for five band codes (``make tuning``). ``settle.png`` shows VCTRL and e(k) of the sign-off run's settle
testbench.
