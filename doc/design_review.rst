Design review
=============

The architecture was reviewed against the requirements before circuit work began, by working concrete cases through it at the worst corner. The first closed loop was then reviewed again from its netlists, its bench and the logs of a clean-clone sign-off run, and a second reading of the plan added five cases of supply drift, lock detection and the lock points. Each finding is stated as its failing case, with the change made and the test or run that covers it. A finding whose cover is not built yet, or whose figure is still missed, is marked as open, and the same item stands in ``signoff/pending``.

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
     - Logic case ``standby_and_wake`` (codes and profile phase kept, four restart phases, first divider edge 0.6 ns after the reference edge). Model row ``relock``, worst over 16 restart instants from the largest start errors above and below the target.
   * - R5
     - Bandwidth at 1.14 V: the resistor-mirror current falls 8 to 10% with the supply, which a calibration of Kvco alone cannot see. Short counts (±6%) and code rounding add to it, and the slow loop fell to about 1.13 MHz.
     - serious
     - The precharge taps are made by the bias current in an rppd ladder, so the measured frequency step scales with the pump current. Counts run over 32768 cycles. A code outside 0..15, or G ≤ 0, sets calibration failed. The bias now holds a gate-source voltage across its rppd, so the current no longer follows the supply (see S2).
     - Logic case ``gain_out_of_range``. Model row ``bandwidth`` at every corner, and the fault ``cp_down_base_half_width``, a pump current error that the calibration cannot see, which that row catches. At slow and cold the calibration still finds a code (6 to 15 over the ratio range), but the bandwidth falls to 0.44 MHz there (see C1 and ``doc/crossings.rst``). Open: ``crossing_slow_cold``.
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
     - The loop bench's CPU time, recorded per corner in the README.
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
     - The ladder and its iladder input are switched off whenever the filter is released (3.7 nA at tt), and on for a precharge. The first divider cell's presets run only for a pulse after en rises (0.09 µA in reset at tt).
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
     - None yet. The lower taps leave more room above the lock points, but a band step of drift needs either a new search or a band wider than the window gives.
     - The crossings' band drift (``doc/crossings.rst``, ``python3 -m medra.drift``): on the extracted tank with slow transistors a band chosen at 1.14 V and 125 °C shifts 0.07 to 0.39% at 1.26 V and −40 °C, and every lock point stays in the window, the highest moving from 0.61 to 0.68 V, where the gain falls from 100 to 52 MHz/V. Open: the typical and fast transistors, and the halved loop gain, listed in ``signoff/pending``.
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
     - Model rows ``bandwidth`` and ``phase_margin``, which also print where the worst point lies. The fault ``cp_down_base_half_width`` is caught at ratios 29.21 (tt) and 29.77 (ss), neither of them among the four frequencies.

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

Each ``[[fault]]`` of ``signoff/medra.toml`` is a patch under ``tests/faults/`` that ``signoff run`` applies to a copy of the project, after which it reruns the named row at every corner. The fault is caught when that row, met on the clean copy, is missed on the patched one. The figures below come from ``signoff sim`` runs on patched copies, one bench a corner, with the model bench on one ngspice process.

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
     - Row ``bandwidth``: 1.149 MHz at tt (ratio 29.21, band 11, code 7) and 1.010 MHz at ss (ratio 29.77, band 10, code 2), against at least 1.2. At ff it reads 1.218 MHz and passes.
     - R5, S5
     - ``model``: 874 s at tt, 717 s at ss, 967 s at ff
   * - ``cp_replica_bit3_on_out``
     - Bit 3 of the replica's down copy drawn with its drain on out in place of copy_dn. It sinks current from vctrl whenever that bit is set, and the replica, short of it, sets the down half about 50% above the up half (175.4 against 117.9 µA at tt).
     - Row ``ref_spur``: −40.15 dBc at tt (18.8 mV of ripple, divider 1.45 ns late at zero charge), against at most −42. At ss it reads −42.44 dBc and passes, and at ff the code (6) leaves bit 3 off and it reads −76.60 dBc.
     - F6
     - ``spur``: 492 s at tt, 496 s at ss, 328 s at ff
   * - ``lock_detector_ignores_slip``
     - The locked detector judges the running difference against ±1, as while acquiring, in place of its value at lock.
     - Row ``logic_bench``: case ``single_slip`` fails with "slip missed" (1 of 13 cases).
     - R6, S3
     - ``logic``: 115 s, run once (no corners)

The spur fault has the least margin of the three, 1.85 dB at tt, and at ss its offset search needed all five of its runs. Of the slips tried against the row's 34 dB of margin on the committed design, only a steady leak on vctrl moved the spur that far. The detector without its reset delay, the slip first tried, leaves the spur near −77 dBc at tt, and larger leaks stop the spur bench's offset search before it prints a figure, which is no catch (``doc/failures.rst``, Planted faults).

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
     - None yet. A band step plus the spread needs 48 to 60 MHz of steep tuning, and the window gives about 45 to 50 MHz there: finer band steps or a wider varactor are needed.
     - Model bench ``model_crossing`` and the tank bench at ``ss_cold``. Open: ``crossing_slow_cold`` in ``signoff/pending``.
   * - C2
     - The ``pfd`` bench and the ``first_edge`` deck found no operating point at ss and −40 °C with the default solver.
     - moderate
     - Both decks use KLU.
     - ``pfd`` bench and the rerun ``first_edge`` deck at ``ss_cold``.
   * - C3
     - With slow transistors and best-case passives (ss, 1.14 V, 125 °C, bcs) the bank's lowest frequency in the window is 3.599 GHz, so the bottom of the spread at ratios 28.80 to 28.93 needs control voltages from 0.243 down to 0.135 V.
     - serious
     - None yet. About 1.5% more fixed capacitance on the tank, or a 17th band, would cover it, since the bank has 316 MHz to spare above 3.76 GHz there.
     - ``bands`` bench at ``ss_bcs``. Open: ``crossing_ss_bcs`` in ``signoff/pending``.
