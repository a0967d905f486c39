Lock window from two stages between taps
========================================

The first tracking window detector ran each input down a chain of inverters on the REF rail and took
an early tap after the first stage and a late tap after the third, each brought to VDD by an rvt
inverter. Each input's late tap clocked a sampler whose data was the other input's early tap, so the
half-width was the delay of the two stages between the taps. The delay tracked the ring, but the window
was too wide. With stages of one fin it was −18.5 / +19.5 ps at tt and 25 °C, −19.5 / +20.5 ps at ss
and 125 °C and −17.4 / +18.4 ps at ff and −40 °C. Wider stages brought it down only to ±16.6 ps
(one fin and a one-fin tap), ±15.6 ps (two fins) and ±14.5 ps (four fins) at tt, because two stages
at fanout one cannot be made much faster and the samplers add about 4 ps of aperture of their own.
These figures are from a scratch deck of the detector alone on the schematic, outside the repository,
with the cells of commit 3173151 and the variants' devices, the skew swept by 1 ps.

The window is now the difference between two branches from the first stage. Both branches have two
stages and end in the same tap load, and the late branch carries a load stage of twice its fins on its
middle node. Their difference tracks the ring in the same way, and its size is set by the load stage.
