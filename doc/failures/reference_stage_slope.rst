Reference stage faster than a ring stage
========================================

The REF stage was a dcell with its coupling gate tied to its own input, so its main inverter and its
tristate both drove B, which carries only the mux's B input and one restorer. B rose in 15 ps (10 to
90 %) against 31 to 33 ps at N4. The mux passed B about 8 ps faster than it passes A, so the
replacement stopped correcting with the reference 8 ps late at B, and the restorer on B ran 4 ps ahead
of its twin on N4. In the first settle run that held lock, e(k) settled at −9.8 ps against the 10 ps
lock limit.

The REF stage's coupling gate is now tied to the REF rail, so that only the main inverter pulls B up.
B now rises in 32 ps, within 2 ps of N4, and in the first periods of the settle deck the correction
runs towards zero error.
