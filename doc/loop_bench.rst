Loop testbench
==============

The ``loop`` testbench is the blocks testbench's script run with ``--loop`` (``bench/blocks.py``). It
judges the rows lock, lock_offset, ref_spur, power and model_step, the stretch rows lock_spacing and
lock_5g0, and the project's own row reference_loss. Signoff runs it once for each corner and reference
that a row asks for: 250 and 300 MHz at every corner, and 312.5 MHz at tt. Benches share no results, so each run measures again, at the
corner's own temperature, the blocks that it needs. Every figure is from the schematic (xschem leaf cells
and the SPICE levels above them, with estimated wire loads), except where a figure is named as the
model's.

Measurements
------------

Each run measures only what its fitted settle and its periods use, at the corner's own temperature
(see the blocks testbench document): the bias DC sweeps, the window comparator's taps, the ring at
band code 128 at VMID and at the top code at the upper tap, which place the code nearest 16·fref, the ring
at that code at VMID ± 20 mV (Kv and the ring's load on VR), the first select window (the blocks
testbench checks the divider's PLL-mode window), the free ring, two single replacements at ±10 ps
(β and o), the pump's DC sweep, and the charge testbench in MDLL mode at skews of 0, ±2 and ±5 ps. Where
the Kv runs move the pick by more than one code, the pair is run again at the new code. The ring at
code 0 and the end bands are left to the blocks testbench. The replacements are aimed
with a source-to-B delay of 45 ps (37 to 49 ps over the corners) and read the real one, which the
reference periods then take; the ring run with REF running is left to the blocks testbench. The free ring's frequency at the held VCTRL then moves the preset onto 16·fref, because the
held ring runs put it 0.08 % fast at tt and 300 MHz, which the pump takes tens of periods to mend.

The free ring's frequency is read over the last 16 cycles of its run, and the run fails unless their
mean period lies within 0.02 % of that of the 16 cycles before them. A free run that was cleared in the
preroll runs 22 ns longer than the replacements need, because the clearing's counted window leaves the
ring settling with a time constant of about 9 ns at ff and −40 °C (design note: Detector state at the
replacement runs' start). A free run from the operating point is not cleared, and runs 2 ns longer:
at tt and 300 MHz the mean periods of the last two spans of 16 cycles in its earlier length differed
by 0.021 %, since the first span held the end of its start, and by 0.002 % with the 2 ns added (scratch runs of the free run alone through the bench's own
functions on 31989fa, which no make target records).

Fitted settle
-------------

The first part settles the loop on the behavioural oscillator and divider (``spice/osc_behavioural.spice``,
``spice/divider_behavioural.spice``) fitted at the corner, with every other block in transistors: the
reference buffer and its kit drivers, the PFD, the pump, the filter, the bias with its rail regulator,
and the window comparator. The fitted ring takes the measured frequency at the code and VMID, Kv, the
band step per code and β. A resistor stands for the ring on VR, with the ring's VR over its bias current
at the preset. The divider's DIV is the counted natural edge, and it reaches the PFD through a
transistor hold gate, the twin of the one on the PFD's reference input, so the two detector inputs are
matched as in the top. Every net that the deck shares with the top carries the top's wire load, read
from ``spice/mdll.spice``. Without them DIV reached the PFD's down flop 7 ps ahead of REFD's matched
edge, and the PLL-mode error climbed to 33 to 51 ps (design note: PLL-mode error climbing in the
fitted settle).

The run starts in PLL mode at the band code and at the fitted ring's own lock point, with the counted
natural edge aimed 30 ps after the source's first falling edge, which reaches REF through the kit
drivers and the inverting reference buffer about 26 ps later, so the error at the start reads 4 to
5 ps at tt. A phase step in PLL mode leaves a tail that
the filter's zero (R1·C1 = 468 ns) takes well over a hundred periods to remove: at tt and 300 MHz an
error aimed at 100 ps was still 23 ps after 60 periods, so INWIN had not held before the switch. The bench raises REPL_EN on the falling
REF edge after 32 periods, then runs 24 periods in MDLL mode. It ran 40 while the offset was
extrapolated along the slow pole, which the reference periods no longer use. With the pump's currents matched across
the window, the PLL-mode error starts within a few ps of its static value, so 32 periods hold the 16
that INWIN is read over; with the earlier pump the error climbed from 4 to 24 ps over 64 periods at tt. The settle holds lock when INWIN was high
late in each of the 16 periods before the switch, and each of the last 16 periods has 16 ring cycles
with the error at the mux inside ±10 ps.

The run prints the error at the switch twice: at the mux (``fitted_switch_error_ps``, the natural edge at
A against REF) and at the detector (``fitted_switch_detector_error_ps``, DIV against REFD behind its twin
hold gate). The MDLL-mode slow pole z (``fitted_slow_pole``) is fitted to the mux errors after the first four
MDLL-mode periods, which hold the switch's own step, as e(k) = e∞ + A·z^k by least squares over z. Fitted
from the 20th period on, where the tail at tt had settled to within its 0.05 ps noise, it gave 0.87 to
0.98 in three runs of the same deck. The behavioural ring's edges are clean, while the detector's wander by about 0.3 ps from period to
period, so the settled detector error (``fitted_settled_detector_error_ps``) is the
mux's e∞ less the mean difference of the two over the last 16 periods. That is where the PFD and pump's
net charge is zero in MDLL mode, and it seeds the reference periods where the charge testbench gives no zero. The largest time step is 6 ps, which at tt and 250 MHz moved the
errors by 0.15 ps against 3 ps at 0.6 of the CPU time, with a 1 TΩ shunt on every node. A run that
stops with a time step too small is run again at 3 ps, at 1.5 ps, trapezoidal and then Gear, and last
with Gear at 1 ps. Such stops came at random at tt, and at ff and −40 °C within the first
16 ns, just after a REF edge, with steps of 2 and 3 ps, trapezoidal or Gear, each with a step of about
4e-24 s. In scratch runs of the fitted deck at ff and 300 MHz, on the working tree and not recorded,
neither a capacitor on IREF, softer input thresholds in the behavioural ring and counter, nor a slower
reference source moved them, and steps of 1.5 ps ran further than Gear at 2 ps. The reference is a smooth
source squared by the kit drivers, because a PWL source stopped the run with a time step too small where
its corners met the divider's events.

From VMID instead of the lock point, the 0.12 % left by the band code at tt held the PLL-mode error near
70 ps, and the filter's zero at 0.34 MHz removes that in about 120 periods, so that start does not fit
the testbench's time.

Reference cycles in transistors
-------------------------------

The second part is the whole top in transistors, with ``wavrix_ctrl`` in ``d_cosim`` started in LOCKED
on the band code and joined to the top by their pins alone (the d_cosim document, Use in the loop
decks). No operating point of the top with the logic converges, so the run starts with uic from the bias's operating point, with the ring nodes and the
filter held at the preset, as the settle testbench does. The logic's outputs are low until its first
step, so the bench holds the band, CP_EN, VC_PRE and REPL_EN at the preset through 1 kΩ switches for the
first 150 ps, and holds DIV_EN low against the logic until 6 ns, so that the ring and VR settle before
the counter starts. Started at once, the ring lost 19 ps over the first reference period at tt. A window
run with the same logic and start, VCTRL held at the locked preset, gives the natural edge at A in the
first window. The periods start at the seeded VCTRL instead (below), where the ring runs off 16·fref
from the start, so that edge is moved by the ratio of the two frequencies before the first reference
edge is aimed at it. Aimed at the window run's own edge, the first error read −0.9 to −11.3 ps, and
−11.3 ps at ss and 300 MHz lay outside the lock limit (sign-off run of dd25c80).

The periods start where MDLL mode settles. Beside the fitted settle, the run takes the charge
testbench's curve (the blocks testbench document, Charge testbench) in MDLL mode at the preset, and its
zero is the detector's static error. The first reference edge reaches B so that the detector's error is
that zero (or the fitted settle's settled detector error where the curve has none), the detector-input
skew of the replacement runs taken off, and VCTRL starts where the free ring runs slow by what the
replacement takes back each period, β·(e − o) with this run's β and o. The bench holds VCTRL through a 10 Ω switch until a
quarter period before the first reference edge, because the detector's state from ``uic`` gives the
pump a pulse before the first comparison, which moved VCTRL 3 mV at tt before the first window. The
fitted settle holds its VCTRL until a quarter period after the first comparison, which clears that
state: with the wire loads on REF, the uic start set UP at once, and a hold released before the first
comparison let a 1 ns UP pulse move VCTRL 27 mV.

Ten reference periods follow. From the sixth reference edge on, REF is 10 ps later. The figures are:

.. list-table::
   :header-rows: 1

   * - figure
     - read from
   * - ``cycles_lock_held``
     - 16 ring cycles in every period, the error at the mux inside ±10 ps before the step and at the
       last edge, and the error after the step moving back toward its value before it
   * - ``lock_held``
     - ``cycles_lock_held`` and ``fitted_lock_held`` both 1 (row lock)
   * - ``offset_ps``
     - magnitude of ``balance_error_ps`` where it lies within 1 ps of ``charge_zero_mux_ps``, and
       otherwise reported as not settled with both values (row lock_offset)
   * - ``balance_error_ps``
     - the periods' error at the mux at zero net charge into the filter (below)
   * - ``charge_zero_mux_ps``, ``zero_agreement_ps``
     - the charge testbench's zero less ``cycles_detector_skew_ps``, and its distance from
       ``balance_error_ps``
   * - ``beta_correction_ps``
     - β(e − o), the correction that lock needs every period, with e the error at zero net charge
       referred to the detector (``balance_error_ps`` plus ``cycles_detector_skew_ps``) and β and o from
       this run's replacements; ``beta_correction_charge_ps`` takes e from the charge testbench's zero
   * - ``cycles_detector_skew_ps``, ``balance_detector_error_ps``
     - the periods' own detector error (DIV against REFD) less their error at the mux, mean of periods 1
       to 5, and their detector error at zero net charge
   * - ``detector_skew_ps``
     - the replacement runs' detector-input skew at zero error at the mux, which aims the first
       reference edge
   * - ``seed_lead_ps``
     - how much later than the charge zero the first error was set (below)
   * - ``free_ghz``, ``free_period_move_pct``
     - the free ring's frequency over its last 16 cycles, which sets the preset, and the move of their
       mean period from the 16 cycles before them
   * - ``cycle_error_ps_k``, ``cycle_charge_fc_k``
     - each period's error at the mux and net charge into the filter
   * - ``spur_dbc``
     - reference spur of the mux output's falling edges over the same periods (row ref_spur)
   * - ``power_mw``
     - supply current of the top over the same periods, times VDD (row power at 300 MHz, tt); it
       includes the 10 µA reference current and the two kit drivers on REF_IN
   * - ``spacing_err_tq``
     - worst adjacent spacing of the 30 PH edges over the reference period before the step, in
       tq = T0/30 (stretch row lock_spacing)
   * - ``model_step_err_pct``
     - at 250 MHz only: the largest difference, over the five edges from the step on, between the
       schematic's e(k) − e(before) and the model's, as a share of the magnitude of the 10 ps step
       (row model_step)

In lock the pump's integral path settles where the net charge into the filter over a period is zero,
so the static offset is read there. Each period's charge is C1 times the move of the filter's zero node
plus C2 times VCTRL's, with C1 and C2 from ``spice/lf.spice`` at the corner's capacitor spread, from a
quarter period before the period's reference edge at B to a quarter period before the next. The run
goes on a period past the last source edge for the last period's charge. The error at zero charge is
interpolated between the period with the smallest positive charge and the one with the smallest
negative charge. Period 0 is left out, since the hold on VCTRL lets go in it. The reading is refused
where every period lies on one side of zero, or where the charge falls with the error between the two
periods. At 250 MHz the step's recovery gives the periods below zero. At other references the first
error is set 4 ps later than the charge zero (``seed_lead_ps``), so that the periods before the step lie
above it and the step takes the later ones below. Started at the zero, VCTRL fell in every one of the
ten periods at ss and 300 MHz, read from the waveforms of the clean-clone sign-off run of 8b427d3.

e(before) is the mean of the two errors before the step. The model's response comes from the model's
step testbench (the model document, Reference step) on a parameter file written in the run's folder
from the run's own measurements, with the temperature ratios at one because the run measures at one
temperature only.

Reference stop
--------------

At the typical corner and 250 MHz the reference periods go on with REF held low after its last edge, six
periods from that edge in all, and LOCK is read there. The logic's reference-loss monitor is clocked by
the top's DIV pin, and it flags a missing reference on the fifth divider output after that edge: the
count of falling REF edges moves half a period after the edge, takes two outputs to cross the
synchroniser, and two outputs without a move make the flag, which lowers LOCK at once. The periods'
figures are read up to the run's usual end, a period after the last source edge, so the stop moves none
of them.

.. list-table::
   :header-rows: 1

   * - figure
     - read from
   * - ``reference_stop_lock_held``
     - LOCK high at the last reference edge, at the source's midpoint
   * - ``reference_stop_lock_fell``
     - ``reference_stop_lock_held``, and LOCK falling after that edge and low from then to the run's
       end (the project's own row reference_loss)
   * - ``reference_stop_lock_fall_periods``
     - the time from the last reference edge to LOCK's fall, in reference periods

In ``signoff sim signoff/wavrix.toml loop --corner tt_0v70_25c --at fref=250e6`` on a6a3820 (schematic,
with the logic in RTL) LOCK fell 5.203 periods after the last edge, 3.2 ns before the run's end, and
the run's other thirteen figures that the results list (``doc/results.rst``) equalled those of the
clean-clone sign-off run of 7a6b098. The divider's outputs came 4.16 ns apart in the stop. The five
periods that the stop adds hold 27 % of the run's time points, about 124 of its 463 CPU seconds; the
other corners and references are not stopped.

Time steps
----------

The timing runs (window, free ring, replacements and the reference periods) take at most 100 steps a
ring cycle at 16 fref, to keep CI's CPU time inside its budget. Against 150 steps (the clean-clone
sign-off run of 00e2167), ``signoff sim signoff/wavrix.toml loop --corner tt_0v70_25c --at fref=300e6``
at 100 steps moved the window's lead by 0.03 ps, β by 0.0006, o by 0.023 ps, the errors at the
reference edges by at most 0.19 ps and the spur by 0.22 dB, and the same command at 250 MHz at 125
steps moved them by at most 0.08 ps and 0.16 dB. Both ran on a tree equal to 23ff4c0 but for its
handling of a missing reset pulse and the step itself.

CPU time
--------

The table gives each ngspice run's CPU seconds in the loop run at tt and 250 MHz, before the cuts in
the clean-clone sign-off run of 8b427d3 and after them in ``signoff sim signoff/wavrix.toml loop --corner
tt_0v70_25c --at fref=250e6`` on bf9c288. The second run shared the machine with other runs, and the runs
that it left as they were took 1.1 to 1.6 times their earlier CPU time, so only the removed and
shortened runs compare.

.. list-table::
   :header-rows: 1

   * - run
     - before, s
     - after, s
     - change
   * - ring runs
     - 208.9 (codes 0, 128 and 255, the Kv pair)
     - 170.1 (codes 128 and 255, the Kv pair)
     - code 0 left out
   * - fitted settle
     - 389.5
     - 463.3
     - 56 periods instead of 72
   * - charge testbench
     - 120.3 (three starts)
     - 218.7 (four starts)
     - six periods instead of ten
   * - reference periods
     - 408.7
     - 707.0
     - half a period longer, for the last period's charge
   * - free ring, window, window with the logic
     - 86.9, 52.0, 93.8
     - 113.1, 58.6, 142.2
     - unchanged
   * - two replacements
     - 155.5
     - 239.3
     - unchanged
   * - bias, pump
     - 13.1
     - 16.0
     - unchanged
   * - whole run (``cpu_minutes``)
     - 27.62 min
     - 36.73 min
     -

At the load of the earlier run the cuts remove about 87 s of ring runs, 85 s of the fitted settle and
40 s of the charge testbench, and the longer periods add about 16 s, so a loop run takes about 12 %
less. The charge testbench's first three starts stopped with a time step too small in both runs, as
they did in two of three starts before, so its last start at 1.5 ps took most of its time. The plain
window run stays, because the replacements are aimed at its natural edge and start
from the operating point, while the window run with the logic starts with uic and counts from another
release, so neither can stand for the other. The free ring is the replacements' reference, and the
charge testbench checks the offset.

The charge testbench now goes straight to its 1.5 ps attempt when a 2 ps run stops after its start
(Blocks testbench, Detector and pump charge), which leaves out two of its four runs at tt and 250 MHz.
``signoff sim signoff/wavrix.toml loop --corner tt_0v70_25c --at fref=250e6`` on 3a3a7bf printed every
figure of the clean-clone sign-off run of 6dbfd99 unchanged and 16.11 CPU minutes against 25.05. The
charge runs left out had taken 53.8 s there, and the rest of the gap is the lighter load on the
machine, under which the unchanged decks took 0.52 to 0.80 of their earlier CPU seconds.

Results
-------

The offset at zero net charge was read in ``signoff sim signoff/wavrix.toml loop --corner tt_0v70_25c
--at fref=250e6`` and in the same command at ``ss_0v665_125c`` and ``fref=300e6``, both on bf9c288. All
are schematic figures.

.. list-table::
   :header-rows: 1

   * - figure
     - tt, 250 MHz
     - ss, 300 MHz
   * - ``lock_held``
     - 1
     - 1
   * - ``seed_lead_ps``
     - 0
     - 4.0
   * - charge of periods 1 to 5, fC
     - 0.49 to 0.17
     - 0.45 to 0.0045
   * - charge of periods 6 to 10, fC
     - −2.37 to −0.28
     - −2.38 to −0.50
   * - ``balance_error_ps``
     - −1.048
     - −1.587
   * - ``charge_zero_mux_ps``
     - −0.040
     - −0.456
   * - ``zero_agreement_ps``
     - 1.008
     - 1.131
   * - ``offset_ps``
     - not settled
     - not settled
   * - ``detector_skew_ps`` (replacements)
     - −1.855
     - −1.390
   * - ``cycles_detector_skew_ps``
     - −1.264
     - −0.916
   * - ``balance_detector_error_ps``, ``charge_zero_ps_mdll``
     - −2.339, −1.896
     - −2.525, −1.846
   * - β, o (ps)
     - 0.182, 1.33
     - 0.302, 6.60
   * - ``beta_correction_ps``
     - −0.771
     - −2.894
   * - ``beta_correction_charge_ps``
     - −0.588
     - −2.552
   * - ``spur_dbc``
     - −41.36
     - −34.18
   * - ``model_step_err_pct``
     - 7.63
     -
   * - ``cpu_minutes``
     - 36.73
     - 32.15

Each run has periods on both sides of zero charge. In these runs the charge testbench's zero was
referred to the mux by the replacement runs' skew, and the loop's zero lay 1.0 to 1.1 ps below it,
just outside the 1 ps that the reading needs, so neither printed an offset. The periods' own detector
skew is 0.59 and 0.47 ps smaller than the replacements', and at the detector the two zeros are 0.44 and
0.68 ps apart. The replacement runs start with the detector's state from ``uic`` (pending row
bench_replacement_start), while the periods run in lock, so the bench now refers the charge zero to the
mux by the periods' own skew, which is the same comparison as the two zeros at the detector. The correction β(e − o) is 0.8 ps at tt and 250 MHz but 2.9 ps at ss
and 300 MHz, against the 1.5 ps that the design aims at, and that run's spur misses its limit as in
the design note Reference spur at ss and 300 MHz.


The sign-off run's figures are in the README's results table. The table below is from the clean-clone
sign-off run of 00e2167. All are schematic figures. At ff the run at 250 MHz stopped in a ring run at
−40 °C (pending: loop_ff_start).

.. list-table::
   :header-rows: 1

   * - figure
     - tt, 250 MHz
     - tt, 300 MHz
     - tt, 312.5 MHz
     - ss, 250 MHz
     - ss, 300 MHz
     - ff, 300 MHz
   * - ``fitted_switch_detector_error_ps``
     - 0.964
     - −1.131
     - −0.283
     - 2.111
     - 2.036
     - 0.138
   * - ``fitted_lock_held`` (INWIN held before the switch)
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - ``cycles_lock_held``
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - ``initial_error_ps``
     - −2.488
     - −2.981
     - −3.196
     - −1.451
     - −4.059
     - 0.167
   * - ``window_lead_ps`` at the corner's temperature
     - 64.52
     - 49.15
     - 46.12
     - 54.58
     - 39.82
     - 56.61
   * - ``charge_zero_mux_ps``
     - −0.043
     - −0.173
     - −0.193
     - 0.266
     - −0.595
     - 1.348
   * - ``offset_ps``
     - not settled
     - not settled
     - not settled
     - not settled
     - not settled
     - not settled
   * - ``spur_dbc``
     - −42.75
     - −37.97
     - −37.33
     - −36.65
     - −34.23
     - −42.72
   * - ``power_mw``
     - 0.4263
     - 0.4624
     - 0.4718
     - 0.3954
     - 0.4290
     - 0.5117
   * - ``model_step_err_pct``
     - 10.32
     -
     -
     - 8.07
     -
     -
   * - β, o (ps)
     - 0.182, 1.33
     - 0.190, 6.13
     - 0.192, 6.83
     - 0.268, 4.17
     - 0.301, 6.55
     - 0.150, 0.94

The fitted settle and the transistor periods hold lock wherever they ran. The periods start 0.2 to
4.1 ps from their settled error and still move 0.03 to 0.56 ps a period when read, so no offset is read
as settled (design note: Offset not settled in the transistor periods).

At ff and 250 MHz the bench stopped in a ring run at −40 °C in that run. With the last start at a 1 ps
step it runs through (``signoff sim signoff/wavrix.toml loop --corner ff_0v735_m40c --at fref=250e6``
on the working tree that followed 86d44b8), but its replacement runs read β = 0.164 and o = −60.3 ps,
because the select window lifts VR for about 3 ns and the ring runs 0.27 % fast after it (design note:
Select window lifting the ring's rail at ff). Seeded from that o, the transistor periods ran to 24 ps
and did not hold lock, and the model on those parameters did not lock before the step, so the run
prints no model_step figure.
Part of that o came from DN, which a DIV pulse of the counter's ``uic`` start held until the window.
With the detector cleared in the preroll (design note: Detector state at the replacement runs' start),
the same command on 81706d3 read β = 0.1262 and o = −10.35 ps, and the periods still did not hold lock.
With the preset read from a settled free ring, the clean-clone sign-off run of 23e6f7e held lock there
with the same o (design note: Detector state at the replacement runs' start).

The transistor periods below are from ``make loop`` on commit 50894e4, with the earlier select window,
detector and pump.

.. list-table::
   :header-rows: 1

   * - figure
     - tt, 250 MHz
     - tt, 300 MHz
     - tt, 312.5 MHz
     - ss, 250 MHz
   * - ``cycles_lock_held``
     - 1
     - 1
     - 1
     - 1
   * - error before the step, ps
     - 1.89
     - 4.59
     - 5.40
     - 9.33
   * - ``offset_ps``
     - 2.61
     - 4.18
     - 4.08
     - 2.50
   * - ``spur_dbc``
     - −46.72
     - −45.67
     - −45.55
     - −44.69
   * - ``power_mw``
     - 0.304
     - 0.339
     - 0.349
     - 0.279
   * - ``spacing_err_tq``
     - 0.762
     - 0.739
     - 0.770
     - 0.973
   * - ``model_step_err_pct``
     - 5.40
     - not compared
     - not compared
     - 17.01
   * - β, o (ps)
     - 0.170, 2.79
     - 0.175, 9.70
     - 0.170, 11.59
     - 0.151, 21.02

At ss and 300 MHz the window run opened SEL 10.4 ps after the natural edge, and the run stopped there
(design note: Select window opening after the natural edge). With the select window from one gate per
edge, ``signoff sim signoff/wavrix.toml loop --corner ss_0v665_125c`` on 4bc710d held lock at 250 and
300 MHz, with a window lead of 54.57 and 39.81 ps, offsets of 2.464 and 4.814 ps and spurs of −44.99
and −43.95 dBc. Its run at 312.5 MHz stopped because no VCTRL puts the top code at 5.0 GHz at ss and
125 °C. At tt and 300 MHz the error was still
rising by 0.4 ps a period when the step came, so the offset read there is not yet the static one. The
runs took 15 to 18 CPU minutes each, with nine runs sharing 8 cores.

On commit aa7c8b8, ``make loop`` at tt held lock at 250, 300 and 312.5 MHz, with the fitted settle's
error at the switch 24 ps and 0.8 to 0.9 ps at the end. At ff and −40 °C the fitted settle ran only with
Gear integration at 1 ps, after three attempts stopped with a time step too small, and each run took
32 CPU minutes. There the PLL-mode error stayed near 23 ps, outside INWIN's ±6 ps, so INWIN never held
before the switch, although MDLL mode then settled to −2.5 ps. The transistor periods at ff and
300 MHz held lock with an offset of 1.71 ps, a spur of −47.52 dBc and 0.380 mW. At ff and 250 MHz the
model's step testbench on that run's parameters did not lock before the step, and the run stopped. The
parameters there are not sound: at −40 °C the replacement runs start from rest (blocks testbench, Ring
runs), and the fit gave o = −288 ps with β = 0.163 in the ff run at 300 MHz of the clean-clone CI run of
e3eaeda, where the blocks testbench reads −7.8 ps at 25 °C.
