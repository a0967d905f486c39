Half-cycle reading of the settle testbench
==========================================

The settle testbench read every ring edge at VDD/4 and excluded, from its half-cycle check, the two
half-cycles around each rising edge at the mux output. The replaced edge falls there, because the mux
inverts, and at VDD/4 the ring's node spends 132 ps high and 118 ps low although at the middle of its
swing both halves are 124.5 ps (schematic, tt, settle attempt 7). The check therefore reported
10.7 ps for a duty cycle that the replacement did not cause.

All ring edges are now read at half of VR's mean over the run, where the mux and the restorers switch,
and the check excludes the half-cycles around the falling edge that the reference replaces. The sign-off
run reads 3.7 ps.
