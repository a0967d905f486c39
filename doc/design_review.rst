Design review
=============

The plan was reviewed before design work by reviewers who worked concrete cases through it and reported
only the faults they could show. A second reading of the plan added the cases R2-1 to R2-4, a review of
the first transistor loop, which lost lock at the typical corner, added DR-12 to DR-25, building the
control logic against the model added DR-26, a review of the loop at the corners, which held lock
at only part of its corners and references, added DR-27 to DR-37, and a review after the corner repairs
added DR-38 to DR-44, and a review after the flow and the jitter budget, with two readings of the changed
plan, added DR-45 to DR-57. Faults found later in the project's own testbenches and documents are P-1
onward. Each fault below is stated with its failing case, its severity and its fix, and the last column names the test or
run that covers it. Where that test belongs to a later step, the step is named and the item stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 7 36 8 30 19

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - Only ring 0 is replaced, and the three coupled rings keep about a third of each correction
       (β ≈ 1/3). At g = 0.2 the sampled loop has a damping of 0.15 and a 10 ps step overshoots by
       29 %.
     - high
     - β is measured at every corner, the loop is written as
       e(k+1) = (1 − β)·e(k) + 16·T0 − Tref − p·e(k), and g ≤ 0.06 sets a damping of 0.6.
     - β at every corner on its own runs in ``blocks`` (0.15 to 0.17 at 25 °C); the model's known-
       answer tests of the sampled loop (poles 0.83 ± 0.41j at g = 0.2, β = 1/3); model_step in the
       ``loop`` bench, the model's 10 ps step against ten transistor periods at 250 MHz
   * - DR-2
     - A SEL window of one whole ring period holds REF's level into the next half-cycle, so the
       replaced half-cycle is 65 ps instead of 125 ps at 4 GHz while the PFD still nulls.
     - high
     - SEL opens from the ring-1 tap 0.2·T0 before the natural edge and closes at the tap 0.2·T0
       after it, retimed from the taps so that the counter's delay cannot move it.
     - ``settle``: ring-1 edges per period and the worst half-cycle error outside the replaced
       cycle
   * - DR-3
     - The ring swings to VR, below VDD. REF entering the VR mux with full overdrive lands 5 to
       10 ps early, and VDD logic reading the taps skews rise against fall by 4 to 8 ps.
     - high
     - REF enters the mux through a VR stage matched to a ring stage, and the taps leave through
       level-restoring buffers with matched rise and fall.
     - ``settle`` (offset at the mux output); ``ccro_mc`` reads its edges at PH
   * - DR-4
     - In a noiseless lock e(k) sits on one side of zero, so lock judged on EL's sign reads a
       locked loop as lost and restarts the search over and over.
     - high
     - Lock is judged by magnitude: INWIN, asserted when REF falls within ±12 ps of FB, counted
       over N periods; EL serves the band search only.
     - the logic testbench's offset case: a 2.5 ps one-sided offset for 10^5 periods with no loss
   * - DR-5
     - 32 bands of 2.2 % give 1.96× where a voltage-fed ring needs 2.09×, and the plan called an
       end band a calibration failure.
     - high
     - The band code has at least 40 monotonic bands of at most 2.2 % with spare bands at both
       ends, and an end band only saturates tracking. The ring is current-fed, which narrows its
       spread, and the code has eight bits (see R2-1).
     - range rows of ``blocks`` at −40, 25 and 125 °C at each corner, the top coarse carry included;
       the logic testbench's out-of-range and band-end cases
   * - DR-6
     - An uncompensated 2.2 % band step adds 16·Δf/f·T0 in every period and, with β ≈ 1/3, peaks
       past half a ring period and slips.
     - high
     - Each tracking step is taken as four fine steps of the two low band bits, one loop time
       constant apart.
     - drift_no_slip in the model's ramp (``blocks``); the band step on transistors at ss hot is not
       run (pending: run_band_step)
   * - DR-7
     - The full transistor loop takes 30 to 60 CPU minutes a settle, and seven of them cannot fit
       in CI.
     - high
     - One full transistor settle at typical in CI, the other corners split into a fitted
       behavioural settle and ten transistor cycles, PH loads as clock-input replicas, at most
       450 FinFETs.
     - ``settle`` prints its FinFET count and CPU time; the ``loop`` bench settles on the fitted
       ring and counter and runs ten transistor periods with the logic in ``d_cosim`` at every
       corner and reference, each in 15 to 18 CPU minutes under load against the 12 planned
   * - DR-8
     - A mux 1 ps slower than a dcell in every ring lands 0.93 ps on two spacings, and the random
       spread pushes the worst spacing past 0.3 tq in 13 % of seed sets.
     - medium
     - repmux within 0.4 ps of a dcell, rise against fall within 0.3 ps, σ ≤ 0.45 ps per spacing.
     - ``cell`` prints the repmux-to-dcell delay difference; ``ccro_mc`` prints the spacing without
       mismatch beside the worst over 30 seeds (the row is not met) (pending: phase_spacing, mux_delay_match)
   * - DR-9
     - Two clocked comparators with 28 mV σ each leave one band of window margin short of 3σ, so
       the band steps back and forth.
     - medium
     - Size the window for two band spans plus 3σ of the thresholds' difference and 3σ of a finger
       step, from a fixed-seed mismatch run.
     - the mismatch run of vcwin and the fingers (``make vcwin-mc``), recorded at three corners
       (Window comparator and band finger mismatch): the margin is negative at every corner, from the
       comparators' 38 mV σ of threshold difference and more from the weak-inversion fingers; the
       window is 0.391 to 0.671·VDD so that its low end lies inside the pump's range (design note:
       Window comparator below the pump's range) (pending: run_vcwin_mismatch)
   * - DR-10
     - The static offset's sawtooth and the VCTRL ripple are coherent, so 3 ps at 4.8 GHz with
       −45 dBc of ripple gives −34.0 dBc.
     - medium
     - Budget the offset at 2.5 ps at 4.8 GHz and the ripple at −49.5 dBc or below.
     - ref_spur of the ``loop`` bench at every corner and reference
   * - DR-11
     - cspread applied to the 0.5 fF ring-node wire loads would cost several bands at ss.
     - low
     - {rspread} and {cspread} scale the design's resistors and capacitors only, {wire} scales the
       wire loads.
     - the netlists: every wire load is written with {wire} and every design R and C with a spread
   * - R2-1
     - A one-band tracking step of 2.2 % at 4.8 GHz adds 0.35·T0 of error a period and slips, and
       six band bits cannot express the four finer steps that would avoid it.
     - high
     - The bias is to take ten band bits, BAND[9:4] coarse and BAND[3:0] sixteenth steps, and
       tracking takes each band step as sixteen fine steps. The bias still takes eight. A band step on transistors at ss hot is a required
       run.
     - the logic takes ten bits; the bias still takes eight, and the transistor band step is not run (pending: review_band_step, run_band_step)
   * - R2-2
     - Charge-pump sources with 20 mV threshold offsets differ by about 28 % one-sigma, which with a
       30 ps reset pulse gives 8.5 ps of static offset against 0.8 ps budgeted.
     - high
     - Offset and spur figures include fixed-seed mismatch of pfd, cp and the mux paths, and the
       offset is cancelled in the structure. A one-off run of the charge pump and its bias alone at tt
       (not yet a testbench of the project),
       with 20 mV σ on every FinFET over 30 fixed seeds and a 26 ps joint pulse, gave a static
       offset of −3.6 ps mean and 34 ps σ, because the sources run at gm/I of 17 to 22 /V and the
       pump's trim loop saturates in about half the seeds. The case holds and is worse than stated.
     - still open: the pump's structure and the loop's mismatch run (pending: review_pump_mismatch, run_loop_mismatch)
   * - R2-3
     - A band search that releases the divider only once decides later bits on phase left by
       earlier trials, ends out of VCTRL's reach and waits with LOCK low and no flag.
     - high
     - The divider restarts on a REF edge before each bit and the first comparison decides it. If
       lock is not declared within a set time after the loop closes, the search runs again and
       repeated failure raises a flag.
     - the logic testbench: one divider restart per search bit, the PLL-mode time-out and its retry
   * - R2-4
     - The replaced cycle's period at ring 0 reads only part of the offset, because the coupling
       pulls the replaced edge back towards rings 1 and 2 within a few stages.
     - medium
     - The offset is measured directly, as the replaced edge at the mux output less the natural
       edge at A plus the mean A-to-output delay of the other cycles. The period reading is
       printed beside it.
     - ``settle`` prints offset_ps (direct) and offset_period_ps
   * - DR-12
     - Acquiring with the replacement on turns the band search's residual of up to 1.1 % into
       16·δ·T0/β ≈ 130 ps of phase error, three times the window's lead. The first loop met a
       milder case (a preset read with REF idle, 0.33 % off) and lost the count.
     - high
     - REPL_EN gates SEL and nothing else. The loop acquires as a charge-pump PLL with REPL_EN low
       and switches on a falling REF edge once INWIN has held. The settle testbench presets VCTRL at
       the PLL-mode lock point, read in the loop deck with REF and the divider running and the
       replacement and pump off.
     - ``settle`` (PLL-mode preset, lock from the switch); the logic testbench's 1.1 % residual and
       100 ps initial-error cases, with no lost count
   * - DR-13
     - With the replacement on, K = β + p sets a reference-to-output bandwidth of about 21 MHz
       whatever the filter, and the first-cut filter (zero at 80 MHz) leaves the pump loop with a
       damping of about 0.05 in PLL mode.
     - high
     - The bandwidth and margin rows are those of the charge-pump loop in PLL mode, sampling delay
       included, with the MDLL-mode figures printed beside them.
     - loop_bandwidth and phase_margin, computed by the model's loop analysis from the pump and Kv
       that ``blocks`` measures at each corner (met at the three corners: 1.6 to 7.8 MHz, at least
       65.9°), with the MDLL-mode p, g, poles and 10 ps step beside them
   * - DR-14
     - SEL passes through the counter's window logic, so the window opens about 45 ps after its
       early tap at tt and its lead shrinks to a few ps at ss.
     - medium
     - The counter prepares an enable half a ring cycle ahead and one gate forms each select edge, on
       the taps of DR-27.
     - ``blocks`` and ``settle`` print the lead and lag, and the model clips at them (see DR-27)
   * - DR-15
     - The first loop was closed four times before β, the offset o and the reference path's effect on
       the ring were measured.
     - high
     - Measure them on short runs first and design the loop from the measured figures.
     - ``blocks`` measures β and o on single replacements at ±10 ps, and the ring with REF running,
       at each corner
   * - DR-16
     - Each rising reference edge pulled VR down by 4.2 mV and stretched the next ring cycles by up
       to 4.9 ps, 13 ps a period, which a preset read with REF idle missed.
     - high
     - Nothing that switches at fref draws from or couples into VR: the REF stage and the mux's B
       stack run on the REF rail, which follows VR in level, SEL switches no device whose source is
       VR, and the window comparator sees VCTRL through an RC (design note: Reference edges on the ring's rail).
     - ``blocks`` prints the largest cycle stretch and the peak edge wander with REF running, the
       replacement off and VCTRL held (at most 0.07 and 0.14 ps, at ss), ``settle`` in the closed PLL-mode
       loop at tt (0.035 and 0.185 ps); ref_spur waits for ``loop``
   * - DR-17
     - The detector's inputs left through different cells, and DIV − REFR exceeded N4 − B by 15.6 ps
       in every period.
     - high
     - Both detector inputs leave B and A through two instances of one DC-coupled restorer on the REF
       rail, each followed by the same hold gate, enabled by the window or tied high.
     - ``blocks`` prints the detector-input skew at each corner, ``settle`` at tt; lock_offset waits
       for ``loop``
   * - DR-18
     - N0, N4 and N9 carried more load than the other nodes and the idle muxes were 2.6 to 5 ps fast,
       so the worst spacing at PH was 0.48 tq at tt with no mismatch.
     - high
     - Every ring node carries the same loads, with dummy tap buffers, and the repmux comes within
       0.4 ps of a dcell.
     - ``ccro_mc`` prints the spacing without mismatch (0.345 tq at ss); the dummy loads are not
       placed (over the loop deck's device budget) (pending: review_equal_loads)
   * - DR-19
     - A filter that gives PLL mode its margin leaves MDLL mode with g ≈ 0.001 and a slow tail of 290
       to 640 periods.
     - high
     - REPL_EN also raises Icp and lowers R by the same factor, about 25, through real switches.
     - the gear is built; ``settle`` holds lock with it at tt, and ``blocks`` feeds the measured
       gear to the model's MDLL-mode poles (slowest 0.87 to 0.92) at each corner
   * - DR-20
     - Twin detector cells on VR draw from it again at fref, and on a follower rail they differ by the
       follower's offset.
     - high
     - Both twins are DC-coupled on the REF rail, which is not VR, so that its level and droop are
       common to both edges.
     - ``blocks`` prints the detector-input skew; the mismatch run of the detector paths is not run (pending: run_loop_mismatch)
   * - DR-21
     - With g ≈ 0.001 the temperature ramp holds e at 12 to 14 ps, outside INWIN.
     - high
     - The MDLL-mode gear of DR-19 brings the ramp's lag under 1 ps.
     - drift_no_slip, drift_tracked and the ramp's peak error, from the model's ramp in ``blocks``
       (no slip, 1 to 8 band steps, peak error 10 to 18 ps at the three corners)
   * - DR-22
     - A band step taken as a charge packet or as four quarter steps leaves 0.32 to 0.46·T0 of error,
       past the window's lead.
     - high
     - BAND[9:0], with BAND[3:0] as sixteenth steps one MDLL-mode time constant apart, with the gear.
     - drift_no_slip in the model's ramp; the ten-bit code is in the logic and the model, not yet in
       the bias (pending: review_band_step, cosim_band_port)
   * - DR-23
     - The example filter sits at its peak margin and falls to 59.4° over the R, C and gain spread.
     - medium
     - C1/C2 near 100 with the zero lower, for example R ≈ 50 kΩ, C1 ≈ 10 pF, C2 ≈ 100 fF at 10 µA.
     - loop_bandwidth and phase_margin (the filter is 72 kΩ, 6.5 pF and 50 fF at 6 µA; 100 kΩ and
       5 pF gave 12.3 MHz at ff, design note: Loop bandwidth at the fast corner)
   * - DR-24
     - With 20 mV on each ring device the worst spacing at PH is 0.66 to 0.95 tq.
     - high
     - Repeated separate devices for each switching position, a lightly starved ring and strong
       coupling, with a merged view for the loop decks held to the unit view by a test.
     - ``ccro_mc`` at ss with 30 seeds (1.42 tq, three recorded attempts), the ``views`` testbench
       holding the unit and merged views within 0.05 ps
   * - DR-25
     - The bias mirrors run in weak inversion, and 20 mV on them moved the ring period from 250 ps to
       148 ps or 1540 ps.
     - high
     - Strong-inversion mirrors, long or stacked, with finger weights built from repeated units.
     - not covered: the bias still runs in weak inversion (pending: review_bias_inversion)
   * - DR-26
     - The band search's first comparison after a divider restart counts from the first ring edge
       after it, so it reads the ring's frequency only to one ring period in sixteen (6.25 %), about
       five coarse bands. At tt and 250 MHz the model's search ended at band 424 where lock needed 440.
     - medium
     - In PLL mode, VC_HI or VC_LO held alone for N periods moves the band one coarse step, and an
       end band keeps the full time-out.
     - the logic testbench, whose every lock case passes through the band walk, with a check that
       each search bit follows the sign of the model's first comparison
   * - DR-27
     - The window opened a fixed tap before the natural edge less the counter's logic delay, which grows
       at ss while T0 is set by the reference. The lead was 35 ps at tt, 7.7 ps at ss, 125 °C and
       250 MHz, and −10.4 ps at ss and 300 MHz, where the loop testbench stopped.
     - high
     - SEL from one gate per edge on chosen taps: SEL opens as N14 falls (11/30 of T0 before the
       natural edge), SELB returns the mux to A as N5 falls (5/30 of T0 after it), and the count's
       enable is sampled half a ring cycle ahead (design note: Select window opening after the natural
       edge).
     - ``blocks`` runs the window at 4.0 and 4.8 GHz at −40, 25 and 125 °C and prints the least lead,
       opening margin and lag over temperature (least lead 39.8 ps at ss, 125 °C, 4.8 GHz; least opening
       margin 47.4 ps and least lag 55.2 ps at ff, 4.8 GHz); lock at ss and 300 MHz in ``loop``
   * - DR-28
     - INWIN's half-width followed the corner (±6 ps at ff to ±18 to ±30 ps at ss) while the PLL-mode
       error at ff sat near 23 ps, so INWIN never held and the switch never came. The pump's up current
       at ff fell 53 % below its down current at low VCTRL.
     - high
     - A lock window from delay branches on the REF rail, whose half-width tracks the ring (blocks
       testbench document, Lock window), and a pump trimmed on a replica of its output branch, with
       the dump node held at VCTRL, so that up and down match across the window in both gears.
     - ``blocks`` prints INWIN's half-width at each temperature (9.5 to 12.5 ps at the three corners), the
       pump's worst match over the window in each gear (at most 2.4 %), the VCTRL the band pick leaves
       and the charge testbench's zeros (2.4 to 3.2 ps in PLL mode at VMID); the project's row
       pump_match in ``pump`` (at most 5 % over the window, both gears, three temperatures), which the
       planted gear-switch fault fails; INWIN before the switch and lock at every corner in ``loop``,
       whose fitted deck now carries the top's wire loads (design note: PLL-mode error climbing in the
       fitted settle)
   * - DR-29
     - A PLL-mode time-out with VCTRL away from the rails returns to precharge and clears the attempt
       count, and SWITCH has no time-out. On the logic testbench with the ff parameter set and INWIN at
       ±6 ps the search ran three times in 6000 periods and, after 120,000 periods, had raised no flag.
     - high
     - Every time-out counts an attempt, SWITCH times out to precharge after 2048 periods, and the
       third failed attempt in a row raises the calibration-failed flag while the retries go on. Lock
       clears the count and the flag, and the FAILED park is gone (Control logic, Calibration failure).
     - the logic testbench's narrow window (ff, INWIN ±6 ps: flag after 6553 periods, four more
       searches after it), switch stall (INWIN alternating after REPL_EN rises) and relock ramp
       (a loss halfway through −40 to 125 °C in 200 µs) cases, and its check that every state but
       locked ends within the time-out
   * - DR-30
     - The PFD's reference hold gate is enabled from VDD, so while DIV_EN holds the divider REF still
       latches UP, and the first comparison after a restart decides the bit on the wrong pair of edges.
       That comparison also carries the ring's free phase at the release, up to T0.
     - high
     - The reference gate follows the divider's restart and changes only while REF is low, the model's
       PFD holds UP as the circuit does, and each bit is decided from a count over 16 periods or left to
       the PLL-mode band walk.
     - not yet built (pending: review_search_fresh_edges, review_search_resolution)
   * - DR-31
     - A tracking interval of 0 or 1 in the register steps a whole band in 16 periods with no blanking.
     - medium
     - The interval saturates at 62 periods, and the reset value is 64.
     - the logic testbench's interval floor case, which writes 0 and 1, reads back 62 and ramps the die
       through a band step of sixteen fine steps 62 periods apart with no loss and no slip, and its check
       that fine steps are at least 62 periods apart in every case
   * - DR-32
     - drift_no_slip reads the slip count only, so a loss of lock and relock in the ramp passes, and the
       ramp's parameters other than the frequency's temperature ratios are taken at 25 °C.
     - high
     - The ramp counts a loss of lock as a failure, and its parameters follow the blocks testbench's
       −40, 25 and 125 °C measurements.
     - drift_no_loss (the ramp's losses of lock, limit 0) and drift_no_slip at each corner in
       ``blocks``, which also prints the ramp's least margins to INWIN and to the window. The logic
       testbench's track case ramps from −40 to 125 °C in 200 µs. β, o and the reset pulse are measured
       at 25 °C only (pending: review_ramp_temperature)
   * - DR-33
     - At tt and 300 MHz the error was still rising 0.4 ps a period when the offset was read, so 4.18 ps
       was what the fitted settle left, and the pump's random offset (34 ps σ in a 30-seed run) is seen
       by no row.
     - high
     - The charge testbench gives the PFD and pump's net charge against input skew, whose zero is the
       detector's static offset. The loop testbench seeds its transistor periods at that zero, fits the
       slow pole z on the fitted settle's MDLL-mode tail, and accepts the offset only where
       o∞ = o_n + Δ·z/(1 − z) moves it by 0.3 ps or less.
     - lock_offset in ``loop`` (not settled is a miss); the charge zeros in ``blocks``; the mismatch run
       of the PFD, pump and mux paths is not built (pending: run_loop_mismatch, review_pump_mismatch)
   * - DR-34
     - In lock without mismatch the phase grid at PH errs 0.34 tq in every cycle and 0.76 tq in the
       replaced one at tt and 250 MHz.
     - high
     - Equal loads on every ring node from dummies of the tap buffer's input stage, the mux's B path
       matched to its A path, and the loop testbench printing the spacing of the replaced cycle and of
       the others.
     - lock_spacing prints the worst spacing over a period (0.76 tq at tt and 250 MHz); the dummies and
       the B-path match are not built (pending: review_equal_loads, mux_delay_match)
   * - DR-35
     - ccro_mc reads each seed one cycle after the fourth, before the array settles, and the readings
       differ by −0.34 to +0.16 tq from those at the twelfth cycle.
     - medium
     - Read after at least twelve cycles, with the reading's change over the last four printed.
     - not yet built (pending: review_ccro_mc_settling)
   * - DR-36
     - The loss test counts periods outside INWIN up and down, so an excursion that returns within the
       count is never a loss. A scratch disturbance on the logic testbench at tt clipped the replacement
       and slipped 24 cycles with LOCK high.
     - high
     - A loss is also declared when INWIN stays low for a few consecutive periods or a replacement is
       clipped.
     - Built in part: lock is also lost after three periods in a row without INWIN (Control logic,
       Sequence). The ``slip_jump`` and ``slip_step`` cases at tt and ff see LOCK fall within five
       periods of every slip; at ss they are listed misses, because the window's lead lies inside INWIN
       there and the clipped-replacement test is not built (pending: review_loss_fast_excursion)
   * - DR-37
     - Every flop is clocked by REF, so with REF stopped LOCK, REPL_EN and CP_EN stay high and the ring
       runs free.
     - medium
     - A reference-loss detector clocked from the ring drops LOCK and REPL_EN within a few periods of a
       missing edge and sets a status bit, and the model counts the ring's cycles over a long gap.
     - Built: ``wavrix_reference_monitor`` on the new ``div_clock`` port (DIV) drops LOCK and REPL_EN four
       periods after the first missing edge and sets the reference-lost bit (Control logic, Reference
       loss). Covered by the ``reference_held`` and ``reference_held_long`` cases, in which the model's
       divider counts the ring's cycles over 40 and 2000 periods and the loop relocks
   * - DR-38
     - At ff, −40 °C and 250 MHz, VR rises 1.8 mV as SEL opens and 4.1 mV by the end of the
       replacement and takes about 3.5 ns of the 4 ns period to return, so the injection fit reads
       o = −59.3 ps, the transistor periods slip a cycle after the 10 ps step and the spur reads
       −28.7 dBc.
     - high
     - Keep VR's load constant through the window: whatever SEL and SELB switch from VR moves onto
       VREF, or a matched dummy branch draws the same current from VR while the window is open.
     - VR's move through each window run is printed by ``blocks_sweep`` (``vr_window_move_mv`` at both
       references and three temperatures, ``make blocks-sweep``), ``blocks`` (at its own reference) and
       ``loop``; ring 0's mux moved wholly onto VREF took about
       1 mV off the move at ff and 250 MHz but moved o from −4.2 to +11.0 ps with the pump off and was
       taken out (design note Select window lifting the ring's rail at ff); the dummy branch is not built (pending:
       review_window_ring_rail, bench_replacement_start, and the rows lock and ref_spur)
   * - DR-39
     - The offset is extrapolated from five transistor periods along the slow pole, which multiplies
       the array's fast tail by 49 at ss and 300 MHz and cannot run out the slow pole inside CI at tt.
     - high
     - Read the pump's net charge into the filter and the error at the mux in every transistor period,
       and give the offset as the error at zero net charge, interpolated between periods on both
       sides, within 1 ps of the charge testbench's zero referred to the mux.
     - ``loop`` reads each period's net charge into the filter and prints ``offset_ps`` at zero net
       charge where it lies within 1 ps of the charge testbench's zero at the mux; the reading's tests
       in ``tests/test_charge_balance.py`` and ``tests/test_loop_bench.py`` (pending:
       review_offset_charge_balance, and the row lock_offset)
   * - DR-40
     - During a blank the window counter clears its missing and run counts, and every fine step
       re-arms a 16-period blank, so at tt and 250 MHz a jump beyond the lead one period after a fine
       step slips for about 19 periods with LOCK high.
     - high
     - Hold the counts during a blank, never blank a clipped replacement, and bound the testbench's
       loss-in-step case by the loss rule's periods and the synchroniser's delay.
     - not yet built; belongs to the loss-of-lock work (pending: review_blank_counts)
   * - DR-41
     - The bias takes BAND[7:0] from the logic's BAND[9:2], but the model applies a quarter of the
       measured step at every ten-bit code; at ss and 4.8 GHz a step down leaves about 30 ps of peak
       error (36 ps with a 3σ finger) against a lead of 39.8 ps and INWIN of 11.5 ps.
     - high
     - The model takes the band as the circuit does, or the ten-bit bias is placed.
     - the model's bias takes BAND[9:2] (``tests/test_model.py``); on it the ramp loses lock at every
       corner with no slip, and four logic testbench cases run as listed misses (design note Ramp losing
       lock on the eight-bit band; pending: the row drift_no_loss, logic_listed_misses,
       cosim_band_port)
   * - DR-42
     - The band walk lets PLL mode settle anywhere between the comparator's trips, across which the
       pump's PLL-mode zero moves about 14 ps, while INWIN is measured at one reference (9.51 ps at ff
       and 4.0 GHz).
     - medium
     - Flatten the PLL-mode zero or walk to inner thresholds, so that the PLL-mode static error is at
       most half of INWIN over the walk, and measure INWIN at 4.0 and 4.8 GHz.
     - ``blocks_sweep`` (``make blocks-sweep``) prints INWIN at 4.0 and 4.8 GHz and the PLL-mode zero at both ladder taps
       (``pll_zero_ps_low``, ``pll_zero_ps_high``, ``pll_zero_inwin_ratio``); the zero is 0.82 of INWIN
       at tt and 0.71 at ff, and neither the flattened zero nor the inner thresholds are built
       (pending: review_pll_zero_walk)
   * - DR-43
     - With loss after three periods in a row outside INWIN, 2.0 ps rms of seeded reference jitter at tt
       lost lock after 7386 periods with no slip, on parameter sets that predate the one-gate window.
     - high
     - Refresh the parameter sets from the sign-off run, declare a loss on a clipped replacement and on
       INWIN low for most of a longer count, and accept lock on most of 64 periods.
     - not yet built; belongs to the loss-of-lock work (pending: review_jitter_loss)
   * - DR-44
     - In lock at tt and 250 MHz one missing reference pulse let the tristate PFD hold DN in the
       MDLL-mode gear; VCTRL fell from 0.338 to 0.063 V within 2 ns, two periods held 15 ring cycles
       with LOCK high, and the sequencer precharged six periods later.
     - high
     - Hold the pump while the monitor has seen a missing edge, or reset the PFD on a divider edge that
       finds DN already set, and give the model's PFD the circuit's state.
     - not yet built; belongs to the loss-of-lock work (pending: review_missing_edge)
   * - DR-45
     - The core is starved: two- and four-fin ring positions under 0.5 fF of wire, 0.46 mW for the whole
       IP at tt and 4.8 GHz, jitter of 12.95, 11.10 and 14.84 ps at tt, ss and ff against 3 ps (10.7 to
       14.5 ps of it the bias's current noise into VR, 2.85 to 3.09 ps the ring's own), and a worst
       phase spacing of 1.37 tq over 30 seeds against 0.3 tq.
     - high
     - Ring, replacement stage and tap buffers' first stages as n unit devices each, and a bias whose
       fingers conduct from a filtered gate line and steer at the drain, ten bits, mirrors in strong
       inversion, within 8 mW.
     - not yet built; belongs to the core's and the bias's work (pending: the rows jitter and
       phase_spacing, review_core_resize)
   * - DR-46
     - The filter fault is caught on phase_margin, which the blocks testbench gave, so its reruns were
       three blocks runs one after another: 94 of the 461 CPU minutes of the clean-clone run of 7721b2e
       and its last 36 minutes on 8 cores.
     - medium
     - A short testbench of the charge-pump loop, ``loopgain``: the filter's impedance by .ac, the pump
       in both gears and Kv at the codes nearest 4.0 and 4.8 GHz, at the corner's temperature, and the
       fault aimed at it.
     - ``loopgain`` at every corner gives loop_bandwidth and phase_margin (Loop gain testbench); in the
       clean-clone sign-off run of 23e6f7e the filter fault took phase_margin to 11.97, 9.56 and 13.11°
       at tt, ss and ff, which signoff counts once phase_margin is met at ss without it (pending: the
       fault, phase_margin, ci_cpu)
   * - DR-47
     - The detector's clearing ended about 1 ns before the preroll, and the free ring then still ran
       0.29 % fast at ff and 300 MHz (4.8177 against 4.8038 GHz at code 190), so the preset VCTRL read
       0.3496 V against 0.3628 V and the transistor periods seeded from it ran to 18.8 ps.
     - high
     - Read the preset from a ring that has settled, and check that its period moves less than 0.02 %
       over the read.
     - Lock at ff at 250 and 300 MHz in the loop testbench, met in the clean-clone sign-off run of
       23e6f7e, where the free ring's mean period moved 0.0140 and 0.0107 % over the read (Loop
       testbench); at ff at 250 MHz no offset is printed (pending: lock_offset)
   * - DR-48
     - A lightly starved ring with VR raised toward VDD leaves a drain-steered finger about 0.165 V on
       the top code at ss, 0.665 V and 125 °C, so the top bands compress where the ring is slowest.
     - high
     - The ring's overdrive comes from its device flavour, and VR is capped at the lowest VDD less a
       measured finger's drop, its switch and a margin (DR-57).
     - not yet built; belongs to the core's work (pending: review_core_resize)
   * - DR-49
     - The REF rail was sized for one stage; with the REF stage and the mux's B stack n-fold, its ripple
       rises from about 0.19 mV to a few millivolts.
     - medium
     - Scale the pass device, its amplifier's bandwidth, the capacitor and the dummy branch with n.
     - not yet built; belongs to the core's work (pending: review_core_resize)
   * - DR-50
     - With 0.107 tq of systematic error and the worst of 900 spacings near 3.2σ, unit devices alone
       give about 0.47 tq at n = 8 and 0.36 tq at n = 16.
     - high
     - Measure the ring's and the tap buffers' shares at n = 1 and n = 4, set n from that scaling, and
       give the tap buffer a first stage that switches with real overdrive.
     - not yet built; belongs to the core's work (pending: phase_spacing, review_core_resize)
   * - DR-51
     - Self-biased first stages at their trip points draw 20 to 36 µA each, 3.4 to 6 mW for about 30
       of them at n = 16 before they switch.
     - high
     - No tap buffer stage rests at its trip point, the dump current has its own share, and one tap
       buffer's current is measured before n is chosen, within 8 mW for the core.
     - not yet built; belongs to the core's work (pending: review_core_resize)
   * - DR-52
     - ccro_mc on a unit view of 1,500 to 3,000 devices read after twelve cycles costs about 95 to 190
       CPU minutes against 20.
     - medium
     - Draw n unit offsets a position and run the merged view with each position's mean offset, with a
       views test of two or three seeds in the unit view and the 30-seed unit run as a make target.
     - not yet built; belongs to the core's work (pending: review_core_resize)
   * - DR-53
     - A core scaled n-fold at the same frequency lowers Kv n-fold with the V-to-I unchanged, so the
       crossover falls toward the filter's zero and one band spans about 1 V of VCTRL.
     - high
     - The V-to-I's tail and output mirror grow with n, holding Kv and a band's VCTRL span within ±20 %
       of the first cut's.
     - not yet built; belongs to the core's work (pending: review_core_resize); ``loopgain`` at every
       corner will cover it
   * - DR-54
     - The tap buffer offered as an example, an inverter on VR and a cross-coupled pull-up on VDD, had
       1 to 29 ps of rise-against-fall difference moving with VR.
     - medium
     - The first stage keeps its systematic skew within 0.3 ps at tt, ss and ff over VR from 0.40 to
       0.50 V, and the random 0.5 ps a spacing splits into buffer and ring shares of 0.35 ps each.
     - not yet built; belongs to the core's work (pending: tap_skew_corners, review_core_resize)
   * - DR-55
     - The merged view covered only the ring and the mux, while the tap buffers, their dummies and the
       bias's fingers also become units.
     - medium
     - The merged view and ccro_mc's mean offsets cover every block made of units, and the loop
       testbench prints its FinFET count.
     - not yet built; belongs to the core's work (pending: review_core_resize)
   * - DR-56
     - The plan's CPU caps summed to 172 CPU minutes before the faults' reruns, and nothing cut the loop
       (110 to 168 CPU minutes for seven runs), blocks (58 to 101) or settle (31 to 48).
     - medium
     - Caps of loop 9, blocks 10, settle 25, ccro_mc 15 and a flow fault of 6 CPU minutes, and a figure
       that does not fit its cap moves to a recorded make target.
     - The CPU figures of each clean-clone run, bench by bench against the caps: 247.6 CPU minutes and
       45 minutes on 8 cores for 23e6f7e, and 349.9 and 65 on a slower host for 7a6b098, the same
       design, with the loop, blocks, settle and the filter fault's reruns over their caps (pending:
       ci_cpu, bench_loop, bench_blocks)
   * - DR-57
     - A strong-inversion finger with degeneration and a switch needs about 0.2 to 0.28 V, so VR must
       stay near 0.39 to 0.46 V, where the first cut's top band at ss (4.91 GHz) falls below the range.
     - high
     - Measure one finger unit with its switch at ss, 0.665 V and 125 °C first, set VR's ceiling from
       it, and choose the ring's flavour to reach about 5.0 GHz there.
     - not yet built; belongs to the core's work (pending: review_core_resize)
   * - P-1
     - ``mdll`` had no DIV pin, so logic joined by pins left the reference-loss monitor unclocked and
       LOCK high with REF stopped.
     - medium
     - DIV is a pin of ``mdll``.
     - ``loop`` at tt, 250 MHz (row reference_loss)
   * - P-2
     - Documents took the slowest MDLL-mode time constant as 20.5 periods (Kv at 25 °C, nominal R and C)
       and gave lock_offset met without mismatch.
     - low
     - Restated at ss, 4.8 GHz (Control logic); lock_offset unmet under mismatch.
     - ``model/loop.py``; pending lock_offset
   * - P-3
     - Results gave ref_spur met at tt, 300 MHz, read at the mux inside the ring; at the phase outputs
       it fails.
     - medium
     - Results' note and pending row name where it is read and the failing case.
     - pending ref_spur
