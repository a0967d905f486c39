Loop filter and MDLL-mode gear
==============================

Design
------

The loop filter is R1 in series with C1, in parallel with C2, on VCTRL. In PLL mode (REPL_EN low) it
sets the charge-pump loop, whose gain is L(s) = Icp·Kv·Z(s)/(16·s) with Kv in Hz/V, and the detector
samples once a reference period, which adds half a period of delay. R1 and C1 put the zero at 0.34 MHz
and C1/C2 = 130 puts the pole at 44 MHz, so the 2 to 6 MHz crossover sits near the peak of the phase
and well above the zero. R1 and C1 were 100 kΩ and 5 pF until the blocks testbench measured Kv at every
corner (design note: Loop bandwidth at the fast corner).

With the replacement on (REPL_EN high) the injection gives the loop its proportional path, and the
filter's share is the proportional gain p = Icp·R·Kv·T0 and the integral gain
g = 16·T0²·Kv·Icp/(C1 + C2) per reference period. The PLL-mode values leave g near 0.0006, whose slow
tail would last hundreds of periods. REPL_EN therefore also shifts a gear: it multiplies Icp by 25 and
divides R by 25, so p is 0.06 to 0.10 and g 0.010 to 0.017 over the corners (below).

The gear is made of real switches. In the pump, REPL_EN connects a sink of 24 times the base sink, a
source of 24 times the fixed source and a trim device of 24 times the trim device, so the trim loop
keeps its share of the current in both gears. In the filter, a transmission gate of slvt devices
connects R2 in parallel with R1. The gate's on-resistance is part of the gear's R. It is 0.23 to
0.69 kΩ over the corners and the VCTRL window, so R2 is 3.0 kΩ less its value at tt and mid VCTRL.
The pump makes REPL_ENB for its own PMOS switch and for the filter's gate.

.. list-table::
   :header-rows: 1

   * - element
     - PLL mode
     - MDLL mode
   * - Icp (nominal)
     - 5 µA
     - 125 µA
   * - R
     - R1 = 72 kΩ
     - R1 in parallel with R2 = 2.66 kΩ and the gate, 2.88 kΩ at tt
   * - C1
     - 6.5 pF
     - 6.5 pF
   * - C2
     - 50 fF
     - 50 fF

R1, R2, C1 and C2 are ideal, scaled by rspread and cspread, because the kit has no resistors or
capacitors in its ngspice set. The precharge switch charges C1 through R1, with a time constant of
0.47 µs.

The trim loop holds the pump's replica node at VCTRL by trimming the PMOS current. Its gain rises
25-fold with the gear, so the replica node carries 1 pF, which keeps the loop's unity gain below the
pole of the trim node in MDLL mode. The gear adds about 135 µA to the output branch and as much to its
replica, about 0.19 mW from VDD at tt.

Pump currents
-------------

The currents below were measured on the earlier pump, whose trim loop held the dump node itself, in a
testbench of the pump and the bias reference alone, run outside the repository on the schematic. The
present pump's currents are in the blocks testbench document. VCTRL is held by a source, each current is the charge of a 200 ps
pulse of UP or DN divided by its width, and the trim loop had settled with both currents on the dump
node. A figure in µA is up, then down.

.. list-table::
   :header-rows: 1

   * - VCTRL
     - tt PLL mode
     - tt MDLL mode
     - ss PLL mode
     - ss MDLL mode
     - ff PLL mode
     - ff MDLL mode
   * - 0.15 V
     - 4.20, 5.87
     - 95.7, 101.2
     - 4.59, 4.47
     - 93.0, 82.9
     - 3.79, 8.01
     - 90.2, 114.9
   * - 0.25 V
     - 4.88, 4.86
     - 112.8, 114.5
     - 5.10, 4.76
     - 105.6, 106.2
     - 4.87, 4.87
     - 115.7, 117.6
   * - 0.35 V
     - 5.04, 5.07
     - 117.2, 119.1
     - 5.15, 5.06
     - 107.5, 114.4
     - 5.01, 5.08
     - 120.4, 121.3
   * - 0.45 V
     - 4.99, 5.23
     - 117.1, 120.6
     - 4.94, 5.28
     - 95.7, 116.9
     - 5.10, 5.24
     - 123.2, 123.0
   * - 0.55 V
     - 4.48, 5.20
     - 100.4, 121.0
     - 3.31, 5.35
     - 60.4, 117.8
     - 4.91, 5.22
     - 121.6, 123.4

The gear multiplies the pulse charge by 23.5 at tt and mid VCTRL, a little less than 25 because the
sources' drain nodes move with each switching. The PMOS side loses headroom above 0.45 V at ss in both
gears, and the NMOS side below 0.2 V at ff in PLL mode.

Loop figures
------------

The blocks testbench measures Icp, the gear, Kv and β at each corner and runs ``model/loop.py`` on them
(``make blocks CORNER=...``, schematic, one run a corner). PLL mode is the continuous loop with the
half-period delay. MDLL mode is the sampled recursion of e, V(C1) and VCTRL, with each pump charge
landing on C2 and the filter's own response within the period. R and C run over ±20 % together and
Icp·Kv over 0.7 to 1.4 times the corner's value, which stands for the band.
The rows loop_bandwidth and phase_margin are not these figures but the loop gain testbench's, which
measures the filter's impedance and Kv at both ends of the range at the corner's own temperature
(Loop gain testbench).

.. list-table::
   :header-rows: 1

   * - figure
     - tt_0v70_25c
     - ss_0v665_125c
     - ff_0v735_m40c
   * - Icp at VMID, PLL mode
     - 6.00 µA
     - 5.85 µA
     - 6.11 µA
   * - gear, MDLL-mode current over PLL-mode current
     - 23.4
     - 22.0
     - 24.0
   * - Kv at 16·fref
     - 0.623 GHz/V
     - 0.520 GHz/V
     - 0.769 GHz/V
   * - PLL-mode closed-loop bandwidth over the spread
     - 1.93 to 5.88 MHz
     - 1.62 to 4.63 MHz
     - 2.37 to 7.79 MHz
   * - PLL-mode phase margin, least over the spread
     - 68.9°
     - 65.9°
     - 71.7°
   * - MDLL-mode p and g, nominal
     - 0.080 and 0.0133
     - 0.064 and 0.0102
     - 0.101 and 0.0172
   * - MDLL-mode slowest pole and damping
     - 0.922, real poles
     - 0.922, real poles
     - 0.873, 0.97
   * - periods for a 10 ps error to settle within 1 ps
     - 24
     - 29
     - 24

The slowest pole of 0.922 is a tail of 12 periods. The 10 ps step takes 29 periods at ss, where β and
g are lowest.

Settle with the gear
--------------------

The settle testbench was run at tt, 0.70 V, 25 °C, 250 MHz on the schematic with this filter and gear
(``make settle``, 20 settling and 16 held periods). It picked band 113 and read the PLL-mode lock point
at 0.3487 V with Kv = 0.628 GHz/V.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - phase error at the first comparison
     - −11.75 ps
   * - e(k), periods 1 to 12
     - −5.34, −3.35, −1.84, −0.71, 0.14, 0.75, 1.18, 1.48, 1.66, 1.75, 1.78, 1.76 ps
   * - e(k), last held period
     - −0.30 ps
   * - lock reached and held
     - 1
   * - settling time to within 1 ps
     - 80.05 ns
   * - mean phase error over the held periods
     - 0.148 ps
   * - static offset at the mux output
     - 1.09 ps
   * - static offset from the replaced period
     - 1.62 ps
   * - reference spur from ring 0's edges
     - −41.25 dBc
   * - supply power over the last 16 periods
     - 0.304 mW
   * - ring 0 output edges per period, least and most
     - 32 and 32
   * - cycle stretch and edge wander, PLL mode, REF running
     - 0.035 and 0.185 ps
   * - CPU time
     - 25 min

The error crosses zero after five periods, overshoots to 1.78 ps and returns on the slow tail. It still
moves by about 0.05 ps a period at the end of the run, so the held periods' mean error and offsets
include part of the tail.
