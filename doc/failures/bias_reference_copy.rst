IBN diode fed by a sink
=======================

The first ten-bit reference took IREF into a long-channel diode and made IBN with an NMOS copy of it
drawing 10 µA from the IBN diode, which is an NMOS too. Both devices sank current, so nothing sourced
the IBN diode and IBN sat at 0 V. The pump's tail, the reference rail and the V-to-I tails all run from
IBN, so they were off in the first tuning runs at ss and ff, and the frequencies of those runs are void.
A 24 ns run of the ring at ff, −40 °C, code 0, saving the bias nodes, showed IBN at 0 V.

The NMOS copy now draws its 10 µA from the pump's PMOS diode (IBP), and a PMOS copy of that diode feeds
the IBN diode. IBN and IBP keep the density of 1 µA a fin at l = 60 nm that the pump, the rail and the
V-to-I tails were sized for, and the bias still holds 44 devices.
