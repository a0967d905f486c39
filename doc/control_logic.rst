Control logic
=============

Design
------

``wavrix_ctrl`` is the synthesisable SystemVerilog controller of the loop. It runs on REF, apart from
the reference-loss monitor, which is clocked by the divider's output (DIV). The sequencer, the band search, the lock window, the drift tracker and the register block update on the
rising edge. BAND, CP_EN, VC_PRE and REPL_EN are retimed on the falling edge, half a reference period from
any edge that the mux may be passing, and DIV_EN leaves on the rising edge so that every divider restart
starts on a reference edge. EL, INWIN, VC_HI and VC_LO enter through two-flop synchronisers, and the reset
is asserted at once and released two rising edges later. The design has no latches and no initial blocks.

.. list-table::
   :header-rows: 1

   * - module
     - contains
   * - ``wavrix_ctrl``
     - the top, the falling-edge output stage and the loop's counts (N, M, time-out)
   * - ``wavrix_sequencer``
     - start-up, band search, PLL-mode band walk, switch to MDLL mode, lock and loss, calibration failure,
       PLL-only mode
   * - ``wavrix_window_count``
     - periods with INWIN held and periods without it
   * - ``wavrix_reference_monitor``
     - divider outputs without a reference edge, clocked by DIV
   * - ``wavrix_tracker``
     - drift tracking in sixteen fine steps, the request count, blanking, band end, the settling blank of
       PLL-only mode
   * - ``wavrix_registers``
     - the register block
   * - ``wavrix_sync``, ``wavrix_reset_sync``
     - input and reset synchronisers

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - ``ref_clock``
     - input
     - REF, the clock of every register but the reference-loss monitor
   * - ``div_clock``
     - input
     - DIV, the divider's output, which clocks the reference-loss monitor
   * - ``reset_n``
     - input
     - asynchronous reset, active low
   * - ``el``
     - input
     - early-late bit, high when the reference edge led the ring's (ring late)
   * - ``inwin``
     - input
     - high when the reference edge fell within the detector's lock window
   * - ``vc_hi``, ``vc_lo``
     - input
     - VCTRL above or below the window comparator's thresholds
   * - ``register_write``, ``register_address[1:0]``, ``register_write_data[15:0]``
     - input
     - register write, taken on a rising edge
   * - ``register_read_data[15:0]``
     - output
     - the addressed register, combinational from the address
   * - ``band[9:0]``
     - output
     - band code, BAND[9:4] coarse and BAND[3:0] sixteenths, changed on a falling edge
   * - ``cp_en``, ``vc_pre``
     - output
     - pump enable and VCTRL precharge to VMID, changed on a falling edge
   * - ``div_en``
     - output
     - releases the select counter, changed on a rising edge
   * - ``repl_en``
     - output
     - MDLL mode, changed on a falling edge
   * - ``lock``
     - output
     - lock declared

Registers
---------

.. list-table::
   :header-rows: 1

   * - address
     - bits
     - access
     - reset
     - field
   * - 0 (control)
     - 0
     - read, write
     - 1
     - loop enable; low parks the loop (VC_PRE high, pump, divider and replacement off) and clears the calibration-failed flag
   * - 0
     - 1
     - read, write
     - 1
     - drift enable
   * - 0
     - 2
     - read, write
     - 0
     - manual band, which skips the search
   * - 0
     - 3
     - read, write
     - 0
     - PLL only; high runs the loop as a charge-pump PLL with REPL_EN held low (PLL-only mode, below)
   * - 0
     - 15:8
     - read, write
     - 64
     - periods between fine steps of drift tracking; a value below 62 is stored as 62
   * - 1 (manual band)
     - 9:0
     - read, write
     - 512
     - band code used when the manual band is set
   * - 2 (status)
     - 3:0
     - read
     - 0
     - state (table below)
   * - 2
     - 4
     - read
     - 0
     - lock
   * - 2
     - 5
     - read, write 1 to clear
     - 0
     - lost, sticky; clearing it also clears the loss count
   * - 2
     - 6
     - read, write 1 to clear
     - 0
     - calibration failed, set by the third failed attempt in a row and cleared by lock
   * - 2
     - 7
     - read
     - 0
     - band end, set while tracking is held at an end of the code
   * - 2
     - 15:8
     - read
     - 0
     - loss count, saturating at 255
   * - 3 (band)
     - 9:0
     - read
     - 512
     - band code on the outputs
   * - 3
     - 15
     - read, cleared with the lost flag
     - 0
     - reference lost, sticky; set when the reference-loss monitor reports a missing reference

Unlisted bits read as zero and ignore writes. The register port has no synchroniser, so
``register_write``, ``register_address`` and ``register_write_data`` must be driven from REF's clock
domain and meet setup and hold at its rising edge.

Sequence
--------

.. list-table::
   :header-rows: 1

   * - state
     - code
     - outputs
     - leaves when
   * - idle
     - 0
     - VC_PRE high, pump, divider and replacement off, band 512
     - the loop is enabled
   * - precharge
     - 1
     - as idle, with band 512 or the manual band
     - 64 periods have passed
   * - search
     - 2
     - VC_PRE high, pump off, each trial band in turn
     - the last coarse bit is decided
   * - PLL
     - 3
     - pump on, VC_PRE low, divider running, REPL_EN low
     - INWIN has held for N periods (switch, or lock in PLL-only mode), or the PLL time-out (failed
       attempt)
   * - switch
     - 4
     - REPL_EN high
     - INWIN has held for N more periods (lock), or the window count reaches M or the switch
       time-out ends (failed attempt), or the PLL-only bit is set (PLL)
   * - locked
     - 5
     - LOCK high, REPL_EN high (low in PLL-only mode)
     - the window count reaches M (loss), or the PLL-only bit changes (PLL)

Codes 6 to 15 are not used. Every state but locked ends within the 2048-period time-out while the loop
is enabled.

After reset the loop enable is set, so the sequence starts without a register write. The search tries
each coarse bit from BAND[9] down with BAND[3:0] at zero. Each trial holds the divider for 8 periods while
the bias settles, restarts it on a reference edge, and keeps the bit when EL reads the first comparison as
late. That comparison is read four periods after the restart: one for the comparison, two in the
synchroniser and one into the sequencer. The result is placed at BAND[3:0] = 8, so the residual of a
correct search is within half a coarse band.

The first comparison after a restart counts sixteen ring cycles from the first ring edge after the
restart, so it reads the ring's frequency only to one ring period in sixteen (6.25 %). A late reading is
always right, but an early one can come from a ring up to 6.25 % slow, so the search can end several
coarse bands low. In PLL mode the sequencer therefore moves the band one coarse step (16 codes) whenever
VC_HI or VC_LO alone has held for N periods, in the direction that brings VCTRL back inside the window.
On an end band (coarse 0 with VC_LO, or 63 with VC_HI) the band is not moved, because the loop can still
lock with VCTRL beyond the threshold. The moves count against the PLL time-out, so a walk that cannot
settle ends the attempt.

The switch to MDLL mode raises REPL_EN on a falling edge once INWIN has held for N periods, and lock is
declared after N more. Lock is lost by either of two counts. The loss count goes up by one for each
period without INWIN and down by one for each period with it, and lock is lost when it reaches M. An
error that swings through zero after a large disturbance is inside INWIN for single periods, which would
restart a plain run count. The run count catches a fast excursion that comes back before the loss count
gets to M, and lock is lost after R periods in a row without INWIN. Lock is judged by INWIN alone, so a
static offset that holds EL on one side is never a loss. A loss lowers REPL_EN on the next falling edge,
sets the lost flag, counts the loss and returns to precharge and the search. DIV_EN falls on the rising edge after
REPL_EN, so SEL is never cut during a replacement. Disabling the loop keeps the same order.

.. list-table::
   :header-rows: 1

   * - count
     - periods
     - reason
   * - N, INWIN held
     - 64
     - about three time constants of the slowest PLL-mode crossover (1.8 MHz) at 250 MHz
   * - M, loss
     - 32
     - about half the MDLL mode's slowest time constant at ss and 4.8 GHz (Drift tracking), so there a
       slow transient that the loop corrects can still reach it
   * - R, loss in a row
     - 3
     - the shortest run without INWIN of a disturbance that slips (below)
   * - D, divider outputs without REF
     - 2
     - the monitor's loss of reference, about four periods after the first missing edge
   * - PLL and switch time-out
     - 2048
     - over thirty times the 60 periods in which the full 10 µA crosses the 0.24 V comparator window on 10 pF
   * - precharge
     - 64
     - VCTRL settles at VMID
   * - failed attempts
     - 3
     - in a row before the calibration-failed flag is raised

With the PLL-only bit set the loop runs as a plain charge-pump PLL, for bring-up (to tell a fault of the
injection from one of the loop) and where a lower reference spur matters more than jitter. The mode gives
up the injection's suppression of ring noise, so its jitter is set by the charge-pump loop alone. The
search, the band walk, the time-outs, the attempts and the calibration-failed flag work as above, but once
INWIN has held for N periods in PLL mode the sequencer declares lock instead of raising REPL_EN. REPL_EN
stays low, which keeps the pump and filter in the PLL-mode gear, and lock is lost by the same counts M and
R. A change of the bit in the switch or locked state returns the sequencer to PLL mode on the present
band. LOCK falls, REPL_EN falls on the next falling edge if it was high, the window count restarts and
the PLL time-out starts again, and the sequence goes on from PLL mode to lock in the new mode. DIV_EN
stays high, so the divider is not restarted. The return is neither a loss nor a failed attempt. In the
other states the bit is read when INWIN has held in PLL mode.

Calibration failure
-------------------

An attempt runs from precharge through the search and PLL mode to lock. It fails when the PLL time-out
ends it, when the window count reaches M in the switch state, or when the switch state reaches its own
time-out. Every failed attempt returns to precharge and runs the search again, whatever VCTRL was doing.
The third failed attempt in a row raises the calibration-failed flag, and the retries go on with the flag
set. Lock clears the flag and the attempt count. A loss from the locked state is reported by the lost
flag and is not a failed attempt.

A user therefore sees LOCK low, the flag set and the state stepping through precharge, search, PLL and
sometimes switch for as long as the loop cannot lock, about 6600 periods after the start for a reference
outside the range. When a later attempt locks, LOCK rises and the flag clears. The flag can also be
cleared by writing 1 to STATUS bit 6, and it is then set again by the next failed attempt. Disabling the
loop clears it and parks the loop.

The retries are not stopped after the flag, because a relock started while the die warms can lag beyond
INWIN in PLL mode (Design review, DR-29), and a hard stop would then hold the loop unlocked at a
reference in range.

The run count R was chosen on the logic testbench around the model (``slip_jump`` and ``slip_step``
at tt and ff, below). A reference phase jump of −38 to −45 ps at tt takes the error just past the
window's lead (29.3 ps), and the replacement is clipped in one period, yet INWIN is low for only three
periods, so R cannot be more than three. Every other jump or frequency step that slipped left INWIN for
at least four periods at tt and ff. The price is a lower tolerance of noise. With the error at
−8.05 ps in lock at tt (4 ps inside INWIN), 1.5 ps rms of seeded Gaussian reference jitter gave an
error of 1.6 ps rms, 767 of 100000 periods outside INWIN and runs of at most two (``jitter`` case).
At 2.0 ps rms the same run gave a run of three and lost lock after 7386 periods (the ``jitter`` case
run by hand with ``+jitter=2.0``). A jump of 20 to 60 ps that does not slip is now also a loss.

At ss the window's lead (7.7 ps) lies inside INWIN (12 ps), so the replacement can be clipped while
INWIN stays high, and no count of INWIN can see those slips. The ss cases are kept as listed misses
until the circuit gives a clipped-replacement signal or INWIN lies inside the lead.

Reference loss
--------------

Every register but one block runs on REF, so while REF is stopped they keep their state. The
reference-loss monitor (``wavrix_reference_monitor``) watches REF from the ring side. A two-bit Gray
count of falling REF edges crosses into the DIV domain through a two-flop synchroniser, and each rising
DIV edge on which the count has not moved adds one to a count of divider outputs without a reference
edge. The falling edge is used because DIV rises close to the rising REF edge in lock. When D divider
outputs in a row have seen no reference edge, the monitor flags a missing reference. In MDLL mode and in
lock in PLL-only mode DIV runs at the reference frequency, so two outputs in a row cannot pass without an
edge while REF runs.

The flag lowers LOCK at once and holds the falling-edge output stage in reset, so REPL_EN and CP_EN fall,
VC_PRE rises and the band goes to 512 while REF is missing. It also enters the REF domain through a
two-flop synchroniser, where it sets the sticky reference-lost bit and acts as a loss on the sequencer.
The sequencer sees it on the third REF edge after the reference returns, and from LOCKED or switch it
returns to precharge as for any loss. The monitor is armed in MDLL mode, from the sequencer's REPL_EN
request, and in lock in PLL-only mode, from the sequencer's LOCK. Its count and flag are cleared at once
when both fall, even with the divider held, and they leave reset two DIV edges after either rises and the
DIV-domain reset has been released, so the synchroniser holds a fresh count by then. The flag therefore
holds until the sequencer has seen the loss, and it clears on a rising REF edge, half a period before the
falling edge that next loads the output stage. While the reference is missing in PLL mode before lock
nothing changes, because the sequencer's time-out counts reference periods. A missing reference in
PLL-only lock is handled as in MDLL mode, so LOCK never stays high over a stopped reference.

Drift tracking
--------------

In lock, with drift enable set, VC_HI or VC_LO alone held for N periods while INWIN also holds requests
one band step up or down. The request has to persist as the PLL-mode walk's does, so a single sample of a
comparator near its threshold starts nothing. The step is taken as sixteen steps of one code, one per
control register interval, each on a falling edge, and no request is counted until four intervals after
the last. A request that would pass code 0 or 1023 is refused and sets the band end bit, which clears with
the next step taken. A band end is not a failure while the loop is locked.

The interval saturates at 62 periods. At ss and 4.8 GHz, where Kv is least and R and C are at 1.2, the
model's slowest MDLL-mode time constant is 59.8 periods, from the pole of 0.9834 printed by
``python3 model/loop.py tests/cases/model_ss_0v665_125c_upper_end.svh`` on ecaa319, which takes Kv at the code
nearest 4.8 GHz at 125 °C and the corner's R and C from the loop gain testbench (Loop gain testbench,
Results). There the floor is about one time constant: a fine step's slow tail has fallen only to about a
third when the next comes, so the tails of the sixteen overlap, and no case runs the floor at that
corner. In the testbench's interval floor case (tt, 250 MHz, model) the error stayed between −0.40 and
7.76 ps over a band step at 62 periods (Results). A write below 62, 0 and 1 included, is stored as 62.
The reset value is 64.

The loss count ignores the 16 periods after each fine step (``blank`` of ``wavrix_window_count``), which
cover the synchroniser's two periods and the step's peak error, and it runs between steps. A loss in the
middle of a band step therefore drops LOCK within about one interval and M periods.

In PLL-only mode the requests and the fine steps are the same, but each fine step is a frequency step of
one code that VCTRL has to take up through the charge-pump loop alone, and it takes the error well
outside INWIN for some hundred periods (results below). The blank after a fine step therefore lasts 64
periods and then until INWIN has held for N periods again, for at most 1024 periods, and the next fine
step waits for the blank to end. The blank ends early only on INWIN held, so a loss in the middle of a
band step in this mode reaches the loss counts at the latest 1024 periods after the fine step before it.

Testbench
---------

The ``logic`` testbench (``bench/logic.py``) builds the controller with the real-number model in
Verilator and runs each case from reset. Each build takes a corner's parameter set from ``tests/cases``
with the reference frequency, and for the offset case the pump's mismatch, replaced. Every failed check
in a case counts as one failure, as does every assertion of the model that fires. Checks that run in
every case are: outputs known after reset, no pump while precharging, LOCK only with REPL_EN in MDLL mode
and only without it in PLL-only mode, REPL_EN low from the second period after the PLL-only bit is set,
REPL_EN only with the pump and the divider running, REPL_EN rising and the band changing only while REF
is low, and each search bit following the sign of the model's first comparison after its restart, DIV_EN
falling only with REPL_EN low, and every state but locked ending within the time-out and 8 periods while
the loop is enabled. In MDLL mode the band may move only by one code at a time, at least the least
interval (62 periods) apart, and in PLL-only lock by one code at least 64 periods apart. Slips are
counted from the switch to MDLL mode on, or from lock in PLL-only mode, because a PFD pulls in frequency
with slips in PLL mode. Where a case needs INWIN to alternate, the testbench toggles it every period
while REPL_EN is high instead of passing the model's, and where it needs a request it forces VC_HI high.

.. list-table::
   :header-rows: 1

   * - case
     - builds
     - checks
   * - lock
     - every corner at 250 and 300 MHz
     - lock within 6000 periods after six restarts and one switch, error at the switch inside INWIN,
       lock held 4000 periods with no loss and no slip
   * - registers
     - tt, 250 MHz
     - reset values, read-back, unlisted bits, status and band against the outputs, loop disable
   * - manual
     - tt, 250 MHz
     - lock on the manual band with no search
   * - residual slow, residual fast
     - tt, 250 MHz
     - lock from a manual band 1.1 % slow or fast, no loss and no slip
   * - initial error
     - tt, 250 MHz
     - a 100 ps reference step as the pump closes the loop, lock with no loss and no slip
   * - relock
     - tt, 250 MHz
     - a half-period reference step in lock is declared a loss, REPL_EN falls, the flag and count are
       set, lock returns, and a write clears the flag and count
   * - track
     - tt, 250 MHz
     - lock at −40 °C, then a ramp to 125 °C in 200 µs in lock, at least one band step, no loss and no slip
   * - out of range
     - ss, 400 MHz
     - calibration fails on an end band, LOCK and REPL_EN stay low, no loss is counted, the search runs
       again with the flag set, and disabling and enabling the loop clears the flag and starts the
       search again
   * - narrow window
     - ff, 250 MHz, INWIN ±6 ps
     - the flag within three of the longest attempts (precharge, search and both time-outs), LOCK low,
       and over two more such attempts the search runs again, the flag stays set and no loss is counted
   * - switch stall
     - tt, 250 MHz, INWIN alternating while REPL_EN is high
     - one switch in each attempt, each ended by the switch time-out, the flag after three, LOCK low and
       no loss; once INWIN is passed again lock returns, clears the flag and the attempt count, and holds
       2000 periods with no loss and no slip
   * - relock ramp
     - tt, 250 MHz, −40 to 125 °C in 200 µs in lock
     - a half-period reference step halfway through the ramp is a loss, lock returns (within the ramp or
       after it) with the flag clear and one loss counted, and holds 2000 periods with no slip
   * - interval floor
     - tt, 250 MHz
     - an interval of 0 and of 1 reads back as 62, and a ramp from 25 to 125 °C over 40000 periods takes
       at least sixteen fine steps no closer than 62 periods, with no loss and no slip
   * - disable in lock
     - tt, 250 MHz
     - disabling the loop in lock lowers REPL_EN before DIV_EN and parks the loop, and enabling it
       locks again
   * - loss in step
     - tt, 250 MHz
     - a half-period reference step after eight of a band step's sixteen fine steps drops LOCK within
       one interval, the blanking, M and 8 periods
   * - short request
     - tt, 250 MHz, VC_HI forced high in lock
     - VC_HI for 32 periods starts no band step, VC_HI held starts one no sooner than 64 periods on,
       and the band moves 16 codes with lock held 1000 periods, no loss and no slip
   * - band end
     - tt, the reference that code 1015 reaches with VCTRL halfway from VC_HI to the pump's top
       (366 MHz with the present parameter set)
     - lock on the manual band 1015, the band end bit set with the band held, no calibration failure,
       no loss and no slip
   * - offset
     - tt, 250 MHz, pump mismatch −6.25 % of a 40 ps reset pulse
     - mean error 2 to 3 ps with EL on one side for 1e5 periods in lock, no loss and no slip
   * - slip jump
     - tt, ss and ff, 250 MHz
     - reference phase jumps of −1000 to +1000 ps in lock on the manual band, each watched for 400
       periods; every jump that the model counts as a slip drops LOCK within 7 periods of the first slip
   * - slip step
     - tt, ss and ff, 250 MHz
     - sudden die temperature steps within −40 to 125 °C in lock, checked as the slip jump
   * - jitter
     - tt and ff, 250 MHz
     - 1e5 periods in lock with 1.5 ps rms of seeded Gaussian reference jitter, no run of R periods
       without INWIN, no loss and no slip
   * - reference held, reference held long
     - tt, 250 MHz
     - REF held low for 40 or 2000 periods in lock; LOCK and REPL_EN fall within four periods of the
       first missing edge, the pump is off and VC_PRE high, the model's divider gives the ring's cycles
       over the gap, the loss and the reference-lost bit are set once REF returns, lock returns, and a
       write of the lost flag clears the bit
   * - PLL lock
     - every corner at 250 and 300 MHz, PLL-only mode
     - lock within 6000 periods after six restarts with REPL_EN never high, lock held 4000 periods with
       no loss and no slip, status and control read back
   * - PLL track
     - tt and ff, 250 MHz, PLL-only mode
     - lock at −40 °C, then a ramp to 125 °C in 200 µs in lock, at least one band step, INWIN back within
       the 1024-period bound after every fine step, no loss and no slip
   * - PLL request
     - tt, ss and ff, 250 MHz, PLL-only mode, VC_HI forced high in lock
     - a band step of 16 codes, VCTRL within 5 mV of the value that keeps the ring's frequency on the
       new band, INWIN back within the bound after every fine step, lock held, no loss and no slip
   * - PLL loss
     - tt, ss and ff, 250 MHz, PLL-only mode
     - a half-period reference step in lock drops LOCK within R + 5 periods (two to the first comparison
       without INWIN, the run, the synchroniser and the sequencer), the lost flag and count are set, and
       lock returns in PLL-only mode
   * - PLL reference held
     - tt, 250 MHz, PLL-only mode
     - as reference held with a gap of 40 periods, but LOCK falls by the fourth divider output after the
       one at the first missing edge (the output may trail its reference edge by the lock's error), and
       REPL_EN stays low
   * - to PLL only, to MDLL
     - tt, ss and ff, 250 MHz
     - setting the bit in MDLL-mode lock, or clearing it in PLL-only lock, drops LOCK and returns the
       sequencer to PLL mode within two periods, and lock returns in the other mode with no divider
       restart, no loss and no calibration failure; into MDLL mode through one switch with the error at
       the switch inside INWIN and no slip

The three parameter sets in ``tests/cases`` hold the blocks testbench's figures at each corner from the
clean-clone sign-off run of 00e2167 (schematic), with the values that follow temperature at −40, 25 and
125 °C, so that each variant runs on the values at its own die temperature. With the slow corner's
measured tuning (4.92 GHz at the top code and the worst temperature) lock at 300 MHz at ss passes, and
the testbench lists no miss.

The reset test (``bench/logic_reset.sv``, Icarus Verilog with ``-g2012``) asserts the reset with REF
stopped and the analog inputs floating, starts REF with the reset still held, then releases it with the
inputs low, and counts the output bits that are unknown at each register address at each of the three
points. A flop with a synchronous reset stays unknown while REF is stopped. A scratch copy whose register
block had its reset made synchronous gave 21 unknown bits.

The model's REF generator leaves out the edges of a reference shifted by whole periods, so a held
reference is a shift of the gap's length. The model's DIV output gives each comparison's FB edge, and
during a gap every divider output of the free ring. After the gap the detector's comparison keeps the
first of them, as the PFD holds DN from it, and the next comparison starts from the last.

The fault ``tests/faults/logic_repl_rising_edge.patch`` takes REPL_EN straight from the sequencer, so that
it rises on the rising REF edge. On a scratch copy of commit be85f6f with the patch applied,
``python3 bench/logic.py`` gave 169 failures, at least one in every case that reaches the switch. The
PLL-only cases that never raise REPL_EN gave none, as expected.

Results
-------

From ``signoff sim signoff/wavrix.toml logic`` on commit be85f6f, on the parameter sets above, RTL with
the real-number model (not transistors):

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - failures
     - 0
   * - output bits unknown after reset
     - 0
   * - listed misses
     - narrow_window at ff: on this parameter set the loop locks with INWIN at ±6 ps after the flag is
       raised, so the case's premise does not hold
   * - calibration-failed flag at ff with INWIN ±6 ps
     - a listed miss on these sets (above); on the earlier ff set, with the plan's INWIN, the flag came
       after 6553 periods and three searches, VCTRL 0.437 V, and four more searches followed in the next
       8496 periods
   * - calibration-failed flag out of range (ss, 400 MHz)
     - after 6553 periods, band 1016, VCTRL 0.555 V
   * - switch stall
     - flag after 9037 periods and three switches, the longest 2048 periods, then lock 10074 periods from
       the start once INWIN was passed again
   * - relock in the ramp
     - loss 8 periods after the step at 42 °C, lock again 1037 periods after the step, flag never set
   * - interval floor
     - band 440 to 424 in sixteen fine steps at least 62 periods apart, error −0.40 to 7.76 ps while
       stepping, no period outside INWIN
   * - loss in a band step
     - LOCK fell 20 periods after the reference step, with eight fine steps left
   * - held request
     - band step 68 periods into a held VC_HI (two in the synchroniser, 64 counted)
   * - CPU time
     - 4.6 min (252 s user and 26 s system), with the PLL-only cases below

The PLL-only cases below come from ``signoff sim signoff/wavrix.toml logic`` on commit be85f6f, which
printed failures = 0 and reset_unknowns = 0. They are RTL with the real-number model, not transistors.
A direct run of ``python3 bench/logic.py`` on the same sources printed the same logs. The mode has not
been run in the loop testbench's transistor periods, and no jitter figure for it is given here.

.. list-table::
   :header-rows: 1

   * - case
     - outcome
   * - PLL lock
     - passed at every corner at 250 and 300 MHz, with REPL_EN never high; lock 421 to 1415 periods
       from the start, and an error of −8.00 to −0.42 ps over the held periods at ss and 300 MHz, the widest
       (−5.26 to −0.06 ps at tt and 250 MHz)
   * - PLL track
     - passed at tt and ff; the band moved from 456 to 424 (tt) and from 440 to 376 (ff) in fine steps,
       with the error between −7.02 and 31.39 ps (tt) and between −7.18 and 29.72 ps (ff), INWIN back at
       most 130 (tt) and 97 (ff) periods after a fine step, no loss and no slip
   * - PLL request
     - passed at tt, ss and ff; 16 codes in 3618, 4409 and 2925 periods, peak error 35.5, 35.4 and
       35.4 ps, INWIN back at most 173, 227 and 127 periods after a fine step, and VCTRL at 0.3423,
       0.2837 and 0.3776 V, the expected values to 0.1 mV
   * - PLL loss
     - passed at tt, ss and ff; LOCK fell 8 periods after the half-period reference step (bound 8), and
       lock returned in PLL-only mode
   * - PLL reference held
     - passed at tt; LOCK fell 4.02 periods after the first missing edge, on the fourth divider output
       after it, with REPL_EN low throughout
   * - to PLL only
     - passed at tt, ss and ff; lock in PLL-only mode 67, 186 and 123 periods after the write, with no
       divider restart and no loss
   * - to MDLL
     - passed at tt, ss and ff; lock in MDLL mode 133 periods after the write at each corner, through one
       switch, with no divider restart, no loss and no slip
