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
     - 57 units of sg13_lv_nmos, 2 µm × 0.3 µm, each side
     - a band step and the 0.5% spread take a narrow part of the curve's steep part, so that a band held from one end of the temperature range still locks on it at the other
   * - Coil
     - 1.146 nH across p and n, Q 10 at 3.7 GHz
     - the bank's ends at 3.458 and 4.000 GHz at typical with the 57-unit varactor
   * - Bank unit (bit 0)
     - two 6.9 µm × 6.9 µm cap_cmim, a 5 µm × 0.13 µm switch of three fingers, four rppd 0.5 µm × 17.3 µm (b 6, about 64 kΩ)
     - a step of 0.79 to 0.95% at the mid tap at ``ss``, so the bank spans 12% with its ends clear of the range
   * - Bit k
     - 2\ :sup:`k` placements of the unit
     - equal steps
   * - Fixed capacitance
     - none
     - see below
   * - Pump
     - unit 2.22 µA, base of 16 units, codes 0 to 15
     - codes 6 to 14 over the corners and crossings at G0 = 277 (``bands`` and ``model_crossing`` runs)
   * - Taps
     - one chord of two ladder units apart, ladder foot on the follower through one unit and on vss through four
     - G0 = 277 at 312 MHz/V over 0.10 V, within the typical chord gains of 269 to 331 MHz/V

An off copy's nodes rest at half the supply, between its complement (bNb) and vss, so the swing coupled through its capacitors neither turns its switch on nor forward-biases its junctions. An on copy's nodes rest at 0 V under a 1.2 V gate.

No fixed capacitance is placed. The bank's top is closest to the range at ``ff_hot`` (3.03% above 3.76 GHz) and its bottom at ``ss_bcs`` (0.62% below 3.582 GHz, the bottom of the spread at ratio 28.8), from the ``bands`` runs below. A fixed capacitor, or a larger coil, would move both ends down by about the same share and could balance the two margins near 1.8%; neither is placed, and the bottom margin at ``ss_bcs`` is the smaller one.

Coverage
--------

Every figure below comes from the ``bands`` bench of ``signoff/crossings/medra.toml`` on the schematic blocks and the extracted tank, run as ``signoff sim signoff/crossings/medra.toml bands --corner CORNER --out build/runs/bands_CORNER``. The bank's ends and overlaps are taken over the control window of 0.25 to 0.85 V. CPU time is user and system time of the whole run, as ``/usr/bin/time`` measured it while three runs shared the machine with other work.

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
     - 3.458
     - 3.47
     - 4.000
     - 6.38
     - 0.762
     - 615
   * - ``ss``
     - 3.486
     - 2.67
     - 4.096
     - 8.94
     - 0.708
     - 570
   * - ``ff``
     - 3.405
     - 4.95
     - 3.888
     - 3.41
     - 0.824
     - 783
   * - ``ss_cold``
     - 3.484
     - 2.74
     - 4.056
     - 7.86
     - 0.590
     - 699
   * - ``ff_hot``
     - 3.396
     - 5.20
     - 3.874
     - 3.03
     - 0.825
     - 555
   * - ``ss_bcs``
     - 3.560
     - 0.62
     - 4.057
     - 7.91
     - 0.739
     - 616
   * - ``ff_wcs``
     - 3.357
     - 6.28
     - 3.958
     - 5.27
     - 0.803
     - 673
   * - ``ss_high_cold``
     - 3.486
     - 2.69
     - 4.089
     - 8.74
     - 0.694
     - 634

Lock points
-----------

The band and code come from the logic's search and calibration rules for every ratio from 28.8 to 30.08 in steps of 0.01, and the lock points are the tops and bottoms of the spread, 258 in all at each corner. Every figure comes from the same ``bands`` runs as the coverage above. The C–V midpoint is the control voltage at which the varactor's capacitance has fallen halfway between its values at the ends of the bench's sweep. The least gain is the oscillator's local gain at the worst lock point.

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
     - 0.425
     - 0.318
     - 0.471
     - 0.085
     - 8 to 10
     - 276
   * - ``ss``
     - 0.383
     - 0.390
     - 0.299
     - 0.460
     - 0.085
     - 6 to 8
     - 283
   * - ``ff``
     - 0.445
     - 0.497
     - 0.368
     - 0.509
     - 0.077
     - 10 to 11
     - 284
   * - ``ss_cold``
     - 0.287
     - 0.248
     - 0.186
     - 0.374
     - 0.101
     - 10 to 13
     - 236
   * - ``ff_hot``
     - 0.471
     - 0.515
     - 0.395
     - 0.533
     - 0.076
     - 10 to 12
     - 282
   * - ``ss_bcs``
     - 0.370
     - 0.363
     - 0.287
     - 0.445
     - 0.083
     - 8 to 12
     - 240
   * - ``ff_wcs``
     - 0.452
     - 0.530
     - 0.373
     - 0.513
     - 0.079
     - 7 to 9
     - 315
   * - ``ss_high_cold``
     - 0.355
     - 0.372
     - 0.268
     - 0.432
     - 0.087
     - 6 to 9
     - 265

Every lock point lies within 0.11 V of its corner's mid tap, and the least gain at any lock point, 236 MHz/V at ``ss_cold``, is above the 125 MHz/V that the largest band step needs. The mid tap follows the C–V midpoint to within 0.08 V at every corner, the largest differences being 0.08 V below it at ``ff_wcs`` and 0.04 V above it at ``ss_cold``. At ``ss_cold`` 76 of the 258 lock points lie below 0.25 V, down to 0.186 V, on the varactor's steep part. The same runs measured the pump about the lock points at each corner's codes: its up and down currents stayed within 0.22% of their values at the mid tap, against the 1% allowed (0.219% at ``ss_high_cold``, 0.213% at ``ff_hot``).

Drift
-----

A chip keeps its band and pump code through standby and wake, so one searched and calibrated at one end of the supply and temperature range must meet the loop's rows at the other. Two runs judge it, both on the schematic blocks with the extracted tank.

At one supply, the ``drift`` bench of ``signoff/crossings/medra.toml`` (``python3 -m medra.drift_bench``, run at ``ss`` by ``make crossings`` into ``build/crossings/ss/drift``) measures slow transistors at 1.14 V at 125 °C and at −40 °C. Each end's 16 tuning curves are counted once settled, 400 ns after the oscillator's start, as the logic's counts are, and the pump is measured at every code from 0.05 to 0.85 V, so each lock point takes the currents at its own control voltage. The band and code that the logic's rules pick at one end are held, and the model's rows are run on the other end's blocks at every lock point over the ratio range and the spread. Its rows ``drift_hot_to_cold_*`` and ``drift_cold_to_hot_*`` hold the specification's limits for bandwidth, phase margin, relock, spread depth and profile error, and all ten are met. The run took 6480 s of CPU and 4012 s of wall time with two ngspice processes while other runs shared the machine.

.. list-table::
   :header-rows: 1

   * - Searched at
     - Run at
     - Band shift at the mid tap (%)
     - Lock points (V)
     - Below 0.25 V
     - Least gain (MHz/V)
     - Bandwidth (MHz)
     - Phase margin (°)
     - Relock (µs)
     - Profile error (%)
   * - 125 °C
     - −40 °C
     - +1.13 to +1.25
     - 0.146 to 0.310
     - 176 of 258
     - 285
     - 1.41 to 1.70
     - 56.2
     - 2.62
     - 1.89
   * - −40 °C
     - 125 °C
     - −1.31 to −1.16
     - 0.342 to 0.515
     - 0
     - 250
     - 1.48 to 1.69
     - 56.4
     - 2.37
     - 1.91
   * - 125 °C
     - 125 °C
     - 0
     - 0.295 to 0.460
     - 0
     - 282
     - 1.50 to 1.65
     - 55.6
     - 2.38
     - 1.91
   * - −40 °C
     - −40 °C
     - 0
     - 0.198 to 0.362
     - 64 of 258
     - 267
     - 1.47 to 1.75
     - 56.0
     - 2.27
     - 1.89

The spread depth is 0.501 to 0.507% both ways. At one supply the bands move by more than a band step (0.79 to 0.95% at the mid tap at ``ss``) between the ends of the temperature range, so a band searched hot locks cold about 0.05 V lower than the band searched cold does (0.146 to 0.310 V against 0.198 to 0.362 V). The cold varactor's transition lies low (C–V midpoint 0.248 V at ``ss_cold``), so those lock points stay on its steep part, with 285 MHz/V or more, and the pump's up and down currents differ there by at most 0.68%. Two points of the settled cold curves, above 0.7 V, lie past their band's peak and are held there (``doc/failures.rst``, "Settled cold curve falling past its peak"); no lock point lies near them.

With the supply moving together with the temperature, ``python3 -m medra.drift --model`` on the ``model_crossing`` runs at ``ss`` and ``ss_high_cold`` of ``make crossings`` holds the band and code from the first and runs the model's rows on the second (``build/crossings/drift_ss.log`` and ``drift_ss_reverse.log``). Its tuning curves are read 7 ns after the oscillator's start, before the cold oscillator has settled (``startup_drift_slow_cold`` in ``signoff/pending``).

.. list-table::
   :header-rows: 1

   * - Searched at
     - Locked at
     - Band shift at the mid tap (%)
     - Lock points (V)
     - Least gain (MHz/V)
     - Bandwidth (MHz)
     - Phase margin (°)
     - Relock (µs)
   * - ``ss``
     - ``ss_high_cold``
     - −0.16 to −0.08
     - 0.308 to 0.484
     - 256
     - 1.45 to 1.62
     - 56.7
     - 2.50
   * - ``ss_high_cold``
     - ``ss``
     - +0.08 to +0.16
     - 0.257 to 0.414
     - 285
     - 1.46 to 1.73
     - 54.7
     - 2.56

Loop model
----------

The model bench (``signoff/medra.toml``) and its two-worker copy ``model_crossing`` (``signoff/crossings/medra.toml``) measure the blocks on their schematics with the extracted tank and run the loop model over the ratio range and the spread, at G0 = 277 and a 1.0 pF C2. The tt, ss and ff figures come from ``signoff sim signoff/medra.toml model --corner CORNER --out build/v/model_CORNER`` on ea8bebb and the others from the ``model_crossing`` runs of ``make crossings``. CPU time is user and system time as ``/usr/bin/time`` measured it around ``signoff sim`` while other runs shared the machine; the run at ff was not timed.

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
     - 1.54 to 1.67
     - 56.9
     - 1.82
     - 0.765
     - 3.457, 4.000
     - 470
   * - ``ss``
     - 1.49 to 1.67
     - 55.9
     - 2.16
     - 0.713
     - 3.485, 4.097
     - 353
   * - ``ff``
     - 1.59 to 1.71
     - 57.9
     - 1.57
     - 0.824
     - 3.404, 3.889
     - not timed
   * - ``ss_cold``
     - 1.48 to 1.77
     - 57.3
     - 2.10
     - 0.571
     - 3.482, 4.052
     - 465
   * - ``ff_hot``
     - 1.55 to 1.79
     - 58.1
     - 1.68
     - 0.826
     - 3.395, 3.874
     - 362
   * - ``ss_bcs``
     - 1.49 to 1.80
     - 58.5
     - 1.84
     - 0.743
     - 3.558, 4.058
     - 387
   * - ``ff_wcs``
     - 1.49 to 1.72
     - 55.0
     - 1.96
     - 0.804
     - 3.356, 3.958
     - 447
   * - ``ss_high_cold``
     - 1.42 to 1.69
     - 55.9
     - 2.03
     - 0.707
     - 3.483, 4.089
     - 456

Every row of the model is met at every corner and crossing. The least phase margin is 54.7°, for a chip searched at ``ss_high_cold`` and locked at ``ss`` (Drift, above), and the narrowest bandwidth 1.41 MHz, for one searched at 125 °C and run at −40 °C at 1.14 V.

Amplitude
---------

At ``ff_hot`` the tank bench's oscillator run (band 8, 0.55 V, extracted tank, ``build/crossings/ff_hot/tank`` of ``make crossings``, the last 5 ns of its 16 ns read from ``common_mode/oscillator.raw``) swings 0.766 V peak between p and n at 3.598 GHz, each side from 0.373 to 1.162 V.

Sign-off of the tank
--------------------

``signoff run signoff/tank.toml -j 2 --out build/v/tank`` on the drawn 57-unit tank ends SIGNOFF PASS, with a least band overlap of 0.785 at ss and 0.785 to 0.866 over the three corners, in 627 s of CPU and 342 s of wall time while other runs shared the machine.
