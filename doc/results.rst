Results
=======

The tank is the one drawn cell. Every bench of ``signoff/medra.toml`` simulates its extracted netlist with the other blocks as schematics, so the loop, model and spur figures below come from that mix unless a row says schematic. Each figure names the run that made it. The tank, model, spur, logic and flow figures come from the clean-clone CI run of commit 1da971f (``signoff run`` of ``signoff/medra.toml`` and ``signoff/tank.toml``), the closed loop's from ``signoff sim`` runs of the ``loop`` bench on 0c3564c, and the block figures from ``signoff sim signoff/medra.toml BENCH --corner C`` runs on the 8-core design machine, one bench a corner, each at the commit its row names. The phase-noise figures are estimates, because ngspice's transient analysis is noiseless. The specification's rows with their worst figures are in the README's table and, at every corner, in the datasheet's Characteristics. The benches that make these figures, and their CPU time, are described in ``doc/benches.rst``.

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
     - 0.743
     - 0.676
     - 0.799
     - ``tank`` bench, extracted
   * - Tank common mode set by the core
     - 0.823 V
     - 0.795 V
     - 0.854 V
     - ``tank`` bench, oscillator transient
   * - Varactor Cmax/Cmin, ideal short / virtual ground 30 dB down
     - 3.48 / 3.45
     - 3.27 / 3.24
     - 3.69 / 3.66
     - ``varactor`` bench, extracted
   * - Varactor least Q, ideal short / virtual ground
     - 14.8 / 14.9
     - 14.3 / 14.4
     - 14.3 / 14.4
     - ``varactor`` bench, extracted

These come from ``signoff run signoff/tank.toml`` in the clean-clone CI run of 1da971f, which ended SIGNOFF PASS in 592 s of wall time with its layout fault caught. Its figures equal those of the CI run of e87c21b to the digits printed here, the tank bench's common-mode run now on KLU.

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
     - 24.6 ppm
     - 30.3 ppm
     - 21.4 ppm
     - ``loop``, settling run
   * - Model against the settling run (``loop.model_error_pct``)
     - 3.2%
     - 3.6%
     - 4.4%
     - ``loop``, settling run and model
   * - Division counts right, transistor run
     - 9 of 9
     - 9 of 9
     - 9 of 9
     - ``loop``, transistor run
   * - Corrections of the right net charge (errors of 60 ps or more), smallest charge
     - 11 of 11, 9.33 fC
     - 11 of 11, 6.13 fC
     - 8 of 8, 5.45 fC
     - ``loop``, transistor run
   * - Core clock period over oscillator period (``loop.out_ratio``)
     - 2.00000
     - 2.00000
     - 1.99999
     - ``loop``, transistor run
   * - Supply power in lock (``loop.power_mw``)
     - 8.96 mW
     - 7.42 mW
     - 10.51 mW
     - ``loop``, transistor run
   * - Lock band, pump code (the logic's code from the same counts)
     - 6, 9 (9)
     - 8, 7 (7)
     - 3, 12 (12)
     - ``loop``, characterisation
   * - Tap counts over 32768 reference cycles, tt
     - 32633, 32814, 32980
     -
     -
     - ``loop``, characterisation
   * - Bench CPU time, wall time
     - 1061 s, 9.4 min
     - 984 s, 9.0 min
     - 1235 s, 10.8 min
     - ``loop``

These figures come from ``signoff sim signoff/medra.toml loop --corner C`` on 0c3564c, one corner at a time on the shared design machine, with the schematic blocks and the extracted tank. That commit judges each correction of the transistor run by the filter's net charge over its reference cycle, runs the transistor deck at ``xtrtol`` 100 and the settling run for 1.9 µs, and counts distant bands early in the search (``doc/benches.rst``, Bench time, which gives every figure before and after). Its bands, codes, counts and division counts equal those of 6513012, and its power lies within 0.025% of that commit's. The clean-clone CI run of 1da971f gave 23.7, 26.3 and 21.8 ppm, model errors of 3.3, 3.6 and 4.6%, 10 of 10, 9 of 9 and 7 of 7 corrections of the right sign on vctrl alone, an output ratio of 1.99999 at every corner and the same power, bands and codes, in 1389, 1188 and 1627 s of CPU beside the other benches. The CI run of e87c21b, before the oscillator decks moved to KLU, gave 23.0 and 21.0 ppm at tt and ff, a model error of 4.5% at ff and the same counts, bands and codes. The settling run holds the detector, pump, filter, precharge and bias on transistors around an oscillator fitted to the lock band at that corner and a divider model, and loads vctrl with the tank, its band switches quasi-static. The transistor run holds every block on transistors for ten reference cycles. The lock transient at typical from that run is ``doc/figures/lock_tt.png``.

The bench as cut down in e793328 (``doc/benches.rst``, Bench time) was run with ``signoff sim signoff/medra.toml loop --corner tt`` and ``--corner ff``, blocks on the schematic with the extracted tank. At tt it gave the same lock error (23.659 ppm) and model error (3.303%) as the same command on 4a65510, and at ff the same model error (4.557%) with a lock error of 20.781 against 21.794 ppm, which the same command on 609ea9d brings back to 21.794 ppm (``doc/failures.rst``, Lock figure moved by a bit). Both corners counted 9 of 9 divisions right and judged 11 of 11 (tt) and 8 of 8 (ff) corrections of the right sign, with an output ratio of 1.99999 and 8.9572 and 10.5120 mW of power. The ss corner was not run on that commit.

The bench counts the taps' frequencies as the logic does, over 32768 reference cycles of the running oscillator, and its pump code equals the one that the logic's gain calibration gives from those counts under Icarus at every corner. At ``ss_cold`` the counts read the band about 1% low, because the oscillator is still rising when they start (``startup_drift_slow_cold`` in ``signoff/pending``, ``doc/crossings.rst``).

Loop model
----------

The ``model`` bench measures the blocks at its corner, with the extracted tank, and runs the sampled loop model on them (``medra/model.py``). Bandwidth and phase margin are taken at the local gain of every lock point from 28.8 to 30.08 in steps of 0.01, at the top and the bottom of the spread, with the band and pump code that the logic's rules give there and C2 as loaded at that lock point. The figures below come from the CI run of 1da971f. The lock points and codes are read back from its parameters by ``python3 -m medra.bands --read``, and the same rows at the crossings are in ``doc/tuning.rst`` and ``doc/crossings.rst``.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss
     - ff
     - Limit
   * - Lowest and highest frequency over the bank (GHz)
     - 3.435, 3.934
     - 3.461, 4.030
     - 3.387, 3.824
     - ≤ 3.60, ≥ 3.76
   * - Least overlap of adjacent bands (of a band)
     - 0.641
     - 0.564
     - 0.733
     - ≥ 0.333
   * - Bandwidth over every lock point (MHz)
     - 1.56 to 1.78
     - 1.50 to 1.80
     - 1.54 to 1.78
     - 1.2 to 2.0
   * - Least phase margin (°)
     - 58.7
     - 57.3
     - 60.2
     - ≥ 50
   * - Relock from the oscillator's enable to 100 ppm, 32-cycle mean (µs)
     - 2.00
     - 2.16
     - 1.62
     - ≤ 3.0
   * - Spread depth at 29.6, 28.8, 29.05, 30.08 (%)
     - 0.502 to 0.508
     - 0.502 to 0.507
     - 0.502 to 0.508
     - 0.45 to 0.55
   * - Profile error, worst of the same four (% of the depth)
     - 1.72
     - 1.58
     - 1.80
     - ≤ 5
   * - Taps (V)
     - 0.302, 0.402, 0.503
     - 0.276, 0.383, 0.490
     - 0.352, 0.445, 0.539
     -
   * - Lock points, lowest and highest (V), of 258
     - 0.274, 0.509
     - 0.258, 0.502
     - 0.329, 0.549
     -
   * - Pump codes over the ratio range
     - 9 to 11
     - 6 to 9
     - 10 to 12
     -
   * - Bench CPU time, wall time
     - 973 s, 17.3 min (with the jitter estimate and standby power)
     - 521 s, 9.2 min
     - 740 s, 13.0 min
     -

No lock point lies below 0.25 V at tt, ss or ff. At ``ss_cold`` 92 of 258 do, down to 0.134 V, where the varactor's transition lies (``doc/tuning.rst``, Lock points).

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

The tt figures come from the model bench's own command with ``--workers 1``, run through ``signoff sim`` from a local copy of ``signoff/medra.toml`` that adds only that bench and a ``standby`` bench of ``python3 -m medra.standby``. In that run the model bench took 994 s of CPU in all, band 9 and code 7 were kept, and the filter started at 0.431 V. A ``signoff run`` of a second local configuration, whose limits hold the locked corners and this row alone, ran the same model bench again (938 s of CPU, 104 s of it standby) and judged the stretch row met at 0.02095 mW. The figure is a transistor simulation of the schematic blocks with the extracted tank, made inside the model bench. The clean-clone CI run of 6ce3fe2 ran the same bench at tt inside the full sign-off of ``signoff/medra.toml`` and gave 0.02095 mW as well, and the CI run of e87c21b, on the tank of equal unit bits, 0.02096 mW (datasheet, Characteristics). The bias keeps its 10 µA reference and 5 µA copy running so that the gate line is ready at wake, and the pump, oscillator, divider and buffer branches are cut at their drains. With the filter released the precharge ladder draws 3.7 nA. ``make standby-blocks`` runs the per-block deck (``benches/loop/standby_blocks.sp``, 110 s of CPU) in the standby folder of ``make bench-model`` at tt. Its total, 17.458 µA, equals that of the standby deck. The figures above come from the earlier window of 16 cycles after 8. That run's waveform gives 0.020960 mW over 8 cycles after 2, against 0.020959 mW, and the model bench's run with the shorter deck at tt printed 0.02096 mW again (``doc/benches.rst``, Bench time).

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
     - 3.2275 ps
     - ≤ 2.0 (stretch 1.5)
     - ``jitter`` bench, schematic blocks, extracted tank
   * - Largest shares of the variance
     - quantization 55.7%, bias 16.8%, oscillator 1/f³ 14.4%, pump 12.8%
     -
     - same
   * - CPU time of the estimate, of the whole bench
     - 361 s, 653 s
     -
     - same

These come from the ``jitter`` bench at tt in the CI run of 5b1012f (lock point of 29.6 in band 6, code 9, 0.4224 V, 193.1 MHz/V). The row is missed and stands in ``signoff/pending``. Before the estimate became a bench of its own, the ``model`` bench made it at tt from its own curves, and gave 3.2337 ps in the CI run of 4a75cb7 at 0.420 V and 193.7 MHz/V (``doc/jitter.rst``). The quantization alone gives 2.41 ps from the mean density of 32 windows of 131072 cycles (2.39 ps by the MASH 1-1 closed form), and the swept fractional spur, at most 1.78 ps in one window, is printed apart and left out of the total (``doc/jitter.rst``). The CI run of 1da971f, which read the quantization from the first window after reset and took the filter's C2 without its loads, gave 3.10 ps with 2.30 ps of quantization. The CI run of e87c21b, before the oscillator decks moved to KLU, gave 3.0958 ps with the same shares to 0.1 points, in 1158 s of CPU. The CI run of 6ce3fe2, before the tuning plan's changes, gave 2.81 ps, of which the quantization was 1.99 ps.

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
     - −71.41 dBc
     - −70.03 dBc
     - −72.64 dBc
     - −74.53 to −69.55 dBc
   * - Zero-charge offset at the detector's pins, divider late positive
     - −2.33 ps
     - −3.97 ps
     - −0.97 ps
     - −34.1 to +22.3 ps
   * - Control ripple at 125 MHz, peak
     - 348 µV
     - 406 µV
     - 307 µV
     - 286 to 466 µV
   * - Oscillator gain at the lock point
     - 193 MHz/V
     - 194 MHz/V
     - 190 MHz/V
     - 161 to 207 MHz/V
   * - Band, pump code
     - 6, 9
     - 8, 7
     - 3, 12
     - band 6 or 7, codes 8 to 14
   * - Bench CPU time
     - 195 s
     - 196 s
     - 229 s
     - 178 to 222 s a sample

These come from the ``spur`` bench in the clean-clone CI run of 1da971f (tt, ss, ff and the ten fixed-seed mismatch samples at tt). The CI run of e87c21b, before the oscillator decks moved to KLU, gave the same bands and codes and spurs within 0.1 dB. The bench searches the band at the measured mid tap, counts at the spread's centre as the logic does, and holds the tank at the running oscillator's common mode (0.824 V at tt), taken with the tank bench's own function, with its band switches quasi-static (``doc/failures.rst``, "Spur run at ff past its time-out"). The first design review's 35 ps offset (F6) was the reading of single corrections in the loop bench, which the pump's own dip while both halves are on swamps. Measured as net charge over whole modulator cycles, the offset is a few ps at every corner, and no skew was found in the detector or the pump.

The band and the gain now take fewer oscillator runs (``doc/benches.rst``, Spur bench). The table compares the bench at 4a65510, which restarted the oscillator for each band of the search and for both gain points, with the bench at e6502ab. Both columns come from ``signoff sim signoff/medra.toml spur -j 1 --corner tt --samples 10``, and from the same command at ss and at ff with ``--samples 0``, each with its own ``--out`` folder, schematic blocks, extracted tank. signoff refuses ``--samples 1``, so sample 1 is taken from the ten. The runs shared the 8-core design machine with other jobs at a load of about 6 to 10, so CPU and wall times scatter by up to a quarter between runs. The spur decks, whose work is the same in both columns, took 35.9 s a run after the change against 32.0 s before, so the later runs met about 12% more load.

.. list-table::
   :header-rows: 1

   * - Figure (before, after)
     - tt
     - ss
     - ff
     - sample 1 at tt
   * - Band
     - 6, 6
     - 8, 8
     - 3, 3
     - 6, 6
   * - Pump code
     - 9, 9
     - 7, 7
     - 12, 12
     - 9, 9
   * - Lock point (V)
     - 0.42389, 0.42388
     - 0.41347, 0.41344
     - 0.50189, 0.50193
     - 0.39285, 0.39291
   * - Oscillator gain (MHz/V)
     - 193.000, 192.959
     - 194.000, 193.862
     - 190.100, 190.241
     - 207.000, 206.747
   * - Tank common mode (V)
     - 0.8241, 0.8241
     - 0.7798, 0.7798
     - 0.8798, 0.8798
     - 0.8303, 0.8303
   * - Reference spur (dBc)
     - −71.41, −71.38
     - −70.03, −70.09
     - −72.64, −72.65
     - −72.34, −72.36
   * - Oscillator runs, full and early
     - 8, 4 and 3
     - 8, 4 and 4
     - 8, 4 and 3
     - 8, 5 and 3
   * - CPU of the oscillator runs (s)
     - 110.9, 94.8
     - 94.2, 82.1
     - 144.6, 110.0
     - 112.3, 104.1
   * - Bench CPU, ``cpu_total_s`` (s)
     - 167.8, 161.5
     - 179.1, 177.6
     - 211.6, 197.4
     - 175.2, 172.9
   * - Bench wall time, ``wall_s`` (s)
     - 150.0, 144.7
     - 156.6, 177.7
     - 175.4, 177.7
     - 154.3, 158.2

Over all 13 runs (tt, ss, ff and the ten samples) the band, the pump code and the three tap counts are the same before and after. The gain moved by −0.27% to +0.36%, the lock point by 0.18 mV at most, the tank's common mode not at all in its four printed digits, and the spur by 0.07 dB at most. The oscillator runs took 1338 s of CPU against 1531 s, and the whole bench 2471 s against 2570 s, with 2288 s of wall time against 2225 s. Allowing for the heavier load, the oscillator runs take about a fifth less and the bench about a seventh less CPU, far from the third of its former time that was aimed at. The spur decks alone take about a third of the former time, and the three taps, the picked band and one gain point must each be restarted to keep the pump code. A stepped or interpolated shortcut moved the code or the gain (``doc/failures.rst``, Spur bench). Where an early count lands near the target, the band is counted again in full, so the samples with two full search counts (1, 2, 5 and 8) saved least.

Four runs at tt back to back, in the order before, after, after, before (``signoff sim signoff/medra.toml spur -j 1 --corner tt --samples 0``, same machine at a load near 8), gave the fairest comparison of time. The bench took 229.1 and 213.7 s of CPU before and 176.3 and 175.2 s after, about a fifth less. Its oscillator runs took 153.3 and 144.2 s against 100.3 and 97.0 s, a third less, and its wall time 193.4 and 174.3 s against 159.7 and 158.3 s. Every figure of the four runs matched the table's tt column.

The planted replica fault (``tests/faults/cp_replica_bit3_on_out.patch``) is still caught. On a copy of e6502ab with the patch applied, the same command gave −38.44 dBc at tt and −38.35 dBc at ff against the row's −42 dBc, with the pump's down current at 121.5 and 136.2 µA where the clean bench has 83.3 and 98.0 µA (same band and code as the clean runs).

The bench was later cut down further (``doc/benches.rst``, Spur bench and Bench time). On b43c9ec, ``signoff sim signoff/medra.toml spur --corner CORNER --samples 0`` gave −71.42, −70.00 and −72.63 dBc at tt, ss and ff, and the ten samples at tt −74.50 to −69.61 dBc, with the same bands and codes as 6513012, every gain within 0.6% and every spur within 0.09 dB of that commit's runs, in 104, 134 and 166 s of CPU and 115 to 199 s a sample. On copies of b43c9ec with the replica patch the bench read −38.45 dBc at tt and −38.34 dBc at ff.

Blocks
------

The leaf benches were run on the schematics while each block was designed, before the tank was drawn, except where a row names a later run.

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
     - ``mmd``
   * - Divider delay, input edge to div, tt / ss / ff
     - 705 / 964 / 526 ps
     - ``mmd``
   * - First divider cell current with en low, tt
     - 0.09 µA
     - ``div23_cml``
   * - Precharge taps, tt
     - 0.302 / 0.402 / 0.503 V
     - ``model`` (taps deck), CI run of e87c21b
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
     - 0.653% at tt, 0.779% at ss, 0.576% at ff, each at code 15 and 0.85 V (plan: at most 2%)
     - ``pump_match`` at three corners, ``make check-pump``
   * - Cross-coupled length from the length sweep at 3.70 GHz and 2.67 mA, tt, extracted tank
     - 0.13 µm kept (no interior optimum, ``doc/figures/lopt.png``)
     - ``make lopt``, 4304 s of CPU

Logic
-----

The ``logic`` bench runs the reset test and 18 cocotb cases of ``tests/logic/cases.py`` against the loop model at the typical parameters that the ``model`` bench measured (``tests/cases/parameters_tt.json``). On the current RTL (``make logic``) every case passes (``failures`` 0) and no output is unknown after reset, in 165.9 s of CPU. Before the cases of the complete design's review were added, the bench held 13 cases, which passed in 122 s of CPU. The CI runs of e87c21b and 1da971f judged all 18 with no failure, in 76 and 64 s of CPU. The register map, the wake sequence and every row at each corner are in the datasheet, ``doc/datasheet.rst``.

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

The ``flow`` bench of the clean-clone CI run of 4a75cb7, with the modulator split into ``mash`` and ``mash_core`` for the requantiser's residue output, gave 0 violations and worst setup and hold slack of 0.421 and 0.267 ns at slow and 1.098 and 0.112 ns at fast. That of 1da971f gave 0 violations and 0.400 and 0.257 ns at slow and 1.086 and 0.106 ns at fast, in 587 s of wall time and 756 s of CPU time, as in the CI run of e87c21b. The two runs' worst slacks differ by up to 6 ps, and the cause was not looked into.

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
     - 3.23 ps, estimate, ``model`` bench of the CI run of 4a75cb7 (3.10 ps in that of 1da971f with the first window's quantization, 2.81 ps in that of 6ce3fe2)
     - A third filter pole at 8, 12 or 20 MHz (2.96, 2.89, 2.85 ps), the pump current at 0.8 or 0.7 of its code (2.85, 2.94 ps, with the worst lock points under 1.2 MHz), and a detector reset of 300 or 150 ps (2.74, 2.70 ps), each evaluated with the estimate's own functions on the parameters of the CI run of 6ce3fe2
     - The modulator's quantization alone gives 2.42 ps. A pump DAC that cancels it, a shorter detector reset and a filter on the tail mirror's gate, which would take most of the bias's 1.25 ps out, are the next changes

The other open items are two findings of the crossings (``bank_half_band_overlap``, ``startup_drift_slow_cold``) and the planted fault ``cp_down_base_half_width``, which the bandwidth row no longer catches and the pump's own match check does (``cp_down_base_pump_match``), each listed with its figures in ``signoff/pending``. The half-band overlap has three recorded attempts in ``doc/failures.rst``. The start-up drift's cause was found in scratch runs (the core's enable pass switch) and its fix goes with the filter on the tail.
