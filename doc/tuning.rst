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
     - codes 5 to 12 over the corners
   * - Taps
     - one chord of two ladder units apart, ladder foot on the follower through one unit and on vss through four
     - G0 = 180 at 203 MHz/V over 0.10 V

An off copy's nodes rest at half the supply, between its complement (bNb) and vss, so the swing coupled through its capacitors neither turns its switch on nor forward-biases its junctions. An on copy's nodes rest at 0 V under a 1.2 V gate.

No fixed capacitance is placed. The bank's top is closest to the range at ``ff_hot`` (1.30% above 3.76 GHz) and its bottom at ``ss_bcs`` (1.45% below 3.582 GHz). A fixed capacitor moves both ends down by about the same share, so any capacitor that helps the bottom costs the top the same, and the two margins are already within 0.15% of each other.

Coverage
--------

Every figure below comes from the ``bands`` bench of ``signoff/crossings/medra.toml`` on the schematic blocks and the extracted tank, run as ``signoff sim signoff/crossings/medra.toml bands --corner CORNER --out build/runs/bands_CORNER``. The bank's ends and overlaps are taken over the control window of 0.25 to 0.85 V. CPU time is user and system time of the whole run.

.. list-table::
   :header-rows: 1

Lock points
-----------

The band and code come from the logic's search and calibration rules for every ratio from 28.8 to 30.08 in steps of 0.01, and the lock points are the tops and bottoms of the spread. The pump error is the largest share by which the up or down current at a lock point leaves its value at the mid tap, from the pump measured about the lock points at each corner.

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

Drift
-----

A chip searched and calibrated at one supply and temperature extreme keeps its band and code when the supply and temperature move to the other. ``python3 -m medra.drift`` on the ``ss`` and ``ss_high_cold`` bands gives:

.. list-table::
   :header-rows: 1

   * - Searched at
     - Locked at
     - Lock points (V)
     - Furthest from the mid tap (V)
     - Least gain (MHz/V)
   * - ``ss``
     - ``ss_high_cold``
     - 0.273 to 0.556
     - 0.2004
     - 133
   * - ``ss_high_cold``
     - ``ss``
     - 0.201 to 0.447
     - 0.182
     - 178

Searched at ``ss_high_cold`` and locked at ``ss``, 38 lock points lie below 0.25 V, down to 0.201 V. The pump at ``ss`` and 0.20 V gives 0.10% more up current and 0.33% more down current than at the mid tap (code 5, scratch run of ``benches/loop/pump.sp`` with the ``ss`` run's corner). In the other direction the highest lock point, 0.556 V, lies 0.4 mV beyond the 0.20 V allowed about the mid tap, and the pump at ``ss_high_cold`` and 0.56 V stays within 0.18% of its mid-tap values (code 5, same kind of scratch run).

Loop model
----------

The model bench (``signoff/medra.toml``) and its two-worker copy ``model_crossing`` (``signoff/crossings/medra.toml``) measure the blocks on their schematics with the extracted tank and run the loop model over the ratio range and the spread. Runs are in ``build/runs/model_CORNER`` and ``build/runs/model_crossing_CORNER``.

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
     - 1.48 to 1.69
     - 57.6
     - 2.02
     - 0.641
     - 3.435, 3.934
     - 1800
   * - ``ss``
     - 1.42 to 1.70
     - 56.1
     - 2.16
     - 0.564
     - 3.461, 4.030
     - 728
   * - ``ff``
     - 1.47 to 1.70
     - 59.1
     - 1.62
     - 0.733
     - 3.387, 3.824
     - 1019
   * - ``ss_cold``
     - 1.40 to 1.68
     - 58.1
     - 2.37
     - 0.386
     - 3.444, 3.991
     - 935
   * - ``ff_hot``
     - 1.49 to 1.77
     - 59.3
     - 1.62
     - 0.736
     - 3.376, 3.809
     - 680
   * - ``ss_bcs``
     - 1.37 to 1.84
     - 59.1
     - 1.73
     - 0.611
     - 3.528, 3.991
     - 737
   * - ``ss_high_cold``
     - 1.29 to 1.79
     - 55.9
     - 2.11
     - 0.561
     - 3.456, 4.022
     - 850

The ``tt`` run includes the jitter estimate, 3.02 ps against the 2.0 ps row (49% from the modulator's quantization, 19% bias, 16% oscillator flicker, 15% pump). With the band and code frozen from a search at the other extreme (``python3 -m medra.drift --model``), the chip searched at ``ss`` and locked at ``ss_high_cold`` gives 1.167 to 1.72 MHz and 56.2°, and the reverse 1.34 to 1.73 MHz and 55.6°, with relock within 2.4 µs both ways.

Amplitude
---------

At ``ff_hot`` the tank bench's oscillator run (band 8, 0.55 V, extracted tank, ``build/runs/tank_ff_hot``) swings 0.778 V peak between p and n at 3.551 GHz, each side from 0.360 to 1.164 V. The design at commit af1ef25, before the bank of equal units, swung 0.773 V peak at 3.630 GHz in the same bench (``build/runs/old_tank_ff_hot``).

Sign-off of the tank
--------------------

``signoff run signoff/tank.toml -j 3`` passes, with a least band overlap of 0.676 at ss and 0.676 to 0.799 over the three corners, in 536 s of CPU and 240 s of wall time.
