Loop filter and MDLL-mode gear
==============================

Design
------

The loop filter is R1 in series with C1, in parallel with C2, on VCTRL. In PLL mode (REPL_EN low) it
sets the charge-pump loop, whose gain is L(s) = Icp·Kv·Z(s)/(16·s) with Kv in Hz/V, and the detector
samples once a reference period, which adds half a period of delay. R1 and C1 put the zero at 0.32 MHz
and C1/C2 = 100 puts the pole at 32 MHz (29 MHz with about 6 fF of pump, comparator and wire load on
VCTRL), so the 3 MHz crossover sits near the peak of the phase and well above the zero.

With the replacement on (REPL_EN high) the injection gives the loop its proportional path, and the
filter's share is the proportional gain p = Icp·R·Kv·T0 and the integral gain
g = 16·T0²·Kv·Icp/(C1 + C2) per reference period. The PLL-mode values leave g near 0.0006, whose slow
tail would last hundreds of periods. REPL_EN therefore also shifts a gear: it multiplies Icp by 25 and
divides R by 25, so p stays near 0.07 while g rises to about 0.015.

The gear is made of real switches. In the pump, REPL_EN connects a sink of 24 times the base sink, a
source of 24 times the fixed source and a trim device of 24 times the trim device, so the trim loop
keeps its share of the current in both gears. In the filter, a transmission gate of slvt devices
connects R2 in parallel with R1. The gate's on-resistance is part of the gear's R. It is 0.23 to
0.69 kΩ over the corners and the VCTRL window, so R2 is 4.17 kΩ less its value at tt and mid VCTRL.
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
     - R1 = 100 kΩ
     - R1 in parallel with R2 = 3.83 kΩ and the gate, 4.0 kΩ at tt
   * - C1
     - 5 pF
     - 5 pF
   * - C2
     - 50 fF
     - 50 fF

R1, R2, C1 and C2 are ideal, scaled by rspread and cspread, because the kit has no resistors or
capacitors in its ngspice set. The precharge switch charges C1 through R1, with a time constant of
0.5 µs.

The trim loop holds the dump node at VCTRL by trimming the PMOS current. Its gain rises 25-fold with
the gear, so the dump capacitor is 1 pF, which keeps the loop's unity gain near 120 MHz in MDLL mode,
below the pole of the trim node. The gear adds about 117 µA from VDD at tt, 0.08 mW.

Pump currents
-------------

The currents below were measured in a testbench of the pump and the bias reference alone, run outside
the repository on the schematic. VCTRL is held by a source, each current is the charge of a 200 ps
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

The figures below were computed by a short script outside the repository from the pump currents above,
Kv = 0.628 GHz/V and β = 0.19 at tt. PLL mode is the continuous loop with the half-period delay. MDLL
mode is the sampled recursion of e, V(C1) and VCTRL, with each pump charge landing on C2 and the
filter's own response within the period. R and C run over ±20 % together and Icp·Kv over 0.7 to 1.4
times its tt value, which stands for the band and the corners until Kv is measured there.

.. list-table::
   :header-rows: 1

   * - figure
     - tt nominal
     - over the spread
   * - PLL mode crossover
     - 3.1 MHz
     -
   * - PLL mode closed-loop bandwidth
     - 4.0 MHz
     - 2.2 to 7.6 MHz
   * - PLL mode phase margin
     - 75.8°
     - 69.9° at least
   * - MDLL mode p
     - 0.072
     - 0.039 to 0.122
   * - MDLL mode g
     - 0.0145
     - 0.0055 to 0.026
   * - MDLL mode poles
     - 0.929 and 0.794
     - up to 0.974
   * - MDLL mode slow tail
     - 13.7 periods
     - 6.2 to 38.7 periods
   * - MDLL mode damping
     - real poles
     - 0.92 at least
   * - periods for a 10 ps error to settle within 1 ps
     - 22
     - 25 at most
   * - lag on a 16 % drift in 200 µs
     - 0.88 ps
     - 1.61 ps at most

The slow tail exceeds 25 periods where g is lowest, with C at +20 %, Icp·Kv at 0.7 times and a
300 MHz reference, and at tt with β = 0.34 (26 periods). The 10 ps error still settles within 1 ps in
25 periods there, because the slow mode carries little of it.

Settle with the gear
--------------------

The settle testbench was started once at tt, 0.70 V, 25 °C, 250 MHz on the schematic with this filter
and gear (``signoff sim signoff/wavrix.toml settle --corner tt_0v70_25c``). It picked band 113, read
the PLL-mode lock point at 0.3487 V with Kv = 0.628 GHz/V and a detector-input skew of −1.34 ps, and
then reached signoff's 45-minute limit inside the loop run, because the machine was shared and every
deck ran at about 15 CPU seconds a simulated ns instead of about 6 (the loop deck before this change
ran at the same rate in a side-by-side run of 8 ns). The loop deck that the testbench wrote was then
run directly in ngspice, cut at 28 periods (the testbench's earlier 12 settling and 16 held periods)
and in full, and its figures were computed with the testbench's own measurement functions.

.. list-table::
   :header-rows: 1

   * - figure
     - 28 periods
     - 36 periods
   * - phase error at the first comparison
     - −11.75 ps
     - −11.75 ps
   * - e(k), periods 1 to 12
     - −4.90, −2.85, −1.35, −0.26, 0.50, 1.02, 1.36, 1.56, 1.65, 1.67, 1.63, 1.54 ps
     - the same
   * - e(k), last held period
     - −0.16 ps
     - −0.46 ps
   * - lock reached and held
     - 1
     - 1
   * - settling time to within 1 ps
     - 64.05 ns
     - 76.05 ns
   * - mean phase error over the held periods
     - 0.535 ps
     - −0.126 ps
   * - static offset at the mux output
     - 1.475 ps
     - 0.820 ps
   * - static offset from the replaced period
     - 2.023 ps
     - 1.335 ps
   * - reference spur from ring 1's edges
     - −41.73 dBc
     - −40.87 dBc
   * - supply power over the last 16 periods
     - 0.3043 mW
     - 0.3043 mW
   * - ring 1 output edges per period, least and most
     - 32 and 32
     - 32 and 32
   * - worst half-cycle error outside the replaced cycle
     - 3.573 ps
     - 3.585 ps

The error crosses zero after four periods, overshoots to 1.67 ps and returns on the slow tail, which
the held periods of the 28-period run still contain, so their mean error and offsets read the tail
rather than the equilibrium. The testbench therefore settles for 20 periods before its 16 held ones.
The error still drifts by 0.3 ps over the last eight periods of the full run. Its CPU time at the
usual rate is estimated at about 26 minutes from the earlier 22.8 minutes for 28 periods, and was not
measured, because the direct runs shared the machine.
