Results
=======

The tank is the one drawn cell. Every bench of ``signoff/medra.toml`` simulates its extracted netlist with the other blocks as schematics, so the loop, model and spur figures below come from that mix unless a row says schematic. Each figure names the run that made it. The loop, model and spur figures come from the ``signoff run`` of the clean-clone CI run of commit 6ce3fe2, the block figures from ``signoff sim signoff/medra.toml BENCH --corner C`` runs on the 8-core design machine, one bench a corner, and the logic and flow figures from ``make logic`` and ``make flow`` on the current RTL. The phase-noise figures are estimates, because ngspice's transient analysis is noiseless. The specification's rows with their worst figures are in the README's table and, at every corner, in the datasheet's Characteristics. The benches that make these figures, and their CPU time, are described in ``doc/benches.rst``.

Drawn tank
----------

``layout/tank.py`` draws the varactor pair, the 4-bit band bank with its switches and the rppd bias resistors from the kit's PCells, mirrored about the differential axis (``doc/figures/tank_layout.png``, drawn by ``make layout-png``). ``signoff run signoff/tank.toml`` signs it off as an analog block on Magic's extraction.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Run
   * - Area
     - 4545 µm² (52 × 87 µm)
     -
     -
     - ``signoff run signoff/tank.toml``, extracted
   * - DRC errors, LVS
     - 0, match (22 devices, 8 ports)
     -
     -
     - same
   * - Wiring on p and on n
     - 17.8 fF each (15 fF had been estimated)
     -
     -
     - ``signoff extract``, extracted
   * - Least band overlap from the tank's capacitance at 3.7 GHz (``tank.band_overlap``)
     - 0.645
     - 0.554
     - 0.721
     - ``tank`` bench, extracted
   * - Tank common mode set by the core
     - 0.817 V
     - 0.788 V
     - 0.850 V
     - ``tank`` bench, oscillator transient
   * - Varactor Cmax/Cmin, ideal short / virtual ground 30 dB down
     - 3.47 / 3.43
     - 3.25 / 3.22
     - 3.69 / 3.65
     - ``varactor`` bench, extracted
   * - Varactor least Q, ideal short / virtual ground
     - 15.0 / 15.0
     - 14.3 / 14.4
     - 14.6 / 14.6
     - ``varactor`` bench, extracted

The varactor bench measures one varactor of the pair as a two-port at 3.7 GHz, gate at the tank's common mode, as in "Performance evaluation of CMOS varactors for wireless RF applications", sections 2 and 6 (``doc/figures/varactor.png``). Its least Q lies in the C–V transition near 0.45 V. The layout fault of ``signoff/tank.toml`` (``tests/faults/tank_gate_on_wrong_bit.patch``, bit 1's gate line drawn on bit 2's track) is caught by lvs.

On the bank of equal unit bits, extraction moves the bands by −0.40 to +0.05% at 0.55 V (``doc/band_shift.rst``, ``doc/figures/band_shift.png``, ``make band-shift``, model bench with and without ``--schematic`` at tt, ss and ff, run on the final tank with G0 at 180 and a 1.2 pF C2, which bear on no band's frequency). The low bands, whose many on copies put the drawn wiring of the bank on the tank, move down most. The earlier bank, of unequal bits, moved up by 0.11 to 0.42%, because the schematic's transistors carry the model's own layout estimates of junction and overlap capacitance and the extracted ones the smaller drawn geometry (``pre_layout=0``).

Closed loop on transistors
--------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Run
   * - Frequency error after settling (``loop.lock_ppm``)
     - 21.4 ppm
     - 36.0 ppm
     - 17.0 ppm
     - ``loop``, settling run
   * - Model against the settling run (``loop.model_error_pct``)
     - 3.9%
     - 6.0%
     - 6.0%
     - ``loop``, settling run and model
   * - Division counts right, transistor run
     - 9 of 9
     - 9 of 9
     - 9 of 9
     - ``loop``, transistor run
   * - Corrections of the right sign (errors of 60 ps or more)
     - 11 of 11
     - 11 of 11
     - 7 of 7
     - ``loop``, transistor run
   * - Core clock period over oscillator period (``loop.out_ratio``)
     - 2.00001
     - 2.00000
     - 2.00000
     - ``loop``, transistor run
   * - Supply power in lock (``loop.power_mw``)
     - 8.82 mW
     - 7.33 mW
     - 10.24 mW
     - ``loop``, transistor run
   * - Lock band, pump code
     - 9, 7
     - 11, 9
     - 5, 8
     - ``loop``, characterisation
   * - Bench CPU time, wall time
     - 2664 s, 28 min
     - 2410 s, 24 min
     - 2847 s, 32 min
     - ``loop``

These figures come from the ``signoff run`` of the clean-clone CI run of commit 6ce3fe2, with the extracted tank, which ended SIGNOFF OPEN for ``signoff/medra.toml`` with 21 of its 22 spec items met (the jitter row is missed and pending) and SIGNOFF PASS for ``signoff/tank.toml``. The three corners ran side by side with the other benches, so the wall times include waiting for the cores. The settling run holds the detector, pump, filter, precharge and bias on transistors around an oscillator fitted to the lock band at that corner and a divider model. The transistor run holds every block on transistors for ten reference cycles. The lock transient at typical from that run is ``doc/figures/lock_tt.png``.

The loop bench reads the taps' frequencies off its seven-point curve of the lock band, which is held flat below 0.25 V, so its pump code differs from the one that the logic's counts at the taps give (7 against 8 at tt, 9 against 8 at ss, 8 against 5 at ff). The figures above are for the bench's codes. This stands in ``signoff/pending`` (``loop_pump_code``).

Loop model
----------

The ``model`` bench measures the blocks at its corner, with the extracted tank, and runs the sampled loop model on them (``medra/model.py``). Bandwidth and phase margin are taken at the local gain of every lock point from 28.8 to 30.08 in steps of 0.01, at the top and the bottom of the spread, with the band and pump code that the logic's rules give there. The figures below come from the same CI run. The bench's rows were the same in the ``signoff sim signoff/medra.toml model --corner C`` runs made while designing.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss
     - ff
     - Limit
   * - Lowest and highest frequency over the bank (GHz)
     - 3.509, 4.015
     - 3.538, 4.116
     - 3.458, 3.903
     - ≤ 3.60, ≥ 3.76
   * - Least overlap of adjacent bands (of a band)
     - 0.503
     - 0.397
     - 0.629
     - ≥ 0.333
   * - Bandwidth over every lock point (MHz)
     - 1.36 to 1.81
     - 1.22 to 1.88
     - 1.51 to 1.72
     - 1.2 to 2.0
   * - Least phase margin (°)
     - 59.5
     - 55.9
     - 62.1
     - ≥ 50
   * - Relock from the oscillator's enable to 100 ppm, 32-cycle mean (µs)
     - 1.99
     - 2.24
     - 1.70
     - ≤ 3.0
   * - Spread depth at 29.6, 28.8, 29.05, 30.08 (%)
     - 0.502 to 0.507
     - 0.501 to 0.507
     - 0.502 to 0.508
     - 0.45 to 0.55
   * - Profile error, worst of the same four (% of the depth)
     - 1.60
     - 1.61
     - 1.70
     - ≤ 5
   * - Taps (V)
     - 0.250, 0.401, 0.551
     - 0.266, 0.426, 0.586
     - 0.235, 0.376, 0.517
     -
   * - Lock points below 0.25 V, of 258
     - 6
     - 0
     - 16
     -
   * - Bench CPU time, wall time
     - 1582 s, 20.1 min (with the jitter estimate and standby power)
     - 934 s, 9.6 min
     - 1180 s, 11.2 min
     -

The lowest lock points lie at 0.23 V, just below the window over which the tank is specified. The pump holds its current there: at ss, code 12, the down current is 131.2 µA at 0.23 V and 130.8 µA at 0.40 V, and 131.8 µA at 0.20 V (``benches/loop/pump.sp`` run by hand in the ss model run's folder).

Standby
-------

At tt the ``model`` bench ends with the whole loop on transistors in standby (``benches/loop/standby.sp``, measured by ``medra/standby.py``). The deck holds the top cell ``medra`` at the levels that the sequencer drives in standby: en low, rst high and pre at 0. Band and pump code are those that the search and calibration rules give at 29.6 on the measured curves, the filter starts at that lock point, and n holds 29, since the modulator stops with div. The reference runs through its kit inverter, clk_out carries its 0.3 pF and div a kit buffer. The bench's drivers and loads have their own supply, so the figure is the IP's alone. The power is the mean over 16 whole reference cycles after 8 cycles of settling, and a run whose two half-windows differ by more than 2% is refused. So is a run with less than 0.3 V across the bias's resistor (0.466 V at tt), because a bias resting in its zero-current state would read as a low figure.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Run
   * - Supply power in standby (``model.standby_mw``, stretch row, ≤ 0.3 mW)
     - 0.0210 mW (17.46 µA)
     -
     -
     - ``model`` bench with one worker, extracted tank
   * - The same at the reset band and code (8, 8), control at 0.40 V
     - 0.0210 mW (17.46 µA)
     - 0.0199 mW (17.43 µA)
     - 0.0230 mW (18.30 µA)
     - ``standby`` bench of the local configuration below, extracted tank
   * - Bias (reference and its copy, on through standby)
     - 15.34 µA
     -
     -
     - ``standby_blocks`` deck by hand in the tt model run's folder
   * - Detector flip-flops, held in reset and clocked by the reference
     - 2.04 µA
     -
     -
     - same
   * - Every other block together
     - 0.08 µA
     -
     -
     - same
   * - CPU time of the standby deck
     - 101 s
     - 136 s
     - 117 s
     - as the first two rows

The tt figures come from the model bench's own command with ``--workers 1``, run through ``signoff sim`` from a local copy of ``signoff/medra.toml`` that adds only that bench and a ``standby`` bench of ``python3 -m medra.standby``. In that run the model bench took 994 s of CPU in all, band 9 and code 7 were kept, and the filter started at 0.431 V. A ``signoff run`` of a second local configuration, whose limits hold the locked corners and this row alone, ran the same model bench again (938 s of CPU, 104 s of it standby) and judged the stretch row met at 0.02095 mW. The figure is a transistor simulation of the schematic blocks with the extracted tank, made inside the model bench. The clean-clone CI run of 6ce3fe2 ran the same bench at tt inside the full sign-off of ``signoff/medra.toml`` and gave 0.02095 mW as well (datasheet, Characteristics). The bias keeps its 10 µA reference and 5 µA copy running so that the gate line is ready at wake, and the pump, oscillator, divider and buffer branches are cut at their drains. With the filter released the precharge ladder draws 3.7 nA. ``make standby-blocks`` runs the per-block deck (``benches/loop/standby_blocks.sp``, 110 s of CPU) in the standby folder of ``make bench-model`` at tt. Its total, 17.458 µA, equals that of the standby deck.

Jitter estimate
---------------

After its rows at tt, the ``model`` bench estimates the core clock's integrated random jitter from 10 kHz to 62.5 MHz, spread off, from the oscillator's impulse sensitivity and frozen ``.noise``, the pump's, bias's and divider's ``.noise`` at their lock bias points, the filter resistor and the modulator's quantization, each through the loop model's transfer at the lock point of 29.6 (``medra/jitter.py``, ``benches/noise/``, ``doc/jitter.rst``, ``doc/figures/phase_noise.png``, ``make phase-noise``). It is an estimate, since ngspice's transient runs are noiseless.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - Limit
     - Run
   * - Integrated jitter of the core clock (``model.jitter_ps``)
     - 2.81 ps
     - ≤ 2.0 (stretch 1.5)
     - ``model`` bench, extracted tank
   * - Largest shares of the variance
     - quantization 49.9%, bias 20.9%, oscillator 1/f³ 17.9%, pump 11.0%
     -
     - same
   * - CPU time of the estimate
     - 445 s
     -
     - same

The row is missed and stands in ``signoff/pending``. The quantization alone gives 1.99 ps at the lock point's 1.55 MHz crossover.

Reference spur
--------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - 10 mismatch samples at tt
   * - Reference spur at the oscillator, spread off, untrimmed (``spur.ref_spur_dbc``)
     - −75.95 dBc
     - −77.28 dBc
     - −77.03 dBc
     - −79.41 to −73.73 dBc
   * - Zero-charge offset at the detector's pins, divider late positive
     - +0.07 ps
     - +3.23 ps
     - −5.23 ps
     - −22.5 to +27.1 ps
   * - Control ripple at 125 MHz, peak
     - 305 µV
     - 326 µV
     - 212 µV
     - 181 to 355 µV
   * - Oscillator gain at the lock point
     - 131 MHz/V
     - 105 MHz/V
     - 166 MHz/V
     - 119 to 165 MHz/V
   * - Band, pump code
     - 9, 8
     - 11, 8
     - 5, 5
     - band 8 or 9, codes 3 to 8
   * - Bench CPU time
     - 377 s
     - 333 s
     - 426 s
     - 312 to 443 s a sample

These come from the ``spur`` bench in the same CI run (tt, ss, ff and the ten fixed-seed mismatch samples at tt). The bench searches the band at the measured mid tap, counts at the spread's centre as the logic does, and holds the tank at the running oscillator's common mode (0.821 V at tt), taken with the tank bench's own function. The first design review's 35 ps offset (F6) was the reading of single corrections in the loop bench, which the pump's own dip while both halves are on swamps. Measured as net charge over whole modulator cycles, the offset is a few ps at every corner, and no skew was found in the detector or the pump.

Blocks
------

The leaf benches were run on the schematics while each block was designed, before the tank was drawn, except where a row names a later run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - Band coverage over 0.25 to 0.85 V, tt, extracted tank
     - 3.509–4.008 GHz (``doc/figures/tuning.png``)
     - ``vco_tuning`` bench (``make tuning`` at tt, 973 s of CPU)
   * - Gain of band 9 per 0.1 V segment from 0.25 V, tt, extracted tank
     - 156, 142, 124, 101, 64, 21 MHz/V
     - ``vco_tuning``
   * - Gain at slow and cold (ss, 1.14 V, −40 °C), extracted tank, low tap to mid tap and mid tap to high tap
     - 125 to 161 and 92 to 123 MHz/V over the bands (68 to 93 near mid on the schematic tank with the older taps)
     - ``model_crossing`` at ``ss_cold``, outside CI (``doc/crossings.rst``)
   * - Tank common mode, tt, extracted tank
     - 0.817 V
     - ``vco_tuning``
   * - Divider stepping 27 to 32 every cycle at 3.76 GHz, 31↔32 included
     - no error at tt, ss and ff
     - ``mmd``
   * - Divider delay, input edge to div, tt / ss / ff
     - 705 / 964 / 526 ps
     - ``mmd``
   * - First divider cell current with en low, tt
     - 0.09 µA
     - ``div23_cml``
   * - Precharge taps, tt
     - 0.250 / 0.401 / 0.551 V
     - ``model`` (taps deck)
   * - Precharge from the ladder off to 1% of a tap, worst at ss
     - 3.25 µs
     - ``precharge``
   * - Precharge supply with the filter released, tt
     - 3.7 nA
     - ``precharge``
   * - Pump branch current, worst pair of 1.14/1.26 V and −40/125 °C
     - 3.6% apart
     - ``bias`` with ``--at``
   * - Pump up/down mismatch over 0.25 to 0.85 V, every code
     - 0.63% (0.71% at ss)
     - ``cp``
   * - Cross-coupled length from the length sweep at 3.70 GHz and 2.67 mA, tt, extracted tank
     - 0.13 µm kept (no interior optimum, ``doc/figures/lopt.png``)
     - ``make lopt``, 4304 s of CPU

Logic
-----

The ``logic`` bench runs the reset test and 18 cocotb cases of ``tests/logic/cases.py`` against the loop model at the typical parameters that the ``model`` bench measured (``tests/cases/parameters_tt.json``). On the current RTL (``make logic``) every case passes (``failures`` 0) and no output is unknown after reset, in 165.9 s of CPU. Before the cases of the complete design's review were added, the bench held 13 cases, which passed in 122 s of CPU, and the CI run of 6ce3fe2 judged the same 13 with no failure. The register map, the wake sequence and every row at each corner are in the datasheet, ``doc/datasheet.rst``.

Logic through OpenROAD
----------------------

The logic was placed and routed by the stock OpenROAD-flow-scripts for ihp-sg13g2 and timed on the flow's own RC extraction of the routed layout, with both Liberty corners and a 5% derate. The figures below come from ``make flow`` on 2 cores, on the current RTL.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow (1.08 V, 125 °C)
     - fast (1.32 V, −40 °C)
   * - Violations after detailed routing (``flow.route_violations``)
     - 0
     -
   * - Worst setup slack
     - 0.368 ns
     - 1.071 ns
   * - Worst hold slack
     - 0.263 ns
     - 0.105 ns
   * - Worst of setup and hold (``flow.slack_slow_ns``, ``flow.slack_fast_ns``)
     - 0.263 ns
     - 0.105 ns

Synthesis gave 4719 cells (71,581 µm²). The run took 1114 s of wall time and 1908 s of CPU time.

The RTL before the changes of the complete design's review (design review, L1, L2 and L4) was run through the same flow by ``signoff sim signoff/medra.toml flow`` on 2 cores of the shared 8-core design machine. A direct run of ``flow/run.sh`` before it and ``make flow`` after it gave exactly the same routing and slack. That run gave 0 violations and worst setup and hold slack of 0.436 and 0.268 ns at slow and 1.095 and 0.107 ns at fast (the CI run of 6ce3fe2 gave the same worst figures, 0.268 and 0.107 ns), and synthesis gave 4517 cells (68,400 µm²), placed at 39% of the core, with no slew, capacitance or fanout violation at either corner. The ``signoff sim`` run took 1517 s of wall time and 1811 s of CPU time, 943 s of the wall time in detailed routing, and ``make flow`` took 1123 s and 1775 s on a less loaded machine. Placement density and the slew, capacitance and fanout checks of the current run are not recorded here. Neither DRC by the kit's KLayout deck nor LVS was run on the flow's GDS.

Release check
-------------

``signoff run --release signoff/tank.toml`` ended SIGNOFF PASS (drc, lvs, pex, the band-overlap row at tt, ss and ff, and the layout fault caught), on the tree as it stood before the last merges, whose tank files are those of the head.

``signoff run --release signoff/medra.toml`` was started on commit 6ce3fe2 and stopped after 40 minutes without a verdict, because it shared the machine with the CI run. A release of this configuration cannot pass while ``signoff/pending`` holds an item, since a release fails every open item, and the jitter row is missed:

.. list-table::
   :header-rows: 1

   * - Row
     - Best figure
     - Attempts recorded (``doc/jitter.rst``)
     - What would close it
   * - ``jitter`` (≤ 2.0 ps at tt)
     - 2.81 ps, estimate, ``model`` bench of the CI run of 6ce3fe2
     - A third filter pole at 8, 12 or 20 MHz (2.96, 2.89, 2.85 ps), the pump current at 0.8 or 0.7 of its code (2.85, 2.94 ps, with the worst lock points under 1.2 MHz), and a detector reset of 300 or 150 ps (2.74, 2.70 ps), each evaluated with the estimate's own functions on the run's parameters
     - The modulator's quantization alone gives 1.99 ps at the 1.55 MHz crossover. A pump DAC that cancels it by 10 dB, with a 150 ps reset, gives 1.94 ps, and a filter on the tail mirror's gate would take most of the bias's 1.29 ps out

The other open items are findings of the crossings (``bank_half_band_overlap``, ``startup_drift_slow_cold``), listed with their figures in ``signoff/pending``. The half-band overlap has three recorded attempts in ``doc/failures.rst``; the start-up drift has none yet.
