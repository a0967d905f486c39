Reference edges on the ring's rail
==================================

VR is fed by a current, so any charge that a reference edge takes from it or couples into it shifts the
ring's period for several cycles. In the first loop the REF stage and its replica were dcells on VR, and
each rising reference edge stretched the following ring cycles by up to 4.9 ps, about 13 ps a reference
period.

The REF stage now sits on the REF rail, which a small regulator (``refrail``) holds at VR's level
without drawing from it. With only that change, the ring in the loop deck with REF running and the
replacement and pump off still moved its period by ±0.2 ps in step with the reference, for two more
reasons found in the same run:

- the window comparator, clocked by REF, kicked VCTRL by +3.5 mV and −3 mV at the two reference edges,
  with a net 0.3 mV left on the filter each time;
- the mux's B stack had VR as the source of the PMOS gated by B, so every B edge coupled into VR, which
  moved by 1.6 mV peak to peak.

The comparators now see VCTRL through 200 kΩ and 100 fF, and the mux's B stack is powered from the REF
rail. In the next run of the same deck the period stayed within 0.01 ps over four reference periods.
``settle`` prints the largest cycle stretch and the peak edge wander of that run.
