Select window lifting the ring's rail at ff
===========================================

At ff, −40 °C and 250 MHz (band code 114, 4.0 GHz) the loop testbench's replacement runs read
β = 0.164 and o = −60.3 ps, against o = 0.94 ps at 300 MHz and −5.8 ps in the blocks testbench at
25 °C. Both replacement runs ended about 10 ps early against the free ring, the one whose reference
came late as well as the one whose reference came early.

The edge at the mux output moved as the reference did: 5.3 ps late for B 5.4 ps after A, and 14.0 ps
early for B 14.6 ps before A, so the B and A paths agree within 0.6 ps. The rest came afterwards.
VR rose 1.8 mV as SEL opened and 4.1 mV by the end of the replacement (7.4 mV in the window run, where
the window holds the mux output on B's idle level until SELB returns it), and took about 3.5 ns to
return. Meanwhile the ring's cycle was up to 2.1 ps short (247.7 against 249.8 ps), and the shortfall
added up to 8.0 ps over the 15 cycles that the shift is read after. The injection fit takes that
common part as the offset. These are scratch readings of the runs of ``signoff sim
signoff/wavrix.toml loop --corner ff_0v735_m40c --at fref=250e6``.

The transistor periods, seeded with the ring running slow by β(e − o) a period, ran to 24 ps and did
not hold lock, and the model on the same parameters did not lock before the step. The part of the
window that lifts VR is not isolated, and no fix is placed. A fix must keep VR quiet through the window
(the rule of the Design Review's DR-16 for REF applies to SEL as well), or the bench must separate the
rail's kick, which the pump absorbs as a frequency error, from the injection offset. The ff rows at
250 MHz stay in ``signoff/pending`` under lock, lock_offset, ref_spur and model_step.
