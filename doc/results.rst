Results
=======

The tank is the one drawn cell. Every bench of ``signoff/medra.toml`` simulates its extracted netlist with the other blocks as schematics, so the loop, model, jitter and spur figures below come from that mix. Each figure names the run that made it. The tank, loop, model, standby, jitter, spur, logic and flow figures come from the clean-clone CI run of commit 8e0ea9c (``.ci/run``, which runs ``signoff run`` of ``signoff/medra.toml`` and ``signoff/tank.toml`` on 8 cores), in which every bench of a group shared the machine with the others. The block figures come from ``signoff sim signoff/medra.toml BENCH --corner C`` and ``make`` runs of the leaf benches, each at the commit its row names. The phase-noise figures are estimates, because ngspice's transient analysis is noiseless. The specification's rows with their worst figures are in the README's table and, at every corner, in the datasheet's Characteristics. The benches that make these figures, and their CPU time, are described in ``doc/benches.rst``.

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
     - 9740 µm²
     -
     -
     - ``signoff run signoff/tank.toml``, extracted
   * - DRC errors, LVS
     - 0, match (107 devices, 12 ports)
     -
     -
     - same
   * - Least band overlap from the tank's capacitance at 3.7 GHz (``tank.band_overlap``)
     - 0.829
     - 0.785
     - 0.866
     - ``tank`` bench, extracted
   * - Tank common mode set by the core
     - 0.826 V
     - 0.797 V
     - 0.858 V
     - ``tank`` bench, oscillator transient
   * - Varactor Cmax/Cmin, ideal short / virtual ground 30 dB down
     - 3.49 / 3.46
     - 3.28 / 3.24
     - 3.70 / 3.67
     - ``varactor`` bench, extracted
   * - Varactor least Q, ideal short / virtual ground
     - 14.8 / 14.8
     - 14.2 / 14.3
     - 14.1 / 14.1
     - ``varactor`` bench, extracted

These come from ``signoff run signoff/tank.toml`` in the clean-clone CI run of 8e0ea9c, which ended SIGNOFF PASS in 1147 s of wall time on two cores, with its layout fault caught.

The varactor bench measures one varactor of the pair as a two-port at 3.7 GHz, gate at the tank's common mode, as in "Performance evaluation of CMOS varactors for wireless RF applications", sections 2 and 6 (``doc/figures/varactor.png``). Its least Q lies in the C–V transition near 0.45 V. The layout fault of ``signoff/tank.toml`` (``tests/faults/tank_gate_on_wrong_bit.patch``, bit 1's gate line drawn on bit 2's track) is caught by lvs.

Extraction moves the bands by −0.18 to +0.26% at 0.55 V (``doc/band_shift.rst``, ``doc/figures/band_shift.png``, ``python3 -m medra.band_shift`` on the model bench run with ``--schematic`` at tt, ss and ff in ``build/band_shift`` and without it in ``build/v/model_CORNER``, on the 57-unit tank). Band 0, with every bit off, moves down most (−0.04 to −0.18%) and band 15, with every copy on, moves up most (+0.17 to +0.26%), so extraction narrows the bank's span by about 0.3 to 0.4%.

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
     - 21.0 ppm
     - 29.5 ppm
     - 19.8 ppm
     - ``loop``, settling run
   * - Model against the settling run (``loop.model_error_pct``)
     - 2.2%
     - 3.6%
     - 4.2%
     - ``loop``, settling run and model
   * - Division counts right, transistor run
     - 9 of 9
     - 9 of 9
     - 9 of 9
     - ``loop``, transistor run
   * - Corrections of the right net charge (errors of 60 ps or more), smallest charge
     - 8 of 8, 5.08 fC
     - 8 of 8, 2.82 fC
     - 5 of 5, 4.60 fC
     - ``loop``, transistor run
   * - Core clock period over oscillator period (``loop.out_ratio``)
     - 1.99998
     - 1.99999
     - 1.99998
     - ``loop``, transistor run
   * - Supply power in lock (``loop.power_mw``)
     - 8.83 mW
     - 7.31 mW
     - 10.37 mW
     - ``loop``, transistor run
   * - Lock band, pump code (the logic's code from the same counts)
     - 7, 8 (8)
     - 9, 6 (6)
     - 4, 10 (10)
     - ``loop``, characterisation
   * - Tap counts over 32768 reference cycles, tt
     - 32612, 32885, 33139
     -
     -
     - ``loop``, characterisation
   * - Bench CPU time, wall time
     - 1041 s, 10.1 min
     - 966 s, 9.1 min
     - 1135 s, 11.0 min
     - ``loop``

These figures come from the ``loop`` bench (``python3 -m medra.loop``) at tt, ss and ff in the clean-clone CI run of 8e0ea9c, with the schematic blocks and the extracted tank. The bench judges each correction of the transistor run by the filter's net charge over its reference cycle, runs the transistor deck at ``xtrtol`` 100 and the settling run for 1.9 µs after release, and counts distant bands early in the search (``doc/benches.rst``, Closed-loop bench and Bench time). The settling run holds the detector, pump, filter, precharge and bias on transistors around an oscillator fitted to the lock band at that corner and a divider model, and loads vctrl with the tank, its band switches quasi-static. The transistor run holds every block on transistors for ten reference cycles. The lock transient at typical from that run is ``doc/figures/lock_tt.png``.

The bench counts the taps' frequencies as the logic does, over 32768 reference cycles of the running oscillator, and its pump code equals the one that the logic's gain calibration gives from those counts under Icarus at every corner. At ``ss_cold`` the oscillator is still rising when the counts start, so they read the band low (``startup_drift_slow_cold`` in ``signoff/pending``, ``doc/crossings.rst``).

Loop model
----------

The ``model`` bench measures the blocks at its corner, with the extracted tank, and runs the sampled loop model on them (``medra/model.py``). Bandwidth and phase margin are taken at the local gain of every lock point from 28.8 to 30.08 in steps of 0.01, at the top and the bottom of the spread, with the band and pump code that the logic's rules give there and C2 as loaded at that lock point. The figures below come from the ``model`` bench (``python3 -m medra.model_bench --workers 2``) in the clean-clone CI run of 8e0ea9c. The lock points and codes are read back by ``python3 -m medra.bands --read`` (``build/v/bands_read_CORNER.log`` of the main tree) from the parameters of ``signoff sim signoff/medra.toml model --corner CORNER --out build/v/model_CORNER`` on ea8bebb, which equal the CI run's ``parameters.json`` at each corner byte for byte. The same rows at the crossings are in ``doc/tuning.rst`` and ``doc/crossings.rst``.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss
     - ff
     - Limit
   * - Lowest and highest frequency over the bank (GHz)
     - 3.457, 4.000
     - 3.485, 4.097
     - 3.404, 3.889
     - ≤ 3.60, ≥ 3.76
   * - Least overlap of adjacent bands (of a band)
     - 0.765
     - 0.713
     - 0.824
     - ≥ 0.333
   * - Bandwidth over every lock point (MHz)
     - 1.54 to 1.67
     - 1.49 to 1.67
     - 1.59 to 1.71
     - 1.2 to 2.0
   * - Least phase margin (°)
     - 56.9
     - 55.9
     - 57.9
     - ≥ 50
   * - Relock from the oscillator's enable to 100 ppm, 32-cycle mean (µs)
     - 1.82
     - 2.16
     - 1.57
     - ≤ 3.0
   * - Spread depth at 29.6, 28.8, 29.05, 30.08 (%)
     - 0.502 to 0.507
     - 0.502 to 0.506
     - 0.502 to 0.507
     - 0.45 to 0.55
   * - Profile error, worst of the same four (% of the depth)
     - 1.58
     - 1.49
     - 1.61
     - ≤ 5
   * - Taps (V)
     - 0.302, 0.402, 0.503
     - 0.276, 0.383, 0.490
     - 0.352, 0.445, 0.539
     -
   * - Lock points, lowest and highest (V), of 258
     - 0.317, 0.471
     - 0.296, 0.460
     - 0.368, 0.509
     -
   * - Pump codes over the ratio range
     - 8 to 10
     - 6 to 8
     - 10 to 11
     -
   * - Bench CPU time, wall time
     - 553 s, 17.8 min (with the standby power)
     - 422 s, 16.2 min
     - 556 s, 17.5 min
     -

No lock point lies below 0.25 V at tt, ss or ff. At ``ss_cold`` 76 of 258 do, down to 0.186 V, where the varactor's transition lies (``bands`` bench, ``doc/tuning.rst``, Lock points).

Standby
-------

At tt the ``model`` bench ends with the whole loop on transistors in standby (``benches/loop/standby.sp``, measured by ``medra/standby.py``). The deck holds the top cell ``medra`` at the levels that the sequencer drives in standby: en low, rst high and pre at 0. Band and pump code are those that the search and calibration rules give at 29.6 on the measured curves, the filter starts at that lock point, and n holds 29, since the modulator stops with div. The reference runs through its kit inverter, clk_out carries its 0.3 pF and div a kit buffer. The bench's drivers and loads have their own supply, so the figure is the IP's alone. The power is the mean over 8 whole reference cycles after 2 cycles of settling, and a run whose two half-windows differ by more than 2% is refused. So is a run with less than 0.3 V across the bias's resistor (0.466 V at tt), because a bias resting in its zero-current state would read as a low figure.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Run
   * - Supply power in standby (``model.standby_mw``, stretch row, ≤ 0.3 mW)
     - 0.0210 mW (17.47 µA)
     -
     -
     - ``model`` bench, CI run of 8e0ea9c, extracted tank
   * - CPU time of the standby deck
     - 40 s
     -
     -
     - same
   * - The same power at the reset band and code (8, 8), control at 0.40 V
     - 0.0210 mW (17.46 µA)
     - 0.0199 mW (17.43 µA)
     - 0.0230 mW (18.30 µA)
     - ``standby`` bench on 5f979c3, not rerun
   * - Bias (reference and its copy, on through standby)
     - 15.34 µA
     -
     -
     - ``standby_blocks`` deck on 5f979c3
   * - Detector flip-flops, held in reset and clocked by the reference
     - 2.04 µA
     -
     -
     - same

The tt figure comes from the ``model`` bench at tt in the clean-clone CI run of 8e0ea9c, which kept band 7 and code 9 and started the filter at 0.357 V. Its two half-windows differed by 0.002%. The sign-off judged the stretch row met at 0.02096 mW. The figure is a transistor simulation of the schematic blocks with the extracted tank, made inside the model bench. The bias keeps its 10 µA reference and 5 µA copy running so that the gate line is ready at wake, and the pump, oscillator, divider and buffer branches are cut at their drains.

The rows at the reset band and code and the split by block come from 5f979c3, whose tank had 30 varactor units a side and unequal band bits, with the earlier window of 16 reference cycles after 8, and have not been rerun on the present tank and pump. The bias and the detector are unchanged since, and the split's total there, 17.458 µA, lies within 0.06% of the CI run's 17.468 µA. ``make standby-blocks`` runs the per-block deck (``benches/loop/standby_blocks.sp``) in the standby folder of ``make bench-model`` at tt.

Jitter estimate
---------------

The ``jitter`` bench estimates, at tt, the core clock's integrated random jitter from 10 kHz to 62.5 MHz, spread off, from the oscillator's impulse sensitivity and frozen ``.noise``, the pump's, bias's and divider's ``.noise`` at their lock bias points, the filter resistor and the modulator's quantization, each through the loop model's transfer at the lock point of 29.6 (``medra/jitter.py``, ``benches/noise/``, ``doc/jitter.rst``, ``doc/figures/phase_noise.png``, ``make phase-noise``). It is an estimate, since ngspice's transient runs are noiseless.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - Limit
     - Run
   * - Integrated jitter of the core clock (``jitter.jitter_ps``)
     - 3.0131 ps
     - ≤ 2.0 (stretch 1.5)
     - ``jitter`` bench, schematic blocks, extracted tank
   * - Largest shares of the variance
     - quantization 55.0%, pump 17.8%, bias 14.2%, oscillator 1/f³ 12.2%
     -
     - same
   * - CPU time of the estimate, of the whole bench
     - 281 s, 503 s
     -
     - same

These come from the ``jitter`` bench (``python3 -m medra.jitter_bench``) at tt in the clean-clone CI run of 8e0ea9c, at the lock point of 29.6 in band 7, code 8, 0.3892 V and 303.2 MHz/V. The row is missed and stands in ``signoff/pending``. The quantization alone gives 2.23 ps from the mean density of 32 windows of 131072 cycles (2.19 ps by the MASH 1-1 closed form), and the swept fractional spur, at most 1.90 ps in one window (−30.1 dBc at 2.24 MHz), is printed apart and left out of the total (``doc/jitter.rst``).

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
     - −70.16 dBc
     - −68.39 dBc
     - −71.95 dBc
     - −71.69 to −68.51 dBc
   * - Zero-charge offset at the detector's pins, divider late positive
     - −5.93 ps
     - −7.31 ps
     - −3.18 ps
     - −32.5 to +26.7 ps
   * - Control ripple at 125 MHz, peak
     - 257 µV
     - 313 µV
     - 209 µV
     - 237 to 339 µV
   * - Oscillator gain at the lock point
     - 302 MHz/V
     - 304 MHz/V
     - 302 MHz/V
     - 275 to 310 MHz/V
   * - Band, pump code
     - 7, 8
     - 9, 6
     - 4, 10
     - band 7 or 8, codes 8 to 10
   * - Bench CPU time
     - 168 s
     - 126 s
     - 189 s
     - 117 to 196 s a sample

These come from the ``spur`` bench (``python3 -m medra.spur``) in the clean-clone CI run of 8e0ea9c (tt, ss, ff and the ten fixed-seed mismatch samples at tt), with the schematic blocks and the extracted tank. The bench searches the band at the measured mid tap, counts at the spread's centre as the logic does, and holds the tank at the running oscillator's common mode (0.831 V at tt), taken with the tank bench's own function, with its band switches quasi-static (``doc/failures.rst``, "Spur run at ff past its time-out"). The first design review's 35 ps offset (F6) was the reading of single corrections in the loop bench, which the pump's own dip while both halves are on swamps. Measured as net charge over whole modulator cycles, the offset is a few ps at the three corners, and the mismatch samples spread it from −32.5 to +26.7 ps. How the bench's cost was cut, with the figures before and after, is in ``doc/benches.rst`` (Spur bench, Bench time).

The planted replica fault (``tests/faults/cp_replica_bit3_on_out.patch``) is caught in the faults group of the same CI run. The bench read −39.58 dBc at tt and −39.72 dBc at ff against the row's −42 dBc, with the pump's down current at 80.40 and 88.21 µA where the clean bench has 53.95 and 61.42 µA, at the clean runs' bands and codes. At ss the code (6) leaves bit 3 off and the spur reads −68.51 dBc.

Blocks
------

Where the CI run holds no counterpart, a row names the run that made its figure. Where that run's own commit was not kept, the row names the commit whose documents first gave the figure and the block's last change before it. Unless the row says otherwise, the block is unchanged since.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - Band coverage over 0.25 to 0.85 V, tt, extracted tank
     - 3.456–3.995 GHz (``doc/figures/tuning.png``)
     - ``vco_tuning`` bench (``make tuning`` at tt on 8e0ea9c, 1457 s of CPU)
   * - Gain of band 9 per 0.1 V segment from 0.25 V, tt, extracted tank
     - 290, 287, 258, 209, 138, 46 MHz/V
     - ``vco_tuning``
   * - Gain at slow and cold (ss, 1.14 V, −40 °C), extracted tank, low tap to mid tap and mid tap to high tap
     - 232 to 291 and 220 to 278 MHz/V over the bands
     - ``model_crossing`` at ``ss_cold`` read back by ``python3 -m medra.bands --read``, outside CI (``doc/crossings.rst``)
   * - Tank common mode, tt, extracted tank
     - 0.828 V
     - ``vco_tuning``
   * - Divider stepping 27 to 32 every cycle at 3.76 GHz, 31↔32 included
     - no error at tt, ss and ff
     - ``mmd``, schematic, first given in f18c281, divider unchanged since d66bb27
   * - Divider delay, input edge to div, tt / ss / ff
     - 705 / 964 / 526 ps
     - ``mmd``, schematic, first given in 5caf500, divider unchanged since d66bb27
   * - First divider cell current with en low, tt
     - 0.09 µA
     - ``div23_cml``, schematic, first given in f18c281, cell unchanged since bc7bd63
   * - Precharge taps, tt
     - 0.302 / 0.402 / 0.503 V
     - ``model`` (taps deck), CI run of 8e0ea9c
   * - Precharge settling to 1% of the mid tap from vdd, worst of the four crossings
     - 2.02 µs at ``ss_cold``
     - ``precharge`` of ``make crossings`` on the circuits of ea8bebb (``doc/crossings.rst``)
   * - Precharge supply with the filter released, tt
     - 6.0 nA
     - ``signoff sim signoff/medra.toml precharge --corner tt`` on b24de3d, schematic
   * - Pump branch current, worst pair of 1.14/1.26 V and −40/125 °C
     - 3.6% apart
     - ``signoff sim signoff/medra.toml bias --corner tt --at vdd=1.14,1.26 --at temp=-40,125``, schematic, with the pump's 18-finger input diode as its load (9.77 to 10.12 µA)
   * - Pump up/down mismatch over 0.25 to 0.85 V, every code
     - 0.672% at tt and 0.764% at ss, each at code 15 and 0.85 V, 0.640% at ff at code 15 and 0.25 V (plan: at most 2%)
     - ``pump_match`` at three corners (``make check-pump``), schematic, on the clean copy of the fault ``cp_down_base_pump_match`` in the CI run of 8e0ea9c
   * - Cross-coupled length from the length sweep at 3.70 GHz and 2.67 mA, tt, extracted tank
     - 0.13 µm kept (no interior optimum, ``doc/figures/lopt.png``)
     - ``make lopt`` on 45e065e, 4304 s of CPU, on the tank of that commit (30 varactor units a side, unequal band bits), not rerun

Logic
-----

The ``logic`` bench runs the reset test and 18 cocotb cases of ``tests/logic/cases.py`` against the loop model at the typical parameters that the ``model`` bench measured (``tests/cases/parameters_tt.json``, retaken on ea8bebb). In the clean-clone CI run of 8e0ea9c (``python3 -m medra.logic_bench``) every case passed (``failures`` 0) and no output was unknown after reset, in 75 s of CPU and 166 s of wall time. The register map, the wake sequence and every row at each corner are in the datasheet, ``doc/datasheet.rst``.

Logic through OpenROAD
----------------------

The logic was placed and routed by the stock OpenROAD-flow-scripts for ihp-sg13g2 and timed on the flow's own RC extraction of the routed layout, with both Liberty corners and a 5% derate. The figures below come from the ``flow`` bench (``python3 -m medra.flow_bench``, two cores) in the clean-clone CI run of 8e0ea9c.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow (1.08 V, 125 °C)
     - fast (1.32 V, −40 °C)
   * - Violations after detailed routing (``flow.route_violations``)
     - 0
     -
   * - Worst setup slack
     - 0.432 ns
     - 1.093 ns
   * - Worst hold slack
     - 0.258 ns
     - 0.107 ns
   * - Worst of setup and hold (``flow.slack_slow_ns``, ``flow.slack_fast_ns``)
     - 0.258 ns
     - 0.107 ns

Synthesis gave 4823 cells (72,771 µm²), and after routing the design takes 80,690 µm², 39% of the core. The run took 420 s of wall time and 306 s of CPU time, 174 s of the wall time in detailed routing. The reports of that run hold no slew, capacitance or fanout check. The flow writes no GDS, so neither DRC by the kit's KLayout deck nor LVS has been run on its layout.

Release check
-------------

``signoff run --release signoff/tank.toml`` ended SIGNOFF PASS (drc, lvs, pex, the band-overlap row at tt, ss and ff, and the layout fault caught) on the tank of 6ce3fe2 (30 varactor units a side, unequal band bits) and has not been rerun on the present one. The plain ``signoff run signoff/tank.toml`` passed in the CI run of 8e0ea9c.

``signoff run --release signoff/medra.toml`` has not been run to a verdict. A release of this configuration cannot pass while ``signoff/pending`` holds an item, since a release fails every open item, and the jitter row is missed:

.. list-table::
   :header-rows: 1

   * - Row
     - Best figure
     - Attempts recorded (``doc/jitter.rst``)
     - What would close it
   * - ``jitter`` (≤ 2.0 ps at tt)
     - 3.01 ps, estimate, ``jitter`` bench of the CI run of 8e0ea9c
     - A third filter pole at 8, 12 or 20 MHz (2.96, 2.89, 2.85 ps), the pump current at 0.8 or 0.7 of its code (2.85, 2.94 ps, with the worst lock points under 1.2 MHz), and a detector reset of 300 or 150 ps (2.74, 2.70 ps), each evaluated with the estimate's own functions against 2.81 ps on the design of 688551d (30 varactor units a side), not rerun on the present design
     - The modulator's quantization alone gives 2.23 ps. A pump DAC that cancels it, a shorter detector reset and a filter on the tail mirror's gate, which would take most of the bias's 1.14 ps out, are the next changes

The other open items are the start-up drift at slow and cold (``startup_drift_slow_cold``), the planted fault ``cp_down_base_half_width``, which the bandwidth row no longer catches and the pump's own match check does (``cp_down_base_pump_match``), and the parts of the jitter work not yet built or settled (``qnc_requantiser``, ``qnc_dac``, ``qnc_dac_fault``, ``tail_filter``, ``detector_overlap``, ``vdd_vco_supply``, ``isf_dc_term``), each listed with its figures in ``signoff/pending``. The start-up drift's cause was found in scratch runs (the core's enable pass switch) and its fix goes with the filter on the tail.
