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

and wrote its log to ``build/crossings/CROSSING/BENCH/spec/BENCH/CROSSING/run.log`` (``command.log`` for a command bench). The tank bench ran the same way from ``signoff/crossings/tank.toml``. The CPU time of each run, as ``/usr/bin/time`` measured it around ``signoff sim``, is in ``build/crossings/CROSSING/BENCH.time`` and in the second table below. The design machine was shared with other work, at a load of 4 to 21 on its 8 cores, so wall times are up to twice the CPU times.

The oscillator's tuning is not taken from ``vco_tuning``, whose 112 restarts take about 1000 s of CPU a corner. It comes from the tuning sweep of the model bench, which runs each band once and steps the control through 0.25, 0.40, 0.55, 0.70 and 0.85 V, so every band is known at the window's ends, at its middle and on both sides of the mid tap. Two benches of ``signoff/crossings/medra.toml`` use that sweep with two ngspice processes in place of three:

- ``model_crossing`` is the model bench itself (``medra/model_bench.py --workers 2``). It ran at ``ss_cold``, where the oscillator's gain is lowest. Its run stopped in the ``first_edge`` deck (see "No operating point at slow and cold" in ``doc/failures.rst``). After the fix, that deck was rerun with ngspice in the run's own ``first_edge`` folder, and the model was then run on the parameters read from the run's finished decks by the bench's own readers. ``build/crossings/ss_cold/model_resume.log`` holds its output.
- ``bands`` (``medra/bands.py``) measures the sixteen curves and the precharge taps alone, and prints the bank's coverage, the least overlap of adjacent bands, each band's gain on the chords from the low tap to the mid tap and from the mid tap to the high tap, and, for every ratio from 28.8 to 30.08 in steps of 0.01, the band that the search picks, the pump code that the calibration rule gives and the lock points at the top and the bottom of the spread. At ``ss_cold`` the same figures were read back from the model bench's curves and taps (``python3 -m medra.bands --read``, ``build/crossings/ss_cold/bands_read.log``).

Results
-------

Figures come from the schematic blocks, and from the extracted tank for ``vco_buf``, ``tank``, ``bands`` and the model. The ``bands`` column at ``ss_cold`` is read back from the model bench's run there, whose CPU time was 1117 s, with 162 s for the rerun ``first_edge`` deck. The needs are those of the loop and the plan's budgets.

.. include:: crossings_table.rst

Judgement
---------

Every divider counts right at every crossing: ``mmd`` steps 27 to 32 at 3.76 GHz, 31↔32 included, without a wrong period, the first cell divides by 2 and 3 at 3.76 and 4.0 GHz, and ``div2_out`` divides by two at 4.0 GHz. The detector has no dead zone (the up width leads the down width by the offset, 50 ps and 300 ps, within 1 ps), the pump's up/down mismatch stays under 2% over the window at every code, and the precharge settles within 5 µs. These blocks need no change at the crossings.

Two figures leave the plan's values without harm to the loop. The detector's reset delay cell takes 128 ps at ``ff_wcs``, under the 150 ps planned, but the overlap of up and down is still 399 ps and a 50 ps offset still moves the widths apart by 50 ps. At ``ff_hot`` the off-state currents grow: the pump leaks 2.3 µA with en low, which only matters in standby, where the ladder holds the filter, and the released precharge puts 33 nA onto vctrl, which against a pump current near 100 µA moves the lock phase by about 3 ps. The precharge bench's taps come from its own ladder bias, a mirror that follows the supply (0.336 to 0.460 V at the mid tap), and not from the bias cell, whose taps the model and the bands bench use (0.416 V at ``ss_cold``).

The oscillator meets the loop's needs with fast transistors. At ``ff_hot`` the bank spans 3.444 to 3.916 GHz, adjacent bands overlap by at least 0.61, and the gain on the taps' chords is 137 to 199 MHz/V, above the 150 MHz/V planned, which the calibration takes up with codes 4 to 6. ``ff_wcs`` is alike (3.422 to 3.967 GHz, overlap 0.60, 142 to 206 MHz/V, codes 4 to 6). The lock points reach down to 0.217 V at ``ff_hot`` and 0.200 V at ``ff_wcs`` (23 and 33 of 258 below 0.25 V). The pump holds its current there: at codes 4 to 6 its up and down currents at 0.20 V lie within 0.5% of those at 0.40 V at ``ff_wcs`` and within 0.9% at ``ff_hot`` (``benches/loop/pump.sp`` run by hand with each crossing's ``bands`` corner file, about 5 s of CPU a run).

With slow transistors and best-case passives (``ss_bcs``) the bank sits high: its lowest frequency in the window is 3.599 GHz, 0.9 MHz under 3.60 GHz, so the bottom of the spread at ratios 28.80 to 28.93 (down to 3.582 GHz) lies below band 15's reach in the window. Its lock points fall from 0.243 V at 28.93 to 0.135 V at 28.8 on the curve's straight extension. Below the window the loop would still work: a scratch sweep of band 15 from 0.10 V (``benches/loop/tuning_sweep.sp`` with the crossing's corner file, 26 s of CPU) gives 3.579, 3.587, 3.594 and 3.601 GHz at 0.10, 0.15, 0.20 and 0.25 V, so 3.582 GHz lies near 0.12 V, and at 0.135 V the pump's up current is within 0.2% and its down current 2.0 to 2.4% above their values at 0.40 V (codes 4 to 12). The tank and the loop are specified over 0.25 to 0.85 V only. The bank has 316 MHz to spare above 3.76 GHz there, so about 1.5% more fixed capacitance on the tank (0.75% in frequency), or a 17th band, would cover it. This is listed in ``signoff/pending`` as ``crossing_ss_bcs``.

The oscillator misses the loop's needs at slow and cold. Its gain about the mid tap has risen from the 68 to 93 MHz/V that the schematic tank gave with the older taps, though the chord above the mid tap (92 to 123 MHz/V) still dips under the 100 MHz/V planned in some bands. Above the high tap the curves flatten, and the band search, which picks the band nearest its target at the mid tap, leaves lock points up to 0.73 V, where the oscillator gains 27 MHz/V. The model on the measured blocks then gives the figures below (model bench, ``ss_cold``, extracted tank).

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - Limit at the corners
   * - Lowest and highest frequency over the bank (GHz)
     - 3.517, 4.078
     - ≤ 3.60, ≥ 3.76
   * - Least overlap of adjacent bands, whole bank (bands 3 and 4)
     - 0.220
     - ≥ 0.333
   * - Least overlap of the bands the loop uses (8 to 13)
     - 0.300 (bands 9 and 10)
     -
   * - Gain from the low tap (0.260 V) to the mid tap (0.416 V)
     - 125 to 161 MHz/V
     -
   * - Gain from the mid tap to the high tap (0.572 V)
     - 92 to 123 MHz/V
     -
   * - Lock points
     - 0.216 to 0.731 V, 17 of 258 below 0.25 V
     -
   * - Pump codes, calibration failures
     - 6 to 15, none
     - 0 to 15
   * - Bandwidth over every lock point
     - 0.44 to 1.88 MHz
     - 1.2 to 2.0
   * - Narrowest point
     - 29.65, top of the spread, band 10, code 14, 0.731 V, 27 MHz/V
     -
   * - Least phase margin
     - 56.4°
     - ≥ 50
   * - Relock, 32-cycle mean
     - 2.53 µs
     - ≤ 3.0
   * - Spread depth, profile error
     - 0.502 to 0.506%, 1.80% at most
     - 0.45 to 0.55, ≤ 5
   * - Frequency error after settling, model's prediction
     - 134 ppm
     - ≤ 100

A band step (29 to 42 MHz at slow and cold) plus the spread (18.5 MHz) needs about 48 to 60 MHz of tuning at high gain, and at slow and cold the window's steep part, 0.20 to 0.60 V, gives about 45 to 50 MHz (band 10 tunes 37 MHz from 0.25 to 0.55 V). The loop therefore needs finer band steps or a wider varactor at this crossing, and the narrow overlap of bands 3 and 4 comes from the same narrowing, made worse by the bank's largest step there. This is listed in ``signoff/pending`` as ``crossing_slow_cold``.

Band drift
----------

A band chosen at ss conditions (1.14 V, 125 °C) was followed to the same chip at 1.26 V and −40 °C (``ss_high_cold``) with ``python3 -m medra.drift`` on the ``bands`` runs at ``ss`` and ``ss_high_cold`` (``build/crossings/drift_ss.log``, and with the two files swapped ``build/crossings/drift_ss_reverse.log``). For every ratio from 28.8 to 30.08 the band is the one the search picks at ``ss`` with that corner's mid tap, and the lock points at the top and bottom of the spread are read on that band's curve at ``ss_high_cold``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Chosen hot, locked cold
     - Chosen cold, locked hot
   * - Frequency shift of every band at the mid tap
     - −0.39 to −0.07%
     - +0.07 to +0.39%
   * - Band step at the mid tap
     - 0.75 to 1.06%
     - 0.76 to 1.01%
   * - Highest lock point
     - 0.678 V (29.88, top, band 10; 0.609 V before)
     - 0.586 V
   * - Lowest lock point
     - 0.282 V
     - 0.243 V (29.87, bottom, band 9; 0.276 V before)
   * - Lock points outside 0.25 to 0.85 V, of 258
     - 0
     - 1, by 1.1 MHz

On the extracted tank with slow transistors the drift is at most about half a band step, against the full step that the schematic tank gave with typical transistors, so no band leaves the control window. The cost is the gain: band 10 tunes 100 MHz/V at its hot lock point (0.609 V) and 52 MHz/V at its cold one (0.678 V), so with the pump code frozen since calibration the loop gain at that point halves. The typical and fast transistors were not followed. Two changes would answer it. The logic can watch the control voltage (a comparator on the high and low taps, or the edge count at a tap during a standby) and repeat the search when it leaves the steep part, at the price of a relock. Finer band steps with a wider overlap would leave room for the drift on the steep part, which slow and cold needs as well (C1). AC coupling of the varactor's gates, biased from a replica in place of the tank common mode, would stop the threshold and the common mode from moving the curve, but the specification puts the varactor's gate on a tank node, so it is not open (design review, P4).
