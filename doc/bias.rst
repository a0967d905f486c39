Bias and band code
==================

The bias turns the 10 µA of IREF, the band code BAND[9:0] and the control voltage VCTRL into the current
of the ring rail VR. The ring is current-fed, so its frequency follows that current and depends far less
on the corner than a ring on a fixed supply would. IREF comes from an ideal source outside the IP, and
every current inside is a copy of it.

Structure
---------

IREF flows into the reference diode N1 of ``biasref``, a long-channel NMOS (l = 2.4 µm, 20 fins) that
carries 0.5 µA a fin. Two copies of it set the other currents:

* N2 draws 10 µA from the pump's PMOS diode N3 (IBP, 10 fins, l = 60 nm), and N4 copies that into the
  IBN diode N5. IBN and IBP keep the density of 1 µA a fin at l = 60 nm that the pump, the reference rail
  and the V-to-I tails were sized for.
* N6 draws 30 µA from the finger diode N7 (PMOS, l = 150 nm, 20 fins), whose gate is VBP.

The ring current is the sum of the fixed base finger, the band fingers and the output of ``vtoi``. Each
band finger is a PMOS whose gate is switched between VBP (bit high) and VDD (bit low), so no switch
carries the finger's current or takes headroom from VR.

.. list-table::
   :header-rows: 1

   * - fingers
     - weight in coarse steps
     - device
   * - base
     - 32
     - pmos_lvt, l = 150 nm, 32 fins
   * - BAND9 to BAND4 (coarse)
     - 32, 16, 8, 4, 2, 1
     - pmos_lvt, l = 150 nm, 32 to 1 fins
   * - BAND3 to BAND0 (fine)
     - 8/16, 4/16, 2/16, 1/16
     - pmos_lvt, l = 2.4 µm, 8 to 1 fins

A fine fin has the gate voltage of a coarse fin and 16 times its length, so it carries about a
sixteenth of a coarse fin's current at the same inversion level (1.08 sixteenths at tt, below). The code is plain binary, so one LSB of BAND[9:0] is a
sixteenth of a coarse band and the current rises linearly with the code.

``vtoi`` adds a current that rises with VCTRL above VMID through a degenerated pair, about 3 µA at VMID.
It sets Kv and is unchanged from the eight-bit bias.

Units and views
---------------

Every device of ``biasref``, ``bandfingers`` and ``vtoi`` is built of separate 1-fin devices, so
that each unit has its own threshold offset and the offsets average. The schematics, and with them the
loop decks, hold the merged view, in which each position is one device of the same total fins. This
keeps the bias at 44 devices and the loop deck at 448 FinFETs. The mismatch bench makes the unit view
from the netlist by splitting every device of the three cells into 1-fin devices (``bench/units.py``),
and checks that the two views give the same ring current when no offset is drawn.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - IREF
     - input
     - 10 µA reference current into the pin
   * - VCTRL
     - input
     - control voltage from the loop filter
   * - BAND9 to BAND0
     - input
     - band code at VDD level, BAND[9:4] coarse and BAND[3:0] sixteenths of a coarse band
   * - VR
     - output
     - ring rail, fed with the bias current
   * - IBP, IBN
     - output
     - gate voltages of the pump's 10 µA PMOS and NMOS diodes, 1 µA a fin at l = 60 nm
   * - VMID
     - output
     - VDD/2 from a resistor ladder, the precharge level and the V-to-I reference
   * - VDD, VSS
     - supply
     -

Tuning
------

``make tuning`` runs the ``tuning`` testbench at each corner: the free-running ring in the whole loop
deck with REF idle, VCTRL held and the code applied through 1 kΩ. The slow corner sets the range's high
end and the fast corner its low end, so the slow corner reads codes 0 and 1023 and the fast corner code
0, each at −40 and 125 °C. The typical corner gives Kv at code 224. All figures are from the schematic,
VCTRL at VMID unless stated.

The ring with this bias is still slowing when the 14 ns run ends (design note: Ring runs still settling
after 14 ns). The last column gives how much the period moved between the first and last four of the
last eight cycles, so each frequency is a little high by an amount of that order or more.

.. list-table:: Ring frequency at the range's ends
   :header-rows: 1

   * - corner
     - temperature
     - code
     - frequency
     - VR
     - period still moving
   * - ss, 0.665 V
     - 125 °C
     - 0
     - 3.141 GHz
     - 0.410 V
     - 0.78 %
   * - ss, 0.665 V
     - 125 °C
     - 1023
     - 5.075 GHz
     - 0.541 V
     - 0.16 %
   * - ss, 0.665 V
     - −40 °C
     - 0
     - 3.279 GHz
     - 0.440 V
     - 0.87 %
   * - ss, 0.665 V
     - −40 °C
     - 1023
     - 5.857 GHz
     - 0.560 V
     - 0.16 %
   * - ff, 0.735 V
     - −40 °C
     - 0
     - 3.427 GHz
     - 0.402 V
     - 1.07 %
   * - ff, 0.735 V
     - 125 °C
     - 0
     - 3.666 GHz
     - 0.372 V
     - 1.21 %

Code 0 runs below 4.0 GHz at every corner and temperature read, 8 % below it at ff, 125 °C, and code
1023 runs above 4.8 GHz, 5.7 % above it at ss, 125 °C. The high end is the narrow one. The steps between codes and
the number of bands that fall inside 4.0 to 4.8 GHz were not read band by band.

At tt, 0.70 V, 25 °C and code 224, the ring ran at 4.317 GHz with VCTRL = 0.25 V and 4.436 GHz with
VCTRL = 0.45 V, so Kv is 0.595 GHz/V there (both runs still moving by 0.7 %).

Mismatch
--------

``make bias-mc`` runs the ``bias_mc`` testbench at each corner. It is kept out of CI. The testbench
draws ``delvtrand`` with σ = 20 mV for every 1-fin unit of ``biasref``, ``bandfingers`` and ``vtoi``
from 30 fixed seeds (numpy's default generator, seeds 0 to 29) and holds VR at the level that the
free-running ring reached at code 256 and VCTRL = VMID. For every seed it reads the bias current into VR
at code 256 and at both sides of the two largest coarse transitions and of the largest fine transition.
The instances of one seed share their subcircuits, so every code of a seed sees the same offsets, as
the codes of one die do. The frequency of a seed is the nominal frequency scaled by its current ratio to
the power measured between two ring runs at codes 256 and 320. All figures are from the schematic.

.. list-table:: Bias mismatch at code 256, 30 seeds
   :header-rows: 1

   * - figure
     - tt, 0.70 V, 25 °C
     - ss, 0.665 V, 125 °C
     - ff, 0.735 V, −40 °C
   * - nominal frequency
     - 4.496 GHz (VR 0.460 V)
     - 3.896 GHz (VR 0.460 V)
     - 4.633 GHz (VR 0.440 V)
   * - ring runs still moving
     - 0.64 %
     - 0.46 %
     - 0.63 %
   * - nominal current into VR
     - 68.9 µA
     - 58.9 µA
     - 72.3 µA
   * - unit view against merged view, no offsets
     - 0.0001 %
     - 0.0004 %
     - 0.0001 %
   * - frequency against current, d ln f / d ln I
     - 0.68
     - 0.63
     - 0.77
   * - σ of the current
     - 6.7 %
     - 4.1 %
     - 9.7 %
   * - σ of the frequency
     - 4.6 %
     - 2.6 %
     - 7.4 %
   * - lowest and highest seed
     - −10.3 % and +7.7 %
     - −5.4 % and +3.9 %
     - −16.0 % and +13.4 %
   * - seeds whose coarse step 15 to 16 goes backwards
     - 5 of 30 (worst −0.83 steps)
     - 2 of 30 (worst −0.20 steps)
     - 7 of 30 (worst −1.7 steps)
   * - seeds whose coarse step 31 to 32 goes backwards
     - 7 of 30 (worst −2.3 steps)
     - 6 of 30 (worst −1.3 steps)
     - 9 of 30 (worst −3.6 steps)
   * - seeds whose fine step 7 to 8 goes backwards
     - 2 of 30 (nominal 1.08 sixteenths)
     - 0 of 30 (nominal 1.10 sixteenths)
     - 7 of 30 (nominal 1.07 sixteenths)
   * - CPU time of the run
     - not recorded
     - 15.7 min
     - 14.7 min

The spread at a fixed code is far smaller than with the eight-bit bias, but it is not yet a small
fraction of the range margin. At ss, 125 °C, 3σ of the frequency (7.8 %) exceeds the 5.7 % by which the
top code clears 4.8 GHz (design note: Bias mismatch against the range margin), and the binary code does
not stay monotonic at its major coarse transitions. At ff, −40 °C, 3σ (22 %) exceeds the 17 % by
which code 0 clears 4.0 GHz there.
