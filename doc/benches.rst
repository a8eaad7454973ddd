Benches
=======

Every block has a leaf bench of its own, a plain ngspice deck under ``benches/`` that ``signoff/medra.toml`` runs at tt, ss and ff on the schematic, with the drawn tank extracted. The command benches below measure the loop, the model, the tank, the spur, the logic and the flow. Their figures are given in ``doc/results.rst``, and the specification's rows in the README.

Closed-loop bench
-----------------

The ``loop`` bench (``medra/loop.py``) is a command bench with every leaf cell. At each corner it first characterises what the loop is preset from: the precharge taps, a binary search of the band code against the spread's centre, 29.6 × (1 − 0.0025) × 125 MHz, at the mid tap followed by the nearer neighbour, counted as the spur bench counts it (a band far from the target over 7 periods from 4.5 ns, the picked band over 20 periods from 6.5 ns, with the functions of ``medra/spur.py``), the band's frequency at the outer taps, the lock band's tuning curve at the tuning points that the runs below visit, with the oscillator loaded by the divider's first cell and ``div2_out``, and the divider's first edge after release and its delay. The pump code comes from the calibration rule (``medra/design.py``) on the taps' chord that holds the lock count. The model comparison also takes the pump's currents at that code, the filter, the filter with its loads at the two tuning points around the preset, and the detector's reset width.

A whole 2.2 µs run with every block on transistors was timed first: a 3 ns slice of the complete transistor deck took 30 s of CPU at typical, so 2.2 µs would need about six hours. The bench therefore takes the two-run form:

- **Transistor run.** The complete loop on transistors (``spice/medra.sp`` with the modulator in d_cosim) is started at 29.65's control voltage with the divider's first edge 0.3 ns late and run for ten reference cycles. It checks that each division cycle counts the modulus that the modulator set, and that each phase error of 60 ps or more puts a net charge of the right sign into the filter over its reference cycle, from half a cycle before the reference edge to half a cycle after it. The charge is C1 times the change of ``vc1`` plus C2 with its loads (measured at the preset's tuning points and read at the lock point) times the change of vctrl, each voltage averaged over four whole oscillator periods inside the cycle at its bounds. Charge that R1 moves between C1 and C2 leaves that sum unchanged, so the filter's own redistribution cannot turn a correction's sign, as it could when vctrl alone was read (``doc/failures.rst``, Sign check near its threshold). The bench prints the smallest judged charge as ``transistor_least_charge_fc``. The deck runs at ``xtrtol`` 100 (Bench time). It gives ``out_ratio`` and ``power_mw``.
- **Settling run.** The detector, pump, filter, precharge and bias on transistors close the loop around an oscillator fitted to the lock band's tuning curve (XSPICE ``d_osc``) and a divider model (``benches/behavioural/divider.sv``) that counts with the same modulator, applies each modulus one cycle later as the transistor divider does, and adds the divider delay measured at the corner. It starts at 29.6's control voltage with a 0.3 ns phase error, runs 1.9 µs at 29.65 with steps of at most 500 ps, and gives ``lock_ppm``, the larger error of the oscillator's mean frequency over the last two windows of 32 reference cycles.

The bench then runs the loop model on the parameters it measured, on the same step from the same start, and prints ``model_error_pct``, the largest difference of the two frequency trajectories in 8-cycle means as a percentage of the step.

The tuning points lie 0.1 V apart from 0.25 to 0.85 V. The fitted oscillator runs straight between them and the model through a PCHIP curve, whose slope at a point comes from its two neighbours, so a curve on fewer points is the same as the whole one wherever it keeps both neighbours of the segment. The bench places the preset and lock points on the taps' chords, widens the span between them by 50 mV on each side, and measures the tuning points around it with one more on each side (five at tt, 0.25 to 0.65 V), adding points where the measured curve puts the two points outside the estimate's span. It checks afterwards that vctrl stayed inside the span where the two curves agree, in the settling run and at every reference edge of the model, and fails otherwise. In the tt run of ``signoff sim signoff/medra.toml loop --corner tt`` on e793328 the settling run's vctrl moved from 0.421 to 0.472 V, where the five points agree with the seven below 0.55 V.

The runs are scheduled so that the two long ones start as early as their inputs allow, never more than three ngspice processes at once. The search runs one band at a time, because each count decides the next band. The outer taps (each in its own run, which keeps the tank's waves for its common mode) and the tuning point above the mid tap run beside each other as soon as the band is known. Next come the two tuning points around the lock point, whose run is followed at once by the first-edge run, beside the rest of the curve and then the blocks that only the model needs. The transistor run starts as soon as the first edge is known, and the settling run beside it. The settling run keeps the fitted oscillator digital and takes its edges from the event file that ngspice writes (``settling.vcd``), because an analog copy of the 3.7 GHz clock cost a quarter of the run's CPU. The first-edge run ends once ``div`` has risen. Each run's log ends with its own CPU time (``ngspice CPU time``). Loading the kit's models takes under half a second of a run (the taps deck takes 0.5 s in all), so the short runs are not merged into one process.

Every deck is a plain file under ``benches/loop/``. Each includes a ``corner.sp`` (the corner's models, the cell netlists and the hierarchy files) and a ``params.sp`` (its ``.param`` lines), which the script writes into the deck's run folder. Any run folder of the ``loop`` or ``model`` bench therefore holds both, and the deck can be run there by hand:

::

   signoff sim signoff/medra.toml model --corner tt --out build/runs/model.tt
   cd build/runs/model.tt/spec/model/tt/taps
   SPICE_USERINIT_DIR=$OLDPWD/build/runs/model.tt/spice ngspice -b $OLDPWD/benches/loop/taps.sp

``spice/.spiceinit`` of the run's folder loads the kit's compiled models and sets one thread.

The settling deck also needs ``divider.vvp`` and ``oscillator.sp`` (the fitted oscillator's ``.model`` line on the measured points), and the transistor deck ``mash.vvp``, which the bench writes and compiles with Icarus in the folder.

Model bench
-----------

The ``model`` bench (``medra/model_bench.py``) measures the sixteen tuning curves at five control voltages each, the pump at every code, the taps, the filter, the filter with its loads, the divider's delay and first edge, and the detector's reset width, in as many ngspice processes as ``--workers`` gives (two in ``signoff/medra.toml``). Each band's curve comes from one run of ``benches/loop/tuning_sweep.sp``, in which the oscillator starts from a kick and the control voltage then steps through the five points. The first point counts four periods from 7.2 ns. The control voltage steps every 2.45 ns from 8.8 ns, and each later point counts two periods from 1.5 ns after its step, so a band's run simulates 18.6 ns. Every count has room down to 3.2 GHz, 4% below the lowest point at any corner or crossing (3.344 GHz at ``ff_wcs``), and the deck fails when a count does not fit its step. The counts read the oscillator's start-up drift and its overshoot after each step as the longer counts before them did, and give the same curves within 75 ppm at tt, ss and ff (Bench time). At ``ss_cold``, where the oscillator still drifts through the whole sweep, the later points read up to 375 ppm lower (``doc/crossings.rst``, Shorter model sweep). The filter with its loads holds the tank's sides at the common mode that the sweep printed for the loads band, interpolated at the outer taps. The bench then runs the model (``python3 -m medra.model FILE`` runs it on a saved parameter set). At tt the standby deck described in ``doc/results.rst``, Standby, runs beside the loads, since both need only the band and code of the curves. The model steps the tri-state detector, pump and filter exactly between detector events, integrates the oscillator's phase through the band's measured curve, and runs the MASH and the profile bit for bit as the RTL does. The relock case follows the logic's wake sequence over 16 restart instants from the largest start error above and below the target.

Tank and varactor benches
-------------------------

``signoff/tank.toml`` holds the tank alone, with its layout and the locked ``signoff/tank.limits.toml``. The ``tank`` bench (``medra/tank_bench.py``) first runs the oscillator (core, extracted tank, coil and buffer) for 16 ns and averages the tank's common mode over whole periods. It then sweeps the tank's differential capacitance at 3.7 GHz over 0.25 to 0.85 V in 13 points for every band code, with p and n at that common mode and the bits driven by kit inverters, and prints the least overlap of adjacent bands as a fraction of the wider band. The ``varactor`` bench (``medra/varactor.py``) takes the varactor units on p from the extracted netlist and measures them as a two-port, once with an ideal short at drain and source and once with a virtual ground 30 dB down, and prints Cmax/Cmin and the least Q of each. Four stretch rows of ``signoff/tank.toml`` carry its figures into the run.

Spur bench
----------

The ``spur`` bench (``medra/spur.py``, ``benches/loop/spur.sp``) holds the bias, detector, pump, filter and precharge on transistors at the lock point of 29.6, with the band, taps and pump code that the logic's rules give at the corner and the extracted tank loading vctrl, its band switches on the kit's quasi-static model as in the loop bench's settling run. As in the logic, the band is searched at the measured mid tap and the taps are counted at the spread's centre. The search follows the logic's path, but a band whose count lies well away from the target is counted over 6 periods from 4 ns in a run (``benches/loop/early_count.sp``) that stops at 6.2 ns. Such a count reads up to about 0.15% low, so the answer is kept only if it stands with every early count moved by 0.3% either way. The picked band is counted in full at the mid tap, and so is the outer tap of the chord that the calibration reads (the low tap when the mid tap counts 32768 or more, the high tap otherwise). The code never reads the other outer tap, which is not run. A full count covers 20 periods from 6.5 ns in a run of the loop bench's tuning deck, as in the loop bench, since a code on the edge of its rounding follows a change of the count by one (``doc/failures.rst``, Shorter counts moved a sample's pump code). The tank's sides are held at the common mode of the running oscillator, averaged over whole periods with the tank bench's function (0.824 V at tt).

The oscillator's gain is read between two points 50 mV either side of a lock guess on the chord, extended beyond it where the target lies outside. The point farther from the middle of the chord is run from start-up like a tap, and the other is read on the parabola through it and the chord's two counts, so that it lies between the counted points. The lock point lies on the line between the two, and the tank's common mode is their mean, read the same way.

The divider edges reach the detector through a kit ``buf_4`` and carry the modulator's phase error of each cycle plus one static offset. One lead cycle follows the release, and the moduli start from the third after reset, so that the 16-cycle window sees the same error pattern as it did behind two lead cycles. A short secant search finds the offset at which the pump's net charge over the 16 cycles is zero, which is where the loop sits in lock, so the spur is untrimmed. It starts 25 ps early at the source, takes its first step on 0.92 of the pump's mean current over the 16 cycles and then steps on secants, each from the last run to the nearest one at least 5 ps away, and ends where a whole run's next step would be under 1 ps. At 29.6 the modulator's pattern repeats every 5 cycles. Each run therefore pauses after 11 window cycles and estimates the window's charge as the charge so far plus that of its last 5 cycles again, which leaves the first 6 cycles for the filter's settling after the release. The estimate lay within 0.45 fC of the whole window's charge (0.4 ps) in every run of 6513012 at tt, ss, ff and ten samples. Where it would step the offset by 1 ps or more on the first step's slope, the run stops at the check and the search steps from the estimate, and otherwise the run goes on to the window's end. Once one run has gone on, every later run is whole, because a leak on vctrl drifts the window and bends the estimate (``doc/failures.rst``, Replica fault's search out of runs). The 125 MHz component of vctrl over the window and the gain give the narrowband-FM sideband, 20 log10(Kvco·A / 2fref).

Jitter bench
------------

The ``jitter`` bench (``medra/jitter_bench.py``) runs the jitter estimate of ``doc/jitter.rst`` at tt, the only corner of the jitter rows. It measures only what the estimate needs: the taps, the band that the search picks at the measured mid tap, the taps' counts for the pump code, three points of the lock band around the lock point for its control voltage and gain, the pump at the lock code, the filter alone and with its loads at the lock point, the detector's reset width and the divider's delay. The oscillator's noise deck runs beside the other runs, and the bench never runs more than two ngspice processes. At tt on d7de325 it gave 3.2275 ps, against the ``model`` bench's 3.2337 ps at the same band and code, in 495 s of CPU time and 6.4 minutes of wall time on the shared design machine. The estimate alone took 347 s of CPU inside the ``model`` bench's run at tt.

Length sweep
------------

The ``lopt`` bench (``medra/lopt.py``, ``make lopt``) estimates the oscillator's phase noise at 1 MHz against the gate length of both cross-coupled pairs at typical. Each length keeps the pairs' gate area and finger width. Short runs of the core, extracted tank and coil at band 8 and 0.55 V, with the buffer's input load on each tank node, first trim a kit MIM capacitor from each tank node to ground until the oscillator runs within 0.03% of 3.70 GHz, and the bias reference until the tail current is within 0.2% of the 2.67 mA that the drawn core draws from 50 µA. Two such oscillators then run side by side, and 24 charge kicks of 10 fC into one of them at spread phases give the impulse sensitivity function. ``.noise`` on a copy frozen at 32 points of the cycle gives the device noise at the oscillation frequency that it weights, so flicker noise is not counted. The results are in ``doc/lopt.csv`` and ``doc/figures/lopt.png``.

.. list-table::
   :header-rows: 1

   * - Length (µm)
     - 0.13
     - 0.14
     - 0.15
     - 0.16
     - 0.17
     - 0.18
     - 0.19
     - 0.20
     - 0.25
     - 0.30
   * - L(1 MHz) estimate (dBc/Hz)
     - −117.47
     - −117.16
     - −116.92
     - −116.71
     - −116.56
     - −116.46
     - −116.40
     - −116.40
     - −116.83
     - −117.57
   * - ISF rms
     - 0.478
     - 0.506
     - 0.527
     - 0.544
     - 0.556
     - 0.564
     - 0.569
     - 0.571
     - 0.559
     - 0.518
   * - Bias reference for 2.67 mA (µA)
     - 50.0
     - 50.3
     - 50.5
     - 50.8
     - 51.1
     - 51.4
     - 51.8
     - 52.2
     - 55.5
     - 62.6
   * - Trim capacitor side (µm)
     - 6.7
     - 9.8
     - 11.9
     - 13.4
     - 14.6
     - 15.6
     - 16.4
     - 17.1
     - 19.4
     - 20.6

The figures come from ``signoff sim signoff/medra.toml lopt --corner tt`` on the committed core. The estimate worsens with length up to 0.20 µm. Its recovery at 0.25 and 0.30 µm follows the tail's drain into triode, which the rise of the bias reference shows, so 0.13 µm is kept. The last trim decks of 0.13 and 0.30 µm, rerun outside the bench with the tail node saved, put the tail's drain at 0.32 and 0.15 V and the tank's common mode at 0.82 and 0.74 V.

Logic
-----

``rtl/medra_logic.sv`` holds the register block, the sequencer, the band search, the gain calibration and the lock detector in the reference domain, and the edge counter, the spread profile and the MASH 1-1 in the divider domain. The calibration counts divider edges over 32768 reference cycles at each tap, and the search over 1024 cycles a band. The ``logic`` bench (``medra/logic_bench.py``, ``make logic``) compiles it in Icarus, runs the reset test and the cocotb cases against the loop model (``tests/logic/plant.py``), and prints ``unknown_outputs``, ``failures`` and ``cases``.

Flow
----

``make flow`` runs ``flow/run.sh``, which takes ``rtl/`` through the stock OpenROAD-flow-scripts for ihp-sg13g2 under ``$FLOW_HOME`` (``make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk``) with work folders under ``build/flow``, and then reads the flow's reports (``medra/flow_bench.py``). The script asks make for the final report step's log (``6_report.log``) in place of the stock ``finish`` target, so the GDS merge, which no figure reads, is not run. Nothing is written under ``$FLOW_HOME``. ``NUM_CORES`` sets the flow's threads (2 by default, ``FLOW_CORES`` in make), and ``OR_SEED`` is fixed, so a run repeats. The ``flow`` command bench of ``signoff/medra.toml`` runs the same script once, at no corner of its own, because the flow times its own Liberty corners.

``flow/config.mk`` reads the RTL with the slang front end and loads the slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) standard-cell Liberty in every step, so that repair sees setup at slow and hold at fast, with 0.1 ns of setup and hold margin. The clock tree uses clusters of at most 8 sinks, within the Liberty fanout limit, and a buffer distance of 100 µm. Routing tracks are laid on the cells' 0.48 µm by 0.42 µm grid (``flow/make_tracks.tcl``), and the fill cells exclude the decaps. Placement aims at a density of 0.45 and keeps one free site on each side of every cell, and global routing uses Metal2 at a capacity adjustment of 0.8 against 0.3 on the other layers (``flow/fastroute.tcl``), so that Metal2 is left mostly to pin access (``doc/failures.rst``, Flow). The metrics reports of every step and the IR drop analysis of the final step are skipped, since no figure reads them.

``flow/medra_logic.sdc`` holds the timing constraints:

.. list-table::
   :header-rows: 1

   * - Ports or paths
     - Clock
     - Constraint
   * - ``ref_clk``
     -
     - 8.0 ns (125 MHz)
   * - ``div_clk``
     -
     - 7.18 ns, the least modulus (27) at the top of the band (3.76 GHz), below every divider cycle in lock (the shortest is near 7.45 ns)
   * - ``write``, ``address``, ``write_data``
     - ``ref_clk``
     - input delay 2.4 ns, driven by ``sg13g2_buf_2``
   * - ``read_data``, ``en``, ``rst``, ``b``, ``icp``, ``pre``
     - ``ref_clk``
     - output delay 2.4 ns, 10 fF load
   * - ``n``
     - ``div_clk``
     - output delay 3.59 ns, 10 fF load
   * - ``rst_n``
     -
     - false path: it asserts asynchronously and is released through ``reset_release``, while the divider clock is stopped
   * - every path between the two clocks
     -
     - at most 7.18 ns without clock latency, no hold check
   * - everything
     -
     - derate 0.95 early, 1.05 late

Every crossing ends on the first flop of a synchroniser (window, busy, load, loaded, spread, centre and the Gray count into the lock detector) or on a word held still while its flag crosses (ratio and step behind load, the edge count behind busy). One divider period, the shorter of the two, keeps each held word ahead of its flag and the Gray bits within one count of each other.

``flow/corner_reports.tcl`` runs at the end of the flow's final step, after its RC extraction, and writes the worst setup and hold path of each path group at each corner (``6_finish_slow.rpt``, ``6_finish_fast.rpt``). The bench prints ``route_violations``, the count in the detailed router's DRC report, which must equal the router's last logged count, and ``slack_slow_ns`` and ``slack_fast_ns``, the worst of setup and hold at each corner. A missing report, a missing section or a line that it cannot read fails the bench. The bench also prints the wall and CPU time of every step from the time record at the end of its log, and a step log without exactly one such record fails it.

The flow's own ``make lvs`` fails as installed, so it is not run as a check.

Flow time
~~~~~~~~~

In the clean-clone CI run of bca3056 the flow took 26.5 minutes and 2096 s of CPU. Most of the flow's time goes to detailed routing, and the padding, the Metal2 adjustment and the density of 0.45 above, with the final report step as the target and the unread reports skipped, cut the flow's CPU to 29 to 38% on this machine. The table gives each step's time from the time record at the end of its log, and the whole flow's from ``flow/run.sh``. Every run was ``signoff sim signoff/medra.toml flow --corner tt --out build/runs/NAME`` on two threads, before on 4a65510 and after on ce2fc32. The 8-core machine was shared with other jobs throughout, so no run was quiet. The shared runs had only those jobs beside them, at a mean one-minute load of 12.2 before (about ten ngspice processes) and 5.0 after (two or three). The loaded runs also had six busy loops (``timeout 900 python3 -c 'while True: pass'``, restarted as each ended), at a mean load of 10.8 before and 8.6 after, and in both the flow's two threads got 1.2 cores on average, as two threads beside 12 ngspice processes on 8 cores would get about 1.1. Timings on a shared machine scatter, and the before and after runs could not be given the same neighbours.

.. list-table::
   :header-rows: 1

   * - Step, wall / CPU in s
     - Before, shared
     - After, shared
     - Before, loaded
     - After, loaded
   * - Synthesis (``1_*``)
     - 8.4 / 8.4
     - 9.7 / 9.9
     - 25.3 / 12.2
     - 18.0 / 11.9
   * - Floorplan, tap cells, power grid (``2_*``)
     - 4.5 / 4.4
     - 3.3 / 3.9
     - 12.7 / 6.0
     - 5.1 / 3.4
   * - Placement (``3_*``)
     - 26.0 / 31.4
     - 17.1 / 26.5
     - 57.4 / 42.0
     - 26.9 / 28.9
   * - Clock tree (``4_1_cts``)
     - 8.5 / 8.7
     - 6.3 / 8.6
     - 13.8 / 10.5
     - 6.9 / 6.8
   * - Global routing and repair (``5_1_grt``)
     - 49.3 / 70.5
     - 21.4 / 39.5
     - 83.3 / 85.9
     - 25.6 / 33.3
   * - Detailed routing (``5_2_route``)
     - 399.2 / 652.1
     - 101.9 / 193.1
     - 616.1 / 837.3
     - 130.2 / 191.1
   * - Fill cells and density fill (``5_3_fillcell``, ``6_1_fill``)
     - 1.1 / 1.1
     - 1.4 / 1.4
     - 1.2 / 1.2
     - 1.6 / 1.3
   * - GDS merge (``6_1_merge``)
     - 2.6 / 2.5
     - not run
     - 2.8 / 2.8
     - not run
   * - Extraction and final report (``6_report``)
     - 15.9 / 18.2
     - 7.0 / 8.4
     - 18.0 / 18.6
     - 8.7 / 8.2
   * - Whole flow (``flow_wall_s``, ``cpu_total_s``)
     - 538.6 / 816.1
     - 188.4 / 312.3
     - 868.0 / 1038.4
     - 252.8 / 304.5

Both runs of each configuration gave the same figures, which come from the routed layout after the flow's own RC extraction. Before, the flow gave 0 routing violations, 0.4212 ns of setup and 0.2670 ns of hold slack at slow, and 1.0983 ns of setup and 0.1123 ns of hold slack at fast. After, it gave 0 violations, 0.4234 and 0.2483 ns at slow, and 1.0873 and 0.1021 ns at fast, so ``slack_slow_ns`` is 0.2483 ns and ``slack_fast_ns`` 0.1021 ns. The constraints, the Liberty corners, the derate, ``OR_SEED`` and the router's count of zero violations are unchanged. Under load the flow's wall time fell to 29% and its CPU to 29%. Without the lower density (a86ebbd) the same runs took 193.2 s and 326.6 s shared, and 446.8 s and 381.1 s loaded at a load of 11.0 with four ngspice processes among the neighbours. CI's flow on its slower machine has not been rerun, and at the same shares it would take about 600 to 800 s of CPU and 8 to 10 minutes, an estimate only.

The router's time follows its violation count. Before, its first iteration left 1550 violations and the next two 676 and 594, and after, 801, 51 and 31. An antenna diode added after routing makes it repeat its pin access and two iterations, which the runs before did (about 75 s of wall time on a shared machine) and the runs after did not. That diode depends on the routes, so a change of the logic can bring the repeat back.

Planted faults
--------------

Six planted faults of ``signoff/medra.toml`` check that the sign-off catches a designer's slip, and the layout fault of ``signoff/tank.toml`` (``tests/faults/tank_gate_on_wrong_bit.patch``) is caught by lvs. A filter resistor drawn at twice its width (``tests/faults/lf_r1_double_width.patch``) halves the loop's crossover and misses the bandwidth row at every corner (0.857 MHz at worst, at ss). A pump whose replica has bit 3 of its down copy drained from out (``tests/faults/cp_replica_bit3_on_out.patch``) leaks from vctrl and misses the spur row at tt and ff (−39.58 and −39.72 dBc). A lock detector that judges a locked loop against ±1 (``tests/faults/lock_detector_ignores_slip.patch``) fails the logic bench's ``single_slip`` case, and a profile reset together with the divider (``tests/faults/profile_reset_with_divider.patch``) fails its ``standby_and_wake`` case. A pump whose down base segment has half its fingers (``tests/faults/cp_down_base_half_width.patch``) is no longer caught by the bandwidth row, which reads 1.311, 1.247 and 1.369 MHz at tt, ss and ff against its 1.2 MHz, because the design keeps 24% above that limit. That entry stays in as a listed miss in ``signoff/pending``, and the same patch is caught by the pump's own match check below (``cp_down_base_pump_match``). These figures come from the faults group of the clean-clone CI run of 8e0ea9c (schematic blocks with the extracted tank). Each fault reruns its row at every corner, so the faults add to CI the model bench at three corners twice (with the standby power at tt), the spur bench at three corners, two logic runs and the pump check on a clean and a patched copy. signoff gives each fault an equal share of the run's cores. Each fault's slip and figures are in the design review, Planted faults.

The pump's up/down match has an own check, ``make check-pump``, which the fifth fault (``cp_down_base_pump_match``) runs on a copy with the half-width down base. The target runs the ``pump_match`` bench (``benches/pump_match.sp``) at tt, ss and ff side by side (``signoff sim signoff/medra.toml pump_match --corner tt,ss,ff -j 3 --out build/pump_match``, schematic pump). That bench has no row. Its circuit and its operating points are those of the ``cp`` bench's static currents, in the same order, and it leaves out the cp bench's power, standby, pulse-charge and enable runs, which the check does not read. ``medra/pump_match.py`` then recomputes 200 × \|up − down\| / (up + down) at each of the 16 codes and the five control voltages from 0.25 to 0.85 V, compares the worst with the bench's ``mismatch_pct_max``, and fails a corner over the plan's 2% as well as a missing log, line or number.

On the pump of the 2.22 µA unit ``make check-pump`` gave a worst mismatch of 0.672% at tt and 0.764% at ss (1.14 V), each at code 15 and 0.85 V, and 0.640% at ff at code 15 and 0.25 V, and the half-width down base read 65.9, 65.8 and 66.0% at tt, ss and ff, at code 0, so the check catches it with "over the 2.0% limit" (the fault ``cp_down_base_pump_match`` in the CI run of 8e0ea9c, schematic pump). On commit 52c8299, with the 3.33 µA unit, the replica fault (``tests/faults/cp_replica_bit3_on_out.patch``) read 61.6, 61.8 and 61.2% at code 8 in the same check. The same target on commit cab19ae, which ran the ``cp`` bench, printed each of the 160 currents and the ``mismatch_pct_max`` of every corner to the same digits, on the clean pump and with the half-width down base.

The table gives the CPU and wall time of ``make check-pump`` under ``/usr/bin/time`` (``make check-pump PUMP=build/runs/NAME``) in a copy of the tree at each commit with the tank's ``build/gds`` and ``build/extracted``, clean and with ``tests/faults/cp_down_base_half_width.patch`` applied, as the fault runs it. The runs shared the 8-core machine with other jobs at a load of 6 to 9, so they scatter by about a tenth between repeats. Each cell gives two repeats in the order in which they ran. The earlier 444 s of CPU and 156 s of wall time for the clean and patched copies came from a run of the faults check with this entry alone, which was not repeated.

.. list-table::
   :header-rows: 1

   * - ``make check-pump``
     - CPU, ``cp`` (cab19ae)
     - CPU, ``pump_match`` (52c8299)
     - Wall, ``cp``
     - Wall, ``pump_match``
   * - Clean copy
     - 282, 310 s
     - 141, 128 s
     - 106, 107 s
     - 49, 49 s
   * - Patched copy
     - 292, 304 s
     - 164, 155 s
     - 122, 113 s
     - 62, 66 s
   * - Both
     - 575, 614 s
     - 305, 283 s
     - 228, 220 s
     - 112, 115 s

CI run
------

The clean-clone CI run of commit 8e0ea9c (8 cores, empty HOME, ``CI=true``, timed by ``/usr/bin/time -v`` around ``.ci/run``) passed in 29 min 36 s of wall time and 13,196 s of CPU (13,064 s user, 131 s system), within the 30 minutes and 15,000 s that CI is held to, with 24 s of wall time and 1,804 s of CPU to spare. The 844 unit tests passed in 89 s beside the sign-off. ``signoff/tank.toml`` ended SIGNOFF PASS in 1147 s on two cores at nice 10, and ``signoff/medra.toml`` ended SIGNOFF OPEN in 1770 s, its spec group in 1159 s and its faults group in 610 s, with the jitter row and the fault ``cp_down_base_half_width`` pending.

The table gives each run's CPU time (``cpu_total_s``, the bench's own CPU and that of its ngspice runs) and wall time (``wall_s``) as the benches printed them in that run, while every run of its group shared the machine. The logic bench prints its own CPU time as ``cpu_s``.

.. list-table::
   :header-rows: 1

   * - Group
     - Bench
     - CPU time (s)
     - Wall time (s)
   * - spec
     - ``loop`` at tt, ss, ff
     - 1041, 966, 1135
     - 606, 547, 662
   * - spec
     - ``spur`` at tt, ss, ff and ten samples
     - 168, 126, 189 and 117 to 196 (2151 in all)
     - 753 to 948
   * - spec
     - ``model`` at tt, ss, ff
     - 553, 422, 556
     - 1067, 974, 1050
   * - spec
     - ``jitter`` at tt
     - 503 (the estimate 281)
     - 1150
   * - spec
     - ``flow``
     - 306
     - 420
   * - spec
     - ``logic``
     - 75 (``cpu_s``)
     - 166
   * - faults
     - ``lf_r1_double_width``, ``model`` at tt, ss, ff
     - 603, 465, 595
     - 597, 515, 570
   * - faults
     - ``cp_down_base_half_width``, ``model`` at tt, ss, ff
     - 594, 458, 603
     - 604, 509, 565
   * - faults
     - ``cp_replica_bit3_on_out``, ``spur`` at tt, ss, ff
     - 309, 150, 281
     - 580, 345, 544
   * - faults
     - ``lock_detector_ignores_slip``, ``profile_reset_with_divider``, ``logic``
     - 100, 96 (``cpu_s``)
     - 173, 165

A repeat of the same command on 5946504, whose changes after 8e0ea9c touch no bench that CI runs, ended with the same verdicts and the same jitter figure but took 32 min 38 s of wall time and 14,579 s of CPU (14,436 s user, 143 s system), over the 30 minutes. Every bench took 10 to 15% more CPU than in the run of 8e0ea9c: the loop 1202, 1124 and 1320 s at tt, ss and ff, the model 604, 478 and 604 s, the spur 139 to 226 s a run, the jitter bench 562 s, the flow 328 s, and the faults' model reruns 475 to 641 s. The spec group took 1323 s and the faults group 628 s, against 1159 and 610 s. The runs need about as much CPU as 8 cores give in 30 minutes, so CI sits at its limit (``ci_time`` in ``signoff/pending``).

Earlier clean-clone CI runs took 40 to 72 minutes and 13,272 to 22,406 s of CPU (1da971f, 4a75cb7, 5b1012f and e00a560 among them), over the limit; the bench changes that brought the run within it are in Bench time and in the design review (Q6). A run with every spec run started at once and the benches other than the loop at a lower priority is described in ``doc/failures.rst``, "Every spec run at once" and "Every spec run at once, again".

Bench time
----------

Every ngspice run's log ends with its own CPU time (``ngspice CPU time``), and the command benches print ``cpu_total_s`` and ``wall_s``. The table compares the benches at tt before and after the changes that cut their time: independent runs side by side, the settling run's oscillator digital only, the first-edge run ended at the edge, and the spur bench's mid tap taken from its search. Both columns come from ``signoff sim signoff/medra.toml BENCH --corner tt`` (the spur with ``--samples 0``), the first on the tree as it stood before the changes, on the 8-core design machine while other jobs shared it at a load of about ten, so the CPU time of one deck scatters by up to a quarter between runs and the wall times include waiting for the cores. The CI run of e87c21b gave 1838, 1588 and 2229 s for the loop at tt, ss and ff, 308 to 446 s for a spur run and 1006 to 2380 s for the model bench (the last at tt, with the jitter estimate, 1158 s of it, and the standby power).

.. list-table::
   :header-rows: 1

   * - Bench at tt
     - CPU before
     - CPU after
     - Wall before
     - Wall after
   * - ``loop``, whole
     - 3079 s
     - 2687 s
     - 53.0 min
     - 33.3 min
   * - ``loop``, characterisation
     - 414 s
     - 343 s
     - 9.1 min
     - 3.7 min
   * - ``loop``, first-edge run
     - 135 s
     - 81 s
     -
     -
   * - ``loop``, settling run
     - 1209 s
     - 888 s
     - 39.0 min
     - 20.1 min
   * - ``loop``, transistor run
     - 1456 s
     - 1465 s
     - 44.0 min
     - 29.6 min
   * - ``spur``, whole
     - 273 s
     - 295 s
     - 4.6 min
     - 5.0 min
   * - ``spur``, lock band at the taps
     - 54 s (three points)
     - 43 s (two points)
     -
     -
   * - ``model``, whole
     - 990 s
     - 869 s
     - 6.8 min
     - 5.3 min
   * - ``model``, first-edge run
     - 140 s
     - 104 s
     -
     -

The loop's figures at tt were unchanged apart from the settling run's (``doc/results.rst``, Closed loop on transistors), the spur's are given there under Reference spur, and the model bench printed the same parameters and rows.

The loop bench was later cut down to the runs that its figures need (Closed-loop bench, above): five tuning points of seven, the pump at its code only and the filter's loads at two points, the outer taps in runs of their own beside the first curve point, and the first-edge run started as soon as the lock point's two neighbours are measured. The transistor deck ran at trtol 3 in place of the 1 that ngspice forces on circuits with XSPICE devices (``doc/failures.rst``, XSPICE devices held the long runs at trtol 1) until the CI run of 5b1012f, in which it judged one correction at ss as the wrong sign, and it was back at trtol 1 from then until 0c3564c (below). The after column below is therefore the bench with trtol 3. The table compares ``signoff sim signoff/medra.toml loop --corner tt`` and ``--corner ff`` on 4a65510 (before) and e793328 (after), blocks on the schematic and the tank extracted. No two of them ran at once, but each shared the 8-core design machine with other benches at a load of 5 to 13. The settling deck, which did not change, took 17 to 20% more CPU in the runs after than before, so CPU times of one deck scatter by about a fifth between these runs and the wall times include waiting for the cores.

.. list-table::
   :header-rows: 1

   * - Loop bench
     - tt before
     - tt after
     - ff before
     - ff after
   * - ``cpu_total_s``
     - 1550 s
     - 1644 s
     - 1994 s
     - 1849 s
   * - ``wall_s``
     - 1040 s
     - 927 s
     - 1306 s
     - 1083 s
   * - Characterisation, ngspice CPU (tuning runs)
     - 233 s (15 points in 10 runs)
     - 237 s (13 points in 13 runs)
     - 306 s (15 points in 10 runs)
     - 288 s (13 points in 13 runs)
   * - First-edge run, CPU
     - 38 s
     - 49 s
     - 78 s
     - 66 s
   * - Transistor run starts
     - 166 s
     - 127 s
     - 179 s
     - 163 s
   * - Transistor run, CPU and wall
     - 773 s, 874 s
     - 750 s, 800 s
     - 1064 s, 1127 s
     - 857 s, 920 s
   * - Settling run (unchanged), CPU and wall
     - 512 s, 610 s
     - 615 s, 671 s
     - 555 s, 610 s
     - 647 s, 723 s

Every figure the bench prints was the same before and after at both corners but for these: ``loop.power_mw`` 8.9568 against 8.9572 mW at tt and 10.5101 against 10.5120 mW at ff, the transistor run's first phase error 0.4681 against 0.4734 ns and 0.2859 against 0.2911 ns, its frequency error 2580.9 against 2243.9 ppm and 1074.2 against 756.8 ppm, its corrections judged 10 against 11 and 7 against 8 (every one of the right sign, every division count right). At ff ``loop.lock_ppm`` read 20.781 against 21.794 ppm on e793328, because the fitted oscillator's points were written in a form that ngspice reads one bit apart (``doc/failures.rst``, Lock figure moved by a bit). With the points written as before (609ea9d) the settling deck, rerun in the run folders of the after column, gave 21.794 ppm at ff and 23.659 ppm at tt. The same command at ff on 609ea9d then printed 21.794 ppm and every other figure as e793328 did, in 1968 s of CPU and 1054 s of wall time (transistor run 868 s of CPU, settling run 690 s). The tuning points that both runs share gave the same frequencies to the last printed digit, and so did the taps, the pump code, the tank's common mode, the pump currents, C2 with its loads at the preset and the model error (3.303 and 4.557%). The transistor run's own frequency and phase follow the trapezoidal rule's phase error on the tank, which grows with the longer steps.

The time steps of both long runs come from ``python3 -m medra.steps RAW`` on the run folders of the tt run before. The transistor run took 37584 time points in its 96 ns, 105 in each oscillator period after 20 ns, at a median step of 2.2 ps against the 5.4 ps limit, which keeps 50 steps a cycle. They were spread over the whole period, with twice the density a quarter period after each zero crossing, where the buffer's CMOS clock switches, so the oscillator's own waveforms set the step, not the detector's or the divider's events. ngspice's ``rusage`` on its first 24 ns gave 3.4 iterations a time point, 11% of the time points rejected, and 86% of the analysis time in loading the devices (207 of 240 s), 5% in factoring the matrix and 1.5% in solving it. At trtol 3 the run after took 25627 time points, 72 in each oscillator period after 20 ns, at a median step of 3.6 ps. On the first 24 ns, run side by side, trtol 3 took 24914 iterations against 32195 and 181 s of CPU against 215 s, and trtol 7 took 21148 iterations. The settling run took 66120 time points in its 2.2 µs, 240 in each reference cycle: 111 in the first 0.5 ns after the reference's rising edge, where the detector, the pump's pulses and the reset switch, 58 around 4 ns, where the falling edges of ref and div reach the detector's flip-flops, and about 2.5 in every other 0.25 ns at the 100 ps limit, which covered 1554 ns of the run. The fitted oscillator's edges are digital events and add no time points.

Two changes were measured and left out because they move the bench's figures. The settling deck at trtol 7 took 296 s of CPU against 512 s at tt, but its lock error moved from 23.659 to 26.826 ppm. The transistor deck at trtol 7 took 580 s against 773 s at tt, but moved ``loop.power_mw`` to 8.9583 mW. The first-edge run could also start about 20 s sooner if the two tuning points above the mid tap ran beside the outer taps, which holds at tt and ff, where the lock point lies between them. The transistor run, 800 to 1130 s of wall time in these runs, sets the bench's length, so the bench at ff still takes 83% of its former wall time and 93% of its CPU time.

The loop bench was then cut by a further third at each corner in 0c3564c, with the same checks or stronger ones. The transistor run judges each correction by the filter's net charge over its reference cycle (Closed-loop bench, above), which no longer depends on the integration tolerance, and its deck runs at ``xtrtol`` 100. The band search counts a band far from its target early, with ``staged_search`` and ``early_count`` of ``medra/spur.py``, and counts in full only the band it picks. The settling run stops 1.9 µs after release instead of 2.2 µs, and takes steps of up to 500 ps instead of 100 ps. The table compares ``signoff sim signoff/medra.toml loop --corner C`` on 6513012 (before) with the same command on 0c3564c (after), blocks on the schematic and the tank extracted. The tt run before is ``build/runs/base_loop`` of the main tree, and the ss and ff runs before were made in a copy of 6513012 with the tank's ``build/gds`` and ``build/extracted``. No two of these bench runs overlapped, but each shared the 8-core design machine with other benches. The run before at ff had one of the scratch transistor runs below beside it for most of its length and took far more CPU than the CI run of e00a560 (1960 s), so its CPU column overstates the saving there. Against that CI run's 1735 and 1960 s at tt and ff, and the 1503 s that the ngspice runs of its loop at ss logged, the runs after took 39, 35 and 37% less.

.. list-table::
   :header-rows: 1

   * - Loop bench, CPU (s)
     - tt before
     - tt after
     - ss before
     - ss after
     - ff before
     - ff after
   * - ``cpu_total_s``
     - 1870.9
     - 1060.8
     - 1599.1
     - 984.1
     - 2511.4
     - 1235.3
   * - ``wall_s``
     - 1062.6
     - 566.6
     - 869.8
     - 539.0
     - 1727.4
     - 647.2
   * - Transistor run (time points)
     - 911.4 (37584)
     - 405.9 (18024)
     - 740.6 (29731)
     - 383.6 (18024)
     - 1374.6 (43769)
     - 497.8 (18023)
   * - Settling run (time points)
     - 616.3 (66120)
     - 428.2 (46452)
     - 597.3 (61704)
     - 407.5 (43899)
     - 742.5 (68393)
     - 496.6 (47800)
   * - Band search (runs)
     - 126.6 (6 full)
     - 45.4 (3 early, 1 full)
     - 100.0 (6 full)
     - 48.8 (4 early, 1 full)
     - 136.5 (6 full)
     - 49.4 (3 early, 1 full)
   * - Outer taps, curve, first edge, blocks
     - 223.2
     - 185.0
     - 167.4
     - 148.2
     - 265.8
     - 195.5

The taps, the curve and the first-edge run did not change, and their CPU scattered by up to a quarter between the runs. Every band, pump code (with the logic's code from the same counts), tap count, tuning point, tank common mode, first delay, divider delay, pump current, filter value, loaded C2 and reset width printed the same before and after at all three corners. The settling run's first phase error moved from 0.2126 to 0.2123 ns at tt with the longer steps and stayed at ss and ff. The rows moved as follows, each within its limit.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before
     - tt after
     - ss before
     - ss after
     - ff before
     - ff after
   * - ``power_mw``
     - 8.9568
     - 8.9590
     - 7.4184
     - 7.4181
     - 10.5101
     - 10.5103
   * - ``lock_ppm``
     - 23.659
     - 24.636
     - 26.306
     - 30.348
     - 21.794
     - 21.379
   * - ``out_ratio``
     - 1.99999
     - 2.00000
     - 1.99999
     - 2.00000
     - 1.99999
     - 1.99999
   * - ``model_error_pct``
     - 3.303
     - 3.166
     - 3.563
     - 3.620
     - 4.557
     - 4.391
   * - Division counts right
     - 9 of 9
     - 9 of 9
     - 9 of 9
     - 9 of 9
     - 9 of 9
     - 9 of 9
   * - Corrections of the right sign
     - 10 of 10 (vctrl)
     - 11 of 11 (charge)
     - 9 of 9 (vctrl)
     - 11 of 11 (charge)
     - 7 of 7 (vctrl)
     - 8 of 8 (charge)
   * - ``transistor_least_charge_fc``
     -
     - 9.33
     -
     - 6.13
     -
     - 5.45
   * - ``transistor_ppm``
     - 2580.9
     - 1950.2
     - 2720.9
     - 2174.8
     - 1074.2
     - 405.5

``xtrtol`` was chosen from scratch reruns of the transistor deck with ``v(xtop.vc1)`` saved, the run extended by 0.2 ns and ``rusage`` added, in copies of the transistor folders of the runs before, checked with the bench's own ``counts_and_signs``, ``period_ratio`` and ``supply_power``. The table gives the accepted time points, Newton iterations, power and corrections of the right sign with the smallest judged charge. At trtol 1 only tt was rerun, and its power and counts equal the bench run before. Every value kept every division count right and ``out_ratio`` at 1.99999 to 2.00000, so 100 was taken. There the 5.4 ps step limit (50 steps an oscillator period) sets nearly every step, with one or two rejected time points at each corner, so a larger value gives the same run. The CPU of these runs, beside up to five other ngspice runs, fell from 884 s at trtol 1 to 665, 578, 572 and 447 s at 7, 15, 30 and 100 at tt. The earlier measurements at 2, 3 and 7 are under ``doc/failures.rst``, XSPICE devices held the long runs at trtol 1.

.. list-table::
   :header-rows: 1

   * - ``xtrtol``
     - tt: points, iterations, power
     - tt: signs, least charge
     - ss: points, iterations, power
     - ss: signs, least charge
     - ff: points, iterations, power
     - ff: signs, least charge
   * - 1
     - 37680, 129360, 8.9568 mW
     - 10 of 10, 8.42 fC
     - 29731 (bench), 7.4184 mW
     - not rerun
     - 43769 (bench), 10.5101 mW
     - not rerun
   * - 7
     - 21321, 85387, 8.9583 mW
     - 11 of 11, 8.41 fC
     - 19180, 69606, 7.4176 mW
     - 11 of 11, 5.66 fC
     - 21227, 88056, 10.5113 mW
     - 8 of 8, 5.85 fC
   * - 15
     - 19620, 77948, 8.9583 mW
     - 11 of 11, 8.74 fC
     - 18291, 63109, 7.4180 mW
     - 11 of 11, 6.01 fC
     - 18911, 76149, 10.5119 mW
     - 8 of 8, 5.58 fC
   * - 30
     - 18619, 70065, 8.9586 mW
     - 11 of 11, 9.09 fC
     - 18028, 60716, 7.4181 mW
     - 11 of 11, 6.13 fC
     - 18298, 72131, 10.5121 mW
     - 8 of 8, 5.54 fC
   * - 100
     - 18024, 65544, 8.9590 mW
     - 11 of 11, 9.33 fC
     - 18024, 60709, 7.4181 mW
     - 11 of 11, 6.13 fC
     - 18023, 69369, 10.5103 mW
     - 8 of 8, 5.45 fC

The power moved by at most 0.025% (tt at 100), against the 0.1% allowed. The old reading of vctrl alone would have failed at ss: a divider edge 69.6 ps late read −0.26 mV at 7, and one 76.1 ps late −0.04 mV at 30 and 100, while their net charges were +5.7 and +6.1 fC.

The settling run's length and step were chosen on the runs before. The lock figure of a shorter run is that of the full run cut short, since ngspice's steps do not depend on the stop time, so ``lock_ppm`` was recomputed from the waveforms of the runs before for every stop from 1.2 to 2.2 µs. It follows the modulator's pattern over each 32-cycle window as well as the loop's settling, and moves by up to 16 ppm from one cycle to the next. At 1.6 µs it read 43.8, 43.9 and 34.8 ppm at tt, ss and ff, but 50.5 to 53.9 ppm at tt a few cycles earlier, so the bench stops at 1.9 µs, where every stop within 30 ns either side reads at most 41 ppm. The model's error covers the measured trajectory only, so a shorter run cannot raise it. Scratch reruns of the settling deck at tt in the folder of the run before, 2.2 µs long, took 66120, 58172 and 53666 time points with steps of up to 100, 200 and 500 ps, at 23.659, 22.580 and 22.662 ppm and a model error of 3.302, 3.356 and 3.165%. The deck before (2.2 µs, 100 ps) and after (1.9 µs, 500 ps) then ran side by side at tt: 294126 against 233149 iterations and 650.1 against 517.6 s of CPU.

At the crossing ``ss_cold`` (``signoff sim signoff/crossings/medra.toml loop --corner ss_cold`` on 0c3564c) the bench kept band 7 and code 15, counted 9 of 9 divisions right, judged 8 of 8 corrections right with at least 8.39 fC, and met ``crossing_lock`` at 43.755 ppm with a model error of 3.825% and an output ratio of 2.00025, in 1172.5 s of CPU and 627 s of wall time. ``doc/crossings.rst`` gives 34.7 ppm for the bench before. A scratch rerun of the settling deck as it was before (2.2 µs, 100 ps) in that run's folder gave 33.605 ppm, and 42.739 ppm cut at 1.9 µs, so the shorter run accounts for the rise. There a stop a few cycles earlier would read up to 54.2 ppm, against the row's 100 ppm. The ``jitter`` bench, which shares the loop bench's calibration, printed every figure as on 6513012 at tt (``signoff sim signoff/medra.toml jitter --corner tt`` on 0c3564c, 3.2275 ps, 532.1 s of CPU).

The lock band's tuning points are still counted from a restart each. In one run of ``benches/loop/tuning_sweep.sp`` the four points after the first read 152 to 223 ppm above their restarted counts at tt, more than the 100 ppm that would keep the settling run's oscillator and the model on the same curve (``doc/failures.rst``, Lock band's curve stepped in one run).

The decks that run the oscillator with the extracted tank use ngspice's KLU solver: ``tuning.sp``, ``tuning_sweep.sp``, ``spur.sp`` and ``standby.sp`` of ``benches/loop/``, the jitter estimate's ``benches/noise/oscillator.sp`` and the tank bench's common-mode run. Each pair of figures below compares a run with KLU against the same run without it, with blocks on the schematic and the tank extracted. The runs with KLU shared the 8-core design machine with at most five other ngspice runs, and those without it either did the same or, where the CI run is named, ran under the whole sign-off's load.

.. list-table::
   :header-rows: 1

   * - Run at tt
     - Default solver
     - KLU
     - Figures
   * - Tuning sweep of bands 0 to 5, five points a band (the model bench's deck and corner file from the CI run of d8e8b9e)
     - 245 s
     - 163 s
     - every frequency within 8 ppm
   * - ``model`` bench, whole (``signoff sim``)
     - 2054 s, 33.6 min (CI run of d8e8b9e)
     - 854 s, 8.3 min
     - every printed figure within 0.1%, jitter 3.0961 against 3.0958 ps
   * - ``model``, jitter estimate
     - 1028 s (CI run of d8e8b9e)
     - 293 s
     - impulse sensitivity 0.5201 rms and 0.2562 dc in both
   * - ``spur`` bench, ``--samples 0``
     - 314 s (CI run of d8e8b9e)
     - 159 s
     - −71.41 against −71.39 dBc, same band, lock point (0.42389 V) and code
   * - ``loop`` bench
     - 1624 s, 17.5 min (CI run of d8e8b9e)
     - 1314 s, 12.3 min
     - same band and code, lock 23.66 against 23.03 ppm, model error 3.30 against 3.31%
   * - ``tank`` bench of ``signoff/tank.toml``
     - 299 s of wall time (CI run of d8e8b9e)
     - 78 s
     - common mode and capacitances equal to six digits

At the time of these runs the model bench also ran the jitter estimate at tt, beside its standby power. The settling and transistor decks of the loop bench already used KLU, which saves them only about a tenth.

The model bench was later cut down. The jitter estimate left it for the ``jitter`` bench, the tuning sweep counts fewer periods over shorter steps (six periods from 7.0 ns at the first point and four from 1.3 ns after each later step, 3.05 ns apart from 9.45 ns), so that a band's run simulates 21.65 ns in place of 28.7 ns, the filter with its loads takes the tank's common mode from the sweep in place of its own 26 ns oscillator run, and the standby deck averages 8 reference cycles after 2 rather than 16 after 8 and runs beside the loads. The first-edge run, the pump at every code, the taps, the filter and the detector's reset are as they were, since the model reads every code and the loop bench shares those decks. The tables compare ``signoff sim signoff/medra.toml model --corner CORNER --out build/runs/NAME`` on commit 4a65510 (before) with the same command on commit f729298 (after), both with ``WORKERS`` set to 2 for the measurement, schematic blocks and extracted tank.

.. list-table::
   :header-rows: 1

   * - Row
     - tt before
     - tt after
     - ss before
     - ss after
     - ff before
     - ff after
   * - ``band_low`` (GHz)
     - 3.43490
     - 3.43492
     - 3.46096
     - 3.46102
     - 3.38661
     - 3.38661
   * - ``band_high`` (GHz)
     - 3.93388
     - 3.93387
     - 4.02964
     - 4.02966
     - 3.82411
     - 3.82427
   * - ``band_overlap``
     - 0.640761
     - 0.642738
     - 0.564282
     - 0.563837
     - 0.733152
     - 0.733051
   * - ``relock`` (µs)
     - 1.728, 2.000
     - 1.728, 2.000
     - 1.888, 2.160
     - 1.888, 2.160
     - 1.576, 1.616
     - 1.576, 1.616
   * - ``bandwidth`` (MHz)
     - 1.5555, 1.7799
     - 1.5675, 1.7731
     - 1.5046, 1.8001
     - 1.5025, 1.7916
     - 1.5372, 1.7822
     - 1.5454, 1.7800
   * - ``phase_margin`` (degrees)
     - 58.724
     - 58.864
     - 57.311
     - 57.507
     - 60.188
     - 60.152
   * - ``spread_depth`` (%)
     - 0.50187 to 0.50764
     - 0.50187 to 0.50766
     - 0.50166 to 0.50668
     - 0.50167 to 0.50667
     - 0.50236 to 0.50823
     - 0.50237 to 0.50826
   * - ``profile_error`` (%)
     - 1.2485 to 1.7197
     - 1.2463 to 1.7204
     - 1.2787 to 1.5847
     - 1.2835 to 1.5827
     - 1.2722 to 1.7989
     - 1.2703 to 1.8020
   * - ``standby_power`` (mW)
     - 0.02096
     - 0.02096
     -
     -
     -
     -

Every row moved by at most 0.77% (the narrowest bandwidth at tt), and the phase margin by at most 0.20°. The curves moved by at most 56, 62 and 82 ppm at tt, ss and ff, the tank's common mode for the loads by 0.1 mV, and the first edge, the divider's delay and the pump, which run the same decks, not at all. The relock row rests on one search count at ss (``doc/failures.rst``, "Model rows at ss resting on one count"). With its default counts, which ``medra/bands.py`` and ``make band-shift`` use, the edited sweep deck gave band 11's five frequencies and start-up time at tt equal to all printed digits of the run before the change.

.. list-table::
   :header-rows: 1

   * - CPU and wall time
     - tt before
     - tt after
     - ss before
     - ss after
     - ff before
     - ff after
   * - ``cpu_total_s``
     - 937.1 s
     - 563.5 s
     - 522.5 s
     - 403.0 s
     - 767.2 s
     - 644.2 s
   * - of it the jitter estimate
     - 349.2 s
     -
     -
     -
     -
     -
   * - ``measure_cpu_s``
     - 519.0 s
     - 559.5 s
     - 517.9 s
     - 398.4 s
     - 762.9 s
     - 638.8 s
   * - the three tuning sweeps
     - 425.6 s
     - 432.2 s
     - 434.5 s
     - 331.5 s
     - 636.0 s
     - 523.3 s
   * - the tank common-mode run
     - 30.7 s
     -
     - 21.1 s
     -
     - 36.3 s
     -
   * - the first-edge run (the same deck)
     - 39.1 s
     - 58.9 s
     - 40.4 s
     - 42.6 s
     - 66.3 s
     - 83.3 s
   * - the standby deck
     - 66.7 s
     - 39.2 s
     -
     -
     -
     -
   * - ``wall_s``
     - 723.9 s
     - 337.8 s
     - 282.3 s
     - 208.6 s
     - 432.5 s
     - 335.6 s

These runs shared the 8-core machine with up to about ten other ngspice and flow processes, and the CPU time of one deck scattered by up to half between them: the unchanged first-edge run took 39.1 and 58.9 s at tt. Without the jitter estimate the bench took 588 s at tt before and 564 s after, 523 and 403 s at ss, and 767 and 644 s at ff, so the change shows as 4 to 23% in these figures. Two comparisons made under one load are steadier. The sweep of bands 0 to 5 at tt, old counts and new side by side, took 212.1 and 177.0 s. The sweep deck of bands 8 and 9 at tt with ``rusage`` added after each transient took 48,466 Newton iterations with the old counts and 36,526 with the new, 75% as many, in 75.5 and 53.2 s. With the tuning sweeps at 75% of their iterations, no common-mode run and 11.5 standby cycles in place of 25.5, the bench at tt comes to about 71% of its CPU without the estimate, and at ss and ff to about 75%, short of the half that was aimed at. The sweep cannot be cut much further without moving the rows. Every band must start up in its own run and count its first point from 7 ns, because that count lies on the oscillator's start-up drift (``doc/failures.rst``, "Tuning read early in the run"), and raising every band's first point by 100 ppm moves the bandwidth row at tt by 1.2%. In the model, curves recounted from whole waveforms of every band with three periods after each step moved the relock row at tt by 4.6%.

The tuning sweep was shortened again in c1334dd. Each band's run simulates 18.6 ns in place of 21.65 ns. Its first point counts four periods from 7.2 ns in place of six from 7.0 ns, the steps come every 2.45 ns from 8.8 ns in place of every 3.05 ns from 9.45 ns, and each later point counts two periods from 1.5 ns after its step in place of four from 1.3 ns. Every other deck of the bench is as it was. The tables compare ``signoff sim signoff/medra.toml model --corner CORNER --out build/runs/NAME`` on 6513012 (before) and on 79dba5d (after), schematic blocks with the extracted tank. The run before at tt is ``base_model``, made alone on the design machine, and the others shared it with other benches at a load of 4 to 8.

.. list-table::
   :header-rows: 1

   * - Row
     - tt before
     - tt after
     - ss before
     - ss after
     - ff before
     - ff after
   * - ``band_low`` (GHz)
     - 3.43492
     - 3.43485
     - 3.46102
     - 3.46087
     - 3.38661
     - 3.38659
   * - ``band_high`` (GHz)
     - 3.93387
     - 3.93407
     - 4.02966
     - 4.02974
     - 3.82427
     - 3.82424
   * - ``band_overlap``
     - 0.642738
     - 0.64075
     - 0.563837
     - 0.562507
     - 0.733051
     - 0.733736
   * - ``relock`` (µs)
     - 2.000, 1.728
     - 2.000, 1.728
     - 2.160, 1.888
     - 2.160, 1.808
     - 1.616, 1.576
     - 1.616, 1.576
   * - ``bandwidth`` (MHz)
     - 1.56746, 1.77314
     - 1.5685, 1.76826
     - 1.50249, 1.79165
     - 1.5056, 1.78676
     - 1.5454, 1.77997
     - 1.54223, 1.78918
   * - ``phase_margin`` (degrees)
     - 58.864
     - 58.8563
     - 57.5069
     - 57.3846
     - 60.1515
     - 60.1741
   * - ``spread_depth`` (%)
     - 0.501875 to 0.507657
     - 0.501874 to 0.507667
     - 0.501672 to 0.506665
     - 0.501676 to 0.506644
     - 0.502368 to 0.50826
     - 0.502364 to 0.508307
   * - ``profile_error`` (%)
     - 1.24632 to 1.72042
     - 1.24453 to 1.72124
     - 1.28355 to 1.58267
     - 1.2811 to 1.57922
     - 1.27026 to 1.80197
     - 1.27119 to 1.80814
   * - ``standby_power`` (mW)
     - 0.02096
     - 0.02096
     -
     -
     -
     -

Every row stayed met. Every row's figure moved by at most 0.52% (the widest bandwidth at ff), the band overlap by 0.31%, the phase margin by 0.12° and the band edges by 0.005%. The relock row's figure, its worst case, is unchanged at every corner. At ss its case furthest below the target moved from 1.888 to 1.808 µs, because one search count fell by a whole count (``doc/failures.rst``, "Model rows at ss resting on one count"). The start-up time moved by 0.02% at most, the tank's common mode for the loads by 0.1 mV and C2 with its loads by 0.1 fF. The taps, the pump, the filter, the detector's reset, the divider's delay and first edge and the loads band and code are unchanged.

The curves moved by 21, 26 and 29 ppm rms at tt, ss and ff, and by at most 65, 59 and 75 ppm. That is about the scatter of the counts themselves. The buffer's output crossings, which the sweep counts, scatter by 38 ppm rms from one period to the next, so a count of two periods scatters by about 18 ppm and one of four by about 9 ppm. At ss the 0.40 V point reads 35 ppm low on average, because the first step comes 0.65 ns sooner on the start-up drift. Of the 258 lock points (ratios 28.8 to 30.08 at the top and the bottom of the spread), 2 changed their code at tt, 16 at ss and 16 at ff, each where a tap count crossed a whole count:

- tt: ratio 29.42 took code 11 in place of 9.
- ss: ratios 28.84 and 28.87 took code 6 in place of 7, and 29.08, 29.09, 29.12 and 29.13 code 7 in place of 6. Ratio 29.24 took band 9 with code 6 in place of band 10 with code 9, and 29.49 band 8 with code 6 in place of band 9 with code 9.
- ff: ratio 28.87 took code 13 in place of 12, ratios 29.89 to 29.94 code 11 in place of 10, and 29.96 code 10 in place of 11.

Where the band was kept, no lock point moved by more than 1.1 mV. The bands taken at each corner are the same, and so are the codes but for code 13 at ff.

The CPU time of one deck scatters by up to half between runs on the shared machine. In the runs above the unchanged pump deck took 13.2, 14.0 and 16.7 s before and 12.3, 9.7 and 10.6 s after, and the unchanged first-edge run 50.6, 51.4 and 67.7 s before and 50.3, 38.6 and 58.2 s after, so the benches' totals, 590.2, 494.6 and 636.1 s before against 455.0, 340.4 and 507.5 s after, overstate the cut. The table below therefore compares the sweep of bands 4 to 7 with the old and the new counts, run side by side as two ngspice processes on the bench's corner files with ``rusage`` after each transient. ngspice's counts of iterations and time points do not depend on the load.

.. list-table::
   :header-rows: 1

   * - Sweep of bands 4 to 7, side by side
     - tt before
     - tt after
     - ss before
     - ss after
     - ff before
     - ff after
   * - Iterations
     - 75,827
     - 65,111
     - 65,854
     - 56,660
     - 97,752
     - 83,677
   * - Time points
     - 23,399
     - 20,087
     - 20,864
     - 17,945
     - 29,857
     - 25,547
   * - CPU
     - 112.1 s
     - 101.7 s
     - 110.5 s
     - 90.0 s
     - 164.4 s
     - 145.3 s

The sweep takes 86% of its iterations at every corner, as it simulates 86% of the nanoseconds. The run that ends first leaves the other the machine's cores, so the CPU of a pair's longer run reads low and its ratio understates the cut. Scaled by these counts, the bench before (590.2, 494.6 and 636.1 s at tt, ss and ff, of which 476.0, 402.7 and 526.2 s for the three sweeps) comes to about 523, 438 and 560 s after, 88.6, 88.6 and 88.1% of its CPU. In CI, where the bench runs nine times, that saves about 600 s.

The bench therefore falls well short of the 30% cut it was aimed at, and the counts cannot be cut much further without moving the curves beyond their scatter. About 8.8 ns of each band's 18.6 ns come before the first step, because the first point is read on the start-up drift, which at tt is still 180 ppm below its settled value at 7 ns and 110 ppm at 8 ns. Each later count must start 1.5 ns after its step, because the frequency overshoots each step (``doc/failures.rst``, "Sweep counts read on a step's overshoot"). With the steps 2.3 ns apart and the counts 1.3 ns after them the curves at tt moved by 30 ppm rms and up to 81 ppm, and counts sooner after their step moved them by up to 270 ppm. These figures come from scratch copies of the sweep deck that kept their waveforms, on the bench's corner files, with every count taken afterwards from the waveforms. Four other savings were measured there and left out:

- trtol 20 in place of ngspice's default of 7 puts the steps at the edges of the loads' CMOS clocks at the 4.505 ps limit too. Over all sixteen bands at tt it took 11% fewer iterations but lowered every curve by 58 ppm on average (21 ppm rms about that). reltol 2e-3 took 11% fewer iterations in band 7 at tt and lowered its points by 27 to 55 ppm. Together they would still leave the bench short of the aim and move every curve by about a hundred ppm.
- Counting the tank's own crossings (``v(xvco.p) - v(xvco.n)``) in place of the buffer's outputs cuts the period-to-period scatter from 38 to 3 ppm, but while the swing grows at start-up the buffer's delay grows too, and the two read 30 ppm apart from 7 to 8 ns. Shorter counts on the tank would save about 1 ns of a band's run.
- The first-edge run released at 3 ns in place of 6 ns took 27 to 30% fewer iterations (side by side at tt, ss and ff), but moved the first edge by more than a period at two crossings (``doc/failures.rst``, "Divider's first edge read too soon after the kick").
- ``option noopiter`` in the pump deck, which skips the operating point's first Newton attempt before gmin stepping, gave the same currents in 13.7 s against 15.3 s of CPU (tt, side by side). The loop bench shares the deck, so it was left as it is.

The bands stay in three runs of 6, 5 and 5. Four runs of four with the first-edge run between them (c1334dd) gave every figure equal but ended the two workers no sooner: from the decks' own times at ff the bench takes about 310 s of wall time either way, since the first-edge run and the blocks fill the shorter worker. Two workers stay, because signoff gives each planted fault a third of the run's cores and each fault reruns the bench at three corners at once, so more workers would only queue behind each other.

The spur bench was later cut down as described under Spur bench: the outer tap that the code does not read is no longer run, the gain's second point is read on the parabola through the chord and one restart, the early counts stop at 6.2 ns in place of 7 ns, one lead cycle leads the window in place of two, and the offset search stops a run after 11 of its 16 cycles wherever its estimate puts the zero 1 ps or more away. The tables compare ``signoff sim signoff/medra.toml spur --corner CORNER --samples 0`` and ``signoff sim signoff/medra.toml spur --corner tt --samples 10`` on a copy of the tree at 6513012 (before) with the same commands on a copy at b43c9ec (after), schematic blocks and extracted tank, the replica fault on copies with ``tests/faults/cp_replica_bit3_on_out.patch`` applied. Every run had ``MEDRA_NGSPICE_PROCESSES`` set to 1, so that one ngspice process ran at a time, and shared the 8-core design machine with one other of these runs and other jobs at a load of 5 to 9. At each corner the after run came directly before the before run. The CPU time of one deck scattered by up to a third between these runs (the three early counts at tt took 22.1 s after and 30.7 s before for nearly the same work), so the simulated time is given beside it, which does not scatter. The oscillator decks' time step sits at their step limit, so their CPU follows the nanoseconds simulated.

.. list-table::
   :header-rows: 1

   * - Run
     - CPU before
     - CPU after
     - Oscillator runs, before and after
     - Spur runs, before and after
   * - tt
     - 163.1 s
     - 104.4 s (−36%)
     - 73.0, 57.6 ns
     - 2 whole (290 ns), 1 whole (137 ns)
   * - ss
     - 197.2 s
     - 133.9 s (−32%)
     - 80.0, 63.8 ns
     - 3 whole (435 ns), 1 stopped and 1 whole (233 ns)
   * - ff
     - 201.6 s
     - 165.5 s (−18%)
     - 73.0, 57.6 ns
     - 2 whole (290 ns), 1 stopped and 1 whole (233 ns)
   * - tt in the sample run
     - 208.6 s
     - 111.7 s (−46%)
     - 73.0, 57.6 ns
     - 290, 137 ns
   * - Ten samples at tt
     - 1939.5 s (158.5 to 248.2 s a sample)
     - 1481.6 s (115.2 to 199.4 s), −24%
     - 803, 640 ns
     - 3480, 2717 ns
   * - Replica fault at tt
     - 265.6 s
     - 231.7 s (−13%)
     - 73.0, 57.6 ns
     - 4 whole (580 ns), 3 stopped and 2 whole (563 ns)
   * - Replica fault at ff
     - 299.1 s
     - 190.2 s (−36%)
     - 73.0, 57.6 ns
     - 4 whole (580 ns), 3 stopped and 1 whole (426 ns)

Per deck, the oscillator runs went from four full counts of 13 ns to three (three to five early counts of 7 ns, now of 6.2 ns), and a whole spur run from 145 to 137 ns, a run stopped at its check ending at 96.2 ns. At tt the spur decks took 64.2 s against 28.7 s and the full counts 66.6 s against 51.8 s. The spur runs of the after column took within 2% of the before column's accepted time points for each nanosecond simulated (4063 in 137 ns at tt against 8574 in 290 ns), since the decks did not change between edges.

The bench takes at least 30% less CPU at tt and ss, but not at ff or over the samples, where the search still needs a stopped run and a whole one, and it saves 18% and 24% there. The before column's search needed two whole runs there too, and six of its ten samples needed two. The oscillator runs take about a fifth less everywhere, and the rest has to come from the search, which ends in one whole run only where the first guess lies within the tolerance, as at tt. The zero-charge offset lies 1 ps early at the pins at ff and 4 ps early at ss, behind a source lag of 13 and 40 ps, and from 35 ps early to 23 ps late over the samples, so no single first guess serves every run (``doc/failures.rst``, Divider lag read off the spur runs). The full counts keep the loop bench's 20 periods, because shorter counts moved one sample's code (``doc/failures.rst``, Shorter counts moved a sample's pump code). A longer step limit in the spur deck, looser tolerances, a window from the release and a gain from stepped points were measured and left out because they moved the spur, the offset or the gain (``doc/failures.rst``, Spur bench). The detector, pump, precharge and bias alone, with vctrl and the filter's node held, took 15759 iterations for the window against 15852 with the filter and tank, so the spur deck's time goes to the pump and detector, which the bench cannot leave out.

.. list-table::
   :header-rows: 1

   * - Figure (before, after)
     - tt
     - ss
     - ff
     - Ten samples at tt
   * - Band, pump code
     - 6, 9 and 6, 9
     - 8, 7 and 8, 7
     - 3, 12 and 3, 12
     - every band and code the same
   * - Oscillator gain (MHz/V)
     - 192.959, 192.663
     - 193.862, 194.057
     - 190.241, 190.660
     - 161.173 to 206.747, 160.728 to 206.262, each within −0.57% to +0.58%
   * - Reference spur (dBc)
     - −71.38, −71.42
     - −70.09, −70.00
     - −72.65, −72.63
     - −74.46 to −69.52, −74.50 to −69.61, each within 0.09 dB
   * - Zero-charge offset at the pins (ps)
     - −3.07, −2.67
     - −3.70, −4.50
     - −0.88, −1.08
     - −34.23 to 22.35, −34.75 to 23.03, each within 1.0 ps
   * - Control ripple (µV)
     - 349.61, 348.62
     - 403.49, 407.40
     - 306.23, 306.50
     - 287.25 to 465.61, 287.16 to 463.28
   * - Lock point (V)
     - 0.42388, 0.42368
     - 0.41344, 0.41329
     - 0.50193, 0.50204
     - each within 0.3 mV
   * - Tank common mode (V)
     - 0.8241, 0.8242
     - 0.7798, 0.7798
     - 0.8798, 0.8798
     - each within 0.1 mV
   * - Replica fault's spur (dBc)
     - −38.44, −38.45
     -
     - −38.35, −38.34
     -

The gain moved only with the lock guess, now taken on the chord, and with the second point read on a parabola in place of a cubic. The spur moved by at most 0.09 dB and the zero-charge offset by at most 1.0 ps, within the search's 1 ps tolerance on either side. The early counts read 460 to 480 ppm lower at ss and about 130 ppm lower at ff than from 4.5 ns, within their 0.3% bound, and left the same bands counted in full.

Make targets
------------

The crossings of process, supply, temperature and passives are run by ``make crossings`` outside CI, and their table and findings are in ``doc/crossings.rst``. The other make targets are ``make layout`` (the tank's GDS in ``build/gds/``), ``make extracted`` (its merged extraction), ``make layout-png``, ``make varactor``, ``make band-shift`` (about 40 minutes), ``make benches`` (every leaf bench at one corner, ``CORNER=tt`` by default), ``make bench-NAME``, ``make check-pump`` (the pump's up/down match at three corners, about 50 s on 3 cores), ``make logic``, ``make tuning``, ``make lopt`` (about 75 minutes), ``make flow`` (about 20 minutes on 2 cores), ``make phase-noise`` (the ``jitter`` bench at tt, about 7 minutes) and ``make behavioural`` (the loop with behavioural blocks at the plan's values, a design aid outside the sign-off).
