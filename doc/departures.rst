Departures from the plan
========================

The design departs from the plan in the places below, each with its reason.

.. list-table::
   :header-rows: 1

   * - Plan
     - Built
     - Reason
   * - Taps near 0.40, 0.55 and 0.70 V
     - 5, 8 and 11 units of the 12-unit ladder (0.25, 0.40 and 0.55 V at tt), the search at the mid tap
     - The varactor's transition cannot be centred by the complementary core (a common mode near 1.0 V would be needed), and above 0.6 V the extracted tank tunes by only a few MHz. With the taps at 0.30, 0.45 and 0.60 V the top of the spread reached 0.77 V at ss on the extracted tank, at 25 MHz/V.
   * - C2 of C1/14 (2.5 pF)
     - 1.7 pF
     - The wider crossover that the lower taps give at ss needs the filter's pole near 5 MHz to keep 50° (55.9° at ss).
   * - Gain measured between the outer taps
     - On the chord of the three taps that holds the lock count
     - The gain falls across the window, so the outer chord misjudges the lock point's gain by up to 2:1.
   * - G0 at the nominal ratio
     - One G0 of 180 for every ratio
     - The count difference falls as 1/N like the loop gain, so a fixed G0 holds the bandwidth across the range. 180 centres it in the model at tt.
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
