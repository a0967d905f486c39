Replica tap buffer on the reference
===================================

The reference's replica path into the detector first used the ring's tap buffer. That buffer couples
its input through a capacitor into a self-biased inverter with a 0.7 ns time constant, which suits the
4 GHz ring nodes but not a 250 MHz reference. The buffer drifted back to its trip point within each
half-period and REFR chattered, so the detector saw 137 reference edges in 40 periods and the pump ran
VCTRL into the upper rail.

The replica path now ends in a DC-coupled level restorer (an rvt PMOS of one fin and an lvt NMOS of four
fins on VDD, then a VDD inverter), whose rising delay at tt is 15.7 ps against the tap buffer's 15.6 ps.
Only the rising edge of REFR is compared.
