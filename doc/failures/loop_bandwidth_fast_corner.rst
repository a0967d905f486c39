Loop bandwidth at the fast corner
=================================

With R1 = 100 kΩ, C1 = 5 pF and the pump at 5 µA, the blocks testbench's loop analysis gave a PLL-mode
closed-loop bandwidth of at most 9.32 MHz over the R and C spread and the band at tt, but 12.29 MHz at
ff, past the specification's 10 MHz. Kv at 16·fref is 0.77 GHz/V at ff against 0.62 at tt and 0.52 at
ss, and the measured Icp is 6.0 to 6.1 µA, so the loop gain spans 1.5 times over the corners on top of
the spread's 3.6 times. The worst phase margin, 64.7°, was also at ff, where the half-period sampling
delay costs most.

R1 is now 72 kΩ and C1 6.5 pF, which lowers the loop gain by 0.72 and keeps the zero near 0.34 MHz.
A pump current of 0.8 times with R1 = 85 kΩ and C1 = 6 pF gave about the same in the loop model, but
would have changed the gear's ratio. The blocks testbench's runs at the three corners with the new
values gave 1.6 to 7.8 MHz and at least 65.9°. R2 is 2.66 kΩ, so that
R1 in parallel with R2 and the gate is still R1/25 in MDLL mode. MDLL mode's integral gain falls with
the larger C1, and the model's 10 ps step takes 24 periods at tt instead of 22.
