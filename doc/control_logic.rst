Control logic
=============

Design
------

``wavrix_ctrl`` is the synthesisable SystemVerilog controller of the loop. It runs on REF alone. The
sequencer, the band search, the lock window, the drift tracker and the register block update on the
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
     - start-up, band search, PLL-mode band walk, switch to MDLL mode, lock and loss, calibration failure
   * - ``wavrix_window_count``
     - periods with INWIN held and periods without it
   * - ``wavrix_tracker``
     - drift tracking in sixteen fine steps, blanking, band end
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
     - REF, the only clock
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
     - 15:8
     - read, write
     - 32
     - periods between fine steps of drift tracking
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
     - calibration failed, sticky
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

Unlisted bits read as zero and ignore writes.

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
     - INWIN has held for N periods, or a failure or time-out below
   * - switch
     - 4
     - REPL_EN high
     - INWIN has held for N more periods (lock), or the window count reaches M (retry)
   * - locked
     - 5
     - LOCK high
     - the window count reaches M (loss)
   * - failed
     - 6
     - as idle, band left on the end band
     - the loop is disabled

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
These moves count against the PLL time-out, so a walk that cannot settle ends in a new search.

The switch to MDLL mode raises REPL_EN on a falling edge once INWIN has held for N periods, and lock is
declared after N more. The loss count goes up by one for each period without INWIN and down by one for
each period with it, and lock is lost when it reaches M. An error that swings through zero after a large
disturbance is inside INWIN for single periods, and a plain run count would restart on each of them. Lock
is judged by INWIN alone, so a static offset that holds EL on one side is never a loss. A loss lowers
REPL_EN on the next falling edge, sets the lost flag, counts the loss and returns to precharge and the
search.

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
     - longer than the 10 to 25 period tail of the MDLL mode
   * - PLL time-out
     - 2048
     - over thirty times the 60 periods in which the full 10 µA crosses the 0.24 V comparator window on 10 pF
   * - precharge
     - 64
     - VCTRL settles at VMID
   * - failed attempts
     - 3
     - a reference outside the range fails the same way each time

On an end band (coarse 0 with VC_LO, or 63 with VC_HI) the band is not moved, because the loop can
still lock with VCTRL beyond the threshold. Calibration fails only when the PLL time-out ends with the
loop on such an end band and VCTRL held past that threshold for the last N periods. Each such attempt runs
the search again, and the third raises the calibration-failed flag and parks the loop with LOCK low. A
time-out without that condition also runs the search again but is not counted as a failed attempt.
Disabling the loop clears the flag, and enabling it starts the sequence afresh.

Drift tracking
--------------

In lock, with drift enable set and INWIN held for N periods, VC_HI or VC_LO requests one band step up or
down. The step is taken as sixteen steps of one code, one per control register interval (32 periods by
default, longer than the MDLL-mode tail), each on a falling edge. The loss count is held at zero from the
first fine step until four intervals after the last, and no new request is taken in that time. A request
that would pass code 0 or 1023 is refused and sets the band end bit, which clears with the next step
taken. A band end is not a failure while the loop is locked.

Testbench
---------

The ``logic`` testbench (``bench/logic.py``) builds the controller with the real-number model in
Verilator and runs each case from reset. Each build takes a corner's parameter set from ``tests/cases``
with the reference frequency, and for the offset case the pump's mismatch, replaced. Every failed check
in a case counts as one failure, as does every assertion of the model that fires. Checks that run in every
case are: outputs known after reset, no pump while precharging, LOCK only with REPL_EN, REPL_EN only with
the pump and the divider running, REPL_EN rising and the band changing only while REF is low, and each
search bit following the sign of the model's first comparison after its restart. In MDLL mode the band
may move only by one code at a time, at least 32 periods apart. Slips are counted from
the switch to MDLL mode on, because a PFD pulls in frequency with slips in PLL mode.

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
     - calibration fails on an end band, LOCK and REPL_EN stay low, no loss is counted, the loop is
       parked, and disabling and enabling the loop clears the flag and starts the search again
   * - band end
     - tt, the reference that code 1015 reaches with VCTRL halfway from VC_HI to the pump's top
       (366 MHz with the present parameter set)
     - lock on the manual band 1015, the band end bit set with the band held, no calibration failure,
       no loss and no slip
   * - offset
     - tt, 250 MHz, pump mismatch −6.25 % of a 40 ps reset pulse
     - mean error 2 to 3 ps with EL on one side for 1e5 periods in lock, no loss and no slip

The three parameter sets in ``tests/cases`` hold the blocks testbench's figures at each corner from the
clean-clone sign-off run of 00e2167 (schematic), with the values that follow temperature at −40, 25 and
125 °C, so that each variant runs on the values at its own die temperature. With the slow corner's
measured tuning (4.92 GHz at the top code and the worst temperature) lock at 300 MHz at ss passes, and
the testbench lists no miss.

The reset test (``bench/logic_reset.sv``, Icarus Verilog with ``-g2012``) holds the reset with the
analog inputs floating, then releases it with the inputs low, and counts the output bits that are unknown
at each register address, in reset and after it.

The fault ``tests/faults/logic_repl_rising_edge.patch`` takes REPL_EN straight from the sequencer, so that
it rises on the rising REF edge. In the faults check of ``signoff run --only faults``, run on a scratch
copy of commit 6b597ff whose configuration held this fault alone, the patched copy gave 14 failures.

Results
-------

From ``python3 bench/logic.py`` on the parameter sets above, RTL with the real-number model (not
transistors):

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - failures
     - 0
   * - output bits unknown after reset
     - 0
   * - listed misses
     - none
   * - CPU time
     - about 0.5 min
