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

A fine fin has the gate voltage of a coarse fin and 16 times its length, so it carries a sixteenth of a
coarse fin's current at the same inversion level. The code is plain binary, so one LSB of BAND[9:0] is a
sixteenth of a coarse band and the current rises linearly with the code.

``vtoi`` adds a current that rises with VCTRL above VMID through a degenerated pair, about 3 µA at VMID.
It sets Kv and is unchanged from the eight-bit bias.

Units and views
---------------

Every mirror device of ``biasref``, ``bandfingers`` and ``vtoi`` is built of separate 1-fin devices, so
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
