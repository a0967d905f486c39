Jitter budget
=============

The jitter budget estimates the output's random jitter at 4 GHz (16 × 250 MHz), integrated from
10 kHz to 100 MHz, from simulated sensitivities and device noise. ngspice has no periodic noise
analysis and its devices are silent in transient, so the ring's timing sensitivity comes from small
charge kicks in one transient and the noise from ``.noise`` at held operating points. Every figure
here is such an estimate on the schematic. The blocks testbench runs the simulations at the corner's
own temperature (the header's ``.temp``) and ``model/jitter.py`` forms the budget from the tables
they leave in the run's folder.

Simulations
-----------

The runs take the band code and VCTRL that put the ring at 4 GHz at the corner's temperature in the
blocks testbench's tuning fit, the same point as its window run at 250 MHz.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - run
     - what it gives
   * - ``<T>_isf``
     - One transient of the CCRO with its 17 tap buffers and their loads, VR and the REF rail held at
       the ring's level, 200 steps a cycle. After 16 cycles to settle and 4 of reference, 20 kicks of
       alternating sign and 1 % of the node's charge swing C·VR go into node N7 (the output of
       xstage12), 2.05 cycles apart, so their phases step by 1/20 of a cycle. Two more kicks at twice
       the charge repeat the phases of the last two. C is the ring's current at the point divided by
       15·VR·f0. Every rising edge of the 15 nodes, except those within 1.5 cycles of a kick, is fitted
       to an offset per node, a period and a quadratic drift shared by all nodes, and one common phase
       step per kick. The step over the kick's charge is h(x) in s/C at the kick's phase x, taken from
       N7's rising edge.
   * - ``<T>_cell_noise``
     - One dcell with IN, C, OUT and VR held by sources at 16 points of N7's last whole cycle before
       the kicks (IN on N6, C on N11). The output is the current through OUT's source, sensed by a
       CCVS, from 1 kHz to 10 GHz, with each device's total and its flicker part (``_1overf``) written
       per point. The devices' densities must add up, in power, to the output's within 0.1 %.
   * - ``<T>_bias_noise``
     - The bias at the code and VCTRL, VR held at the ring's level, output the current through VR's
       source.
   * - ``<T>_pump_noise``
     - The pump and bias with VCTRL held at VMID, REPL_EN high (MDLL gear), UP and DN both on, output
       the current through VCTRL's source.

The ``.noise`` runs keep ngspice's default solver, because KLU breaks ``.noise``. VR is held in the
kicks run because, fed from the bias, it recovered from the nodes' first charge over about 5 ns at
ss and the period still moved 1 % when the kicks began; the bias's noise enters through the ring's
df/dI instead. The kicks run takes about 70 CPU seconds, the ``.noise`` runs about one.

Equations
---------

Every PSD is one-sided: Sφ(f) in rad²/Hz, current noise S(f) in A²/Hz, and L(f) = Sφ(f)/2. The delay
cell's devices are grouped as main, coupling (gate C) and stack NMOS and PMOS. For each group the
white level S_w(x) is the median of the non-flicker part between f0/10 and f0, and S_fl(x, f) its
flicker part. With ⟨·⟩ the mean over the cycle's phase and N = 15 nodes, the free-running ring gives

    Sφ_thermal(f) = N·f0²·Σ_groups ⟨h(x)²·S_w(x)⟩ / f²

    Sφ_flicker(f) = N·f0²·Σ_groups ⟨h(x)·√S_fl(x, f)⟩² / f²

and the bias, pump and filter modulate the ring's frequency:

    Sφ_bias(f) = K_I²·S_bias(f) / (1 + (f/f_VR)²) / f²

    Sφ_pump(f) = Kv²·D·S_pump(f)·\|Z(f)\|² / f²

    Sφ_filter(f) = Kv²·4kT·(R/G)·\|H_RC(f)\|² / f²

K_I is the ring's df/dI and f_VR the pole of VR's decoupling capacitor with the ring's dVR/dI, both
from the tuning fit at the corner's temperature, and Kv is the fit's slope at the point. D is the
reset pulse over the reference period, the share of the period in which both pump currents reach
VCTRL in lock. Z is the filter's impedance with R/G (G the pump's measured gear), C1 and C2 at the
corner's spread, and H_RC divides R's noise voltage onto C2 through C1.

The replacement each reference period shapes the total. With the MDLL-mode matrix A of the loop
analysis (Real-number model, Loop analysis) and z = exp(j2πf/fref),

    Sφ_out(f) = Sφ(f)·\|(z − 1)·[(zI − A)⁻¹]₁₁\|²

which, with the pump's paths left out, is \|1 − z⁻¹\|² / \|1 − (1 − β)·z⁻¹\|². The jitter is
σ_t = √(∫ Sφ_out df) / (2π·f0) from 10 kHz to 100 MHz, integrated exactly for a power law between
the 400 points of the grid. Each source's σ_t is printed, and the total is their sum in power.

The offset o is not random. Each replacement moves the ring by β·(e − o), so with e at the detector's
zero the output carries a sawtooth of β·\|o\| peak to peak at fref, which is printed as
``jitter_offset_pp_ps`` and never added to ``jitter_ps``.

Assumptions
-----------

- The ISF of N7 and the noise of one dcell stand for all 15 nodes. The three nodes driven by a repmux
  are taken as equal to a dcell.
- h(x) is the common phase step of the array, read over the 15 nodes once the kicked ring's swing
  has recovered. The coupling's slower sharing of the step among the three rings is taken to conserve
  the sum of their phases.
- White noise is taken as cyclostationary and flicker as stationary in shape, with its level
  following the bias point. Noise at the ring's harmonics is the same white level.
- The bias and VCTRL noise are frequency modulation through the ring's static sensitivities. VR's
  filtering by the ring is one pole.
- β and o are the testbench's 25 °C figures (its replacements run at 25 °C only), and the reset pulse
  is the shortest from those runs.
- The loop's shaping uses the sampled model at f < fref/2 without aliasing.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - figure
     - meaning
   * - ``jitter_ps``
     - total random jitter after the injection, 10 kHz to 100 MHz, the row ``jitter`` reads
   * - ``jitter_ps_ring_thermal``, ``jitter_ps_ring_flicker``, ``jitter_ps_bias``, ``jitter_ps_pump``, ``jitter_ps_filter``
     - the same for each source alone
   * - ``jitter_ps_pll_only``
     - the same sources in the PLL-only mode: no replacement, the pump's low gear (its noise power
       taken as 1/G of the measured high gear's) and the whole R, shaped by the charge-pump PLL's
       error transfer \|1/(1 + G_ol)\|² with G_ol the open loop of the loop analysis
   * - ``ring_phase_noise_dbc_1mhz``
     - L(1 MHz) of the free-running ring, all sources
   * - ``jitter_offset_pp_ps``
     - β·\|o\|, the deterministic sawtooth from the offset
   * - ``isf_h_rms_s_per_c``, ``isf_h_dc_s_per_c``
     - rms and mean of h(x) over the cycle
   * - ``isf_linearity_pct``
     - largest difference of h at twice the charge from h at the charge, interpolated to its phase,
       over h_rms
   * - ``isf_fit_residual_fs``
     - rms scatter of the edges about the fit
   * - ``isf_kick_charge_ac``, ``isf_ring_ghz``
     - the kick's charge and the held ring's frequency
   * - ``jitter_band_code``, ``jitter_vctrl_v``, ``jitter_celsius``
     - the point and temperature of the runs

``phase_noise.txt`` in the run's folder holds Sφ of every source, free-running and after the
injection, on the analysis grid, and ``python3 model/jitter.py FOLDER`` forms the budget again from
that folder's tables.

Results
-------

Each column is one run of ``signoff sim signoff/wavrix.toml blocks --corner NAME`` at 250 MHz, at ss
(0.665 V, 125 °C) on d8ad3b2 and at ff (0.735 V, −40 °C) on 07e4184, whose testbench is the same. The
figures are estimates from simulated sensitivities and device noise on the schematic. tt was not run
with the jitter budget here.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - figure
     - ss
     - ff
   * - band code, VCTRL (V)
     - 127, 0.3302
     - 114, 0.3736
   * - held ring for the kicks (GHz)
     - 4.008
     - 4.014
   * - Kv at the point (GHz/V), df/dI (Hz/A), f_VR (MHz)
     - 0.424, 3.97·10¹³, 248
     - 0.856, 5.29·10¹³, 597
   * - β, o (ps), at 25 °C
     - 0.2019, 6.011
     - 0.1602, −6.015
   * - reset pulse (ps), gear
     - 18.46, 22.70
     - 8.48, 23.51
   * - h_rms, h_dc (s/C)
     - 6060, −298
     - 6166, −272
   * - kick charge (aC), fit residual (fs), ``isf_linearity_pct``
     - 10.82, 1.89, 6.87
     - 10.44, 3.21, 15.54
   * - L(1 MHz) free-running, ring thermal, flicker, bias (dBc/Hz)
     - −78.1, −86.6, −66.0
     - −77.8, −87.5, −64.1
   * - ``ring_phase_noise_dbc_1mhz``
     - −65.74
     - −63.94
   * - ``jitter_ps_ring_thermal`` (ps)
     - 2.849
     - 3.085
   * - ``jitter_ps_ring_flicker`` (ps)
     - 0.421
     - 0.337
   * - ``jitter_ps_bias`` (ps)
     - 10.72
     - 14.52
   * - ``jitter_ps_pump`` (ps)
     - 0.040
     - 0.039
   * - ``jitter_ps_filter`` (ps)
     - 0.062
     - 0.081
   * - ``jitter_ps`` (ps)
     - 11.10
     - 14.84
   * - ``jitter_offset_pp_ps`` (ps)
     - 1.213
     - 0.963
   * - ngspice CPU seconds of the jitter runs, CPU minutes of the whole testbench
     - 73, 29.4
     - 76, 31.7

The total misses the specification's 3 ps at both corners. The bias's current into VR is about
1.6 to 1.8·10⁻¹¹ A/√Hz at 10 MHz and 1.2 to 1.5·10⁻¹¹ A/√Hz at 100 MHz, and modulates the ring's
frequency through df/dI. The injection at β of 0.16 to 0.20 removes little of it between 10 and
100 MHz, where \|(z − 1)·H\|² approaches one, so it sets the figure. No fix is placed (design note: Bias
noise setting the jitter). The ring's own noise alone gives 2.88 ps at ss
and 3.10 ps at ff. At ff the kicks at twice the charge read 15.5 % of h_rms away from the single ones,
which includes the interpolation of h between kicks on its steep flank.

The clean-clone sign-off run of 8b427d3 (``make test``) ran the budget at all three corners and gave
the ss and ff figures above again, to the printed digits. Its tt run (0.70 V, 25 °C, band code 114,
VCTRL 0.3433 V) and the PLL-only figures are below.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - figure
     - tt
     - ss
     - ff
   * - ``jitter_ps_ring_thermal``, ``jitter_ps_ring_flicker`` (ps)
     - 3.015, 0.393
     - 2.849, 0.421
     - 3.085, 0.337
   * - ``jitter_ps_bias`` (ps)
     - 12.59
     - 10.72
     - 14.52
   * - ``jitter_ps`` (ps)
     - 12.95
     - 11.10
     - 14.84
   * - ``jitter_ps_pll_only`` (ps)
     - 25.60
     - 25.26
     - 26.83
   * - ``ring_phase_noise_dbc_1mhz``, ``jitter_offset_pp_ps``
     - −64.73, 0.241
     - −65.74, 1.213
     - −63.94, 0.963

In the PLL-only mode the charge-pump loop alone leaves about twice the jitter of MDLL mode, so the
injection removes about half of it. ff is the worst corner in MDLL mode.

.. figure:: phase_noise.png

   Phase noise by source at 4 GHz, free-running and after the injection, from the ff run above, the
   worse of the two, an estimate on the schematic. Drawn by ``python3 bench/plots.py phase_noise``
   from that run's ``phase_noise.txt``.
