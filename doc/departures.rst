Departures from the plan
========================

The design departs from the plan in the places below, each with its reason.

.. list-table::
   :header-rows: 1

   * - Plan
     - Built
     - Reason
   * - Taps near 0.40, 0.55 and 0.70 V
     - Taps one chord of two ladder units apart about a mid tap that follows the varactor's transition (0.30, 0.40 and 0.50 V at tt, mid tap 0.287 V at ``ss_cold`` to 0.471 V at ``ff_hot``), the search at the mid tap
     - The varactor's transition cannot be centred by the complementary core (a common mode near 1.0 V would be needed), and it moves with the tank's common mode over process, supply and temperature (C–V midpoint 0.248 V at ``ss_cold`` to 0.530 V at ``ff_wcs``). Fixed taps left the lock points on the curve's flat end at slow and cold (``doc/tuning.rst``).
   * - Oscillator gain of 100 to 150 MHz/V near mid-range
     - 231 to 377 MHz/V on the tap chords over the corners and crossings (269 to 331 MHz/V at tt), from a 57-unit varactor, with a 2.22 µA pump unit
     - At one supply the bands move by 1.2 to 1.3% between −40 and 125 °C, more than a band step, and a band held through standby must still lock on the varactor's steep part at the other end. A band step and the spread take a narrower part of the larger varactor's steep curve, and the smaller pump unit takes back its higher gain (``doc/tuning.rst``, Drift).
   * - C2 of C1/14 (2.5 pF)
     - 1.0 pF, with 0.3 to 0.9 pF more from the tank, the pump and the precharge on vctrl
     - The filter's loads add most at low control voltage, where the crossover is widest, and the third pole must stay near 5 MHz to keep the margin (57.3° at ss, ``model_crossing`` run of ``make crossings``).
   * - Gain measured between the outer taps
     - On the chord of the three taps that holds the lock count
     - The gain falls across the window, so the outer chord misjudges the lock point's gain by up to 2:1.
   * - G0 at the nominal ratio
     - One G0 of 277 for every ratio
     - The count difference falls as 1/N like the loop gain, so a fixed G0 holds the bandwidth across the range. 277, 312 MHz/V over the 0.10 V chord, lies within the typical chord gains of 269 to 331 MHz/V and keeps every corner, crossing and drift case within 1.41 to 1.80 MHz (``doc/tuning.rst``).
   * - Bias current (VDD − VGS)/R
     - An NMOS gate-source voltage forced across the rppd, with a start-up
     - The pump code is frozen after calibration, and the old current moved 14 to 16% between 1.14 and 1.26 V.
   * - Lock difference never restarted
     - Restarted at acquisition, at wake and after each loss
     - Otherwise one slip leaves it at +1 unseen, and after a second slip lock is never reported again.
   * - Ladder on in standby, holding the filter at mid
     - Ladder off whenever the filter is released; the wake precharges first
     - 50 µA saved in lock and in standby. The precharge settles within 3.3 µs before the oscillator restarts.
   * - Divider and detector released on a rising reference edge
     - On a falling edge, 7.5 cycles after en
     - The divider's first output follows its release by about 4.6 ns.
   * - Detector reset by rst
     - By rst or either pre bit
     - The pump would otherwise fight the ladder during search and calibration.
   * - A fixed MIM pair across the tank
     - None
     - The core's 768 µm PMOS pair lifts the common mode for the varactor, and its capacitance takes the fixed pair's place.
   * - Benches simulate Magic's extraction of the tank
     - Magic's extraction with its parallel units merged into m (``make extracted``)
     - Magic writes 136 RF transistors where the schematic has 14 instances, which made every oscillator run three times slower. The merged netlist gave the same tuning curve within 20 ppm. The tank's own sign-off keeps Magic's netlist.
   * - Relock judged on the frequency
     - On its 32-cycle mean, as the lock row
     - The modulator's quantization moves an 8-cycle mean by more than 100 ppm at some fractions.
