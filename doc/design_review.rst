Design review
=============

The architecture was reviewed against the requirements before circuit work began, by working concrete cases through it at the worst corner. The first closed loop was then reviewed again from its netlists, its bench and the logs of a clean-clone sign-off run, and a second reading of the plan added five cases of supply drift, lock detection and the lock points. Once every part of the specification had been built, the complete design was reviewed from its netlists, the jitter estimate's code, the logic and its cases and a clean-clone CI run, with short ngspice and Icarus checks beside them, and the plan's answer to that review was reviewed in turn. Each finding is stated as its failing case, with the change made and the test or run that covers it. A finding whose cover is not built yet, or whose figure is still missed, is marked as open. Where it leaves a row of the specification missed or a crossing unmet, the same item stands in ``signoff/pending``.

The benches named below are those of ``signoff/medra.toml``. The logic cases are the cocotb cases of the ``logic`` bench (``tests/logic/cases.py``), and the model rows are printed by the ``model`` bench at every corner from the block measurements it makes there.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A plain binary band search ends on the last code above target, so lock can sit a whole band step (about 0.27 V) below mid. The 0.5% down-spread then pulls the bottom of the profile to about 0.13 V, outside the 0.25 to 0.85 V window, and the spread depth collapses.
     - serious
     - Search against the centre of the spread, N·(1 − depth/2), whether spread is on or not, then count the neighbouring band and keep the nearer one.
     - Logic case ``nearest_band_at_spread_centre``. Model rows ``bandwidth``, ``phase_margin``, ``spread_depth`` and ``profile_error``, which take every lock point from 28.8 to 30.08 in steps of 0.01 at the top and bottom of the spread, with the band that the search rule picks, and print ``lock_points_outside_window``.
   * - R2
     - Counting divider edges in the reference domain: the 125 MHz reference sampling a 117 to 133 MHz divider output sees only the beat, so search, calibration and lock detection cannot tell fast from slow.
     - serious
     - Count in the divider domain (``rtl/edge_counter.sv``). The reference domain opens the window through a synchroniser and reads the count back through a synchronised done flag (``rtl/count_window.sv``).
     - Logic case ``counts_at_both_ends_of_the_bank``, which compares the logic's counts on bands 0 and 15 with the model's. The ``flow`` bench times the window, busy and count crossings after routing, each held to one divider period by ``flow/medra_logic.sdc``.
   * - R3
     - Spread at a ratio just above an integer (30.08, depth 0.1504): subtracting the profile from the 24-bit fraction alone wraps it after about 1089 cycles, and the ratio jumps by a whole modulus (+3%), losing lock twice per profile period.
     - serious
     - Subtract the profile from the whole NINT.FRAC word with borrow before the modulator (``rtl/profile.sv``). The modulator registers the integer part with its carries, so each modulus is built from one word where the profile crosses an integer.
     - Logic cases ``spread_at_28p8``, ``spread_at_29p05`` and ``spread_at_30p08``. Model rows ``spread_depth`` and ``profile_error`` at 29.6, 28.8, 29.05 and 30.08. ``tests/test_mash.py`` compares every modulus of the profile and modulator in Icarus with the reference model across both integer crossings.
   * - R4
     - Wake from standby: the detector's UP flip-flop stays set and the divider restarts at an arbitrary phase, so relock starts with up to 8 ns of phase error and misses 3 µs at the slow corner.
     - serious
     - Hold the divider and the detector's flip-flops in reset through standby and release them together on one reference edge after the oscillator has restarted. The release comes on the falling edge, 7.5 cycles after en, because the divider's first output follows its release by about 4.6 ns.
     - Logic case ``standby_and_wake``: after a real calibration with spread on, five wakes with the oscillator restarting 50 to 70 ns after en keep BAND and ICP, the profile phase after wake is the phase before standby moved on by the divider edges between, and where the oscillator runs by the release the first divider edge lies within 2 ns of the reference edge. The fault ``profile_reset_with_divider``, caught by that case (see L3). Model row ``relock``, worst over 16 restart instants from the largest start errors above and below the target.
   * - R5
     - Bandwidth at 1.14 V: the resistor-mirror current falls 8 to 10% with the supply, which a calibration of Kvco alone cannot see. Short counts (±6%) and code rounding add to it, and the slow loop fell to about 1.13 MHz.
     - serious
     - The precharge taps are made by the bias current in an rppd ladder, so the measured frequency step scales with the pump current. Counts run over 32768 cycles. A code outside 0..15, or G ≤ 0, sets calibration failed. The bias now holds a gate-source voltage across its rppd, so the current no longer follows the supply (see S2).
     - Logic case ``gain_out_of_range``. Model row ``bandwidth`` at every corner, and the fault ``cp_down_base_half_width``, a pump current error that the calibration cannot see, which that row caught on the design of 6ce3fe2 and no longer catches, since the bandwidth keeps 25% above 1.2 MHz (listed miss, see Planted faults). At every crossing the calibration finds a code (4 to 13 over the ratio range and the crossings) and the bandwidth stays within 1.46 to 1.94 MHz (``make crossings``, ``doc/crossings.rst``).
   * - R6
     - A lock detector that restarts its count every 256-cycle window accepts any steady error below 3906 ppm and never sees a single cycle slip.
     - serious
     - One running difference of divider and reference edges, sampled on the falling reference edge. Lock when it stays within ±1 for 1024 cycles, lost on any change from its value at lock. The difference restarts at acquisition, at wake and after each loss (see S3).
     - Logic cases ``slipping_loop`` and ``single_slip``. The fault ``lock_detector_ignores_slip``, caught by ``single_slip``.
   * - R7
     - With a 0.34% step over 1.8 µs, the transistor loop is still on the slow tail of the zero when it is measured, and MASH wander in a 16-cycle mean is 17 to 23 ppm rms, so a 100 ppm result is luck.
     - serious
     - Step 29.6 to 29.65 (0.17%), run 2.2 µs, average over windows of 32 reference cycles, and preset the pump code by the calibration rule at each corner.
     - The ``loop`` bench at every corner, rows ``lock_typical`` and ``lock``. The ``model`` bench prints the model's prediction of the same figure as ``lock_ppm_predicted``.
   * - R8
     - CPU time: about 3.3·10\ :sup:`5` time steps of some 350 PSP devices, plus a full model characterisation inside the loop bench, was estimated at 18 to 45 minutes a corner on one thread.
     - serious
     - The loop bench characterises only the lock band, the pump and the divider's first edge, and batches its sweeps in one ngspice process. The complete transistor deck was timed first: a 3 ns slice took 30 s of CPU and a whole 2.2 µs run would take about six hours, so every corner takes the two-run form. No fault is aimed at the loop.
     - The loop bench's CPU time, recorded per corner with every CI run (``doc/benches.rst``, Bench time).
   * - R9
     - The relock budget assumed 0.5% of initial error, but half a band step plus half the spread depth is up to 0.8%.
     - minor
     - Budget from the worst start error with the phase aligned.
     - Model row ``relock``, which starts from the lock point furthest from the mid tap over the whole ratio sweep.

Review of the first loop
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - At ss the divider miscounted when its modulus changed: the ``mmd`` bench gave 5 to 8 of 10 periods wrong and the loop's transistor run 3 of 9, so ``lock`` and ``core_clock`` failed there.
     - serious
     - The modulus path into the first cell was not at fault (mod2 settled 166 ps before its sampling edge). The second cell's master pulled its node through a four-high PMOS stack in 270 ps and reached only 59% of vdd at ss. The stack and its pull-down were doubled in width, which gives 80% and 94 ps of margin.
     - ``mmd`` bench at tt, ss and ff, stepping 27 to 32 every cycle at 3.76 GHz with 31↔32: no error at any corner. The loop bench's transistor run at every corner.
   * - F2
     - The tuning curve sat low in the control window: band 7 at tt gained 181 MHz/V at 0.25 to 0.35 V and 17 at 0.75 to 0.85 V, so the loop gain set by the calibration's chord was wrong by up to 2:1 at the lock point.
     - serious
     - The varactor's transition sits where the tank common mode less its threshold equals vtune, and centring it at 0.55 V needs a common mode near 1.0 V, which the complementary core cannot give (0.85 V at best). The PMOS pair was widened to 768 µm in place of the fixed MIM pair and the varactor made 30 units of 0.3 µm, which lifts the gain at 0.65 to 0.75 V from 48 to 72 MHz/V. The taps moved to 0.30, 0.45 and 0.60 V, and after the tank was drawn to 0.25, 0.40 and 0.55 V with C2 at 1.7 pF (see T1), the calibration reads the chord of the taps that holds the lock count, and G0 was set to 180 from the model's sweep.
     - ``vco_tuning`` bench, which prints the gain of every 0.1 V segment of every band. Model rows ``bandwidth`` and ``phase_margin`` at the local gain of every lock point, met at every corner on the extracted tank. The jitter estimate of the ``model`` bench at tt takes the local gain at the lock point of 29.6 (``doc/jitter.rst``). Open: the ``jitter`` row is missed, mostly by the modulator's quantization at that bandwidth.
   * - F3
     - At slow and cold (ss, −40 °C, 1.14 V) the gain near mid fell to 22 to 60 MHz/V.
     - serious
     - The F2 change. The gain near mid there now reads 68 to 93 MHz/V, still under the 100 MHz/V planned.
     - The crossings (``doc/crossings.rst``), on the extracted tank with the current taps: at slow and cold the gain is 125 to 161 MHz/V from the low tap to the mid tap and 92 to 123 MHz/V from the mid tap to the high tap, against 68 to 93 MHz/V near mid on the schematic tank with the older taps. Open: lock points reach 0.73 V there at 27 MHz/V (see C1).
   * - F4
     - The oscillator's frequency rose about 0.27% over 50 ns after start, so every tuning figure read low and the transistor run started 0.32% fast.
     - moderate
     - The off bits of the bank were not the cause. Start-up coupled 13 mV into the tail gate, which recovered with a time constant near 9 ns. An 8 µm pass switch, no gate capacitor and a 0.25 µm tail mirror bring it to about 1.5 ns, and every tuning count starts at 6.5 ns.
     - ``vco_tuning`` prints an early count (from 6.5 ns) and a late one (from 25 ns) for one point, and ``medra/tuning.py`` fails the run when they differ by more than 3·10\ :sup:`-4` (``tests/test_tuning.py``).
   * - F5
     - The core-length sweep's minimum sat at its lower bound while the frequency fell across it, so frequency and length were mixed.
     - moderate
     - The sweep was redone on the current core (768 µm PMOS pair, 0.25 µm tail, extracted tank) at 3.70 GHz and 2.67 mA of tail current, from 0.13 to 0.20 µm in steps of 0.01 µm and at 0.25 and 0.30 µm. Each pair keeps its gate area and finger width, because at fixed W/L the core's capacitance pulls the oscillator below 3.70 GHz from 0.15 µm on, even with the bank off. At each length a kit MIM capacitor from each tank node to ground is trimmed until the oscillator runs within 0.03% of 3.70 GHz (band 8, 0.55 V), and the bias reference until the tail current is within 0.2% of what the drawn core draws from 50 µA. No interior optimum appears. The estimate at 1 MHz worsens steadily from −117.47 dBc/Hz at 0.13 µm to −116.40 at 0.19 and 0.20 µm, as the impulse sensitivity's rms grows from 0.478 to 0.571, and then recovers to −117.57 at 0.30 µm. That recovery comes from the tail's drain falling from 0.32 to 0.15 V, into triode, where the bias reference had to rise to 62.6 µA to hold the current and the tail's own share fell by 2.9 dB. The tank's common mode falls from 0.82 to 0.74 V at the same time. The length stays at 0.13 µm, which is within 0.1 dB of the best point with the tail in saturation at the 50 µA reference.
     - ``make lopt`` (``signoff sim signoff/medra.toml lopt --corner tt``, extracted tank, 4304 s of CPU for 10 lengths and 32 trim runs), ``doc/lopt.csv``, ``doc/figures/lopt.png`` and ``tests/test_lopt.py``. The tail and common-mode voltages come from the last trim decks of 0.13 and 0.30 µm, rerun outside the bench with those nodes saved. The estimate counts white noise at the oscillation frequency only, not flicker noise.
   * - F6
     - The detector and pump reach zero net charge with the divider about 35 ps early, which feeds the reference spur.
     - moderate
     - No change to the detector or pump. The 35 ps came from the sign of single corrections, which the pump's own dip while both halves are on and the oscillator's ripple swamp. Measured as net charge over whole modulator cycles, the offset is a few ps, of the size that the 0.5% pump mismatch explains.
     - ``spur`` bench at every corner and over 10 mismatch samples at typical: the zero-charge offset (``spur.offset_ps``) and ``spur.ref_spur_dbc``, untrimmed, for the rows ``ref_spur`` and ``ref_spur_mismatch``. With the search at the measured mid tap and the tank held at the running oscillator's common mode, ``signoff sim signoff/medra.toml spur --corner tt`` gives +0.07 ps and −75.95 dBc. The fault ``cp_replica_bit3_on_out``, a steady leak on vctrl, which ``ref_spur`` catches at tt (−40.31 dBc with this bench, ``signoff sim`` on a patched copy).
   * - F7
     - The loop bench built its decks as Python strings, so no deck could be run by hand.
     - minor
     - Every deck of the loop and model benches is a plain file under ``benches/loop/`` that includes a ``corner.sp`` and a ``params.sp``. Rewritten decks gave the old figures on the loop's own case at tt, the settling run within 0.3 ppm.
     - Any run folder of the loop or model bench holds both files, and the deck runs there with ``ngspice -b``.
   * - F8
     - Standby currents: the precharge ladder drew 50 µA, and ``div23_cml`` 85 µA with en low while icml flowed.
     - minor
     - The ladder and its iladder input are switched off whenever the filter is released (6.0 nA at tt, ``precharge`` bench on b24de3d), and on for a precharge. The first divider cell's presets run only for a pulse after en rises (0.09 µA in reset at tt).
     - ``precharge`` and ``bias`` benches (released and standby currents, settling from the ladder off within 3.6 µs at every corner), ``div23_cml`` bench (``standby_current_ua``). The ``model`` bench at tt runs the whole loop on transistors at the standby levels (``benches/loop/standby.sp``) and prints ``standby_mw`` for the stretch row ``standby_power``, 0.021 mW against 0.3 mW, of which the bias draws 15.3 µA and the held detector 2.0 µA (``benches/loop/standby_blocks.sp``).

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A band chosen at one supply and temperature extreme can leave the control window at the other, since the tank common mode and the varactor's threshold move the curve. Measured on band 9 (tt transistors): 3.70 GHz needs 0.645 V at 1.2 V and 27 °C, 0.67 V at 1.14 V and 125 °C, and is out of reach at 1.26 V and −40 °C, about one band step away.
     - serious
     - The bank of equal unit bits, the 57-unit varactor and the taps that follow the varactor's transition (D2, P4, C4), with G0 at 277. A chip searched at ss and locked at 1.26 V and −40 °C keeps its lock points within 0.308 to 0.484 V and its bandwidth within 1.45 to 1.62 MHz, and the reverse within 0.257 to 0.414 V and 1.46 to 1.73 MHz.
     - ``python3 -m medra.drift --model`` on the ``model_crossing`` runs at ss and ``ss_high_cold`` of ``make crossings``, both ways (``doc/tuning.rst``, Drift), and at one supply the ``drift`` bench's rows (C4).
   * - S2
     - The pump code is frozen after calibration while the resistor-mirror current follows the supply, so a code calibrated at 1.26 V leaves the bandwidth 14 to 16% low at 1.14 V.
     - serious
     - The bias forces an NMOS gate-source voltage across its rppd through a feedback loop with a start-up, keeping the mirrors. The pump branch now moves 3.6% between the worst pair of 1.14/1.26 V and −40/125 °C, against 24.6% before (``bias`` bench with ``--at``).
     - ``bias`` bench at every corner and at the four crossings. Open: the model's bandwidth with codes calibrated at the opposite extreme, which the crossings did not run.
   * - S3
     - A never-restarted difference keeps a single slip at +1, where lock stays declared, and after a second slip it can never return within ±1, so lock is never reported again.
     - serious
     - The difference restarts at acquisition, at wake and after each loss, is sampled half a cycle from the aligned edges, and any change from its value at lock is a loss.
     - Logic cases ``single_slip`` and ``slipping_loop``. The fault ``lock_detector_ignores_slip``, which judges a locked difference against ±1 and so keeps lock at +1, caught by ``single_slip``.
   * - S4
     - A search aimed at N with spread off leaves the spread's bottom up to 0.35 V below mid once spread is enabled.
     - serious
     - The search and the calibration always aim at the centre of the full spread (``design.search_ratio``).
     - Logic case ``nearest_band_at_spread_centre``. Model rows at the top and bottom of the spread of every ratio.
   * - S5
     - Bandwidth and phase margin checked at four frequencies can miss lock points 0.26 V from mid, where the slope differs from the taps' average.
     - serious
     - The model sweeps the ratio from 28.8 to 30.08 in steps of 0.01 with both ends of the spread, each at the local slope of its band's measured curve, and the rows take the worst.
     - Model rows ``bandwidth`` and ``phase_margin``, which also print where the worst point lies. On the design of 6ce3fe2 the fault ``cp_down_base_half_width`` was caught at ratios 29.21 (tt) and 29.77 (ss), neither of them among the four frequencies.

Drawn tank
----------

The tank was drawn, extracted and put back into every bench of ``signoff/medra.toml``. The cases below were met on the way, and each is covered by a run of CI.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Extraction moved every band up by 0.1 to 0.4%, against the slower oscillator that the plan expected, and at ss the top of the spread reached 0.77 V at 25 MHz/V, so the narrowest bandwidth fell to 0.40 MHz.
     - serious
     - Taps at 5, 8 and 11 units of the ladder and C2 at 1.7 pF, chosen by a model sweep on the extracted curves at tt, ss and ff. Lock points may lie down to 0.23 V, where the pump holds its current.
     - Model rows ``band_low``, ``band_high``, ``band_overlap``, ``bandwidth``, ``phase_margin`` and ``relock`` on the extracted tank at every corner. ``make band-shift`` gives the shift of every band (``doc/band_shift.rst``).
   * - T2
     - Magic's netlist holds 136 RF transistors where the schematic has 14 instances, which made every oscillator run three times slower and would have doubled CI.
     - moderate
     - ``make extracted`` merges parallel units of equal size on equal nodes into m, keeping the sums of their junction areas and perimeters. The medra benches simulate that netlist and the tank's own sign-off keeps Magic's.
     - ``tests/test_merge_parallel.py``. A tuning run of one band on both netlists agreed within 20 ppm (``doc/failures.rst``).
   * - T3
     - A bank switch's gate line drawn on the wrong bit's track shorts two band bits, and the band code then skips steps, which no simulation of the schematic shows.
     - serious
     - None needed in the layout as drawn.
     - The layout fault of ``signoff/tank.toml`` (``tests/faults/tank_gate_on_wrong_bit.patch``), caught by lvs. ``tests/test_layout.py`` checks the labels and the mirror symmetry.
   * - T4
     - The tank's band overlap must hold on the drawn capacitance at the common mode that the core sets at each corner, not only on the schematic's tuning curves.
     - serious
     - The ``tank`` bench finds the common mode from an oscillator transient and sweeps the extracted tank's capacitance at 3.7 GHz for every band code over the window.
     - ``signoff run signoff/tank.toml``: row ``band_overlap`` at tt, ss and ff (0.645, 0.554 and 0.721), with drc, lvs and pex.

Planted faults
--------------

Each ``[[fault]]`` of ``signoff/medra.toml`` is a patch under ``tests/faults/`` that ``signoff run`` applies to a copy of the project, after which it reruns the named row at every corner. The fault is caught when that row, met on the clean copy, is missed on the patched one. The figures below come from the faults group of the clean-clone CI run of 8e0ea9c (schematic blocks, extracted tank; ``doc/benches.rst``, CI run), unless a run is named. The pump match fault is an own check, whose command must pass on the clean copy and fail on the patched one with the text that it names.

.. list-table::
   :header-rows: 1
   :widths: 20 34 16 20 10

   * - Fault
     - Slip
     - Caught by
     - Items
     - Bench CPU
   * - ``cp_down_base_half_width``
     - The pump's down base segment drawn with 32 fingers in place of 64. Every code then sinks eight units less than it sources, and the mean of the two halves falls by 13 to 25%, which the calibration, counting frequency alone, cannot see.
     - Not caught. Row ``bandwidth`` reads 1.311 MHz at tt (code 8), 1.247 MHz at ss (ratio 28.92, band 12, code 6) and 1.369 MHz at ff (code 10), against at least 1.2. On the design of 6ce3fe2, whose narrowest point lay 1.7% above the row, the same slip read 1.149 MHz at tt and 1.010 MHz at ss. The clean design keeps 24% there, so a loop gain 16% low breaks no row. The fault stays in as a listed miss in ``signoff/pending``.
     - R5, S5
     - ``model``: three corners side by side, run stopped after the bandwidth rows, 594, 458 and 603 s at tt, ss and ff
   * - ``lf_r1_double_width``
     - The filter's resistor drawn 2 µm wide in place of 1 µm at the same length. It measures 10.06, 11.28 and 8.97 kΩ at tt, ss and ff in place of 20.0, 22.4 and 17.8 kΩ, and the loop's crossover falls with it.
     - Row ``bandwidth`` at every corner: 0.903 to 0.979 MHz at tt, 0.858 to 0.969 MHz at ss and 0.957 to 1.020 MHz at ff, against at least 1.2. The phase margin stays at 52 to 59°.
     - D4
     - ``model``: 603, 465 and 595 s at tt, ss and ff
   * - ``cp_down_base_pump_match``
     - The same patch as ``cp_down_base_half_width``, judged by the pump's own check.
     - Command ``make check-pump``, the pump's up/down mismatch over every code and 0.25 to 0.85 V against the plan's 2%: 65.9% at tt, 65.8% at ss and 66.0% at ff (code 0), against 0.672, 0.764 and 0.640% on the clean pump.
     - R5, S5
     - ``cp`` bench at three corners, 222 s in all, run on the clean and the patched copy
   * - ``cp_replica_bit3_on_out``
     - Bit 3 of the replica's down copy drawn with its drain on out in place of copy_dn. It sinks current from vctrl whenever that bit is set, and the replica, short of it, sets the down half about 50% above the up half (175.4 against 117.9 µA at tt).
     - Row ``ref_spur``: −39.58 dBc at tt (code 8) and −39.72 dBc at ff (code 10), against at most −42. At ss the code (6) leaves bit 3 off and it reads −68.51 dBc. On the tank of 38 varactor units the same slip read −38.45 and −38.34 dBc at tt and ff (spur bench of b43c9ec).
     - F6
     - ``spur``: 309 s at tt, 150 s at ss, 281 s at ff
   * - ``lock_detector_ignores_slip``
     - The locked detector judges the running difference against ±1, as while acquiring, in place of its value at lock.
     - Row ``logic_bench``: case ``single_slip`` fails with "slip missed", 1 of the 18 cases.
     - R6, S3
     - ``logic``: 173 s of wall time, run once (no corners)
   * - ``profile_reset_with_divider``
     - The profile reset together with the divider, so every wake starts the triangle again from phase 0 and the profile phase kept through standby is lost.
     - Row ``logic_bench``: case ``standby_and_wake`` fails with "phase 3476 went to 0 over 3 divider edges into standby". Four of the 18 cases fail, ``standby_and_wake`` and the three spread cases (``spread_at_28p8``, ``spread_at_29p05``, ``spread_at_30p08``).
     - R4, L3
     - ``logic``: 165 s of wall time, run once (no corners)

The spur fault is caught by 2.4 dB at tt and 2.3 dB at ff. Of the slips tried against the row's 34 dB of margin on the committed design, only a steady leak on vctrl moved the spur that far. The detector without its reset delay, the slip first tried, leaves the spur near −77 dBc at tt, and larger leaks stop the spur bench's offset search before it prints a figure, which is no catch (``doc/failures.rst``, Planted faults).

Crossings
---------

Each block's shortest bench was run once at slow and cold, fast and hot at 1.14 V, and with the passives at the opposite corner to the transistors (``doc/crossings.rst``, ``make crossings``, outside CI).

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At slow and cold (ss, 1.14 V, −40 °C) the curves flatten above the high tap and the search leaves lock points up to 0.73 V at 27 MHz/V, so the narrowest bandwidth is 0.44 MHz and the model predicts 134 ppm after settling. The least band overlap is 0.22 (bands 3 and 4) and 0.30 among the bands the loop uses there.
     - serious
     - The tuning change of D2, with the varactor and pump of C4. At ``ss_cold`` the mid tap sits at 0.287 V beside the varactor's transition (0.248 V), the least chord gain is 231 MHz/V, adjacent bands overlap by 0.590 (``bands`` bench), and the model gives 1.48 to 1.77 MHz and 57.3° (``model_crossing``).
     - Model bench ``model_crossing`` at ``ss_cold`` (rows ``crossing_*`` of ``signoff/crossings/medra.toml``), the tank bench there, and the ``loop`` bench at ``ss_cold`` (``crossing_lock``), by ``make crossings``.
   * - C2
     - The ``pfd`` bench and the ``first_edge`` deck found no operating point at ss and −40 °C with the default solver.
     - moderate
     - Both decks use KLU.
     - ``pfd`` bench and the rerun ``first_edge`` deck at ``ss_cold``.
   * - C3
     - With slow transistors and best-case passives (ss, 1.14 V, 125 °C, bcs) the bank's lowest frequency in the window is 3.599 GHz, so the bottom of the spread at ratios 28.80 to 28.93 needs control voltages from 0.243 down to 0.135 V.
     - serious
     - The tuning change of D2. The bank now reaches 3.560 GHz at ``ss_bcs``, 0.62% under 3.582 GHz, with no fixed capacitance, and its top at ``ff_hot`` keeps 3.0% above 3.76 GHz (``bands`` bench).
     - ``model_crossing`` at ``ss_bcs`` with the bands read back from it (``make crossings``), and the ``bands`` bench at ``ss_bcs`` (``doc/tuning.rst``).
   * - C4
     - Codes held between 125 and −40 °C at 1.14 V leave lock points off the varactor's steep part: 1.198 MHz.
     - serious
     - 57-unit varactor, 1.146 nH coil, 2.22 µA pump unit, G0 277.
     - ``drift`` bench rows, ``signoff/crossings/medra.toml``.

Review of the complete design
-----------------------------

The design was reviewed again once every part of the specification had been built, from its netlists, the jitter estimate's code, the logic and its cocotb cases, and a clean-clone CI run that ended SIGNOFF OPEN with 21 of the 22 binding rows met. Short ngspice runs of the oscillator and the varactor at tt, ss and ff, the modulator's sequence and two small Icarus benches checked the cases below. The loop bench was also run at ``ss_cold``, which CI does not run. The items marked as the jitter work belong to the change that the next section reviews, and none of them is built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The oscillator is pushed by its supply at −297 MHz/V (tt, band 8, control at 0.40 V: 3.7130, 3.7070 and 3.7011 GHz at 1.18, 1.20 and 1.22 V), 1.8 times its tuning gain there, because the tank's common mode follows vdd and the varactor sees that common mode less the control. The oscillator, the dividers and the clock driver share one vdd. Supply noise of 1 mV rms between 1 and 10 MHz would add about 4 ps rms, and a static ±5% moves vctrl by ±0.11 V. No bench drives the supply.
     - serious
     - Open: the jitter work, next. The oscillator (core, tank and its bias) gets a supply pin of its own, apart from the dividers and the clock driver, tied to the same 1.2 V supply within a difference that the datasheet states, as does the supply noise that the jitter row assumes.
     - To be covered by a pushing bench at every corner and by a supply share in the jitter estimate. Neither exists yet. The ``jitter`` item of ``signoff/pending`` stands for the row.
   * - D2
     - The tuning holds at tt, ss and ff only because their extremes cancel. The varactor's C–V midpoint follows the tank's common mode (0.27 V at ss and −40 °C, with a common mode of 0.719 V, 0.42 V at tt, 0.48 V at ff and −40 °C with 0.878 V), while the taps follow an NMOS gate-source voltage the other way (mid tap 0.416 V at ``ss_cold`` and 0.356 V at ``ff_wcs``), so the two slide about 0.27 V apart. The bank spans 12.9 to 16.3% and sits about 2% high, so at ``ss_cold`` a band step is 29 to 42 MHz, and a step plus the spread's 18.5 MHz overruns the 45 to 50 MHz of steep tuning. There the loop bench stops before the loop starts, because band 10, which the search picks, reaches only 3.6996 GHz against the 3.706 GHz that 29.65 needs, and the model gives 0.44 MHz and 134 ppm. At ``ss_bcs`` the bank misses 3.582 GHz by 17 MHz. Bands 3 and 4 overlap by 0.22, because every bit has the same bias resistors while the capacitors differ in shape. Off bits rest at 0 V and conduct on the negative swing (125 µA per 20 µm at ff and 125 °C), which costs up to 10% of the amplitude.
     - serious
     - Fixed. Bit k is 2\ :sup:`k` copies of one drawn bit-0 cell (two 6.9 µm MIM capacitors, a 5 µm switch of three fingers and four 64 kΩ rppd resistors), and an off copy's nodes rest at half the supply between the bit's complement and vss. The varactor has 57 units a side and the coil 1.146 nH (C4). No fixed capacitance is placed: the bank's ends keep 3.0% (top at ``ff_hot``) and 0.62% (bottom at ``ss_bcs``). The pump unit is 2.22 µA and G0 is 277, which keeps the codes within 6 to 14 at every corner and crossing. The taps come from a replica that follows the varactor's transition (see P4). Adjacent bands overlap by 0.590 or more at every corner and crossing. The oscillator swings 0.766 V peak at ``ff_hot`` (``doc/tuning.rst``).
     - The ``bands`` bench at every corner and crossing (``doc/tuning.rst``), ``make crossings`` with ``model_crossing`` at every crossing, at ss and at ``ss_high_cold`` and its table (``doc/crossings.rst``), the band drift both ways between ss and ``ss_high_cold`` with the model's rows at frozen settings (``python3 -m medra.drift --model``), the ``loop`` bench at ``ss_cold`` (``crossing_lock``), and the ``model`` bench at tt, ss and ff in CI.
   * - D3
     - The tail gate has no filter, so the bias's noise reaches the 2.75 mA tail through a 60.5:1 mirror from a 2 µm by 0.25 µm diode and gives 1.29 ps of the 2.81 ps estimate. The filter had been left out so that the tuning counts could start 6.5 ns after the oscillator (F4).
     - serious
     - Open: the jitter work, next. An RC on the tail gate with its pole near 160 kHz, whose capacitor is kept charged through standby (see P2), with the tuning counts started once it has settled.
     - To be covered by the bias share of the jitter estimate (``model`` bench at tt) and the ``relock`` row at every corner with the filter in place.
   * - D4
     - The model's C2 (1.7 pF) is measured on ``lf`` alone. The varactors add 0.21 to 0.72 pF on vctrl, most at low control voltage where the crossover is widest, and the pump and precharge add more, so the third pole falls from 4.9 MHz to 3.5 to 3.9 MHz and the phase margin by 3.5 to 6°, against 5.9° of margin at ss. The settling run's fitted oscillator loads vctrl with nothing, so the model's agreement with it cannot show the error.
     - serious
     - Fixed. The filter is measured with the tank, pump and precharge on vctrl (``benches/loop/filter_loads.sp``, C2 read at 10 MHz), the model takes C2 at each lock point's control voltage, and the settling run carries the tank on vctrl, with its band switches on the kit's quasi-static model. The filter's own C2 went from 1.7 to 1.0 pF, which with the loads gives 1.4 to 2.2 pF and a least phase margin of 57.3° at ss (``model_crossing`` at ss).
     - The ``filter_loads`` deck in the ``model`` and ``loop`` benches, the model rows ``bandwidth`` and ``phase_margin`` at every corner (CI) and crossing (``make crossings``), and ``model_error_pct`` of the ``loop`` bench with the tank on vctrl. The planted fault ``lf_r1_double_width`` checks that the bandwidth row sees the filter's resistor.
   * - D5
     - Both pump halves are on for 555 ps a cycle at tt (399 to 775 ps over the crossings), 128 to 248 ps of it from the delay cell and the rest from the reset loop. The overlap makes most of the pump's noise, turns the pump mismatch into a static offset, and folds the modulator's error through the up/down mismatch (0.14, 0.34 and 0.86 ps at 0.8, 2 and 5% mismatch).
     - moderate
     - Open: the jitter work, next. A shorter reset path, as short as the kit flip-flop allows (see P3), with the dead zone checked at ``ff_wcs``.
     - To be covered by the ``pfd`` bench's overlap and dead-zone figures, the ``ref_spur`` rows and the pump share of the jitter estimate.
   * - J1
     - The estimate's quantization share is a 1 ms sample taken from reset. The 24-bit word for 0.6 rounds up by 0.4 LSB and the dither adds 0.5 LSB, so a fractional spur sweeps through the loop's band (0.39 to 0.82 MHz within the bench's window, 1.8 and 3.6 MHz in later ones). Other windows of 131072 cycles give 1.96 to 2.87 ps, and the stationary one-sided density 2.24 to 2.28 ps, which puts the total near 3.0 ps. The other sources alone already give 1.99 ps, and no crossover from 1.2 to 2.0 MHz meets the row (best 2.79 ps at 1.27 MHz).
     - serious
     - Estimate fixed, cancellation open. The modulator's share is read from the mean density of 32 consecutive windows of 131072 cycles and checked against the MASH 1-1 closed form (2.42 against 2.39 ps at tt). The window that the swept spur lifts most is printed apart as deterministic jitter (1.78 ps, −30.7 dBc at 2.67 MHz) and left out of ``jitter_ps``, which reads 3.23 ps. The loop of the estimate takes C2 with its loads at the lock point, as the model's rows do. The cancellation in the pump is still to come (see P1 and P5).
     - The jitter estimate (``model`` bench at tt, ``jitter_quantization_ps``, ``jitter_quantization_closed_form_ps``, ``jitter_fractional_spur_ps``) and ``tests/test_jitter_modulator.py`` (the 20 and 40 dB a decade slopes of the edge error and moduli densities, the closed form against the long-run density and share, the spur window picked in either order). The ``jitter`` row stands in ``signoff/pending``.
   * - J2
     - The impulse sensitivity's dc term (631 kHz for 10 µA) disagrees with a dc injection (339 kHz). The kick analysis subtracts a line fitted before each kick, which drops any response slower than the kick spacing, and the two oscillators of the bench share their enable and band drives through 1 kΩ.
     - moderate
     - Open: the jitter work, next. One kick is followed for 300 periods without the line, charge is injected into p alone and into both sides, and each oscillator gets drives of its own.
     - To be covered by the jitter estimate's oscillator shares and ``doc/jitter.rst``. The ``jitter`` item of ``signoff/pending`` records the disagreement.
   * - J3
     - The modulator's path leaves out the pump's up/down mismatch (0.09, 0.18 and 0.46 ps at 1, 2 and 5%).
     - minor
     - Fixed. A sampled loop (``model.sampled_loop``, the event model reduced to one step a cycle, with separate up and down currents and the reset overlap) runs the MASH's 16 windows at the lock code's measured currents and at their mean, and the estimate adds the variance of the difference (0.03 ps at tt, where up and down differ by 0.34%).
     - ``jitter_mismatch_fold_ps`` of the ``model`` bench at tt, and ``tests/test_jitter_modulator.py`` (zero fold at equal currents, a fold in proportion to the mismatch at 1, 2 and 5%, the same for either half stronger, the sampled loop against the event model). At 1, 2 and 5% the tt run's parameters give 0.09, 0.17 and 0.42 ps.
   * - L1
     - The band search and the gain calibration were never stopped and shared one count. A ``calibrate`` write 20 µs into the search gave a false ``search_failed``, after a ``calibrate`` write 40 µs into the gain step the search took the gain window's count, and with both manual bits set a stale ``gain_done`` loaded ICP 10 over the 3 written, 241 µs after acquisition.
     - serious
     - Leaving the search or gain state clears the search, the calibration and the count window. A new search or calibration starts only once all three are idle, a finished count goes only to the block that opened the window, and BAND and ICP are loaded only in their own state and without the manual bits.
     - Logic cases ``calibrate_during_search``, ``enable_toggled_during_search``, ``calibrate_during_gain`` and ``enable_toggled_during_gain``, which check that the run after the disturbance counts its own six search windows and that ICP stays as written.
   * - L2
     - A new ratio was checked against the newest step, while the profile kept its running step until phase 0. At 30.08 with a step of 16000, a step of 1180 and a ratio of 28.8 written at phase 1000 gave 262 moduli of 26 between phases 1046 and 3007, outside 27 to 32.
     - serious
     - The profile takes ratio and step together at phase 0. With spread off it takes them at once and starts the triangle again from phase 0.
     - Logic case ``step_then_ratio_with_spread``, which checks every modulus against 27 to 32 (27 to 31 after the fix). ``tests/test_logic_units.py`` holds the profile's own cases in Icarus, with a new setting held until phase 0 and taken at once with spread off.
   * - L3
     - ``standby_and_wake`` passed on a broken design. It ran with both manual bits, so the codes could not change, compared the profile phase only within standby, and its restarts of 0 to 6 ns all fell inside the 60 ns before release, so its four wakes were one.
     - moderate
     - No change to the logic. The case wakes after a real calibration with spread on, compares the phase after wake with the phase before standby moved on by the divider edges between, and restarts the oscillator at 50, 55, 60, 65 and 70 ns.
     - Logic case ``standby_and_wake``, and the fault ``profile_reset_with_divider`` of ``signoff/medra.toml``, which that case catches.
   * - L4
     - ``spread && !centre`` was decoded from the sequencer's state without a register and fed the divider domain's synchronisers, which could sample a glitch of the decode.
     - minor
     - Both lines are registered in the reference domain before they cross.
     - The RTL as read. A glitch of the decode cannot show in Icarus, so no case covers it. ``make flow`` times the new registers with the rest (0 violations, worst slack 0.263 ns at slow and 0.105 ns at fast).

The logic bench with all four changes and the new cases (``make logic``) ran 18 cases with no failure and no unknown output, in 165.9 s of CPU.

Review of the plan's change
---------------------------

The plan's answer to the review above adds a cancellation DAC beside the pump, a filtered tail, a shorter detector overlap, taps that follow the varactor, a narrower bank and a supply pin of the oscillator's own. It was reviewed by reading and with the modulator's RTL arithmetic over 262144 cycles and a linear loop, and the plan was changed for each finding. None of these parts is built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The divider applies each modulus one cycle after it is set, so the phase error at detector edge j is −(E2[j−2] − E2[j−3]), with E2 the second accumulator's residue (matched to 3·10\ :sup:`-5` periods). A DAC fed one cycle ahead leaves 0.61 periods rms against the 0.40 that it should cancel, which would cost about 1.05 ps.
     - serious
     - Partly built. ``rtl/qnc_requantiser.sv`` registers the requantised value once more and holds it at zero for two cycles after the loop's release. It is not yet wired to the DAC or the loop, and the model does not yet carry the pipeline.
     - ``tests/test_qnc.py`` holds the requantiser to its model (``medra/qnc.py``) bit for bit and checks that its q lines up with the edge error at lag 0 and fails when shifted by a cycle, negated or short of its second register. Still to come: a bench that correlates the pump's net charge with q at lags of 1 to 3 cycles.
   * - P2
     - The tail filter's 20 pF is grounded in standby. At wake the 40 to 60 µA bias charges it to 0.5 to 0.65 V in 0.17 to 0.33 µs, so the oscillator is still off when the loop is released 60 ns after the restart, UP stays on for 0.1 to 0.2 µs and lifts vctrl by 0.3 to 0.6 V onto the flat top of the curve. A capacitor small enough for 50 ns (4.5 pF or less) needs at least 220 kΩ, whose noise exceeds the bias share that the filter removes.
     - serious
     - Open: the jitter work, next. The capacitor is kept charged through standby with the tail switched at its source (about 60 µW), or recharged during the 5.12 µs precharge of the wake.
     - To be covered by the ``relock`` row at every corner with the filter in place, and ``standby_power``.
   * - P3
     - The kit flip-flop takes 242 ps (tt) and 379 ps (ss) from reset to Q, so a single reset gate leaves about 0.3 and 0.4 ns of overlap, not the 150 to 200 ps planned.
     - moderate
     - Open: the jitter work, next. The shortest path that the kit flip-flop allows, or a hand-written detector with a faster reset, with the pump's jitter share budgeted at 0.7 ps.
     - To be covered by the ``pfd`` bench's overlap and dead-zone figures at every corner and crossing.
   * - P4
     - A mid tap that follows the varactor's 0.2 V transition moves the lock points with it. With the mid tap at 0.59 V at ff, the lowest lock point at ``ss_cold`` is 0.12 V, where the pump's down current is already 2 to 2.4% off. With two supply pins, the oscillator's at 1.26 V and vdd at 1.14 V leave the pump 0.16 V less. AC coupling of the varactor's gates would pin the transition, but the specification puts the gate on a tank node, so that change is not open.
     - serious
     - Fixed. The ladder's foot is tied to the replica's follower through one ladder unit and to vss through four, so the mid tap moves 0.69 times as far as the varactor's transition (0.287 V at ``ss_cold`` to 0.471 V at ``ff_hot``). Every lock point at every corner and crossing lies within 0.20 V of its mid tap, where the least gain is 149 MHz/V and the pump's up and down currents stay within 0.4% of their mid-tap values. Both supply pins belong to the jitter work.
     - The ``bands`` bench at every corner and crossing, which prints the lock points and the pump's current at each (``doc/tuning.rst``), ``make crossings`` and its table, and the model rows ``bandwidth`` and ``phase_margin`` at every lock point in the ``model`` and ``model_crossing`` benches.
   * - P5
     - A 10% gain error of the DAC alone uses all of a 20 dB cancellation, and a 5-bit requantised error in steps of 1/16 period clips at ±16 and gives 16.5 to 18.7 dB at 10%.
     - minor
     - Partly met. q has 6 bits and never clips (−16 to 16 over 100,000 cycles at three ratios). The leaf DAC's gain is within +1.3 to +5.3% of the pump's at tt, ss and ff, but spreads from −9.6 to +14.2% over ten mismatch samples at tt, because it copies the bias through mirrors of its own (``doc/qnc_dac.rst``, ``signoff/pending``).
     - ``make qnc-dac`` (the ``qnc_dac`` bench at three corners and ten samples, read back by ``medra/qnc_dac.py``) and the range test of ``tests/test_qnc.py``.

Review of the cancellation and the quiet tail
---------------------------------------------

The jitter work was reviewed again while the requantiser and the DAC stood as leaves and the tail, the detector and the supply were unchanged, by reading and with the model's own MASH and loop arithmetic at the typical lock point (code 9, 83.3 µA, 193.6 MHz/V, R1 20 kΩ, C1 35 pF, C2 with its loads 1.57 pF). That arithmetic puts the MASH 1-1 closed form at 2.38 ps against the estimate's 2.39 ps, and a 300 ps overlap, a well-filtered tail and 13 dB of cancellation at about 1.4 to 1.8 ps. The findings on the cancellation (Q1, Q2, Q5), the tail (Q3) and the estimate (Q4) apply to the jitter work, which has not built them yet. The bench changes described in ``doc/benches.rst`` brought CI to its limit for the CI-time finding (Q6), which stays open while CI sits at it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - The requantiser's q is positive when the divider is late, which gives a long up pulse, and the DAC sources charge for a positive q, in the direction of up. Wired straight across, the DAC doubles the error it should cancel and the quantization share rises from 2.42 to about 4.8 ps.
     - serious
     - Open: not built yet. The sign is to be inverted once, at one place, with the convention stated in ``doc/qnc.rst`` and ``doc/qnc_dac.rst``.
     - To be covered by the loop bench's transistor run with the DAC in the loop (the DAC's charge against the pump's net charge each cycle, correlation near −1 at the right lag and lower at lags ±1) and by a model test that fails with the sign swapped.
   * - Q2
     - A window of eight oscillator periods (2.16 ns) cannot sit inside the detector's pulse (0.56 to 0.83 ns today). q is registered on the divider's edge, so it changes while the pump's pulse runs. A window counted on the 2/3 cells lasts a period longer on cycles where a cell swallows, which adds 12.5% of gain on those cycles only and folds like a sign-dependent error.
     - serious
     - Open: not built yet. The window is to be timed by whole oscillator periods independent of the modulus (for example four periods of the divide-by-two's clock), at a fixed place against the divider's edge, from a q that has settled before it opens, with its centroid as close to the error charge as that allows.
     - To be covered by a bench that prints the window's width in oscillator periods at every modulus from 27 to 32 and at each corner, with q's settling time against the window's opening.
   * - Q3
     - A tail pole near 160 kHz removes too little of the bias's slow noise, because the loop passes 1/f\ :sup:`3` noise evenly per decade between its zero and its crossover, so the bias share falls only from 1.32 to about 0.47 ps and a 50 kΩ resistor adds about 0.35 ps of its own. A pole near 40 kHz has a 4 µs time constant, which a cold start and a wake cannot wait for, and the enable switch in the series path is the cause of the start-up drift at ``ss_cold``.
     - serious
     - Open: not built yet (``tail_filter`` and ``startup_drift_slow_cold`` in ``signoff/pending``). A pole near 40 kHz, or an arrangement with the same effect, bypassed at cold start and charged through standby, with the enable switch out of the filter's series path.
     - To be covered by the estimate's bias share, the ``relock`` row at every corner, the tuning counts once settled and the drift at ``ss_cold``.
   * - Q4
     - The estimate fits W + K/f to the device noise at 100 kHz and 100 MHz and extrapolates K/f over the band. Behind a tail filter the fit keeps about 0.72 of K where the real cut is about 0.13 in power, and reads the filter resistor's white noise below the pole as flicker, so a circuit near 1.4 to 1.8 ps would be estimated at about 2.15 ps.
     - serious
     - Open: not built yet. ``.noise`` on a grid from 10 kHz to 100 MHz with at least three points a decade, each device's density taken at each frequency with its own weight and no K/f fit.
     - To be covered by a unit test on an RC-filtered 1/f source whose answer is known, which the two-point fit fails and the grid meets, and by the estimate's shares before and after the filter.
   * - Q5
     - With q of the sign that cancels, the DAC sinks where the up pulse was long, so its sink side must match the pump's up current, while the leaf bench compares it with the down current and leaves the pump's own mismatch out. The source and sink gains differ by up to 3 points at tt, the DAC's own noise (about 0.3 ps) is in no deck, the bench runs at 0.55 V only, and the gain spreads −9.6 to +14.2% over ten samples because the DAC copies the bias through mirrors of its own.
     - serious
     - Open: not built yet (``qnc_dac`` in ``signoff/pending``). Each sign is to be measured against the pump half that it cancels at lock-point voltages from the lowest to the highest, the DAC put in the pump's noise deck, the estimate's sampled loop given the DAC's gain for each sign and the requantiser's error, and the DAC's current taken from the pump's own lines if the samples need it.
     - To be covered by the ``qnc_dac`` bench's figures per sign and voltage over corners and samples, and by the estimate's cancellation share.
   * - Q6
     - CI ran close to its own limit: a clean clone's ``.ci/run`` of bca3056 took 1 h 38 min and 38,364 s of user CPU on a slower machine of the same kind, against 41 to 55 minutes and about 20,500 s for the same benches here. Two-thirds of each of the 13 spur runs went to finding the band and the gain, the model bench ran the jitter estimate at tt in the spec group and again under each bandwidth fault, and the loop bench started late behind the model and spur runs.
     - serious
     - Partly fixed, and CI sits at its limit (``ci_time`` in ``signoff/pending``). The spur bench counts the bands far from its target early and restarts the oscillator once for the gain, with the same band and code and a gain within 0.4%. The jitter estimate is its own ``jitter`` bench at tt, measuring only the lock point's blocks, so no fault reruns it. The model bench counts fewer periods over shorter steps and takes the tank's common mode from its sweep. The loop bench characterises only what its runs need and judges each correction by the filter's net charge, so its transistor deck runs at ``xtrtol`` 100. The flow pads its cells and stops at its final report. The pump check has a deck of its own. The medra run takes two and a half times the cores, so every spec run starts at once, with every bench but the loop niced.
     - ``/usr/bin/time -v`` around a clean clone's ``.ci/run``, with the CPU of each bench and fault (``doc/benches.rst``, CI run). The run of 8e0ea9c took 29 min 36 s and 13,196 s and its repeat on 5946504 32 min 38 s and 14,579 s, against 43 min 10 s and 18,568 s for 5b1012f and 56 min 52 s and 20,371 s for e00a560.
   * - Q7
     - The loop bench's transistor run at ``ss_bcs`` at the bottom of the range (28.8 to 28.85) gives one sign error in 11 corrections. The run releases the loop 7 ns after the oscillator starts, and the start-up moves the mean of vctrl from its 0.438 V preset to about 0.465 V, because the varactors' charge lands on C2 and reaches C1 only through R1. The first divider edge then comes 82 ps early instead of 300 ps late, every correction is a down pulse, and the last, 134 ps early, reads +0.14 mV while C1 pulls vctrl up between pulses. At tt, ss and ff the preset error outweighs the kick, so CI passes.
     - moderate
     - Partly built. Each correction of the transistor run is judged by the net charge that entered the filter over its reference cycle, C1 times the change of ``vc1`` plus C2 with its loads times the change of vctrl, each a mean over whole oscillator periods at the cycle's bounds (``counts_and_signs`` and ``cycle_charge`` in ``medra/loop.py``), with the 60 ps threshold kept. Open: the transistor run still releases the loop 7 ns after the oscillator starts, not as the chip wakes with the precharge holding vctrl and vc1.
     - ``tests/test_loop_measure.py`` (a known charge, a wrong sign caught, a sign that vctrl alone misreads while C1 pulls it, missing or non-finite voltages failing) and the loop bench at tt, ss and ff (``doc/benches.rst``, Bench time) and at ``ss_cold``. The run at ``ss_bcs`` at 28.8 to 28.85 has not been repeated.
