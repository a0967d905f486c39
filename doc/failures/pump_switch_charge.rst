Charge of the pump's steering switches
======================================

The first pump with a replica branch (commit 24a5923) had PMOS steering switches of 48 fins and NMOS
ones of 32, sized for the gear's 140 µA at the top of the window at 0.665 V. Its DC currents matched
within 2.6 % over the window in both gears at every corner and temperature (pump sweeps of a scratch
testbench outside the repository, on the schematic). The charge testbench, run outside the repository
at 300 MHz in its first form (it started each run from the deck's own operating point, and at ff from a
10 GΩ shunt), gave these zeros in PLL mode:

.. list-table::
   :header-rows: 1

   * - corner
     - window low end
     - VMID
     - window high end
   * - tt_0v70_25c
     - 10.8 ps
     - 5.4 ps
     - −5.2 ps
   * - ss_0v665_125c
     - 9.2 ps
     - 5.4 ps
     - −2.7 ps
   * - ff_0v735_m40c
     - 10.3 ps
     - 6.0 ps
     - −5.0 ps

In MDLL mode they stayed within 1.8 ps. A charge error that is the same in both gears weighs 23 times
more in PLL mode, where Icp is 6 µA. The PFD's outputs reach the switches' gates with edges of about
25 ps, and a switch turns on and off where its gate crosses a level that follows VCTRL, so the UP pulse
that reaches VCTRL grows and the DN pulse shrinks as VCTRL rises. The switches' own charge sets the
level of the curve and their widths set its balance.

The switches were swept at tt in the same scratch testbench, with the gear's match read at
ss_0v665_125c, where its headroom is least. The MDLL-mode zeros come from the committed form of the
charge testbench, run the same way.

.. list-table::
   :header-rows: 1

   * - PMOS, NMOS fins
     - PLL-mode zero, low end, VMID, high end
     - MDLL-mode zero at VMID
     - MDLL-mode match at ss, 125 °C
   * - 48, 32
     - 10.8, 5.4, −5.2 ps
     - −1.1 ps
     - 1.9 %
   * - 48, 16
     - 11.1, 7.0, −2.9 ps
     - 
     - 1.4 %
   * - 32, 24
     - 6.4, 2.4, −6.1 ps
     - 
     - 3.2 %
   * - 24, 32
     - 4.0, −0.5, −8.5 ps
     - 
     - 5.8 %
   * - 32, 48
     - 3.9, −1.0, −9.8 ps
     - 
     - 3.8 %
   * - 40, 56
     - 4.0, −0.9, −10.1 ps
     - −4.5 ps
     - 2.8 %
   * - 40, 40
     - VMID only, 2.2 ps
     - −3.0 ps
     - 
   * - 48, 48
     - VMID only, 2.3 ps
     - −2.5 ps
     - 2.2 %

A wider NMOS switch moves the PLL-mode zero down and the MDLL-mode zero down too, because its slower
DN edge shortens the DN pulse, which weighs in proportion to the current. No size puts both near zero.
The pump now has 48-fin switches on both sides, which leaves about 2.3 ps in PLL mode and −2.5 ps in
MDLL mode at VMID and tt. The slope of about 14 ps over the window in PLL mode is not removed.
