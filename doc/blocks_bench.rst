Blocks testbench
================

The ``blocks`` testbench (``bench/blocks.py``) measures the loop's blocks in transistors at the corner's
process and supply, at −40, 25 and 125 °C, and writes the parameters that the real-number model reads.
It sets the temperature by replacing the ``.temp`` line of the corner's header in each of its decks, and
fails a run whose log reports another analysis temperature. Every figure below is from the schematic
(xschem leaf cells and the SPICE levels above them, with estimated wire loads). With ``--loop`` the same
script is the loop testbench, which repeats these runs at the corner's own temperature only (loop
testbench document). With ``--sweep`` it is the ``blocks_sweep`` testbench (``make blocks-sweep``),
which repeats the tuning and runs the figures that no row reads (Sweep testbench, below).

Ring runs
---------

Oscillator figures come from the whole top (``mdll``) with its own bias, VCTRL held by a source and REF
idle, so the ring sees its real loads and its rail VR is fed by the band fingers and the V-to-I stage.
A run starts from the operating point with the 15 ring nodes and VR held at a starting pattern, which
settles the ring within a few cycles. A run with REPL_EN high takes that operating point with the pump's
gear on: started from the low gear's point, the ring ran 0.9 % fast over the whole 9 ns run at tt while
the pump's bias nodes settled, and the offset o read −202 ps. The frequency is read over the last eight cycles, and the run is
repeated from its final VR if the last four cycles differ from the four before by more than 0.1 %.
The first ring run at a temperature starts from a guess of VR and lasts 8 ns, unless it starts after
the preroll described below, which has already settled VR, so that it lasts as long as the others.
Frequency runs take 50 steps a cycle of at least 4.8 GHz. Timing runs take 150 steps a cycle at
16·fref (1.67 ps at 250 MHz); 200 steps took a third more CPU time.

At −40 °C the operating point of the whole top was not found (the solver stalls on the bias's IREF
node), nor at tt and 25 °C at band code 0, while the other runs found it. A failure at one point once
sent every later run at that temperature onto the preroll, which doubled the timing runs at tt and
25 °C; now a temperature that has failed tries only the first of the two solver settings at a new
point.
Where it fails at a point (band code and VCTRL), the runs at that point take ``uic`` from the bias's own
operating point and the held ring nodes, and an 8 ns preroll lets VR recover from charging the nodes that ``uic`` leaves at
zero, the stacks inside the ring's cells among them, with every stimulus moved by the preroll. At ff and
25 °C VR fell 47 mV within 0.2 ns of such a start and took about 5 ns to return, and with a 4 ns preroll
the ring's period still moved by 0.3 % over the eight cycles that a ring run reads. The dip can stop
trapezoidal integration at the bias's IREF node, so such a run is repeated with Gear integration, and
last with Gear at a step of at most 1 ps. At ff, −40 °C, code 115 and 0.3475 V the ring run stopped
0.37 ns in at its 4.2 ps step, trapezoidal and Gear both, and ran through at 1 ps. The counter's ``uic``
start passes a DIV pulse that sets DN, so the window, free and replacement runs clear the detector in
the preroll and fail unless UP and DN are low from the end of the preroll to half a ring cycle before
the natural edge (design note: Detector state at the replacement runs' start). The reset pulse is read
only from pulses after the preroll. An earlier start from rest, with a 12 ns preroll, left the ring
to start from its metastable point. Its phase then differed between runs with the reference's
breakpoints, so the common shift of a replacement run against the free run was not the replacement's,
and the loop testbench at ff and −40 °C read o = −288 ps.

Tuning curves
-------------

The band code reaches VR only as current, so the tuning curves are built from two kinds of run at each
temperature:

- DC sweeps of the bias block alone give its current into a held VR, for code 0 over the whole VCTRL
  range and for each finger on its own. The fingers share a gate bias and add exactly, and the bench
  fails if the sum differs from the sweep with every bit set by more than 2 %.
- Ring runs at code ``2**(bits−1)`` at VMID, at code 0 at the low window threshold and at the top code
  at the high threshold give the ring's frequency and VR against that current. At 25 °C two more runs
  give Kv, and at −40 and 125 °C one more run at the 25 °C code and VMID gives the temperature ratios.

A quadratic in log current through these points gives each coarse band's frequency at both window
thresholds, VR being solved where the bias current meets the ring's own VR against current. A coarse
band is ``2**(bits−6)`` codes, so the top six bits select it. The fit's prediction of the two Kv runs
is printed as ``tuning_fit_err_pct``.

The lowest frequency (``ccro_low_ghz``) and the highest (``ccro_high_ghz``) are the ring runs at the two
ends, taken over the three temperatures. The overlap of adjacent bands is
(top of band k − bottom of band k+1) / (span of band k), and ``ccro_overlap_pct`` is its smallest value
over every pair that reaches into 4.0 to 4.8 GHz at any temperature and over the carry of the top
coarse bit (band 31 to 32) at every temperature. A band whose bottom lies at or below the one before it
stops the testbench.

Oscillator gain and injection
-----------------------------

Kv is the slope between two ring runs 40 mV apart about VMID, at the code nearest 16·fref there (25 °C).

β and the offset o come from single replacements at 25 °C. The ring runs at 16·fref, and the select
counter is released 0.2 ns after the start. The window run (REF idle, REPL_EN high) gives the natural
edge at A inside the first window, and a free run with REPL_EN high and the counter held in reset
gives the ring's phase without a replacement. The window run cannot serve as that reference, because
with REF idle B sits high and the open window passes it, which moves the ring's edge to the window's
opening. Two runs with REPL_EN high
add one reference period placed so that B rises 10 ps before and 10 ps after the natural edge. The
error e is read at the detector as the rise of DIV less the rise of REFD, and the ring's shift is the
mean shift of the first rising edge of each of the 15 nodes 15 ring cycles after the natural edge,
against the free run. A line through the two points, shift = −β·(e − o), gives β and o, the error at
which a replacement leaves the ring's phase where it was.

The free run keeps the pump's gear on, as the replacement runs have it. Where the runs start with
``uic`` (see above), a free run with REPL_EN low drifted from the replacement runs before any window,
because the nodes that ``uic`` leaves at zero kick the bias through the pump's gear. At ff, −40 °C and 300 MHz the free run
with REPL_EN low gave β = 0.163 and o = −290 ps, and the one with the counter held β = 0.164 and
o = 0.73 ps. At tt and 25 °C, where both start from the operating point, the two gave the same β to four
digits and o of 2.79 and 1.81 ps, so holding the counter moves o by about 1 ps. These four figures are
from scratch runs of the bench's own functions on the working tree, which no make target records.

The detector-input skew is (DIV − A) less (REFD − B) in the same two runs, interpolated to equal edges
at A and B. The reset pulse is the shorter of the UP and DN pulses in them.

Reference path and window
-------------------------

REF's delay from its source to B aims the replacement runs. It is read from one REF edge 0.3 ns into
a 0.5 ns run at 25 °C with REPL_EN low, started from the operating point. The replacement runs read
their own errors, so the delay only places their edges near ±10 ps. At tt it read 45.53 ps, against
45.32 ps for the mean of the two edges of the stretch run below, which aimed the replacements before.

The select window is run at the testbench's own reference at each temperature, at the code and VCTRL
that the temperature's tuning curve gives for 16·fref. REF is idle and REPL_EN is high from the start,
the counter is released at 0.2 ns, and the run lasts 20 ring cycles from there, which hold the first
window. The lead is the natural edge at A (N4 at VR/2) less the rise of SEL, and the lag is the rise
of SELB less the natural edge, or the fall of SEL if that comes first. The opening margin is the rise of SEL or the
fall of SELB, whichever comes first, less A's falling edge before it, because either edge lets B take
the mux. SELB must be low at the natural edge, and a run that fails a check stops the testbench. The
least lead, opening margin and lag over the three temperatures are printed with the reference in
their names (``window_lead_ps_4g0`` and the like) beside the figures at each temperature. The model
takes WINDOW_LEAD_PS and WINDOW_LAG_PS at each of the three temperatures.

Charge pump and window comparator
---------------------------------

DC sweeps of VCTRL over the pump with its real bias give the UP and DN currents and the net current
with both on, in both gears, at −40, 25 and 125 °C, with the band code and VR of each temperature's
operating point. The pump's trim loop acts on a replica of its output branch, so a static UP or DN
leaves the trim where a pulse finds it, and the swept currents are the ones that the pulses carry.
Icp is the mean of the two currents at VMID. The match is |Iup − Idn| over their mean, and
``pump_match_pct_pll`` and ``pump_match_pct_mdll`` give its worst inside the comparator's window over the
three temperatures, each temperature's figure carrying its suffix. The mismatch is the largest net
current with both on inside the window, over Icp, and VCTRL_MIN_V and VCTRL_MAX_V bound the range
where both currents stay within 10 % of their value at VMID. GEAR is the ratio of the two gears'
currents. The model takes Icp and GEAR from the 25 °C sweep, and the mismatch and the range from the sweep at
each temperature. The comparator's
thresholds are the two taps of its ladder at its operating point. A transient ramp through the
clocked comparator stopped with a collapsing time step at its latch, so the comparator's own offset is
not in these figures.

The band pick takes the code nearest 16·fref at VMID, and ``window_vctrl_v`` is the VCTRL that puts
the ring at 16·fref with that code, where the loop settles. ``vctrl_window_margin_mv`` is its distance
to the nearer threshold, negative outside the window.

Detector and pump charge
------------------------

The charge testbench (``bench/charge.py``, ``make charge`` at the three corners) drives the PFD's REF and FB inputs from two sources with
20 ps edges, each through two kit-style inverters (the reference driver of the top). FB passes the
divider's output gate with its enable held high, as DIV does in the loop, because the PFD delays REF
through a replica of that gate. The pump drives VCTRL held by a source whose current is integrated
over each reference period, from a quarter period before its rising edges, so that each period holds
its falling edges whole. The run has ten periods: the first at zero skew sets the detector's state, and
the next nine move FB against REF by −20, −10, −5, −2, 0, 2, 5, 10 and 20 ps. The skew is FB's edge
less REF's, the sign of the loop's error. The zero of the charge curve, interpolated between the two
points around it, is the detector's static offset. As its own testbench it runs at VMID (VDD/2) and
at the two ladder taps, in both gears, at the corner's own temperature, with the band code that the ring
alone takes at VMID, and prints ``charge_zero_ps_pll_mid``,
``charge_zero_ps_mdll_low`` and so on, signed, with ``charge_zero_ps_worst``, the largest magnitude. A
curve that does not cross zero exactly once leaves its figure and the worst out, and
``charge_zero_missing`` counts such points, so that a broken pump still lets the other rows be
measured. A failed simulation stops the testbench. The six curves take about 4.5 CPU minutes, so the
sweep testbench runs only the three in PLL mode, at the corner's own temperature, with the band pick's
code. The band walk lets PLL mode settle anywhere between the window comparator's trips, so the curves
are run at the VCTRL where the band pick leaves the loop (``pll_static_error_ps``) and at the
comparator's low and high ladder taps (``pll_zero_ps_low`` and ``pll_zero_ps_high``), each with the VR
that the temperature's tuning curve gives there. ``pll_zero_inwin_ratio`` is the largest of the three
zeros' magnitudes over INWIN's half-width on the zero's own side (FB late for a positive zero), the
least of that side at the corner's temperature at 4.0 and 4.8 GHz. The plan holds it to at most 0.5.
These curves take a reference period of 1.5 ns rather than the reference's own, which halves their CPU
time, and at tt and VMID moved the zero from 1.528 to 1.410 ps (scratch runs of the testbench's own
function on the working tree). At 2 and 3 ns every solver setting stopped on a time step too small at
tt, so a curve that stops at 1.5 ns is run again at the reference's own period. The loop testbench
runs one curve in MDLL mode at its preset (Loop testbench).

The runs take a 2 ps time step. At 1 ps the zeros at tt and VMID moved by 0.06 ps in PLL mode and
0.04 ps in MDLL mode, in scratch runs of the first replica pump at 300 MHz. The charge does not depend on the
reference frequency, because the pump is idle for most of the period. The testbench's operating point
is found or missed erratically with ngspice's options (at ff and −40 °C, and at tt at the window's low
end), so every run takes node sets from an operating point of the bias and pump alone, and a run whose
start fails is repeated with a 10 GΩ shunt on every node and then without KLU. The shunt draws
0.05 nA at VCTRL. The last attempt also takes a 1.5 ps step, because at tt and 312.5 MHz every setting
at 2 ps stopped at the REF edge that FB follows by 5 ps, where the corners of the two sources lie 5 ps
apart. A run whose start fails with a time step too small is repeated in the same way, but one that
stops with a time step too small after its start goes straight to the 1.5 ps attempt. In the loop runs
of the clean-clone sign-off run of 6dbfd99 the three 2 ps settings always stopped at the same time
point, and at tt and 250 MHz they cost 80 CPU seconds before the 1.5 ps run.

Lock window
-----------

INWIN comes from the detector's window circuit. REFD and FB each run into an inverter on the REF rail
VREF, which follows VR in level, and from there into two branches of two such inverters. The late branch
carries a load stage of twice its fins on its middle node, the early branch does not, and each branch
ends in an rvt inverter to VDD. REF's late tap clocks a sampler whose data is FB's early tap, and FB's
late tap one whose data is REF's early tap. Either sampler reports an edge that arrived after the other
input's window, and INWIN, the NOR of the two through two inverters, is asserted when neither did.
Replicas of a sampler's clock and data inputs give every tap one clock and one data load. Because the
loop sets VR so that a ring stage has the same delay at every corner and temperature, the delay of the
load stage on the REF rail, and so most of the half-width, follows the ring rather than the kit's
corner. The samplers' aperture on VDD is the part that does not track.

The testbench drives the detector (``pfd``) from two PWL sources, each through two kit INVx2 drivers,
FB through a hold gate as DIV is driven, with 2 fF on each input. UP and DN load the charge pump in PLL
mode, INWIN carries 2 fF and a kit inverter, and the bias and the REF rail run at the operating point
that puts the ring at 16·fref at each temperature (band code, VCTRL and VR held), starting from the
bias's operating point. The blocks testbench runs it at its own reference, and the sweep testbench at
4.0 and 4.8 GHz, with the window runs' operating points for 16·250 MHz and 16·300 MHz. After a first pair at zero skew, 27 pairs of edges 0.5 ns apart move FB
from 22 ps before REF to 22 ps after it, in 1 ps steps from 7 to 18 ps either side and then at 22 ps.
The steps of 1 to 6 ps are left out because every window measured is wider than 8 ps, and a window
narrower than 7 ps would read 3.5 ps, which still shows it too narrow. Those of 19 to 21 ps are left
out because only a window wider than 17.5 ps would need them. Pairs 0.35 ns apart gave the same
half-widths at tt and 25 °C for a fifth less CPU time, but in the clean-clone sign-off run of 6dbfd99
they left INWIN at 0.397 V, between levels, at ss, 125 °C and 4.0 GHz, and the testbench stopped there,
so the pairs are 0.5 ns apart again. A 5 ps time step moved the half-widths by 0.1 to 0.4 ps. The error is the rise of FB less the rise of REFD at
the flip-flops, and INWIN is read 0.15 ns before the next pair. The half-width for each sign lies
halfway between the last error inside and the first outside, and the run stops if INWIN is not at a
logic level, if the errors inside do not form one run about zero, or if INWIN still holds at an end of
the sweep. Where trap integration stops on a time step too small at the bias's IREF node, the run is
repeated with Gear. ``inwin_ps_m40c``, ``inwin_ps_25c`` and ``inwin_ps_125c`` are the smaller sign at
each temperature at the testbench's own reference, and ``inwin_min_ps`` and ``inwin_max_ps`` the least
and largest of either sign there. ``inwin_ps_4g0_25c``, ``inwin_ps_4g8_25c`` and the like give the
smaller sign at each reference and temperature, and ``inwin_ps_4g0`` and ``inwin_ps_4g8`` its least
over temperature, the figures at 4.8 GHz coming from the sweep testbench. The model takes INWIN_PS and its rows at −40 and 125 °C from the figure at each
temperature at the testbench's own reference.

Each column below is one run of ``signoff sim signoff/wavrix.toml blocks --corner NAME`` on commit
67e160d, on the schematic at 250 MHz. Over the three corners and temperatures the half-width lies
between 9.51 and 12.50 ps, and its least over temperature is 10.51, 11.50 and 9.51 ps at tt, ss and ff.

.. list-table::
   :header-rows: 1

   * - INWIN half-width, smaller sign
     - unit
     - tt_0v70_25c
     - ss_0v665_125c
     - ff_0v735_m40c
   * - −40 °C
     - ps
     - 10.52
     - 11.50
     - 9.53
   * - 25 °C
     - ps
     - 10.52
     - 11.50
     - 9.51
   * - 125 °C
     - ps
     - 10.51
     - 11.50
     - 10.50
   * - least and largest of either sign over the three temperatures
     - ps
     - 10.51 and 11.53
     - 11.50 and 12.50
     - 9.51 and 10.53

The window is wider by about 1 ps for FB late than for FB early. The sweep's 1 ps step sets the
resolution of each figure to ±0.5 ps. The earlier detector, whose window was set by the reset pulse and
a discharge rate, gave about ±13 ps at tt, ±6 ps at ff and ±18 to ±30 ps at ss (Design review, DR-28).

Band walk
---------

Each column below is one run of ``signoff sim signoff/wavrix.toml blocks --corner NAME`` on the
schematic at 250 MHz, with the testbench of commit 064a614, before these figures moved to the sweep
testbench. The ss corner was not run. The charge zeros
are at the corner's own temperature (25 and −40 °C).

.. list-table::
   :header-rows: 1

   * - figure
     - unit
     - tt_0v70_25c
     - ff_0v735_m40c
   * - INWIN half-width, smaller sign, 4.0 GHz, −40, 25 and 125 °C
     - ps
     - 10.52, 10.52, 10.51
     - 9.53, 9.51, 10.50
   * - INWIN half-width, smaller sign, 4.8 GHz, −40, 25 and 125 °C
     - ps
     - 9.51, 9.51, 9.51
     - 8.52, 8.51, 9.50
   * - PLL-mode charge zero at the low ladder tap
     - ps
     - 5.954
     - 5.687
   * - PLL-mode charge zero at the band pick's VCTRL
     - ps
     - 1.410
     - 1.850
   * - PLL-mode charge zero at the high ladder tap
     - ps
     - −7.789
     - −6.086
   * - largest zero over INWIN's half-width on its side
     -
     - 0.819
     - 0.714

INWIN is about 1 ps narrower at 4.8 GHz than at 4.0 GHz, less than the 17 % that a window tracking the
ring's period would lose, and the samplers' aperture on VDD is the part that does not track. At the
high tap the zero is 0.82 and 0.71 of INWIN's half-width at tt and ff, so the plan's bound of 0.5 is
not met, and the band walk can still leave PLL mode settled where the switch to MDLL mode comes only
by chance (Design review, DR-42). No change of the pump was tried with these runs.

Sweep testbench
---------------

``blocks_sweep`` runs the same tuning at the three temperatures and then the figures that the design
review asks for and no row reads. It runs at every corner with ``make blocks-sweep``.

.. list-table::
   :header-rows: 1

   * - run
     - figures
     - review
   * - select window at 4.0 and 4.8 GHz, −40, 25 and 125 °C
     - ``window_lead_ps_4g8``, ``vr_window_move_mv_4g8`` and the like, and ``vr_window_move_mv``, the
       largest move at either reference
     - DR-38
   * - the 25 °C window at the testbench's own reference, run on into a second window in PLL mode
     - ``pll_divider_checked``
     - 
   * - INWIN at 4.0 and 4.8 GHz, −40, 25 and 125 °C
     - ``inwin_ps_4g8`` and the like
     - DR-42
   * - PLL-mode charge zeros at the band pick's VCTRL and at the ladder taps
     - ``pll_static_error_ps``, ``pll_zero_ps_low``, ``pll_zero_ps_high``, ``pll_zero_inwin_ratio``
     - DR-42
   * - ring with REF running, REPL_EN low
     - ``cycle_stretch_ps``, ``edge_wander_ps``
     - 

The windows at 4.8 GHz take the code and VCTRL that each temperature's tuning curve gives for 16·300
MHz. In the 25 °C window at the testbench's own reference REPL_EN falls half a count after the first
window, so that a second window is read in PLL mode: SEL must stay low there, and DIV must rise once in
each window with exactly 16 natural edges between the two rises, or the testbench stops. With REF
running at fref and REPL_EN low, ring 0's output edges over the reference period around the second
REF edge give the largest cycle stretch (longest cycle less the mean) and the peak edge wander
(largest distance from the least-squares uniform grid).

Model parameters
----------------

The testbench writes ``wavrix_parameters.svh`` into its run folder, one line a parameter with the run
that gave it. When ``model/loop.py`` and ``model/ramp.py`` are
present, the testbench runs them on that file and prints ``loop_bw_mhz``, ``loop_pm_deg``,
``ramp_cycle_slips`` and ``ramp_band_steps`` beside its own figures.

Results
-------

Each column is one run of ``signoff sim signoff/wavrix.toml blocks --corner NAME`` on the schematic,
at 250 MHz, on 282654a at tt and on 4bc710d at ss and ff. The two commits differ only in documents
and in the window's code and VCTRL being printed at the testbench's own reference as well. Tuning
figures cover −40, 25 and 125 °C, window figures cover the three temperatures at 4.0 and 4.8 GHz, and
the rest are at 25 °C.

.. list-table::
   :header-rows: 1

   * - figure
     - unit
     - tt_0v70_25c
     - ss_0v665_125c
     - ff_0v735_m40c
   * - lowest frequency of the bands, worst temperature
     - GHz
     - 2.7515
     - 2.6585
     - 2.7833
   * - highest frequency of the bands, worst temperature
     - GHz
     - 5.2999
     - 4.9136
     - 5.4740
   * - worst adjacent-band overlap, 4.0 to 4.8 GHz and the top carry
     - %
     - 61.08
     - 56.56
     - 66.41
   * - band code nearest 16·fref at VMID, 25 °C
     - 
     - 114
     - 131
     - 105
   * - ring frequency at that code and VMID, 25 °C
     - GHz
     - 4.0048
     - 4.0002
     - 4.0095
   * - Kv at that code, 25 °C
     - GHz/V
     - 0.6240
     - 0.5203
     - 0.7642
   * - frequency step per code LSB, 25 °C
     - %
     - 0.259
     - 0.226
     - 0.286
   * - tuning fit against the two Kv runs
     - %
     - 0.061
     - 0.023
     - 0.144
   * - frequency at −40 °C over 25 °C, fixed code and VCTRL
     - 
     - 0.9810
     - 0.9946
     - 0.9705
   * - frequency at 125 °C over 25 °C, fixed code and VCTRL
     - 
     - 1.0273
     - 1.0086
     - 1.0432
   * - β, share of a replacement kept by the array
     - 
     - 0.1922
     - 0.2072
     - 0.1824
   * - offset o
     - ps
     - 1.040
     - 5.570
     - -5.379
   * - spread of the 15 nodes' shift
     - ps
     - 1.088
     - 0.396
     - 1.968
   * - largest cycle stretch, REF running, replacement off
     - ps
     - 0.006
     - 0.007
     - 0.006
   * - peak edge wander, REF running, replacement off
     - ps
     - 0.034
     - 0.029
     - 0.016
   * - detector-input skew, (DIV − A) less (REFD − B)
     - ps
     - -1.931
     - -2.319
     - -1.594
   * - window lead, 4.0 GHz, −40 °C
     - ps
     - 66.03
     - 58.10
     - 72.71
   * - window lead, 4.0 GHz, 25 °C
     - ps
     - 64.52
     - 56.30
     - 71.35
   * - window lead, 4.0 GHz, 125 °C
     - ps
     - 62.64
     - 54.57
     - 69.44
   * - window opening margin, 4.0 GHz, −40 °C
     - ps
     - 59.02
     - 66.99
     - 52.09
   * - window opening margin, 4.0 GHz, 25 °C
     - ps
     - 60.29
     - 68.54
     - 53.16
   * - window opening margin, 4.0 GHz, 125 °C
     - ps
     - 61.68
     - 69.85
     - 54.40
   * - window lag, 4.0 GHz, −40 °C
     - ps
     - 68.77
     - 78.48
     - 60.15
   * - window lag, 4.0 GHz, 25 °C
     - ps
     - 70.74
     - 80.64
     - 62.04
   * - window lag, 4.0 GHz, 125 °C
     - ps
     - 73.26
     - 82.92
     - 64.56
   * - window lead, 4.8 GHz, −40 °C
     - ps
     - 50.64
     - 43.06
     - 56.74
   * - window lead, 4.8 GHz, 25 °C
     - ps
     - 49.21
     - 41.34
     - 55.51
   * - window lead, 4.8 GHz, 125 °C
     - ps
     - 47.49
     - 39.81
     - 53.79
   * - window opening margin, 4.8 GHz, −40 °C
     - ps
     - 53.52
     - 60.96
     - 47.39
   * - window opening margin, 4.8 GHz, 25 °C
     - ps
     - 54.85
     - 62.49
     - 48.48
   * - window opening margin, 4.8 GHz, 125 °C
     - ps
     - 56.18
     - 63.79
     - 49.74
   * - window lag, 4.8 GHz, −40 °C
     - ps
     - 62.71
     - 71.60
     - 55.21
   * - window lag, 4.8 GHz, 25 °C
     - ps
     - 64.51
     - 73.68
     - 56.86
   * - window lag, 4.8 GHz, 125 °C
     - ps
     - 66.72
     - 75.70
     - 59.12
   * - shortest UP or DN pulse (reset pulse)
     - ps
     - 22.24
     - 30.22
     - 16.24
   * - vcwin ladder taps, low and high, 25 °C
     - V
     - 0.2740 and 0.4697
     - 0.2603 and 0.4463
     - 0.2877 and 0.4932
   * - CPU time of the testbench
     - min
     - 16.31
     - 15.39
     - 16.91

Pump results
------------

Each column is one run of ``signoff sim signoff/wavrix.toml blocks --corner NAME`` on the schematic at
250 MHz, on commit 0dbf5c0 (the ff run on f34dff0, which changes documents only). The charge zeros are
at the corner's own temperature (25, 125 and −40 °C).

.. list-table::
   :header-rows: 1

   * - figure
     - unit
     - tt_0v70_25c
     - ss_0v665_125c
     - ff_0v735_m40c
   * - Icp at VMID, PLL mode, 25 °C
     - µA
     - 6.031
     - 5.950
     - 6.098
   * - MDLL-mode pump current over PLL-mode, 25 °C
     - 
     - 23.380
     - 23.251
     - 23.443
   * - worst match inside the window, PLL mode, −40 °C
     - %
     - 0.37
     - 0.48
     - 0.29
   * - worst match inside the window, PLL mode, 25 °C
     - %
     - 0.45
     - 0.73
     - 0.30
   * - worst match inside the window, PLL mode, 125 °C
     - %
     - 1.89
     - 1.44
     - 2.36
   * - worst match inside the window, MDLL mode, −40 °C
     - %
     - 0.24
     - 0.46
     - 0.16
   * - worst match inside the window, MDLL mode, 25 °C
     - %
     - 0.39
     - 0.92
     - 0.20
   * - worst match inside the window, MDLL mode, 125 °C
     - %
     - 0.69
     - 2.17
     - 0.80
   * - largest net current with both on inside the window, over Icp, 25 °C
     - %
     - 0.46
     - 0.94
     - 0.30
   * - VCTRL range with both currents within 10 %, PLL mode, 25 °C
     - V
     - 0.160 to 0.610
     - 0.175 to 0.570
     - 0.150 to 0.650
   * - VCTRL at 16·fref with the picked code, −40 °C
     - V
     - 0.3434
     - 0.3338
     - 0.3720
   * - VCTRL at 16·fref with the picked code, 25 °C
     - V
     - 0.3422
     - 0.3334
     - 0.3699
   * - VCTRL at 16·fref with the picked code, 125 °C
     - V
     - 0.3547
     - 0.3277
     - 0.3729
   * - least margin of that VCTRL to the window, over temperature
     - mV
     - 68.2
     - 67.4
     - 82.2
   * - charge zero, PLL mode, window low end
     - ps
     - 7.769
     - 6.853
     - 6.979
   * - charge zero, PLL mode, VMID
     - ps
     - 2.350
     - 2.758
     - 3.168
   * - charge zero, PLL mode, window high end
     - ps
     - -7.522
     - -5.573
     - -6.183
   * - charge zero, MDLL mode, window low end
     - ps
     - -2.492
     - -2.432
     - -1.881
   * - charge zero, MDLL mode, VMID
     - ps
     - -2.518
     - -1.914
     - -2.517
   * - charge zero, MDLL mode, window high end
     - ps
     - -1.613
     - 0.189
     - -2.755
   * - CPU time of the testbench
     - min
     - 13.70
     - 13.51
     - 14.79

Open points
-----------

The testbench took 34.8, 32.8 and 37.0 CPU minutes at tt, ss and ff in the clean-clone sign-off run of
8b427d3, against 10 in the plan's verification table, and most of it is ngspice on the whole top. At
−40 °C no operating point of the top is found, so every ring and window run there starts with ``uic``
and the 8 ns preroll, which is about a third of the total. At tt, −40 °C, code 128 and 0.35 V the
operating point also failed with node sets from the bias's own point and from a run at 25 °C, with and
without gmin stepping, with more source steps and iterations, with a 10 GΩ shunt and with a ramped
transient operating point (scratch decks of the testbench's own functions). The periods after a
preroll still moved by 0.1 % after 8 ns at ss, so the preroll is not shortened either. A ``uic``
start at that point from every node's voltage 2 ps into a run at 25 °C, with the bias's −40 °C point
on top, did not help: VR fell 24 mV within 0.2 ns and the period still moved 0.4 % after 5 ns.

Against that run, the first ring run after a preroll now lasts as long as the other ring runs rather
than 8 ns, the window runs check PLL mode at 25 °C only, the detector has six fewer pairs (their spacing of
0.35 ns was taken back, above), and the charge curves take a 1.5 ns period. These cuts pay for the new runs (INWIN at
4.8 GHz, and the PLL-mode zero at the two ladder taps), so the total is about the same. In the runs of
the Band walk table the testbench printed 49.96 CPU minutes at tt and 55.53 at ff, on a machine shared
with other work, where the decks that did not change (free, stretch, replacement and ISF runs) took 1.39
to 1.85 times their CPU time in the sign-off run. Every row's figure came out as in the sign-off run
except ``jitter_ps`` at ff (14.82 against 14.84 ps), whose ISF run follows the −40 °C tuning. The
model's window figures at −40 and 125 °C moved by 0.07 ps or less, and ``pll_static_error_ps`` fell by
0.12 ps at tt and 0.23 ps at ff with the shorter period.

The detector now takes 27 pairs instead of 33, which saves 6 of its 34 slots in each of its six runs.
``signoff sim signoff/wavrix.toml blocks --corner CORNER`` on 3a3a7bf printed 21.28, 20.20 and 27.40
CPU minutes at tt, ss and ff, against 37.05 and 39.32 at tt and ff in the clean-clone sign-off run of
6dbfd99. Most of that gap is the machine's load, not the cuts: with a load average of 2 to 4, the decks
that did not change took 0.5 to 0.8 of their CPU seconds in the sign-off run, which had every core
busy. That tree also ran the first ring run at −40 and 125 °C at the 25 °C code, one ring run fewer at
each, but this was taken back: at ff it moved the band pick of the 125 °C window runs by one code (VCTRL
by 15 mV) and ``f_cold_ratio`` by 0.11 %, beyond the ring runs' 0.1 % settling check. INWIN's half-widths came
out as before at every corner in those runs (11.50 and 10.51 ps at ss). The tree with INWIN's pairs
and the charge runs' retries alone was not run by ``signoff sim``; its blocks figures are those of the
clean-clone sign-off run of 7721b2e (``make test``), in the results.

β is 0.18 to 0.21 at the three corners, below the plan's 1/3, and the loop design takes the measured
figure. The offset o moves from 5.6 ps at ss to −5.4 ps at ff, which follows the mux's REF path
against its A path. It also depends on when the window opens. With SEL rising before the mux output
has finished its rise from VR, B's pull-up on the REF rail finishes it, VR keeps that charge and the
ring runs fast after every window, which moved o to −12.2 ps at tt in an earlier version (design
note: Select window opening after the natural edge).

The window's least lead is 39.8 ps at 4.8 GHz and 54.6 ps at 4.0 GHz, both at ss and 125 °C, its
least opening margin 47.4 ps and its least lag 55.2 ps, both at ff, −40 °C and 4.8 GHz. SEL falls,
returning the mux to A, 21.4 ps before A's next falling edge at ss, 125 °C and 4.8 GHz, taken as half
a ring period after the natural edge in the window run of the ss column, and 41 to 46 ps before it at
ff. The window runs hold REF idle, so ring 0 is stretched after each window and its next falling
edge at A comes later in those runs than in lock.

The pump's currents match within 2.4 % over the window in both gears at every corner and temperature
above, and the band pick leaves VCTRL 67 mV or more inside the window. The detector's charge zero is
2.4 to 3.2 ps at VMID in PLL mode and −1.9 to −2.5 ps in MDLL mode, but in PLL mode it falls by about
14 ps across the window, to about 7 ps at its low end and −6 to −7.5 ps at its high end, because the
switches turn at gate levels that follow VCTRL (design note: Charge of the pump's steering switches).
The model does not take the charge zero yet. At ss the model's ramp now slips 247 times, because its
pump no longer carries the earlier sweep's 28.5 % mismatch, which had kept the error off the select
window's short lead there (design note: Ramp slips at the slow corner with the matched pump). In the
clean-clone sign-off run of 23e6f7e (``make test``) the testbench took 15.0, 13.7 and 15.9 CPU minutes at
tt, ss and ff, and 10.6 at tt in a run of its own (``signoff sim signoff/wavrix.toml blocks --corner
tt_0v70_25c`` on 23e6f7e), against the plan's 10.

The PFD, divider and mux delays are not measured yet. The ISF and ``.noise`` runs at the corner's own
temperature, and the jitter figures they give, are described in the Jitter budget document.
The comparator's trips with its own offset, found by bisection of single clocked decisions, are in
the mismatch run (Window comparator and band finger mismatch), but VC_HIGH_V and VC_LOW_V here are
still the ladder taps. Without mismatch the trips lie within 0.5 mV of the taps at the three corners.

Fault
-----

``tests/faults/gear_switch_phase.patch`` wires the gate of the pump's gear sink switch (N21) to
REPL_ENB, so that the 135-fin gear sink is on in PLL mode and off in MDLL mode. Its ``[[fault]]`` entry
expects the project's ``pump_match`` row to fail, which the pump testbench (``bench/pump.py``) reads:
the pump's DC sweeps of the blocks testbench at mid band and VR at 0.43 V, at −40, 25 and 125 °C, and
the worst match over the window in either gear. That testbench takes seconds where the blocks
testbench took 20 to 30 CPU minutes a corner, which the fault ran again at every corner. In a clone of
de8216f with the patch applied and its netlists rebuilt, ``signoff sim signoff/wavrix.toml pump
--corner tt_0v70_25c`` gave a match of 183.94 % and a gear of 1.000, against 1.89 % and 23.4 without
the patch.

``tests/faults/filter_capacitor_unit.patch``, the loop filter's C1 written as 6.5 fF, was aimed at this
testbench's phase_margin until its reruns, three blocks runs one after another, took the last 36 minutes
of the clean-clone sign-off run of 7721b2e. The rows loop_bandwidth and phase_margin and the fault now
belong to the loop gain testbench (Loop gain testbench). The model's own loop analysis is still
printed here from the same parameter file that the ramp reads.
