Real-number model
=================

Design
------

The model (``model/wavrix_model.sv``) describes the loop once per reference period. Every block is a
SystemVerilog module in its own file, holds its state in ``real`` variables and updates it on the rising
edge of REF, so that the whole loop advances by one sampled step per period. Inside a period the pump
current is piecewise constant, and the filter is solved exactly over it. The model needs Verilator with
``--timing`` (``model/verilate.py`` builds it) and reads its parameters from ``wavrix_parameters.svh`` on
the include path.

The die temperature is an input. The ring's frequency scales with it, and β, o, the window's lead and
lag, INWIN, the reset pulse, the pump's mismatch and its compliance are each taken linearly between their
values at −40, 25 and 125 °C (``wavrix_model.sv``), which the blocks testbench measures.

The quantity that every block works on is the error at the detector, e(k), the natural edge of ring 0
less the reference edge in period k. A positive e(k) means that the ring is late. Per period it obeys

    e(k+1) = e(k) + 16·T0(V(k)) − Tref − r·β·(e(k) − o) − p·e(k)

where V(k) is VCTRL's charge-weighted value (C1·V1 + C2·V2)/(C1 + C2) at edge k and r is 1 while the
counter runs with REPL_EN high. The term p·e(k) is the ring time gained from VCTRL's excursion above
V(k) during the period. It holds the proportional kick through R and the first period of the pulse's
integral step, because the pulse comes at the start of the period, and it carries the part of earlier
kicks that outlasts one period. Tref is the measured interval between the two reference edges, so a
change of ``reference_shift_ps`` enters as a phase step.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - file
     - equations
   * - ``bias_model.sv``
     - Ring current relative to the one at BAND_MID and VMID,
       I = exp(BAND_STEP·(4·b − BAND_MID)) + KV_HZ_PER_V/F_MID_HZ·(V − VMID_V), with b = BAND[9:2].
       VMID is VMID_V.
   * - ``ccro_model.sv``
     - f = F_MID_HZ·I·θ(T), with θ linear from F_COLD_RATIO at −40 °C through 1 at 25 °C to
       F_HOT_RATIO at 125 °C. The frequency of the first half of the period is taken at the falling
       edge, so a band change made there acts for the second half only. Kv = KV_HZ_PER_V·θ(T). The
       error recursion above, and the window clip and slip count below.
   * - ``selcnt_model.sv``
     - Divide by 16, held while DIV_EN is low. The count restarts on the first ring edge after DIV_EN
       rises, and its 16th edge is compared with the next rising REF edge. SEL, and with it r, is
       the count gated by REPL_EN.
   * - ``pfd_model.sv``
     - UP lasts max(e, 0) + t_rst and DN lasts max(−e, 0) + t_rst, both capped at the period, with
       t_rst the reset pulse at the die temperature. With the counter held there is no FB edge, and UP
       stays high for the whole period. EL is high when e > 0 and INWIN when \|e\| is within INWIN at
       the die temperature, both set once the reset pulse has ended.
   * - ``cp_model.sv``
     - Icp·(1 + m/2) up and Icp·(1 − m/2) down, with m the mismatch at the die temperature, off while
       CP_EN is low. With REPL_EN high Icp is ICP_A·GEAR.
   * - ``lf_model.sv``
     - VCTRL on C2, R in series with C1, each times its spread (RSPREAD, CSPREAD). With REPL_EN high R
       is divided by GEAR. For a constant current the charge-weighted voltage rises at
       I/(C1 + C2) and the difference V2 − V1 relaxes to I·R·C1/(C1 + C2) with
       τ = R·C1·C2/(C1 + C2), which is solved in closed form over each segment of the period. VC_PRE
       sets both capacitors to VMID. Both voltages are clamped to the pump's compliance at the die
       temperature.
   * - ``vcwin_model.sv``
     - VC_HI is VCTRL > VC_HIGH_V and VC_LO is VCTRL < VC_LOW_V, sampled on the rising edge of REF.

The controls (CP_EN, VC_PRE, DIV_EN, REPL_EN) are sampled on the rising edge of REF and act for the
period that it starts. The logic changes them on the falling edge, so each takes effect at the next
rising edge.

Band code
---------

The circuit's bias takes an eight-bit code, which the top drives from the logic's BAND[9:2], so
BAND[1:0] reach no finger. Of the sixteen fine steps of a band step, three in every four leave the ring
where it was and the fourth moves it by a whole step of the eight-bit code. The bias model takes the
band in the same way: it clears BAND[1:0] before it applies the step, so that the ramp, the reference
step and the logic testbench see the steps that the bias makes rather than a finer band. BAND_STEP is
kept as the blocks testbench writes it, a quarter of the measured eight-bit step, so one code of
BAND[9:2] moves the frequency by a factor of exp(4·BAND_STEP). BAND_MID must be a multiple of four,
because the ring is measured at a code of BAND[9:2], and the model stops with a fatal error on any
other value. The testbenches that pick a manual band (the ramp, the reference step and the logic
testbench) round it to a code of BAND[9:2].

Window and slips
----------------

SEL opens the window's lead before the natural edge at the mux and closes its lag after it, both at
the die temperature. A reference edge outside that window is not passed, and the mux switches at the
window's edge instead, so the replacement moves the ring by β·(clip(e) − o), with e clipped to the lag
below and the lead above. The ``slips`` output counts:

- in MDLL mode, every clipped replacement and every period with \|e\| beyond half a ring period;
- in PLL mode, every period with \|e\| of a reference period or more, where the detector loses an edge.

Note that the restart rule leaves the first comparison after DIV_EN rises on a rising REF edge with
e = 16·T0 − Tref − φ·T0, where φ is the ring's fractional phase at the restart (0 ≤ φ < 1). That first
error therefore reads early by up to one ring period, as the transistor counter does, and logic that
decides a band bit from it must allow for that offset.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - ``ref_clock``
     - output
     - REF at FREF_HZ, rising edges moved by ``reference_shift_ps``
   * - ``band[9:0]``
     - input
     - band code, BAND[9:4] coarse and BAND[3:0] sixteenths, of which the bias takes BAND[9:2]
   * - ``cp_en``, ``vc_pre``, ``div_en``, ``repl_en``
     - input
     - the logic's controls
   * - ``el``, ``inwin``, ``vc_hi``, ``vc_lo``
     - output
     - detector and window comparator outputs, asynchronous to the logic
   * - ``temperature_c``
     - input
     - die temperature, −40 to 125 °C (an assertion fails outside)
   * - ``reference_shift_ps``
     - input
     - reference phase; a change is a phase step, taken at the edge after the next falling edge
   * - ``error_ps``
     - output
     - e(k)
   * - ``vctrl_v``
     - output
     - VCTRL at the latest rising REF edge
   * - ``slips``
     - output
     - cycle slips so far

Parameters
----------

The parameter sets are ``tests/cases/model_<corner>.svh``, one ``localparam real`` a line, each with
the run that gave it. Their values were typed in from the blocks testbench's parameter file and figures
in the clean-clone sign-off run of 00e2167 on main (``bash .ci/run`` on a clean clone), and the pump's
mismatch and compliance at −40 and 125 °C from that run's pump sweep tables, read with the testbench's
own formulas. The testbench writes the same rows in its run (``make blocks CORNER=...``).

.. list-table::
   :header-rows: 1

   * - name
     - unit
     - meaning
     - tt
     - source in the blocks testbench
   * - FREF_HZ
     - Hz
     - reference frequency
     - 250e6
     - the run's reference
   * - VDD_V, VMID_V
     - V
     - supply and the precharge level
     - 0.70, 0.35
     - corner, bias ladder
   * - F_MID_HZ
     - Hz
     - ring at VMID, BAND_MID and 25 °C
     - 4.00483e9
     - ring runs at VMID ± 20 mV
   * - BAND_MID
     -
     - code at F_MID_HZ, a multiple of four
     - 456
     - code nearest 16·fref at VMID, the 8-bit code 114 times 4
   * - BAND_STEP
     -
     - a quarter of the fractional frequency step of one code of BAND[9:2]
     - 0.000646
     - finger currents through the ring's measured f(I)
   * - KV_HZ_PER_V
     - Hz/V
     - ∂f/∂VCTRL
     - 0.6240e9
     - ring runs at VMID ± 20 mV
   * - F_COLD_RATIO, F_HOT_RATIO
     -
     - f at −40 °C and 125 °C over f at 25 °C
     - 0.9810, 1.0273
     - ring runs at BAND_MID and VMID
   * - BETA
     -
     - share of a replacement that the array keeps
     - 0.1807
     - single replacements at ±10 ps
   * - OFFSET_PS
     - ps
     - o, the detector error at which a replacement leaves the ring's phase
     - 1.35
     - the same replacements
   * - WINDOW_LEAD_PS, WINDOW_LAG_PS
     - ps
     - SEL rise before, and SELB rise after, the natural edge
     - 64.48, 70.80
     - window runs
   * - RESET_PULSE_PS, INWIN_PS
     - ps
     - detector reset pulse and lock window
     - 13.77, 10.52
     - shortest UP or DN pulse; 1 ps skew steps read at the flip-flops, the smaller sign
   * - ICP_A, ICP_MISMATCH
     - A
     - pump current and its up-down mismatch
     - 6.03e-6, 0.0046
     - pump DC sweep at VMID, and worst across the vcwin window
   * - GEAR
     -
     - Icp factor and R divisor with REPL_EN high
     - 23.4
     - pump DC sweep in both gears
   * - R_OHM, C1_F, C2_F
     - Ω, F
     - filter, nominal
     - 72e3, 6.5e-12, 50e-15
     - the lf netlist
   * - RSPREAD, CSPREAD
     -
     - the corner's spread of R and of C
     - 1.0, 1.0
     - corner
   * - VC_HIGH_V, VC_LOW_V
     - V
     - window comparator thresholds
     - 0.4697, 0.2740
     - vcwin ladder taps at its operating point, offsets not included
   * - VCTRL_MIN_V, VCTRL_MAX_V
     - V
     - pump compliance
     - 0.16, 0.61
     - pump currents within 10 % of their value at VMID

The rows above are at 25 °C. BETA, OFFSET_PS, WINDOW_LEAD_PS, WINDOW_LAG_PS, RESET_PULSE_PS, INWIN_PS,
ICP_MISMATCH, VCTRL_MIN_V and VCTRL_MAX_V each have two more rows, at −40 °C and at 125 °C, named with
COLD or HOT before the unit (BETA_COLD, INWIN_HOT_PS, VCTRL_MIN_COLD_V). Between −40 and 25 °C and
between 25 and 125 °C the model takes each linearly from its two rows, so its least over the range is at
one of the three measurements. The blocks testbench runs its replacements at 25 °C only, so its BETA,
OFFSET_PS and RESET_PULSE_PS rows at −40 and 125 °C hold the 25 °C value and say so. The loop testbench
measures at the corner's own temperature and writes that value in all three rows, which leaves the
model flat in temperature there, as its frequency ratios of one do.

The rows that differ over temperature at tt:

.. list-table::
   :header-rows: 1

   * - name
     - −40 °C
     - 25 °C
     - 125 °C
   * - WINDOW_LEAD_PS
     - 66.01
     - 64.48
     - 62.60
   * - WINDOW_LAG_PS
     - 68.79
     - 70.80
     - 73.31
   * - INWIN_PS
     - 10.52
     - 10.52
     - 10.51
   * - ICP_MISMATCH
     - 0.0037
     - 0.0046
     - 0.0173
   * - VCTRL_MIN_V, VCTRL_MAX_V
     - 0.185, 0.62
     - 0.16, 0.61
     - 0.15, 0.60

Fitting
-------

The tuning curves at −40, 25 and 125 °C give F_MID_HZ, BAND_STEP, KV_HZ_PER_V and the two temperature
ratios (Blocks testbench, Tuning curves). Single replacements shifted by ±10 ps give BETA and OFFSET_PS. The window
lead and lag, INWIN, the pump's mismatch across the VCTRL window and its compliance are read from their
own runs at each of the three temperatures, and the detector's reset pulse, the pump's current and the
comparator thresholds at 25 °C. The model takes GEAR as the factor on both Icp
and R; the filter's R2 is sized for 25, so the model's MDLL-mode R is 7 % above the circuit's at tt.

Loop analysis
-------------

``model/loop.py`` takes a parameter set and prints the charge-pump loop in PLL mode and the sampled
MDLL loop. In PLL mode L(s) = Icp·Kv·Z(s)/(16·s)·exp(−s·Tref/2), with Kv in Hz/V and the exponential
standing for the detector's sampling delay. The closed-loop −3 dB bandwidth and the phase margin are
taken as the worst over R and C at 0.8, 1.0 and 1.2 of nominal and Icp·Kv at 0.7, 1.0 and 1.4 of
nominal, which a measured spread replaces through ``--gain-spread``.

In MDLL mode the recursion is written with three states: e(k), the frequency error
y(k) = 16·T0(V(k)) − Tref, and the part w(k) of earlier kicks still to come:

    e(k+1) = (1 − β − p)·e(k) + y(k) − (1 − a)·w(k)
    y(k+1) = y(k) − g·e(k)
    w(k+1) = a·(w(k) + q·e(k))

with the geared Icp and R, q = Icp·Kv·R·(C1/(C1 + C2))²/f for the whole kick,
a = exp(−Tref·(C1 + C2)/(R·C1·C2)), g = 16·Icp·Kv/(f²·(C1 + C2)) and p = g + (1 − a)·q. The poles,
their damping, the periods for a 10 ps error to settle within 1 ps and the peak error of a ramp of the
ring's own period are printed. The ramp moves 16·T0 by the whole temperature swing of F_COLD_RATIO and
F_HOT_RATIO in 200 µs.

The figures are printed by the blocks testbench at each corner, and the same figures come from
``python3 model/loop.py tests/cases/model_<corner>.svh`` (Loop filter and MDLL-mode gear, Loop figures, tabulates them).

Temperature ramp
----------------

``model/benches/ramp.sv`` runs ``wavrix_ctrl`` in the loop with the model. It sets the manual band to
the code that puts the ring at −40 °C on 16·fref at VMID, so that the search is skipped, and enables
drift tracking with an interval of 32 periods, which the register stores as its floor of 62. Once LOCK
is high it waits 200 periods, then ramps the die from −40 to 125 °C in 200 µs and back in 200 µs, moving the temperature once a period, so that
every parameter that follows temperature moves with it. Over the ramp it reads, once a period, the
following figures.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``ramp_cycle_slips``
     - slips counted by the model
   * - ``ramp_lock_losses``
     - falling edges of LOCK
   * - ``ramp_band_steps``
     - changes of BAND[9:4]
   * - ``ramp_peak_error_ps``
     - largest \|e\|
   * - ``ramp_inwin_margin_ps``
     - least of INWIN − \|e\|, with INWIN at the die temperature
   * - ``ramp_window_margin_ps``
     - least of lead − e and lag + e, with the window at the die temperature

It also prints LOCK at the end. A loss of lock in the ramp goes through the search, which counts no
slip, so the slip count alone cannot see it. The drift_no_loss row reads ``ramp_lock_losses`` with a
limit of 0, beside drift_no_slip on the slips. A run that does not lock within 20 000 periods prints
``ramp_start_locked = 0`` and none of the ramp's figures, so the rows that read them are not measured.
``python3 model/ramp.py PARAMETERS FOLDER`` builds and runs it, prints the figures and fails on any
build or run error or a missing figure. The blocks testbench runs it on the parameter file of its run.

The figures below are from the model with the bias taking BAND[9:2]. The first four rows are on the
committed parameter sets (``python3 model/ramp.py tests/cases/model_<corner>.svh FOLDER``), with the
peak in lock read from a copy of the ramp testbench that also prints every period in which INWIN or
LOCK is low. The last two rows are on the blocks testbench's parameter files of the clean-clone
sign-off run of 8b427d3, copied from that run and run in the same way, with the earlier model, which
applied BAND_STEP at every ten-bit code, and with this one.

.. list-table::
   :header-rows: 1

   * - figure
     - tt_0v70_25c
     - ss_0v665_125c
     - ff_0v735_m40c
   * - ramp_cycle_slips
     - 0
     - 0
     - 0
   * - ramp_lock_losses
     - 6
     - 1
     - 8
   * - ramp_band_steps
     - 17
     - 1
     - 33
   * - peak \|e\| in lock, ps
     - 32.19
     - 27.56
     - 35.05
   * - slips, losses and band steps on the run of 8b427d3, earlier model
     - 0, 0, 7
     - 0, 0, 1
     - 0, 0, 8
   * - slips, losses and band steps on the run of 8b427d3
     - 0, 6, 17
     - 0, 1, 1
     - 0, 8, 33

Every code of BAND[9:2] that a band step crosses in lock loses lock. The first one comes at −0.4 °C
at tt, 85 °C at ss and −10 °C at ff. The error rises to 27.6 to 35.2 ps over about eight periods,
inside the window's lead, so nothing slips. It stays outside INWIN for longer than the 16 periods that
the loss counts ignore after a fine step, and the run count declares a loss three periods later. The
search that follows sets ``ramp_peak_error_ps`` and the two margins (2.4 to 4.0 ns), which is why they
are not tabulated. The peak scales with the step that the bias makes, 4·BAND_STEP, and with the
earlier model's step of BAND_STEP the same ramp left 7.4 to 9.9 ps.

The tracker's own settings do not bring the ramp back. Each was run on the parameter files of 8b427d3
with a copy of the ramp testbench that also prints every period in which INWIN or LOCK is low:

.. list-table::
   :header-rows: 1

   * - change in a copy of the logic
     - losses at tt, ss, ff
     - peak \|e\| in lock, ps
     - periods in a row without INWIN in lock
   * - none (interval 62 periods, the register's floor)
     - 6, 1, 8
     - 32.19, 27.58, 35.16
     - 18
   * - interval of 255 periods
     - 5, 1, 8
     - 32.19, 27.58, 35.16
     - 18
   * - four steps of four codes, so that each step is one code of BAND[9:2]
     - 6, 1, 8
     - 32.19, 27.58, 35.16
     - 18
   * - 64 periods ignored after a fine step, against 16
     - 0, 0, 0
     - 32.19, 27.58, 35.16
     - 27, 33, 20

The interval and the size of each step change neither the peak nor its length, because a single code
of BAND[9:2] sets both and the loop's gain β + p is fixed by the circuit. The longer blank keeps LOCK
high for up to 33 periods with the error at two to four times INWIN, and it goes against the rule
that a blank holds the loss counts rather than hiding them, so it is not taken. The loop needs a finer
band in the circuit (the ten-bit bias) or a smaller step per code. With BAND_STEP at a quarter of the
measured value on the tt set, a bias four times finer, the ramp keeps lock with a peak of 8.0 ps and no
slip, and with the pump's mismatch at 125 °C raised to 0.6 there it loses lock with no slip
(``tests/test_model_ramp.py``).

Before the window comparator's ladder moved, the ramp at ss lost lock once: VCTRL stopped at the pump's
limit above the low threshold (design note: Window comparator below the pump's range).

Reference step
--------------

``model/benches/step.sv`` locks ``wavrix_ctrl`` with the model as the ramp does, on the manual band
that puts the ring on 16·fref at VMID at the die temperature, with drift tracking on. The temperature
stays at the value of ``+temperature_c`` (25 °C by default; each corner is run at its own), and the
parameters that follow temperature are taken there. Once LOCK is
high it waits 400 periods, so that e(k) has settled, reads e(k) for four periods, and in the first half
of the last of them sets ``reference_shift_ps`` to ``+step_ps`` (10 ps by default), so that the next
reference edge is the first one moved. It then reads e(k) for ``+periods`` periods (40 by default),
each 1 ps after the rising edge, once the ring has written it, and fails with an error if the edge of
period 0 is not Tref + step after the one before. It prints one line a period, ``step_error_ps_<k>``
with k = 0 the first period whose reference edge has moved and ``step_error_ps_m1`` to
``step_error_ps_m4`` the four before, then the changes of BAND, the slips and the losses of LOCK over
those periods and LOCK at the end. A run that has no LOCK at the step prints ``step_start_locked = 0``
and no e(k).

``python3 model/step.py PARAMETERS FOLDER [--temperature C] [--step-ps 10] [--periods 40]`` builds
and runs it, and fails on any build or run error and on a missing, repeated or garbled line. From Python,
``step.step(parameter_file, folder, temperature, step_ps, periods)`` returns the errors as
{k: e(k)} and the lock flag, and ``step.build`` with ``step.run`` runs one build at several
temperatures or steps. ``step.loop_step`` gives ``loop.py``'s ``mdll_response`` to the same step with the
gains, β and mismatch that the model has at that temperature and error (``loop.at_temperature`` takes a
parameter at a temperature as the model does).

A later reference (positive step) makes the ring early by the whole step in period 0. After that,
replacement and the geared pump bring e back at the rate of the MDLL-mode poles, with an overshoot of
about 1 to 2 ps for a 10 ps step, and the slow pole returns it to its value before the step. The error
before the step is not zero: with the pump's up current ICP_MISMATCH above its down current, the reset
pulse leaves net charge that only a longer DN pulse cancels, so e settles at
−RESET_PULSE_PS·ICP_MISMATCH/(1 − ICP_MISMATCH/2). A change of e then moves only the DN pulse, so the
pump current that closes the loop is ICP_A·GEAR·(1 − ICP_MISMATCH/2), while Kv is KV_HZ_PER_V times the
ring's temperature scale and R and C carry the corner's spread. ``loop.py``'s ``mdll_response`` with
those gains (``step.loop_step``) gives e(k) − e(−1) to within 0.005 ps of the model over the 40 periods
at every corner. With the gains that ``loop.py`` takes from the parameter file (ICP_A, KV_HZ_PER_V and
the nominal R and C, at 25 °C) the recovery differs by 0.00 ps at most at tt, 0.20 ps at ss and 0.39 ps
at ff. On the known-answer set, with no mismatch and no offset, e sits at zero before the step and
the model is ``mdll_response`` as ``loop.py`` computes it, to 0.001 ps. A step that takes e through
zero changes the pump's side, and the response is then no longer one linear recursion, although with
the mismatch of 0.46 % at tt the two sides differ little: e(1) − e(−1) is 7.390 ps after a −10 ps step
and −7.394 ps after +10 ps.

The figures below are from the model on the parameter files named, each at its corner's temperature,
with a 10 ps step (``python3 model/step.py tests/cases/model_<corner>.svh FOLDER --temperature C``).
The rows of k give e(k) − e(−1) in ps.

.. list-table::
   :header-rows: 1

   * - figure
     - tt_0v70_25c, 25 °C
     - ss_0v665_125c, 125 °C
     - ff_0v735_m40c, −40 °C
   * - periods to LOCK
     - 381
     - 383
     - 334
   * - e(−1), ps
     - −0.064
     - −0.424
     - −0.025
   * - k = 0
     - −10.000
     - −10.000
     - −10.000
   * - k = 1
     - −7.394
     - −7.230
     - −7.544
   * - k = 2
     - −5.333
     - −5.136
     - −5.488
   * - k = 3
     - −3.710
     - −3.556
     - −3.785
   * - k = 5
     - −1.448
     - −1.475
     - −1.261
   * - k = 10
     - 0.907
     - 0.513
     - 1.565
   * - k = 15
     - 1.294
     - 0.861
     - 1.867
   * - k = 20
     - 1.128
     - 0.819
     - 1.372
   * - k = 30
     - 0.626
     - 0.584
     - 0.402
   * - k = 39
     - 0.334
     - 0.414
     - 0.063
   * - first k with e(k) ≥ e(−1)
     - 8
     - 8
     - 7
   * - overshoot, ps (at k)
     - 1.294 (15)
     - 0.868 (16)
     - 1.909 (13)
   * - periods until within 1 ps of e(−1)
     - 23
     - 6
     - 24
   * - largest difference from ``step.loop_step``, ps
     - 0.0034
     - 0.0045
     - 0.0045
   * - largest difference from ``mdll_response`` with the file's gains, ps (at k)
     - 0.00 (5)
     - 0.20 (14)
     - 0.39 (12)
   * - band changes, slips, losses of LOCK
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0

With the bias taking BAND[9:2] the manual band is the nearest code of BAND[9:2], which changes the
periods to LOCK (292, 231 and 229 before) but none of the rows of e(k) to the 0.001 ps printed; the
rows from ``step.loop_step`` and ``mdll_response`` were not run again.

The step takes \|e\| beyond INWIN for one period at ff (10.03 ps against 9.53 ps at −40 °C) and
for none at tt and ss, far short of the 32 periods without INWIN that declare a loss, and LOCK holds.

Jitter budget
-------------

``model/jitter.py`` estimates the random jitter at 4 GHz from the blocks testbench's ISF and ``.noise``
tables. It shapes the free-running ring's phase noise by the replacement and the pump's paths with the
MDLL-mode matrix above, and prints the total and each source's share apart from the offset's
deterministic pattern. Its method, assumptions and figures are in the Jitter budget document.

Limits of the model
-------------------

- The parameters that follow temperature are linear between three measurements. β, o and the reset
  pulse are measured at 25 °C only and held over temperature, and the pump's current, Kv, BAND_STEP,
  VMID and the comparator thresholds are taken at 25 °C.
- The ring's frequency is exponential in the band code and linear in VCTRL, with one Kv per corner.
- The detector pairs each FB edge with one REF edge per period, so frequency detection far from lock
  is only the pump held on for whole periods.
- The pump's compliance is a clamp on both filter voltages, and the kick's integral is not clamped
  with them.
- Noise is not modelled in the time steps.
