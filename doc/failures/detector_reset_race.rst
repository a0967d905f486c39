Detector reset with the feedback clock low
==========================================

With the feedback path rebuilt through the DC-coupled restorer, DIV was the restored N4 edge gated by the
select window, which closes about 60 ps after the natural edge, so DIV was only 27 ps wide. The DN
flip-flop took 58 ps to rise and DIV was low again when the reset came. The reset ends as soon as
either flip-flop has cleared, and the UP flip-flop, whose clock was still high, cleared first. The DN
flip-flop, which must discharge its first node against the PMOS that its low clock turns on, did not
finish, DN stayed high for the whole reference period and VCTRL fell by 68 mV. In the next period UP
stuck the same way, VCTRL rose by 165 mV and the loop lost the count.

The window gate is now a hold gate, Y = A and (EN or Y): the window still selects the natural edge, but
DIV then stays high until N4 falls, about half a ring period. The detector's reference input passes an
identical gate with EN tied high. Both flip-flops are now clocked high when the reset comes, and the
first three periods of the settle deck show UP and DN pulses of 28 to 38 ps.
