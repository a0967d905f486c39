Wavrix datasheet
================

Design
------

Wavrix is a ×16 multiplying delay-locked loop (MDLL) for the time quantizer of a time-based ADC. From a
250 to 300 MHz reference it delivers 4.0 to 4.8 GHz as 30 phases, the rising and falling edges of a
cyclic-coupled ring oscillator (CCRO) of three five-stage rings. The quantizer step tq = 1/(30·fout) is
8.33 ps at 4.0 GHz and 6.94 ps at 4.8 GHz. Every reference edge replaces one rising edge of ring 0
through a 2:1 mux, so the step follows the reference rather than the die temperature.

Every ring stage is a tristate delay cell: a main inverter in parallel with a tristate whose PMOS and
NMOS share the coupling gate, which locks the three rings to each other by delay-based injection without
short-circuit current ("Energy-Efficient Cyclic-Coupled Ring Oscillator With Delay-Based Injection
Locking", Section II). Stage i of ring r takes its coupling input from node i−1 of ring r+1, and stage i
of ring 2 from node i+1 of ring 0, so the rings settle 24° apart and the 15 nodes give an edge every
T0/30. Stage 0 of ring 0 is the replacement mux. While SEL is high it passes the reference edge from its
B input, shaped by a delay cell (the REF stage) so that it has the slope and swing of a ring edge.
Rings 1 and 2 carry idle muxes, so every ring has the same stages.

The ring runs on the rail VR, which the bias block feeds with a current from a base finger, eight binary
band fingers and a VCTRL-controlled part. Nothing that switches at the reference frequency draws from
VR. The REF stage, the mux's B stack and the detector's restorers run on VREF, which the regulator
``refrail`` holds at VR's level. Level-restoring tap buffers bring the ring's swing to VDD for the 15
phase outputs and for the select counter.

The select counter counts 16 ring cycles. SEL opens through one gate as the early tap N14 falls and
closes as the late tap N5 falls, so the window follows the ring's period rather than the counter's
logic delay. The detector compares the reference with the natural edge at the mux through two matched
restorers, and its lock window INWIN is set by delay stages on VREF, so its half-width tracks the ring.
The charge pump trims its up current on a replica of its output branch. The loop filter is R1 in series
with C1, in parallel with C2.

The loop acquires as a charge-pump PLL with REPL_EN low and the mux on the ring's own edge (PLL mode).
With REPL_EN high each counted window passes a reference edge (MDLL mode), and the pump and filter shift
to a gear of about 24 times the current and a 25th of the resistance, so the filter keeps a useful
integral gain once the injection gives the loop its proportional path. A window comparator on VCTRL
requests band steps for drift tracking. The control logic ``wavrix_ctrl`` sequences start-up, the band
search, the switch to MDLL mode, lock, loss of lock and drift tracking.

.. list-table::
   :header-rows: 1

   * - block
     - view
     - FinFETs
     - role
   * - dcell
     - xschem
     - 6
     - tristate delay cell
   * - repmux
     - xschem
     - 14
     - replacement mux with its coupling tristate, B stack on VREF
   * - ccro
     - SPICE
     - 128
     - 3×5 array, REF stage, idle muxes and the two detector restorers
   * - tapbuf, phload
     - xschem
     - 4, 2
     - level-restoring tap buffer (17 in the top), and the replica of a sampler's clock input on each PH
   * - refbuf, refrail
     - xschem
     - 2, 7
     - reference input buffer, and the regulator that holds VREF at VR's level
   * - selcnt
     - SPICE over leaves
     - 67
     - divide-by-16, the select window and the DIV hold gate
   * - pfd
     - SPICE over leaves
     - 111
     - tristate detector with EL, the INWIN window on VREF, and the reference's hold gate
   * - cp
     - xschem
     - 26
     - current-steering charge pump with precharge, trim loop and REPL_EN gear
   * - lf
     - SPICE
     - 2
     - R1 = 72 kΩ, C1 = 6.5 pF, C2 = 50 fF, each times its spread, and R2 = 2.66 kΩ through a
       transmission gate in MDLL mode
   * - bias
     - SPICE over leaves
     - 36
     - IREF mirrors, band fingers, V-to-I, VMID ladder
   * - vcwin
     - xschem
     - 30
     - clocked window comparator on VCTRL, behind 200 kΩ and 100 fF, thresholds 0.391 and 0.671·VDD
   * - wavrix_ctrl
     - SystemVerilog
     - standard cells
     - sequencer, lock and loss detection, band search, drift tracking, reference-loss monitor, registers

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - VDD, VSS
     - supply
     - 0.665 to 0.735 V, shared by the analog top and the logic
   * - REF_IN
     - input
     - reference clock, 250 to 300 MHz, rail to rail; it also clocks the logic
   * - IREF
     - input
     - 10 µA bias current into the pin
   * - PH0 to PH14
     - output
     - buffered ring nodes N0 to N14 at 16·fREF; their rising and falling edges are the 30 phases, each
       loaded by one sampler clock input (the ``phload`` replica) and its wire
   * - reset_n
     - input
     - asynchronous reset of the logic, active low, released two REF edges after it rises
   * - register_write, register_address[1:0], register_write_data[15:0]
     - input
     - register write, taken on a rising REF edge; no synchroniser, so driven from REF's domain
   * - register_read_data[15:0]
     - output
     - the addressed register, combinational from the address
   * - lock
     - output
     - lock declared; the quantizer may trust the phases while it is high

The analog top and the logic connect inside the IP by the signals below. They are pins of the
transistor top ``mdll`` and of ``wavrix_ctrl``, and the testbenches drive or read them.

.. list-table::
   :header-rows: 1

   * - signal
     - from
     - description
   * - BAND[7:0]
     - logic
     - band code, the logic's ``band[9:2]``; coarse bands in BAND[7:2], quarter steps in BAND[1:0]
   * - CP_EN, VC_PRE
     - logic
     - pump enable, and VCTRL precharge to VMID
   * - DIV_EN
     - logic
     - releases the select counter; low holds it in reset with SEL low
   * - REPL_EN
     - logic
     - MDLL mode: SEL opens in each counted window and the pump and filter take their high gear
   * - DIV
     - analog
     - the divider's output, which clocks the logic's reference-loss monitor
   * - EL
     - analog
     - high when the reference edge led the ring's, held for the period
   * - INWIN
     - analog
     - high when the reference edge fell within the detector's lock window of the ring's, held for the period
   * - VC_HI, VC_LO
     - analog
     - VCTRL above 0.671·VDD or below 0.391·VDD, sampled on the reference

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - range
   * - supply
     - 0.665 to 0.735 V
   * - junction temperature
     - −40 to 125 °C, with drift tracking over a ramp across the range in 200 µs
   * - reference
     - 250 to 300 MHz; 312.5 MHz for 5.0 GHz out at the typical corner (stretch)
   * - output
     - 16·fREF, 4.0 to 4.8 GHz
   * - bias current
     - 10 µA into IREF
   * - corners
     - tt at 0.70 V and 25 °C, ss at 0.665 V and 125 °C (R and C at 1.2), ff at 0.735 V and −40 °C (R and
       C at 0.8); the testbenches that fit the model also reach −40 and 125 °C at each corner's process
       and supply

Registers
---------

The register block has four 16-bit registers. Unlisted bits read as zero and ignore writes. Control
logic (Registers) gives each field's reset value and side effects.

.. list-table::
   :header-rows: 1

   * - address
     - register
     - fields
   * - 0
     - control
     - bit 0 loop enable (reset 1), bit 1 drift enable (1), bit 2 manual band (0), bit 3 PLL only (0),
       bits 15:8 periods between fine tracking steps (64, at least 62)
   * - 1
     - manual band
     - bits 9:0 band code used with the manual band (512)
   * - 2
     - status
     - bits 3:0 state, bit 4 lock, bit 5 lost (sticky, write 1 to clear, clears the loss count), bit 6
       calibration failed (write 1 to clear, cleared by lock), bit 7 band end, bits 15:8 loss count
   * - 3
     - band
     - bits 9:0 band code on the outputs, bit 15 reference lost (sticky, cleared with the lost flag)

Modes
-----

.. list-table::
   :header-rows: 1

   * - mode
     - set by
     - behaviour
   * - MDLL
     - reset values
     - normal operation: every reference edge replaces ring 0's edge, LOCK high, drift tracking on
   * - PLL
     - the sequencer, during acquisition
     - charge-pump PLL with the mux on the ring's edge and the pump in its low gear; the band walks by
       whole coarse steps while VC_HI or VC_LO holds
   * - PLL only
     - control bit 3
     - the loop stays a charge-pump PLL: lock is declared once INWIN has held 64 periods in PLL mode,
       REPL_EN never rises, and drift tracking takes one-code steps, each after INWIN has held again.
       The ring's noise is then suppressed by the charge-pump loop alone, without the injection, and
       no replacement disturbs the ring. Setting or clearing the bit in lock returns to PLL mode on the
       present band, with no search and no loss counted
   * - manual band
     - control bit 2 and the manual band register
     - the search is skipped and the loop starts on the given band
   * - tracking off
     - control bit 1 low
     - no band steps in lock; VCTRL alone follows temperature until it leaves the pump's range
   * - parked
     - control bit 0 low
     - VC_PRE high, pump, divider and replacement off, calibration-failed cleared

Start-up sequence
-----------------

After reset the loop enable is set, so the sequence starts without a register write.

.. list-table::
   :header-rows: 1

   * - step
     - reference periods
     - what happens
   * - precharge
     - 64
     - VCTRL settles at VMID, band 512 or the manual band
   * - search
     - 12 a coarse bit, six bits
     - each bit holds the divider 8 periods while the bias settles, restarts it on a reference edge and
       keeps the bit when the first comparison reads the ring late
   * - PLL mode
     - at least 64
     - the pump closes the loop; the band walks a coarse step where VC_HI or VC_LO holds 64 periods
   * - switch
     - 64
     - REPL_EN rises on a falling REF edge once INWIN has held 64 periods, and lock is declared 64 later
   * - locked
     - 
     - LOCK high; a loss (32 net periods without INWIN, three in a row, or two divider outputs without a
       reference edge) lowers REPL_EN, sets the lost flag and starts again from precharge

An attempt that does not lock within 2048 periods of PLL mode or of the switch starts again, and the
third failed attempt in a row raises the calibration-failed flag while the retries go on.

Results
-------

Each figure is from the schematic (xschem leaf cells and hand-written SPICE above them, with estimated
wire loads), the real-number model on the blocks testbench's measurements at that corner, RTL
simulation, or the routed logic, as the table's second column says. No figure is from an extracted
layout, since nothing analog is drawn. Rows that are not met stand in ``signoff/pending`` with their
reasons, and the design review's table (``doc/design_review.rst``) lists each finding with the run that
covers it.

.. results: generated by bench/results.py from the sign-off run's values; do not edit by hand

Generated by ``bench/results.py`` (``make results``) from the sign-off run of commit 3faf5c6 (``make test``), whose verdict was SIGNOFF OPEN. Each row of the specification (and the project's own rows, last) with its figure at each corner and reference, and in brackets the figure against the row's limit. The second column says what the figure comes from: the schematic, the real-number model on that corner's blocks testbench, RTL simulation or the routed logic. A stretch row gates nothing. The lock_offset figures are from runs without mismatch; with the specification's 20 mV sigma of threshold mismatch the row is not met, since a 30-seed run of the charge pump alone gave 34 ps sigma of static offset (pending: lock_offset). The ref_spur figures are read at the mux output's falling edges inside ring 0, before its tap buffer, and not at the phase outputs PH0 to PH14; at the phase outputs the spur fails the limit at the typical corner and 300 MHz, since the tap buffer delays the replaced edge more than the others (pending: ref_spur). Every figure of the run is in Results (all figures).

.. list-table::
   :header-rows: 1

   * - row
     - judges
     - limit
     - tt_0v70_25c
     - ss_0v665_125c
     - ff_0v735_m40c
   * - lock_typical
     - schematic
     - at least 1
     - 250 MHz: 1 (met)
     -  
     -  
   * - range_low
     - schematic
     - at most 4
     - 2.7515 (met)
     - 2.6585 (met)
     - 2.7833 (met)
   * - range_high
     - schematic
     - at least 4.8
     - 5.2999 (met)
     - 4.9136 (met)
     - 5.4740 (met)
   * - band_overlap
     - schematic
     - at least 10
     - 61.08 (met)
     - 56.56 (met)
     - 66.41 (met)
   * - lock
     - schematic
     - at least 1
     - 250 MHz: 1 (met), 300 MHz: 1 (met)
     - 250 MHz: 1 (met), 300 MHz: 1 (met)
     - 250 MHz: 1 (met), 300 MHz: 1 (met)
   * - lock_offset
     - schematic
     - at most 3
     - 250 MHz: 1.049 (met), 300 MHz: 1.239 (met)
     - 250 MHz: 1.269 (met), 300 MHz: 1.589 (met)
     - 250 MHz: not printed (not measured), 300 MHz: 0.920 (met)
   * - ref_spur
     - schematic
     - at most -35
     - 250 MHz: -41.30 (met), 300 MHz: -37.68 (met)
     - 250 MHz: -36.01 (met), 300 MHz: -34.24 (unmet)
     - 250 MHz: -43.88 (met), 300 MHz: -44.66 (met)
   * - power
     - schematic
     - at most 12
     - 300 MHz: 0.4630 (met)
     -  
     -  
   * - model_step
     - model against schematic
     - at most 20
     - 250 MHz: 7.66 (met)
     - 250 MHz: 5.74 (met)
     - 250 MHz: 8.61 (met)
   * - phase_spacing
     - schematic
     - at most 0.3
     -  
     - 1.3651 (unmet)
     -  
   * - lock_spacing
     - schematic
     - at most 0.3 (stretch)
     - 250 MHz: 0.7634 (unmet), 300 MHz: 0.8275 (unmet)
     - 250 MHz: 0.8794 (unmet), 300 MHz: 1.0702 (unmet)
     - 250 MHz: 0.7297 (unmet), 300 MHz: 0.6335 (unmet)
   * - loop_bandwidth
     - model
     - at most 10
     - 4.2358 (met)
     - 3.0573 (met)
     - 4.6822 (met)
   * - phase_margin
     - model
     - at least 60
     - 67.208 (met)
     - 59.670 (unmet)
     - 69.453 (met)
   * - jitter
     - model
     - at most 3
     - 12.96 (unmet)
     - 11.11 (unmet)
     - 14.83 (unmet)
   * - jitter_stretch
     - model
     - at most 2.5 (stretch)
     - 12.96 (unmet)
     - 11.11 (unmet)
     - 14.83 (unmet)
   * - drift_no_slip
     - model
     - at most 0
     - 0 (met)
     - 0 (met)
     - 0 (met)
   * - drift_tracked
     - model
     - at least 1
     - 17 (met)
     - 1 (met)
     - 33 (met)
   * - eta_formula
     - schematic
     - at most 15
     - 10.3228 (met)
     - 7.2229 (met)
     - 11.0591 (met)
   * - eta_ratios
     - schematic
     - at least 4
     - 4 (met)
     - 4 (met)
     - 4 (met)
   * - lock_5g0
     - schematic
     - at least 1 (stretch)
     - 312.5 MHz: 1 (met)
     -  
     -  
   * - logic_bench
     - rtl
     - at most 0
     - 0 (met)
     -  
     -  
   * - logic_reset
     - rtl in icarus
     - at most 0
     - 0 (met)
     -  
     -  
   * - flow_setup
     - routed logic
     - at least 0
     - 0.5493 (met)
     -  
     -  
   * - flow_hold
     - routed logic
     - at least 0
     - 0.0186 (met)
     -  
     -  
   * - flow_drc
     - routed logic
     - at most 0
     - 0 (met)
     -  
     -  
   * - drift_no_loss
     - model
     - at most 0 (own row)
     - 6 (unmet)
     - 1 (unmet)
     - 8 (unmet)
   * - pump_match
     - schematic
     - at most 5 (own row)
     - 1.89 (met)
     - 2.17 (met)
     - 2.36 (met)
   * - reference_loss
     - schematic with the logic in d_cosim
     - at least 1 (own row)
     - 250 MHz: 1 (met)
     -  
     -  

.. end of results

Power is the analog top's mean supply power over the loop testbench's transistor periods in lock
before its reference step, at tt and 4.8 GHz. The logic's power is not included. ``ccro_tuning.png`` shows the ring frequency against VCTRL for five band
codes (``make tuning``), and ``settle.png`` VCTRL and the phase error of the settle testbench (``make
plots``).

Jitter budget
-------------

The jitter figures are estimates from simulated sensitivities and device noise on the schematic, not
measurements of a noisy run: ngspice has no periodic noise analysis and its devices are silent in
transient. The ring's impulse sensitivity comes from small charge kicks in one transient, the devices'
noise from ``.noise`` at held points of the cycle, and ``model/jitter.py`` shapes the sum by the
replacement and the MDLL-mode loop and integrates it from 10 kHz to 100 MHz at 4 GHz (Jitter budget).
The worst corner is ff (12.95, 11.10 and 14.84 ps at tt, ss and ff). Its budget, from the blocks
testbench at ff in the clean-clone sign-off run of 8b427d3:

.. list-table::
   :header-rows: 1

   * - source
     - rms jitter in lock, ps
   * - ring, thermal
     - 3.09
   * - ring, flicker
     - 0.34
   * - bias current into VR
     - 14.52
   * - charge pump
     - 0.04
   * - loop filter
     - 0.08
   * - total, MDLL mode
     - 14.84
   * - total, PLL-only mode
     - 26.83

The total misses the specification's 3 ps, and the bias sets it. Its reference mirror's noise reaches
VR unfiltered and the injection removes little of it above 10 MHz (design note: Bias noise setting the
jitter). The offset's deterministic sawtooth, β·\|o\| = 0.96 ps peak to peak at fREF, is not part of
the random figure.
