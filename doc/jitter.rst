Jitter estimate
===============

The ``jitter`` bench (``medra/jitter_bench.py``) estimates the integrated random jitter of the core clock at the typical corner, spread off, at the nominal ratio of 29.6. ngspice's transient analysis is noiseless and it has no periodic noise analysis, so the figure is an estimate built from simulated sensitivities and device noise at bias points, carried through the loop model's transfer functions. It is not a measurement of jitter in a transient. The bench measures the blocks that the estimate needs at the lock point, then ``medra/jitter.py`` runs three decks of ``benches/noise/`` on the corner's models with the extracted tank, and the bench prints ``jitter_ps``, each source's share and the figures below. It runs at tt only, where the rows are set. ``make phase-noise`` runs the bench and copies its plot to ``doc/figures/phase_noise.png``.

``jitter_ps`` is the rms jitter of the core clock (``clk_out``): the oscillator's phase noise less 6 dB, integrated from 10 kHz to 62.5 MHz, over 2π times the core clock's frequency. In seconds it equals the oscillator's own jitter over the same band, because the division by two halves both the phase and the frequency. It sums the random shares only. The modulator's swept fractional spur is deterministic and is printed apart. The noise that ``div2_out`` adds is not included.

``python3 -m medra.jitter PARAMETERS --from-folder FOLDER`` recomputes the estimate from the decks' outputs that a finished run left in its corner folder. For a run of the ``jitter`` bench, PARAMETERS is that folder's ``parameters.json`` and ``--lock FOLDER/lock.json`` gives the measured lock point. Without ``--lock`` the lock point is found on the sixteen curves of a ``model`` bench's parameters. It runs no ngspice and writes nothing.

Lock point
----------

The bench finds the lock point as the logic does. The band comes from the binary search and its neighbour check against the spread's centre, 29.6 × (1 − 0.0025) × 125 MHz, with the oscillator counted at the measured mid tap, one band a run (``characterise.search_band``). The outer taps are counted in one run that keeps the tank's voltages for its common mode, and the pump code is the calibration rule of ``medra/design.py`` on the chord that holds the lock count. Beside that run the lock band is run at three control voltages 50 mV apart, centred where the nominal gain of 312 MHz/V puts 3.7 GHz from the mid tap. The PCHIP curve through them gives the lock point's control voltage and the oscillator's gain there. Where 3.7 GHz falls outside the three points, three more are run around the point that the taps and those points give.

The oscillator's noise deck then takes one ngspice process, and a second process runs, one after the other, the pump at the lock code with its output at the lock point, the filter alone, the filter with its loads (the tank at the lock band, the idle pump and the released precharge) at the lock point and 50 mV either side, the detector's reset width, the divider's first edge and delay at the lock band and point, and the pump's and divider's noise decks. The bench never runs more than two ngspice processes. Its corner folder keeps ``lock.json`` and ``parameters.json``, which hold the lock band's curve alone. Only the lock code's pump is measured, so every code of that file carries its two currents, and the estimate reads them from the lock point.

Results
-------

The clean-clone CI run of 8e0ea9c ran the bench at tt inside ``signoff run signoff/medra.toml`` (``python3 -m medra.jitter_bench``, schematic blocks, extracted tank) and gave ``jitter_ps`` = 3.0131 ps. The lock point is band 7, pump code 8 and 0.3892 V, where the oscillator gains 303.2 MHz/V, C2 with its loads is 1.965 pF and the pump gives 53.74 µA up and 53.95 µA down. The three points of the lock band, at 0.339, 0.389 and 0.439 V, held 3.7 GHz between them, so no further points were run. The bench took 503 s of CPU time and 1150 s of wall time (``cpu_total_s``, ``wall_s``), of which the three noise decks and the estimate's Python took 281 s (``jitter_cpu_s``) and the characterisation 223 s, while the other runs of the sign-off shared the machine.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Source
     - Share of the variance
     - rms jitter alone
   * - Modulator quantization
     - 55.0%
     - 2.23 ps
   * - Pump
     - 17.8%
     - 1.27 ps
   * - Bias, through the oscillator's tail and the pump
     - 14.2%
     - 1.14 ps
   * - Oscillator, slow noise (1/f³)
     - 12.2%
     - 1.05 ps
   * - Filter resistor
     - 0.59%
     - 0.23 ps
   * - Oscillator, white noise (1/f²)
     - 0.12%
     - 0.10 ps
   * - Divider
     - 0.03%
     - 0.05 ps
   * - Fold of the pump's mismatch
     - 0.01%
     - 0.03 ps
   * - Total (``jitter_ps``)
     - 
     - 3.01 ps

.. list-table::
   :header-rows: 1
   :widths: 50 30

   * - Figure
     - Value
   * - Oscillator in the deck, at the lock point
     - 3.7032 GHz
   * - Γrms, Γdc of a kick into p
     - 0.479, 0.210
   * - q_max (single-ended tank capacitance times swing)
     - 1.30 pC
   * - L(1 MHz) at the oscillator in the closed loop, every source
     - −92.8 dBc/Hz
   * - L(1 MHz) at the oscillator in the closed loop, the oscillator's white sources alone
     - −120.5 dBc/Hz
   * - Pump time per cycle with both halves on, up alone, down alone
     - 555, 45.5, 45.5 ps
   * - Divider delay at the lock band and point
     - 0.6892 ns

The ``pn_1mhz_*`` figures that the bench prints are at the oscillator, and the plot (``doc/figures/phase_noise.png``) is at the core clock, 6 dB lower.

The modulator's figures below come from the same run.

.. list-table::
   :header-rows: 1
   :widths: 50 30 20

   * - Figure
     - Printed as
     - Value
   * - Modulator's random share, long-run density of 32 windows
     - ``jitter_quantization_ps``
     - 2.23 ps
   * - Closed form of a MASH 1-1 through the same loop
     - ``jitter_quantization_closed_form_ps``
     - 2.19 ps
   * - One window of 131072 cycles, least and most
     - ``jitter_quantization_window_min_ps``, ``_max_ps``
     - 1.25, 2.93 ps
   * - Swept fractional spur, the window that it lifts most
     - ``jitter_fractional_spur_dbc``, ``_ps``
     - −30.1 dBc, 1.90 ps
   * - Frequency at which that window stands highest above the mean
     - ``jitter_fractional_spur_mhz``
     - 2.24 MHz
   * - Pump's up less down current over their mean, code 8
     - ``jitter_pump_mismatch_pct``
     - −0.38%
   * - Modulator's share in the sampled loop, equal and measured currents
     - ``jitter_quantization_equal_currents_ps``, ``jitter_quantization_measured_currents_ps``
     - 2.15, 2.14 ps
   * - Fold of the pump's mismatch
     - ``jitter_mismatch_fold_ps``
     - 0.03 ps
   * - CPU time of the modulator's parts (the MASH run, its densities and the two sampled runs)
     - ``jitter_modulator_cpu_s``
     - 2.9 s

The loop takes C2 with its loads at the lock point, 1.965 pF against the filter's own 0.998 pF, as the model's rows do.

Method
------

Every source is turned into a one-sided phase density at the oscillator, S(f) in rad²/Hz, and passed through the closed loop of ``medra/model.py`` at the lock point that the logic's rules give for 29.6 (band, pump code, control voltage, local gain and C2 with its loads, measured as under Lock point). With T the open-loop gain of ``model.open_loop``, which holds the detector's half-period sampling delay and the divider delay, the oscillator's own sources see the high-pass 1/(1 + T), and the sources at the detector see N·T/(1 + T). The densities are integrated from 10 kHz to 62.5 MHz in log frequency.

Oscillator
   The deck ``oscillator.sp`` runs two equal oscillators (``vco_core``, the extracted tank, the coil and ``vco_buf`` as ``vco.sp`` wires them, each with its own ``bias``) at the lock band with vctrl held at the lock point, at 200 steps a period. After 12 ns, one of them gets 20 charge kicks of 10 fC into p, 12 periods and one twentieth apart, so that they fall at 20 points of the cycle. Its phase is read against the other's at every rising edge, which removes the start-up's slow drift, and each kick's phase step is the mean over the six periods before the next kick less the line through the six periods before it. A fit of five harmonics gives the impulse sensitivity h(x) in rad/C. The same deck then freezes a copy of the oscillator at 32 points of the last cycle, with p and n held by sources at the reference's voltages, and runs ``.noise`` on the current into p, into n and of their difference at the carrier, at 100 kHz and at 100 MHz. The stages behind the buffer are left out to save time.

   The sources are combined as in Hajimiri and Lee, "A General Theory of Phase Noise in Electrical Oscillators". The white sources give S(f) = mean(hᵀ S_w h) / (2πf)² over the cycle, with the cross term of p and n taken from the noise of their difference. With one node and stationary noise this is Γrms² (i²/Δf) / (q_max² Δω²) as a one-sided density. Each device's slow noise is fitted as W + K/f through its densities at 100 kHz and 100 MHz, and treated as one source whose strength follows the cycle. Its effective sensitivity is the cycle's mean of h·√K, which is the ISF's dc term weighted by the noise's modulation, and it gives S(f) = (mean h√K)² / ((2πf)² f). Devices of the ``bias`` block are counted as the bias's share.

Pump
   ``pump.sp`` holds the pump at the lock code with its output at the lock point and runs ``.noise`` on the output current with both halves on, with up alone and with down alone, at 100 kHz and 100 MHz. The modulator's edge errors at 29.6 (the long run below, bit for bit with the RTL) give the time per cycle that each state lasts: the detector's reset width with both on, and the mean early and late error with one half on. White noise is weighted by each state's share of the cycle and slow noise by the square of its share, since slow noise passes the pulses as a signal does. A device that feeds both halves, as the bias does, pushes the output one way while up is on and the other way while down is on. Its slow noise with both on is then less than the sum of its noise in the two single states, which sets the sign, and the up and down intervals cancel. The mean current density divided by the detector gain Icp/2π is the phase density at the detector.

Filter resistor
   Its thermal noise 4kTR1 in series with C1, seen at vctrl through C2 with the pump open, and turned into phase by the local gain, is exact for the measured R1, C1 and C2.

Divider
   ``divider.sp`` holds a copy of each stage on the path of the rising div edge halfway through its own edge: the level converter's two inverting stages, the second cell's slave and output, the retiming flip-flop's clock inverters, its output stage and its Q driver, and the two stages of the output buffer, each loaded by its next stage. Its input sits at the rail that drives the edge and its output at vdd/2. The holding source's current is the drive I, its ``.noise`` at 1 GHz the white noise current S into the node, and its admittance at 1 GHz the node's capacitance C. The edge's timing variance is S/2 · C (vdd/2) / I³, the noise charge over the time the drive takes to reach the threshold, over the drive squared. The sum over the stages is white from edge to edge and gives a phase density of 2 (2π f_ref)² σ² / f_ref at the detector. The first cell in CML and the flip-flop's transmission gate are not on the list.

Modulator
   ``mash.long_run`` runs the MASH from reset at the word for 29.6 for 32 consecutive windows of 131072 cycles, in whole-array arithmetic that a unit test holds bit for bit to the cycle-by-cycle reference. The edge errors, as phase at the oscillator (2π times the error in periods), give one periodogram per window with a Hann window, and their mean is the long-run one-sided density. It passes N·T/(1 + T) and is summed on its own bins, because the modulator's lines at multiples of 25 MHz would be smeared by a resampled grid. This is the random share in ``jitter_ps``.

   The closed form takes the last stage's residue r₂ as white and uniform over one period, with variance 1/12. The MASH 1-1 puts out the word plus −(1 − z⁻¹)² r₂, so the edge error in periods is e = −(1 − z⁻¹) r₂. Its one-sided density is 2 · (1/12) / f_ref · |2 sin(π f / f_ref)|² periods²/Hz, and (2π)² times that as phase at the oscillator. It passes the same loop on the same bins. Unit tests hold the long-run density of e to 20 dB per decade from 200 kHz to 5 MHz and to the closed form within 1 dB there, and that of the moduli to 40 dB per decade.

   The word for 29.6 rounds up by 0.4 LSB and the dither adds 0.5 LSB on average. The first stage's residue therefore drifts through its pattern of five once in about 3.7 M cycles, which the 32 windows span, and a line sweeps through the loop's band with it. One window of 131072 cycles reads anywhere from 1.34 to 3.01 ps. The window whose share through the loop stands highest above the windows' mean gives the spur. Its excess variance is printed in ps and, as one line at the oscillator, in dBc, with the frequency at which that window's excess over the mean density peaks. The spur and the random share add up to that window's reading. The spur is deterministic and is not in ``jitter_ps``.

Pump mismatch
   ``model.sampled_loop`` is the loop of ``model.Loop`` reduced to one step a reference cycle about the lock point. The count's end is read at the oscillator's crossing, the pump's whole charge lands at the reference edge a divider delay later, and both halves stay on for the reset width past the later edge, so a cycle's charge is Iup·(max(Δ, 0) + t_reset) − Idn·(max(−Δ, 0) + t_reset). The filter moves in closed form as in ``Loop``. In the unit tests its detector errors agree with ``model.simulate`` within 0.2 ps rms over 1500 cycles in which they swing by more than 50 ps rms, static offset included, at equal currents and at ±2.5% of mismatch. The estimate runs it for 16 windows after 4096 cycles of settling, once with the lock code's measured up and down currents and once with their mean in both, on the same moduli. The fold is the share of the difference of the two runs' phases, read at each reference edge. The two runs' own shares also differ by a part that follows the quantization and changes sign with the mismatch, so ``jitter_ps`` takes the fold's own variance, which is the same for either half stronger and grows in proportion to the mismatch.

Shortfall
---------

The ``jitter`` bench's estimate misses the 2.0 ps row by 1.01 ps and the 1.5 ps stretch row by 1.51 ps. The modulator's quantization alone exceeds the limit, and the pump, the bias and the oscillator's slow noise come next, the last two up-converted through the ISF's dc term. The pump's share comes mostly from the 555 ps per cycle that the detector's reset holds both halves on.

Three changes were analysed with the estimate's own functions on the ``model`` bench's run at tt recorded in 688551d (``build/runs/model.tt``), which gave 2.81 ps, every other source held and the pump's noise scaled with its current (by hand, not by the bench). That design's tank had 30 varactor units a side and unequal band bits, its lock point lay in band 9 at code 7, 0.494 V and 138.8 MHz/V, and its quantization gave 1.99 ps alone. The analysis has not been rerun on the present design.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Change
     - Jitter
     - Crossover
     - Phase margin
   * - None
     - 2.81 ps
     - 1.55 MHz
     - 61.4°
   * - Third pole at 8, 12 or 20 MHz
     - 2.96, 2.89, 2.85 ps
     - 1.53 to 1.55 MHz
     - 50.8, 54.2, 57.0°
   * - Pump current times 0.8 or 0.7
     - 2.85, 2.94 ps
     - 1.27, 1.12 MHz
     - 63.2, 63.7°
   * - Detector reset of 300 or 150 ps
     - 2.74, 2.70 ps
     - 1.55 MHz
     - 61.4°

None of them closed the gap there. The quantization lies mostly near the crossover, where a third pole adds peaking, and a lower bandwidth lets more of the oscillator's slow noise through while the worst lock points would leave the 1.2 MHz window. Closing the gap needs the quantization cancelled, which the plan names as the mode for the stretch row (a pump DAC driven by the modulator's error), and the bias's noise kept out of the tail. On that design a 10 dB cancellation with a 150 ps reset gave 1.94 ps, and 1.26 ps if the slow sources are also as small as the cross-check below suggests. The bias reaches the tank through the tail mirror's gain of 60. F4 left the tail's gate without a filter to keep start-up fast, and a filter there would have to keep that.

Cross-check of the dc term
--------------------------

Two runs were made by hand on the design of 688551d with the files of its tt run, and have not been rerun on the present design, whose bench reads a Γdc of 0.210. The first held 10 µA into each of p and n of one twin from 14 ns on and moved its frequency by 339 kHz against the other. The ISF's dc term gave 631 kHz for the same current, so the slow sources' shares (oscillator flicker and most of the bias) may be high by a factor of about 3.5 in variance. With them scaled down by that factor the estimate of that design would have read 2.40 ps. The dc term is not an artefact of the kicks' window. The second run, with the kicks 24 periods apart, gave a dc term of 0.28 to 0.29 over windows of 6 to 18 periods, against 0.26 and 0.27 over 6 and 3 periods in the bench's run. The cause of the difference is not found. The bench prints the ISF figure, which is the method above, and the difference is left open (``isf_dc_term`` in ``signoff/pending``).

What was run
------------

.. list-table::
   :header-rows: 1
   :widths: 45 25 15

   * - Run
     - Folder
     - CPU time
   * - ``signoff run signoff/medra.toml`` in the clean-clone CI run of 8e0ea9c, its ``jitter`` bench at tt (``python3 -m medra.jitter_bench``)
     - ``build/signoff/medra/spec/jitter/tt`` of that clone
     - 503 s, of which the estimate 281 s (1150 s of wall time)
   * - ``signoff sim build/dev.toml model --corner tt --out build/runs/model.tt``, recorded in 688551d, a copy of ``signoff/medra.toml`` whose only change gives the model bench ``--workers 2``, to keep within two ngspice processes
     - ``build/runs/model.tt``
     - 1308.5 s, of which the estimate 445 s (1058 s of wall time)
   * - The dc injection above, a scratch copy of ``oscillator.sp`` without kicks, tt, on 688551d
     - ``build/dev_push``
     - 144 s
   * - ``oscillator.sp`` with the kicks 24 periods apart and two frozen points, tt, on 688551d
     - ``build/dev_window``
     - 520 s

The estimate runs at tt only, where the row is set. Left out of the estimate: the noise of ``div2_out``, the first divider cell in CML, the flip-flop's transmission gate on the edge path, the detector, the supply, the spread and the benches' own drive resistors.
