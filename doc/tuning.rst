Tank tuning
===========

The oscillator is tuned coarsely by the 4-bit bank and finely by the varactor pair on vtune. The band search and the gain calibration run at the taps of the precharge ladder, whose replica follows the varactor's C–V transition over process, supply and temperature, so the lock points of every corner lie on the steep part of the curve, where the pump's currents are flat.

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Part
     - Size
     - Reason
   * - Varactor
     - 38 units of sg13_lv_nmos, 2 µm × 0.3 µm, each side
     - a band step, the 0.5% spread and the drift after search fit on the curve's steep part at ``ss_cold``
   * - Bank unit (bit 0)
     - two 6.9 µm × 6.9 µm cap_cmim, a 5 µm × 0.13 µm switch of three fingers, four rppd 0.5 µm × 17.3 µm (b 6, about 64 kΩ)
     - a step of 0.80 to 0.96% at the mid tap at ``ss``, so the bank spans 12% with its ends clear of the range
   * - Bit k
     - 2\ :sup:`k` placements of the unit
     - equal steps
   * - Fixed capacitance
     - none
     - see below
   * - Pump
     - unit 3.33 µA, base of 16 units, codes 0 to 15
     - codes 4 to 13 over the corners and crossings at G0 = 188
   * - Taps
     - one chord of two ladder units apart, ladder foot on the follower through one unit and on vss through four
     - G0 = 188 at 212 MHz/V over 0.10 V, 4% above the typical chord gain

An off copy's nodes rest at half the supply, between its complement (bNb) and vss, so the swing coupled through its capacitors neither turns its switch on nor forward-biases its junctions. An on copy's nodes rest at 0 V under a 1.2 V gate.

No fixed capacitance is placed. The bank's top is closest to the range at ``ff_hot`` (1.30% above 3.76 GHz) and its bottom at ``ss_bcs`` (1.45% below 3.582 GHz). A fixed capacitor moves both ends down by about the same share, so any capacitor that helps the bottom costs the top the same, and the two margins are already within 0.15% of each other.

Coverage
--------

Every figure below comes from the ``bands`` bench of ``signoff/crossings/medra.toml`` on the schematic blocks and the extracted tank, run as ``signoff sim signoff/crossings/medra.toml bands --corner CORNER --out build/runs/bands_CORNER``. The bank's ends and overlaps are taken over the control window of 0.25 to 0.85 V. CPU time is user and system time of the whole run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lowest (GHz)
     - Below 3.582 GHz (%)
     - Highest (GHz)
     - Above 3.76 GHz (%)
     - Least overlap
     - CPU (s)
   * - ``tt``
     - 3.435
     - 4.09
     - 3.934
     - 4.62
     - 0.637
     - 849
   * - ``ss``
     - 3.462
     - 3.35
     - 4.030
     - 7.17
     - 0.554
     - 722
   * - ``ff``
     - 3.387
     - 5.44
     - 3.824
     - 1.71
     - 0.730
     - 929
   * - ``ss_cold``
     - 3.445
     - 3.82
     - 3.991
     - 6.16
     - 0.384
     - 1034
   * - ``ff_hot``
     - 3.376
     - 5.74
     - 3.809
     - 1.30
     - 0.735
     - 767
   * - ``ss_bcs``
     - 3.530
     - 1.45
     - 3.991
     - 6.15
     - 0.600
     - 768
   * - ``ff_wcs``
     - 3.345
     - 6.62
     - 3.893
     - 3.54
     - 0.702
     - 920
   * - ``ss_high_cold``
     - 3.460
     - 3.42
     - 4.022
     - 6.96
     - 0.533
     - 872

Lock points
-----------

The band and code come from the logic's search and calibration rules for every ratio from 28.8 to 30.08 in steps of 0.01, and the lock points are the tops and bottoms of the spread, 258 in all at each corner. ``python3 -m medra.bands --read`` reads them from the parameters that the model bench measured on the schematic blocks with the extracted tank: at tt, ss and ff from the ``model`` bench of the CI run of e87c21b, and at the crossings from the ``model_crossing`` runs of ``make crossings`` (``build/crossings/CORNER/bands_read.log``). The C–V midpoint is the control voltage at which the varactor's capacitance has fallen halfway between its values at the ends of the ``bands`` bench's sweep, from the ``bands`` runs above. The least gain is the oscillator's local gain at the worst lock point.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mid tap (V)
     - C–V midpoint (V)
     - Lowest lock point (V)
     - Highest lock point (V)
     - Furthest from the mid tap (V)
     - Pump codes
     - Least gain (MHz/V)
   * - ``tt``
     - 0.402
     - 0.421
     - 0.274
     - 0.509
     - 0.129
     - 9 to 11
     - 168
   * - ``ss``
     - 0.383
     - 0.386
     - 0.258
     - 0.502
     - 0.126
     - 6 to 9
     - 171
   * - ``ff``
     - 0.445
     - 0.493
     - 0.329
     - 0.549
     - 0.116
     - 10 to 12
     - 170
   * - ``ss_cold``
     - 0.287
     - 0.244
     - 0.134
     - 0.424
     - 0.153
     - 10 to 13
     - 148
   * - ``ff_hot``
     - 0.471
     - 0.511
     - 0.354
     - 0.574
     - 0.116
     - 10 to 13
     - 172
   * - ``ss_bcs``
     - 0.370
     - 0.360
     - 0.253
     - 0.485
     - 0.117
     - 7 to 12
     - 151
   * - ``ff_wcs``
     - 0.452
     - 0.525
     - 0.334
     - 0.551
     - 0.118
     - 8 to 9
     - 206
   * - ``ss_high_cold``
     - 0.355
     - 0.367
     - 0.238
     - 0.476
     - 0.120
     - 4 to 9
     - 170

Every lock point lies within 0.20 V of its corner's mid tap, and the least gain at any lock point, 148 MHz/V at ``ss_cold``, is above the 125 MHz/V that the largest band step needs. The mid tap follows the C–V midpoint to within 0.08 V at every corner, the largest differences being 0.07 V below it at ``ff_wcs`` and 0.04 V above it at ``ss_cold``. At ``ss_cold`` 92 of the 258 lock points lie below 0.25 V, down to 0.134 V, on the varactor's steep part. The ``bands`` runs, made at G0 = 180 before the gain target was raised, measured the pump about the lock points at each corner's codes. Its up and down currents stayed within 0.36% of their values at the mid tap, against the 1% allowed. Neither the band search nor the taps depend on G0, so the lock points are those of the table. The model bench's shorter sweep of c1334dd reads the later points at ``ss_cold`` up to 375 ppm lower, which raises the pump code there by one at 124 of the 258 lock points (``doc/crossings.rst``, Shorter model sweep).

Drift
-----

A chip searched and calibrated at one supply and temperature extreme keeps its band and code when the supply and temperature move to the other. ``python3 -m medra.drift --model`` on the ``model_crossing`` runs at ``ss`` and ``ss_high_cold`` of ``make crossings`` freezes the band and code from the first and runs the model's rows on the second (model on the schematic blocks with the extracted tank) (``build/crossings/drift_ss.log`` and ``drift_ss_reverse.log``).

.. list-table::
   :header-rows: 1

   * - Searched at
     - Locked at
     - Lock points (V)
     - Furthest from the mid tap (V)
     - Least gain (MHz/V)
     - Bandwidth (MHz)
     - Phase margin (°)
     - Relock (µs)
   * - ``ss``
     - ``ss_high_cold``
     - 0.286 to 0.548
     - 0.193
     - 134
     - 1.23 to 1.82
     - 57.5
     - 2.22
   * - ``ss_high_cold``
     - ``ss``
     - 0.208 to 0.441
     - 0.176
     - 190
     - 1.43 to 1.86
     - 56.5
     - 2.40

Searched at ``ss_high_cold`` and locked at ``ss``, 38 lock points lie below 0.25 V, down to 0.208 V. An earlier scratch run of ``benches/loop/pump.sp`` at the ``ss`` corner, code 5, gave 0.10% more up current and 0.33% more down current at 0.20 V than at the mid tap, and one at ``ss_high_cold`` and 0.56 V stayed within 0.18% of the mid-tap values. The narrowest bandwidth of both directions, 1.23 MHz, lies at the highest lock point searched at ``ss``, where the gain has fallen to 134 MHz/V.

Loop model
----------

The model bench (``signoff/medra.toml``) and its two-worker copy ``model_crossing`` (``signoff/crossings/medra.toml``) measure the blocks on their schematics with the extracted tank and run the loop model over the ratio range and the spread, at G0 = 188 and a 1.0 pF C2. The tt, ss and ff figures come from the ``model`` bench of the CI run of e87c21b and the others from the ``model_crossing`` runs of ``make crossings``, whose CPU time is user and system time as ``/usr/bin/time`` measured it around ``signoff sim`` while three runs shared the machine.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bandwidth (MHz)
     - Phase margin (°)
     - Relock (µs)
     - Least overlap
     - Lowest, highest (GHz)
     - CPU (s)
   * - ``tt``
     - 1.55 to 1.78
     - 58.7
     - 2.00
     - 0.641
     - 3.435, 3.934
     - 2138 (with the jitter estimate and standby power)
   * - ``ss``
     - 1.50 to 1.80
     - 57.3
     - 2.16
     - 0.564
     - 3.461, 4.030
     - 842
   * - ``ff``
     - 1.53 to 1.78
     - 60.1
     - 1.61
     - 0.733
     - 3.387, 3.824
     - 1164
   * - ``ss_cold``
     - 1.47 to 1.80
     - 59.4
     - 2.37
     - 0.386
     - 3.444, 3.991
     - 1091
   * - ``ff_hot``
     - 1.61 to 1.86
     - 60.3
     - 1.62
     - 0.736
     - 3.376, 3.809
     - 788
   * - ``ss_bcs``
     - 1.46 to 1.94
     - 60.2
     - 1.71
     - 0.611
     - 3.528, 3.991
     - 878
   * - ``ff_wcs``
     - 1.53 to 1.73
     - 58.3
     - 2.18
     - 0.705
     - 3.344, 3.893
     - 1044
   * - ``ss_high_cold``
     - 1.37 to 1.90
     - 57.2
     - 2.10
     - 0.561
     - 3.456, 4.022
     - 1108

The tt run includes the jitter estimate, 3.10 ps against the 2.0 ps row (55% of its variance from the modulator's quantization, 16% bias, 14% oscillator flicker, 14% pump). With the band and code frozen from a search at the other extreme (Drift, above), the chip searched at ``ss`` and locked at ``ss_high_cold`` gives 1.23 to 1.82 MHz and 57.5°, and the reverse 1.43 to 1.86 MHz and 56.5°, with relock within 2.4 µs both ways.

Amplitude
---------

At ``ff_hot`` the tank bench's oscillator run (band 8, 0.55 V, extracted tank, ``build/runs/tank_ff_hot``) swings 0.778 V peak between p and n at 3.551 GHz, each side from 0.360 to 1.164 V. The design at commit af1ef25, before the bank of equal units, swung 0.773 V peak at 3.630 GHz in the same bench (``build/runs/old_tank_ff_hot``).

Sign-off of the tank
--------------------

``signoff run signoff/tank.toml -j 3`` passes, with a least band overlap of 0.676 at ss and 0.676 to 0.799 over the three corners, in 536 s of CPU and 240 s of wall time. In the clean-clone CI run of e87c21b it ended SIGNOFF PASS again, with the same overlaps, in 813 s of wall time on two cores beside the ``signoff/medra.toml`` run.
