Capacitor on the reference input
================================

At ff and 250 MHz the loop testbench stops in a ring run at −40 °C (band code 115, VCTRL 0.3475 V)
with a time step too small at IREF, after a ``uic`` start, trapezoidal and Gear both, with a singular
matrix reported at a device's thermal node shortly before. A 5 or 20 fF capacitor from IREF to VSS
carried that deck through with trapezoidal integration (scratch runs of the sign-off run's deck of
79f6544), so 20 fF was placed in the bias block, beside its other decoupling.

In the clean-clone sign-off run of de8216f the ring run at code 0 and −40 °C then stopped in the same
way at ff, in the blocks testbench and in both loop runs, where it had run through without the
capacitor; a scratch run of that deck without it ran through again. The capacitor moved the stop
rather than removing it, and was taken out. The stop is a numerical one of the ``uic`` start at −40 °C,
where the top has no operating point; it stands in ``signoff/pending`` as loop_ff_start.

A last start with Gear at a step of at most 1 ps carried that ring run through (its 4.2 ps step
stopped 0.37 ns in, trapezoidal and Gear both), so the stop is now met by the step and not by the
circuit (Blocks testbench, Ring runs).
