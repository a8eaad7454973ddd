Crossings
=========

The specification's corners pair slow transistors with low supply, heat and worst-case passives, and fast transistors with high supply, cold and best-case passives. The crossings pair them the other way, so that a block which only works because its extremes cancel is found. Each block's shortest bench was run once at each crossing, on the schematics with their estimated wiring, and every bench that holds the oscillator simulates the extracted tank with its parallel units merged, as in ``signoff/medra.toml``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply
     - Temperature
     - Resistors, capacitors, bipolars
   * - ``ss_cold``
     - ss
     - 1.14 V
     - −40 °C
     - wcs
   * - ``ff_hot``
     - ff
     - 1.14 V
     - 125 °C
     - bcs
   * - ``ss_bcs``
     - ss
     - 1.14 V
     - 125 °C
     - bcs
   * - ``ff_wcs``
     - ff
     - 1.26 V
     - −40 °C
     - wcs
   * - ``ss_high_cold`` (band drift only)
     - ss
     - 1.26 V
     - −40 °C
     - wcs

The crossings are corners of ``signoff/crossings/medra.toml``, which includes ``signoff/medra.toml``, and of ``signoff/crossings/tank.toml``, which includes ``signoff/tank.toml``. CI runs neither, because the Makefile's ``CONFIGS`` holds only ``signoff/*.toml``. ``make crossings`` runs every bench below and writes the table.

Runs
----

Every block bench ran as

.. code-block:: sh

   signoff sim signoff/crossings/medra.toml BENCH --corner CROSSING --out build/crossings/CROSSING/BENCH

and wrote its log to ``build/crossings/CROSSING/BENCH/spec/BENCH/CROSSING/run.log`` (``command.log`` for a command bench). The tank bench ran the same way from ``signoff/crossings/tank.toml``. The CPU time of each run, as ``/usr/bin/time`` measured it around ``signoff sim``, is in ``build/crossings/CROSSING/BENCH.time`` and in the last table below. The machine was shared with other runs at a load of 2 to 12 on its 8 cores, so wall times exceed the CPU times.

The model bench's copy with two ngspice processes, ``model_crossing``, ran at every crossing and at ``ss`` and ``ss_high_cold``, the two ends of the band drift. Its tuning sweep runs each band once at 0.25, 0.40, 0.55, 0.70 and 0.85 V, and its parameters hold every band's curve, the taps and the pump at every code, so the ``bands`` figures (coverage, overlap, chord gains, and for every ratio from 28.8 to 30.08 in steps of 0.01 the band that the search picks, the pump code that the calibration rule gives and the lock points at the top and the bottom of the spread) are read back from them with ``python3 -m medra.bands --read`` into ``build/crossings/CROSSING/bands_read.log``. The band drift with the supply moving together with the temperature is ``python3 -m medra.drift --model`` on the runs at ``ss`` and ``ss_high_cold``, in both orders (``build/crossings/drift_ss.log`` and ``drift_ss_reverse.log``). The drift at one supply is the ``drift`` bench at ``ss`` (``build/crossings/ss/drift``), which measures slow transistors at 1.14 V at 125 °C and at −40 °C from settled tuning curves and a grid of the pump, holds the band and code picked at one end and runs the model's rows at the other (``doc/tuning.rst``, Drift). The transistor loop ran at ``ss_cold``, where the oscillator's gain about its lock points is lowest.

The rows of the model at the crossings, of the drift bench at ``ss`` and of the loop at ``ss_cold`` are rows of ``signoff/crossings/medra.toml`` (``crossing_band_low`` to ``crossing_profile_error``, ``drift_hot_to_cold_*`` and ``drift_cold_to_hot_*``, and ``crossing_lock``), with the specification's limits. Every figure below comes from the tank of 57 varactor units a side, a 1.146 nH coil, a 2.22 µA pump unit and G0 = 277 (ea8bebb, whose circuits are unchanged since), with a 1.0 pF filter C2, the schematic blocks and the extracted tank; every bench of the table ran on it.

Results
-------

.. include:: crossings_table.rst

Judgement
---------

Every model row is met at every crossing and in every drift case, and so is every row of the drift bench at one supply (1.41 to 1.70 MHz, 56.2° and 2.62 µs from 125 to −40 °C, 1.48 to 1.69 MHz, 56.4° and 2.37 µs the other way, ``doc/tuning.rst``, Drift). The narrowest bandwidth of the table is 1.45 MHz, for a chip searched at ss and locked at 1.26 V and −40 °C, the widest 1.80 MHz at ``ss_bcs``, and the least phase margin 54.7°, for a chip searched at ``ss_high_cold`` and locked at ss. The bank covers 3.582 to 3.76 GHz everywhere, with 3.0% to spare above 3.76 GHz at ``ff_hot`` and 0.62% below 3.582 GHz at ``ss_bcs`` (``bands`` bench, ``doc/tuning.rst``), and the calibration picks codes 7 to 14 at the crossings without a failure.

The lock points follow the mid tap. The lowest lie at ``ss_cold``, down to 0.180 V, 0.11 V under its mid tap of 0.287 V, and 76 of its 258 lock points are below 0.25 V. The varactor's transition lies there too (C–V midpoint 0.248 V, ``doc/tuning.rst``), and the pump's up and down currents at those lock points are within 0.11% of their values at the mid tap (``bands`` bench at ``ss_cold``). The least band overlap is 0.571 of a band, at ``ss_cold``.

Every divider counts right at every crossing: ``mmd`` steps 27 to 32 at 3.76 GHz without a wrong period, the first cell divides by 2 and 3 at 3.76 and 4.0 GHz, and ``div2_out`` divides by two at 4.0 GHz. The detector has no dead zone (the up width leads the down width by the offset, 50 ps and 300 ps, within 1 ps), the pump's up/down mismatch stays under 0.9% over the window at every code, and the precharge settles within 2.1 µs. The detector's reset delay cell takes 128 ps at ``ff_wcs``, under the 150 ps planned, and the overlap of up and down is 399 to 775 ps; shortening it is part of the jitter work. At ``ff_hot`` the released precharge puts 33 nA onto vctrl, which against a pump current near 60 µA moves the lock phase by about 4 ps. The precharge bench's taps come from its own ladder bias and not from the bias cell, whose taps the model uses. The least gain on the tap chords, 220 MHz/V at ``ss_cold``, lies above the plan's 100 to 150 MHz/V, which the table's need column still gives (``doc/departures.rst``).

The transistor loop locks at ``ss_cold``: the settling run ends 30.5 ppm from the target, the model follows its step to within 6.9%, and the core clock divides by 2.00031 (``loop`` bench, band 8, code 11, 1111 s of CPU, 810 s of wall time). Its settling run carries the tank on vctrl with the band switches on the kit's quasi-static model (``doc/failures.rst``, "Settling run stalled at slow and cold"). The oscillator keeps rising for more than 100 ns after its start there, so the bench's tap counts from 6.5 ns read the gain low; the logic's own counts come 8.2 µs after en and are not affected. The tail gate recovers from start-up through the core's enable pass switch, which is in weak inversion at slow transistors and −40 °C (``doc/failures.rst``, "Oscillator still rising after start-up at slow and cold"). This is listed as ``startup_drift_slow_cold``.

Shorter model sweep
-------------------

The model bench's tuning sweep was shortened in c1334dd (``doc/benches.rst``, Model bench and Bench time). ``signoff sim signoff/crossings/medra.toml model_crossing --corner CROSSING --out build/runs/NAME`` was run at each crossing on 6513012 (before) and on 79dba5d (after), schematic blocks with the extracted tank, and every ``crossing_*`` row is met in both. Both were made on the earlier tank of 38 varactor units a side at G0 = 188, before the tank of the table above.

.. list-table::
   :header-rows: 1

   * - Row
     - ``ss_cold`` before
     - ``ss_cold`` after
     - ``ff_hot`` before
     - ``ff_hot`` after
     - ``ss_bcs`` before
     - ``ss_bcs`` after
     - ``ff_wcs`` before
     - ``ff_wcs`` after
   * - Lowest frequency (GHz)
     - 3.4436
     - 3.4436
     - 3.3759
     - 3.3759
     - 3.5280
     - 3.5280
     - 3.3443
     - 3.3443
   * - Highest frequency (GHz)
     - 3.9891
     - 3.9885
     - 3.8089
     - 3.8091
     - 3.9914
     - 3.9913
     - 3.8936
     - 3.8935
   * - Least band overlap (of a band)
     - 0.361
     - 0.353
     - 0.736
     - 0.736
     - 0.610
     - 0.612
     - 0.704
     - 0.706
   * - Relock (µs)
     - 1.960 to 2.368
     - 1.960 to 2.264
     - 1.608 to 1.656
     - 1.608 to 1.624
     - 1.400 to 1.720
     - 1.368 to 1.720
     - 1.984 to 2.176
     - 1.976 to 2.016
   * - Bandwidth, every lock point (MHz)
     - 1.454 to 1.803
     - 1.441 to 1.804
     - 1.560 to 1.859
     - 1.565 to 1.865
     - 1.499 to 1.921
     - 1.503 to 1.917
     - 1.491 to 1.736
     - 1.507 to 1.734
   * - Phase margin, every lock point (°)
     - 59.39
     - 59.34
     - 60.32
     - 60.26
     - 60.09
     - 60.16
     - 58.23
     - 58.24
   * - Spread depth (%)
     - 0.5019 to 0.5071
     - 0.5019 to 0.5071
     - 0.5020 to 0.5076
     - 0.5020 to 0.5076
     - 0.5023 to 0.5087
     - 0.5023 to 0.5087
     - 0.5015 to 0.5065
     - 0.5015 to 0.5066
   * - Profile error (% of the depth)
     - 1.302 to 1.640
     - 1.289 to 1.632
     - 1.198 to 1.682
     - 1.222 to 1.681
     - 1.254 to 1.870
     - 1.249 to 1.867
     - 1.173 to 1.532
     - 1.195 to 1.532

At ``ff_hot``, ``ss_bcs`` and ``ff_wcs`` the curves moved by 23 to 39 ppm rms and at most 89 ppm, as at the specification's corners. At ``ss_cold`` they moved by 205 ppm rms: the first point by 2 ppm on average, and the later ones by −106, −191, −253 and −272 ppm, up to −375 ppm. There the oscillator still rises by about 110 ppm a nanosecond through the sweep (``startup_drift_slow_cold``), and the later points are now read 0.65 to 3 ns sooner. The band edges held to 0.02%, but the least overlap there fell from 0.361 to 0.353 of a band, against the 1/3 required, and the narrowest bandwidth from 1.454 to 1.441 MHz. The lower gains raised the pump code by one at 124 of the 258 lock points (codes 12 to 14 in place of 11 to 13), and the lock points moved by 4.3 mV at most. Band or code changed at 50 lock points at ``ff_hot``, 16 at ``ss_bcs`` and 58 at ``ff_wcs``, each where a tap count crossed a whole count, which moved the relock cases by up to 0.2 µs (``ff_wcs``, 2.176 to 2.016 µs at worst). The first edge, the divider's delay and the start-up time are those of the runs before.
