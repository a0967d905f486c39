Detector state at the replacement runs' start
=============================================

At −40 °C no operating point of the top is found, so the window, free and replacement runs start with
``uic`` and an 8 ns preroll (Blocks testbench). The select counter's nodes that ``uic`` leaves at zero
open two short SEL pulses in the first 0.5 ns and pass one DIV pulse through the divider's hold gate,
although DIV_EN is low. That pulse sets DN, and with REF idle until the measured window nothing clears
it. In the loop testbench at ff, −40 °C and 250 MHz (band code 113) the DIV pulse came 0.50 ns after the
start, DN rose 0.53 ns after the start and held for 11.8 ns, until the replacement's REFD edge at the window.
DN's release there kicks the pump's bias lines and VR (design note: Select window lifting the ring's
rail at ff), and the injection fit read o = −50.1 ps. These are readings of the waveforms of
``signoff sim signoff/wavrix.toml loop --corner ff_0v735_m40c --at fref=250e6`` on 506317f.

Clearing in the preroll
-----------------------

The detector's three states (idle, UP held, DN held) step with its inputs like a counter that
saturates at one either way: a REF edge steps up, a DIV edge steps down. No sequence of REF edges
alone brings an unknown state to idle, but two REF edges and then one DIV edge always do. A run that
takes the preroll therefore gets two REF pulses of 0.4 ns at 1.5 and 2.5 ns from its start, which leave
UP held from any state, and DIV_EN high from 2.8 ns for one reference period and 0.9 ns, whose one
counted window clears UP about 1 ns before the preroll ends at 250 MHz. The counter is then reset and
released 0.2 ns after the preroll, as before. The reset must come soon after the counted window. With
DIV_EN falling at 7.7 ns at every reference, the blocks testbench at ss stopped in its window run at
−40 °C and 4.8 GHz: the reset came 1.4 ns after the counted window, opened one more window 0.15 ns later,
and its DIV set DN again (``signoff sim signoff/wavrix.toml blocks --corner ss_0v665_125c`` on 81706d3).
At 250 MHz the two timings are the same. On 60f66b8 the same command ran through, every window run at −40 °C cleared and
checked, and printed β = 0.2019, o = 6.011 ps and vr_window_move_mv = 8.207 in 27.16 CPU minutes. That window runs with REF idle, so it passes B's static level and moves ring 0's edge, but it
does so in every run at the point, and the free and replacement runs still share their history up to
the measured window.

Every window, free and replacement run then fails, naming UP or DN and the time, unless both are low
from the end of the preroll (or the start, for a run from the operating point) to half a ring cycle
before the natural edge of the measured window, and in the free run to its end. Runs from the
operating point have no preroll, so they are checked and not cleared. The transistor periods start
with ``uic`` under the control logic, which holds DIV_EN low for its first 6 ns, and they are not
cleared either. The loop testbench prints ``cycles_detector_idle``, which is 1 when UP and DN are low
from the start to half a ring cycle before the first window.

Results
-------

Both runs are ``signoff sim signoff/wavrix.toml loop --corner ff_0v735_m40c --at fref=250e6`` on the
schematic, before on 506317f and after on 81706d3. In the second, the clearing sequence ran as
intended: the first REF edge cleared DN, the second set UP, and the counted window's DIV cleared it
1.1 ns before the preroll ended.

.. list-table::
   :header-rows: 1

   * - figure
     - before
     - after
   * - β
     - 0.1639
     - 0.1262
   * - o (``injection_offset_ps``)
     - −50.118 ps
     - −10.352 ps
   * - ``vr_window_move_mv``
     - 4.678
     - 4.800
   * - ``cycles_detector_idle``
     - not printed
     - 1
   * - ``fitted_lock_held``, ``cycles_lock_held``
     - 1, 0
     - 1, 0
   * - cycle errors at the mux, periods 0 to 5
     - 5.5, 15.7, 20.1, 22.8, 24.1, 24.2 ps
     - −2.2, 12.3, 19.4, 24.4, 27.5, 29.0 ps
   * - ``spur_dbc``
     - −28.21
     - −26.89
   * - ``model_step_err_pct``
     - not printed
     - 1044.59
   * - CPU minutes of the run
     - 28.55
     - 27.57

The clearing removed about 40 ps of the offset, and the replacement runs now hold whole UP and DN
pulses, so model_step is measured. The periods still do not hold lock. They were seeded from the
fitted settle's error, because the charge testbench's curve in MDLL mode failed in that run, and they
ran to 29 ps, where β(e − o) with this run's β and o would take back 5.0 ps a period, far more than
the seed set the ring slow by, since the seed put the first error at −2.2 ps. The replacement runs' o therefore still does not describe the locked loop at ff and
250 MHz, against o = 0.69 ps at 300 MHz. What moves it further is not isolated. The select window's
lift of VR (4.8 mV, reference idle) is the remaining known candidate.

The free ring after the clearing
--------------------------------

At 300 MHz the clearing costs the free run its settled frequency. In the clean-clone sign-off run of
7721b2e (``make test``) the free run at ff, −40 °C and band code 190 read the ring at 4.8177 GHz over its
last eight cycles, against 4.8038 GHz without the clearing in the run of 21ddf1e, with the two Kv runs at
that code unchanged to 0.01 %. The pump's pulses of the clearing move the bias lines and VR about 1 ns
before the preroll ends, and the free run is read 7.5 ns later. The locked VCTRL therefore read 0.3496 V
against 0.3628 V, the periods seeded there found the ring slow, and they ran to 18.8 ps and did not hold
lock, where they had held it before. The clearing must finish earlier in the preroll, or the free run
must be read after VR has settled, before the loop testbench holds lock at ff and 300 MHz again.

The free run was then run alone at that point (band code 190, VCTRL 0.3741 V), through the bench's own
``Bench.held`` on f213643 and 20 ns longer than the testbench runs it. These were scratch runs, which no
make target records. With the clearing as built, UP was high from 1.63 to 6.33 ns into the preroll.
As the counted window closed, VR rose by 5 mV and the ring's period fell from 208.4 to 205.8 ps. The
period then recovered with a time constant of about 9 ns (a fit of one exponential from 3 ns after the
preroll on), while VR, IBN and VBP moved with it. The same run without the clearing, in which the
detector stayed idle, settled within 2 ns of the preroll's end and moved by less than 0.003 % after
that. The table gives the ring's frequency over eight cycles that end at the given time after the
preroll.

.. list-table::
   :header-rows: 1

   * - clearing in the preroll
     - 7.5 ns, GHz
     - 12 ns, GHz
     - 22 ns, GHz
   * - as built
     - 4.8177
     - 4.8146
     - 4.8104
   * - REF pulses at 4.6 and 5.2 ns, UP held 1.56 ns
     - 4.8158
     - 4.8135
     - 4.8097
   * - as built, CP_EN low from 1.3 to 7.03 ns
     - 4.8177
     - 4.8147
     - 4.8104
   * - as built, REPL_EN low from 1.3 to 7.03 ns
     - 4.8090
     - 4.8085
     - 4.8084
   * - none
     - 4.8081
     - 4.8083
     - 4.8084

The first row repeats the sign-off run's 4.8177 GHz. The pump is not the cause, because with the pump
disabled through the clearing, or with UP held a third as long, the tail was the same. The tail
follows the counted window in MDLL mode: with REF idle, B sits high and the open window passes it,
which moves ring 0's edge to the window's opening. Which node holds the slow part was not isolated.
With REPL_EN low the window does not open SEL and no tail follows, but the gear's return as REPL_EN
rises moved the ring to 5.0 GHz, and it settled within 0.01 % only about 8 ns after the preroll. That
clearing would need a longer preroll in every cleared window, free and replacement run of both
testbenches, so it is not used.

The loop testbench now runs a cleared free ring 22 ns longer, 29.5 ns after the preroll at 300 MHz,
and reads the preset over its last 16 cycles. The run fails unless their mean period lies within
0.02 % of that of the 16 cycles before them. In the scratch run as built, that test passed from about
25 ns after the preroll, and at 27 ns the reading (4.8095 GHz) lay 0.02 % above the ring without the
clearing. Note that a comparison of short spans does not see a tail this slow: over eight cycles the
same test passed from about 12 ns, with the ring still 0.12 % fast. A comparison can also pass at a
turn of the recovery, as the run with the later REF pulses did over 16 cycles at 7.5 ns, 0.17 % fast.
The run's length is therefore set from these waveforms, and the test guards it. The window and
replacement runs keep their length, since the replacements are read against the free run over the
same span and share its history. A free run from the operating point is not cleared, and runs 2 ns
longer so that the test reads past its start (Loop testbench).

With that change the loop testbench held lock at ff and 300 MHz again (``signoff sim
signoff/wavrix.toml loop --corner ff_0v735_m40c --at fref=300e6`` on 23e6f7e, schematic). The free ring
read 4.7991 GHz at band code 190 with its mean period moving 0.0107 % over the read, the preset came to
0.3614 V against 0.3628 V in the locked periods, and the periods gave an offset of 0.92 ps and a spur of
−44.66 dBc.

In the clean-clone sign-off run of 23e6f7e (``make test``, schematic) both ff points held lock. At
300 MHz the figures repeat those above. At 250 MHz the free ring's period moved 0.0140 % over the
read, and the periods held lock with o still at −10.36 ps: their errors at the mux ran −2.2, 3.3, 4.0,
4.3, 4.1 and 3.7 ps over periods 0 to 5, against 29 ps before, with a spur of −43.88 dBc and a
model_step of 8.61 %. The run away from lock at 250 MHz therefore also came from the preset read off
the free ring's tail, not from o. The charge testbench's MDLL-mode runs stopped in that run, so no
offset is printed there.
