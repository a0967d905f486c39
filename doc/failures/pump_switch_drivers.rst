Inverters ahead of the pump switches
====================================

To give the steering switches fast edges whatever their width, one inverter per switch was placed
between the PFD's outputs and the switches' gates (4 fins each side, 20 nm). In the charge testbench at
tt and 300 MHz (scratch run outside the repository, on the schematic of commit 24a5923 with the
inverters added), the PLL-mode zero at VMID moved to 10.8 ps with 48 and 32-fin switches and to
11.0 ps with 40 and 56 fins, and at the window's high end the net charge stayed negative over the
whole ±20 ps, so the curve had no zero. The charge against skew was also flat near zero skew, at about
Icp, against twice that without the inverters.

The cause is not separated. The UP and DN pulses of the PFD's reset are about 20 ps wide and do not
always reach the rails, and an inverter passes or drops such a pulse by its own threshold, unlike a
switch, which passes part of it. The inverters also added eight devices to a loop deck that stands
near its budget. They were removed.
