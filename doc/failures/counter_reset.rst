Counter release glitch
======================

A ripple-counter stage with a weak PMOS reset, whose clock was high during reset, evaluated on the
release of DIV_EN and advanced the count by one. The counter was rebuilt so that stages 2 and 3 are
clocked from the X node of the stage before, and every stage sees its clock low while it is held in
reset. A reset in the middle of a count and its release now give the window on the 16th edge.
